"""tools/core_netlist.py merges the sink fingers of Magic's netlist and keeps the rest line for line.

On tests/cases/core_magic_small.spice: the three parallel cascode fingers become one instance
with w, ng and the junctions summed (drain and source swapped on one finger are oriented with
the others); the lone switch finger becomes one instance of ng=1 with its sizes; the pair
finger on r1p, the MIM capacitor, the wiring capacitors and the floating tie come out
unchanged; a missing input or an unreadable line exits non-zero.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "core_magic_small.spice")
TOOL = os.path.join(ROOT, "tools", "core_netlist.py")


def run(src, dst):
    return subprocess.run([sys.executable, TOOL, src, dst], capture_output=True, text=True)


def test_merges_sink_fingers_and_keeps_the_rest(tmp_path):
    out = tmp_path / "sim.spice"
    done = run(CASE, str(out))
    assert done.returncode == 0, done.stderr
    lines = [l for l in out.read_text().splitlines() if l and not l.startswith("*")]
    merged = [l for l in lines if l.startswith("X") and " vbc " in l]
    assert len(merged) == 1
    words = merged[0].split()
    assert words[1:5] == ["tail1", "vbc", "xgm1_s0", "vss"]
    params = dict(w.split("=") for w in words[6:])
    assert params["w"] == "6u" and params["ng"] == "3" and params["l"] == "0.5u"
    # drain tail1: 0.38 + 0.38 (swapped finger's as) + 0.38; source: 0.68 + 0.68 + 0.38
    assert params["ad"] == "1.14p" and params["as"] == "1.74p"
    src = open(CASE).read().splitlines()
    switch = [l for l in lines if l.startswith("X4 ")]
    # oriented with the lesser net name as drain (a MOS is symmetric; as/ad follow it)
    assert switch == ["X4 vbn xdac_b0b xdac_g0 vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 "
                      "as=0.17p ad=0.17p ps=1.68u pd=1.68u pre_layout=0"]
    for kept in ("X3 r1p xgm1_g1", "X5 r1p r2p cap_cmim", "Cw0 ", "Cw2 ", "Rfloat0 "):
        line = next(l for l in src if l.startswith(kept))
        assert line in lines, kept


def test_missing_input_fails(tmp_path):
    done = run(str(tmp_path / "none.spice"), str(tmp_path / "out.spice"))
    assert done.returncode != 0 and "no Magic netlist" in done.stderr


def test_unreadable_line_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(CASE).read().replace("Cw1 r1p vss 1.2e-15", "Q1 a b c npn"))
    done = run(str(bad), str(tmp_path / "out.spice"))
    assert done.returncode != 0 and "can't read line" in done.stderr
