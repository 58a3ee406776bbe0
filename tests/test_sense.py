"""The sense benches' own logic, without ngspice: the decks they write (benches/sense_run.py), the
flip's interpolation of benches/sense.py on written numbers, and the seeded noise of benches/sense_noise.py."""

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
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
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
    assert ".param ain=0.023\n" in text   # tt's pilot, 46 mV peak differential
    assert "* x\n.control\n" in text
    env_text = (tmp_path / "sense_env.spice").read_text()
    assert env_text.index("header.spice") < env_text.index("cells.spice") < env_text.index("kp_sense.spice")


def test_deck_refuses_unknown_param(env):
    with pytest.raises(sense_run.BenchError):
        env.deck("sense.sp", "d.sp", {"nosuch": 1})


def test_deck_drives_the_corners_pilot(env, tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "ff")
    name = sense_run.Env("test").deck("sense.sp", "d.sp", {"rdb": "-1.1", "ord": 1})
    assert ".param ain=0.021\n" in (tmp_path / name).read_text()


def test_env_refuses_a_corner_without_a_pilot(env, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(sense_run.BenchError):
        sense_run.Env("test")


def test_env_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(sense_run.BenchError):
        sense_run.Env("test")


LO, HI = sense.DESIGN_DB - sense.HALF, sense.DESIGN_DB + sense.HALF


def test_flip_interpolates_inside_the_bracket():
    # l1 - l2 -30 mV at lo, +10 mV at hi: zero a quarter of the bracket below hi
    err, slope = sense.flip("sw01", LO, HI, -0.030, 0.010, False, True)
    assert err == pytest.approx(0.05, abs=1e-9) and slope == pytest.approx(0.2)
    # order sw10: l1 - l2 falls with the ratio; the crossing is found the same way
    err, slope = sense.flip("sw10", LO, HI, 0.010, -0.030, False, True)
    assert err == pytest.approx(-0.05, abs=1e-9) and slope == pytest.approx(-0.2)


def test_flip_keeps_a_crossing_outside_a_bracket_that_decided_both_ways():
    # the latch's offset made the decisions differ while l1 - l2 stays positive: r_i below lo
    err, _ = sense.flip("sw01", LO, HI, 0.010, 0.050, False, True)
    assert err == pytest.approx(-0.15, abs=1e-9)


def test_flip_beyond_the_bracket_extrapolates():
    # 'not larger' at both ends: the flip lies above hi; 0.1 V/dB crosses zero 0.4 dB above design
    err, _ = sense.flip("sw01", LO, HI, -0.050, -0.030, False, False)
    assert err == pytest.approx(0.4, abs=1e-9)
    # 'larger' at both ends: below lo
    err, _ = sense.flip("sw01", LO, HI, 0.030, 0.050, True, True)
    assert err == pytest.approx(-0.4, abs=1e-9)


def test_flip_beyond_the_bracket_is_at_least_past_its_edge():
    # decisions alike at both ends, the line's crossing inside: the edge and BEYOND, so that a
    # 0.1 dB row fails
    err, _ = sense.flip("sw01", LO, HI, -0.010, 0.010, False, False)
    assert err == pytest.approx(sense.HALF + sense.BEYOND, abs=1e-12) and abs(err) > 0.1
    err, _ = sense.flip("sw01", LO, HI, -0.010, 0.010, True, True)
    assert err == pytest.approx(-sense.HALF - sense.BEYOND, abs=1e-12) and f"{abs(err):.4f}" == "0.1001"
    # a line of the wrong sign extrapolates to the wrong side: the edge again
    err, _ = sense.flip("sw01", LO, HI, 0.010, -0.010, False, False)
    assert err == pytest.approx(sense.HALF + sense.BEYOND, abs=1e-12)


def test_flip_refuses_a_backward_chain_and_a_flat_one():
    with pytest.raises(sense.BenchError):
        sense.flip("sw01", LO, HI, -0.010, 0.010, True, False)
    with pytest.raises(sense.BenchError):
        sense.flip("sw01", LO, HI, 0.020, 0.020, False, True)


def test_decision_sense_per_order():
    assert sense.larger(1, 1.2, 1.2) and not sense.larger(1, 0.0, 1.2)
    assert sense.larger(2, 0.0, 1.2) and not sense.larger(2, 1.2, 1.2)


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
