"""The tune bench's decks (benches/tune.py) and `make tune`'s table (tools/tune.py): the pilot's
level, the loop's wiring into d_cosim, and the parsing of the bench's figures. Simulates nothing
but compiles the loop with its d_cosim wrapper (Icarus), as the bench does."""

import os
import re
import subprocess
import sys

import importlib.util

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
    assert len(rows) == 3 and rows[1].startswith("-20 dBm") and " 5 " in rows[1] and rows[2].startswith("no pilot")
    assert tool.table("nothing = 1") is None


def test_logic_compiles_with_its_wrapper(tmp_path):
    out = tmp_path / "kp_tune_cosim"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(out)] + tune.RTL, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert out.is_file()
