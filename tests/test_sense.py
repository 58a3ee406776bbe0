"""The sense benches' own logic, without ngspice: the decks they write (benches/sense_run.py), the
flip search of benches/sense.py on a made-up chain, and the seeded noise of benches/sense_noise.py."""

import concurrent.futures
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sense  # noqa: E402
import sense_noise  # noqa: E402
import sense_run  # noqa: E402


@pytest.fixture
def env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* header\n.param vdd=1.2\n")
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    pdk = tmp_path / "pdk"
    osdi = pdk / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    osdi.mkdir(parents=True)
    for name in sense_run.OSDI:
        (osdi / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(pdk))
    return sense_run.Env("test")


def test_deck_replaces_includes_and_params(env, tmp_path):
    name = env.deck("sense.sp", "d.sp", {"rdb": "-0.850000", "ord": 2}, tran="15p", extra="* x\n")
    text = (tmp_path / name).read_text()
    assert text.count(".include sense_env.spice\n") == 1 and "$ROOT" not in text
    assert ".param rdb=-0.850000\n" in text and ".param ord=2\n" in text
    assert "tran 15p 360n 0 15p" in text
    assert "* x\n.control\n" in text
    env_text = (tmp_path / "sense_env.spice").read_text()
    assert env_text.index("header.spice") < env_text.index("cells.spice") < env_text.index("kp_sense.spice")


def test_deck_refuses_unknown_param(env):
    with pytest.raises(sense_run.BenchError):
        env.deck("sense.sp", "d.sp", {"nosuch": 1})


def test_env_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sense_run.BenchError):
        sense_run.Env("test")


class FakeChain:
    """l1 - l2 = slope (r - r0) in order 1 and -slope (r - r0) in order 2; the latch decides on
    l1 - l2 + offset. Counts the runs."""

    def __init__(self, r0, offset_v, slope=0.5, vdd=1.2):
        self.r0, self.offset, self.slope, self.vdd, self.runs = r0, offset_v, slope, vdd, 0

    def values(self, order, r):
        self.runs += 1
        dl = self.slope * (r - self.r0) * (1 if order == 1 else -1)
        return {"sense_dl_v": dl, "sense_cmp_v": self.vdd if dl + self.offset > 0 else 0.0}


class FakeOrder(sense.Order):
    def __init__(self, chain, pool, order):
        self.chain, self.pool, self.order, self.tran = chain, pool, order, None
        self.name = {1: "sw01", 2: "sw10"}[order]
        self.cache = {}
        self.env = chain

    def futures(self, ratios):
        out = {}
        for r in ratios:
            key = round(r, 6)
            if key not in self.cache:
                self.cache[key] = self.pool.submit(self.chain.values, self.order, key)
            out[key] = self.cache[key]
        return out


@pytest.mark.parametrize("r0, offset", [(-0.9, 0.0), (-0.93, 0.02), (-0.87, -0.04), (-0.95, 0.045)])
def test_flip_search_finds_the_latch_offset(r0, offset):
    chain = FakeChain(r0, offset)
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        first = FakeOrder(chain, pool, 1)
        flip1, r_i1, slope1, width1 = first.flip()
        latch = -slope1 * (flip1 - r_i1)
        second = FakeOrder(chain, pool, 2)
        flip2, r_i2, slope2, width2 = second.flip(lambda ri, s: ri - latch / s)
    true1 = r0 - offset / chain.slope   # order 1 flips where slope (r - r0) = -offset
    true2 = r0 + offset / chain.slope
    assert abs(flip1 - true1) <= 0.005 + 1e-9 and width1 <= sense.STEP + 1e-9
    assert abs(flip2 - true2) <= 0.005 + 1e-9 and width2 <= sense.STEP + 1e-9
    assert abs(r_i1 - r0) < 1e-9 and abs(r_i2 - r0) < 1e-9


def test_flip_search_refuses_a_chain_that_never_flips():
    chain = FakeChain(-0.9, 5.0)   # the latch's offset beyond any bracket
    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        with pytest.raises(sense.BenchError):
            FakeOrder(chain, pool, 1).flip()


def test_noise_realisation_has_its_psd():
    freqs = np.fft.rfftfreq(sense_noise.RECORD, sense_noise.DT)
    psd = np.full_like(freqs, 1e-22)   # flat, A^2/Hz
    rng = np.random.default_rng(1)
    records = np.concatenate([sense_noise.realisation(rng, freqs, psd) for _ in range(20)])
    expected = 1e-22 / (2 * sense_noise.DT)   # the variance of a flat PSD to Nyquist
    assert records.size == 20 * sense_noise.KEEP
    assert abs(np.var(records) / expected - 1) < 0.1


def test_noise_sources_are_seeded_and_gated():
    freqs = np.fft.rfftfreq(sense_noise.RECORD, sense_noise.DT)
    psd = np.full_like(freqs, 1e-22)
    one, again, other = (sense_noise.sources(s, freqs, psd, psd) for s in (3, 3, 4))
    assert one == again and one != other
    # the az switches' sources are zero from 160 ns on
    block = one[one.index("inza0"):one.index("inza1")]
    pairs = block.replace("+", " ").replace("(", " ").replace(")", " ").split()[4:]
    times, values = np.array(pairs[0::2], float), np.array(pairs[1::2], float)
    assert times.size == sense_noise.KEEP
    assert np.all(values[times >= sense_noise.AZ_FALL] == 0) and np.any(values[times < 1.5e-7] != 0)


def test_fault_patch_says_it_is_a_planted_bug():
    text = open(os.path.join(ROOT, "tests", "faults", "ratio_cap_off.patch")).read()
    assert text.startswith("Deliberate test bug")
    assert "--- a/spice/kp_tap.spice" in text and "+XCIP inp ip cap_cmim w=3.5985u l=3.4777u" in text
