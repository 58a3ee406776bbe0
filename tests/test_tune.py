"""The tune bench's decks (benches/tune.py) and `make tune`'s table (tools/tune.py): the pilot's
level, the loop's wiring into d_cosim, and the parsing of the bench's figures. Simulates nothing
but compiles the loop with its d_cosim wrapper (Icarus), as the bench does."""

import os
import re
import subprocess
import sys

import importlib.util

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))  # tools/tune.py imports tools/model.py and tools/sim.py


def load(name, path):
    """benches/tune.py and tools/tune.py share a name: each is loaded from its path."""
    spec = importlib.util.spec_from_file_location(name, os.path.join(ROOT, path))
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod


tune = load("tune_bench", "benches/tune.py")
tool = load("tune_tool", "tools/tune.py")
emf_peak, tune_deck = tune.emf_peak, tune.tune_deck


def test_pilot_level():
    # -20 dBm available from 100 ohm: 10 uW = (V_emf / 2)^2 / (2 x 100 ohm) at the peak
    assert emf_peak(-20) == pytest.approx(0.08944, rel=1e-4)
    assert (emf_peak(-20) / 2) ** 2 / (2 * 100) == pytest.approx(1e-5, rel=1e-9)
    assert emf_peak(None) == 0


def test_deck_wires_the_loop():
    deck = tune_deck("p20", -20.0, 1.2)
    assert ".include tune_env.spice" in deck and "$ROOT" not in deck
    assert re.search(r"^xdut inp inn outp outn b0 b1 b2 iref ten sw rfon pchk az lclk cmp vdd 0 kp_top$", deck, re.M)
    # one d_cosim instance: the wrapper's eight inputs, then its eleven outputs, in order
    m = re.search(r"^alogic \[([^\]]*)\]\n\+ \[([^\]]*)\] kp_tune_logic$", deck, re.M)
    assert m and len(m[1].split()) == 8 and len(m[2].split()) == 11
    assert 'simulation="ivlng"' in deck
    # the bridges' delays are set, not XSPICE's 1 ns
    assert "rise_delay=1p" in deck and "t_rise=50p" in deck
    # the pilot: 44.72 mV a side of EMF peak, antiphase
    assert "sin(0 4.472136e-02 5.800000e+09)" in deck and "sin(0 -4.472136e-02 5.800000e+09)" in deck
    assert "stop when v(done_d) > 0.6" in deck and "source tune_ac.sp" in deck
    # the AC points at the chosen code and at the code below (design review T7), and the pins
    # written for the ratio the chain was shown
    assert deck.count("ac lin 1 5.800000e+09 5.800000e+09") == 2 and "if $code_bv >= 0" in deck
    assert "wrdata tune_p20_pins.data v(inp) v(inn) v(outp) v(outn)" in deck
    # the time from done's own rise; the stop waits on its ~7 ns delayed copy, so that the code
    # is read after its bits have settled (they change on the same clock edge as done)
    assert "meas tran tend when v(done)=0.6 rise=1" in deck and "cdd done_d 0 10p" in deck
    # control lines use gt (a '>' in a let is read as a redirection)
    for line in deck.splitlines():
        if line.startswith("let "):
            assert ">" not in line, line


def test_no_pilot_deck_has_no_tone():
    deck = tune_deck("none", None, 1.08)
    assert "sin(0 0.000000e+00 5.800000e+09)" in deck


def test_ac_deck_holds_the_chain_idle():
    assert re.search(r"^xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top$", tune.AC_DECK, re.M)


def test_make_tune_table():
    log = "\n".join(["tune_done = 1", "tune_err = 0", "tune_code = 5", "tune_time_us = 1.62",
                     "tune_gain_db = -0.352", "tune_gain_abs_db = 0.352",
                     "tune_nopilot_done = 1", "tune_nopilot_err = 1", "tune_nopilot_code = 2",
                     "tune_nopilot_time_us = 0.56", "tune_nopilot_gain_db = -1.8", "tune_nopilot_gain_abs_db = 1.8"])
    rows = tool.table(log)
    assert len(rows) == 4 and rows[2].startswith("-20 dBm") and " 5 " in rows[2] and rows[3].startswith("no pilot")
    assert tool.table("nothing = 1") is None


def test_logic_compiles_with_its_wrapper(tmp_path):
    out = tmp_path / "kp_tune_cosim"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + tune.RTL, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.is_file()


def test_decisions_read_the_pins(tmp_path):
    """A written pins file: two decisions (codes 3 and 5) after a pilot check, the output pins at
    -0.7 and +0.2 dB of the input's amplitude; the pilot check is left out, the ratios read
    within 1e-3 dB, and each decision's cmp at lclk's fall."""
    f, vdd, dt = tune.F_PILOT, 1.2, 5e-12
    t = np.arange(0, 1.2e-6, dt)
    segs = [(0.0, 0.4e-6, 0, 1), (0.4e-6, 0.8e-6, 3, 0), (0.8e-6, 1.2e-6, 5, 0)]  # (t0, t1, code, pchk)
    ratio_db = {0: 0.0, 3: -0.7, 5: 0.2}
    cols = {n: np.zeros_like(t) for n in ("inp", "inn", "outp", "outn", "b0", "b1", "b2", "cmp", "lclk", "az", "pchk", "rfon")}
    for t0, t1, code, pchk in segs:
        k = (t >= t0) & (t < t1)
        a = 0.023 * np.sin(2 * np.pi * f * t[k])
        cols["inp"][k], cols["inn"][k] = a, -a
        cols["outp"][k] = a * 10 ** (ratio_db[code] / 20)
        cols["outn"][k] = -cols["outp"][k]
        for b in range(3):
            cols[f"b{b}"][k] = vdd * ((code >> b) & 1)
        cols["pchk"][k] = vdd * pchk
        cols["az"][k & (t < t0 + 0.18e-6)] = vdd          # TRACK, az falls at t0 + 180 ns
        cols["lclk"][k & (t >= t0 + 0.36e-6) & (t < t0 + 0.38e-6)] = vdd   # DECIDE
        cols["cmp"][k & (t >= t0 + 0.37e-6)] = vdd * (code == 3)
    path = tmp_path / "pins.data"
    names = ["v(inp)", "v(inn)", "v(outp)", "v(outn)", "v(b0)", "v(b1)", "v(b2)", "v(cmp)", "v(lclk)", "v(az)", "v(pchk)", "v(rfon)"]
    data = np.column_stack([t] + [cols[n[2:-1]] for n in names])
    np.savetxt(path, data, header=" ".join(["time"] + names), comments="")
    got = tune.decisions(str(path), vdd)
    assert [(c, m) for c, _, m in got] == [(3, 1), (5, 0)]
    assert got[0][1] == pytest.approx(-0.7, abs=1e-3) and got[1][1] == pytest.approx(0.2, abs=1e-3)
    lines = tune.printed("tune", {"done": 1, "err": 0, "code": 5, "time_us": 1.6, "gain_db": -0.3,
                                  "vgain_db": 0.1, "vgain_below_db": -0.5, "decisions": got})
    figs = dict(line.split(" = ") for line in lines)
    assert float(figs["tune_sensed_db"]) == pytest.approx(0.2, abs=1e-3)
    assert float(figs["tune_sense_less_ac_db"]) == pytest.approx(0.1, abs=1e-3)
    assert "tune_sensed_below_db" not in figs   # code 4 was not tested
