"""benches/stray.py reads the r1-r2 coupling from an extracted netlist, and fails when it can't.

On tests/cases/core_magic_small.spice: same side r1p-r2p is the wiring capacitor Cw0 alone
(0.73 fF; the MIM instance X5 is not wiring), cross is 0; no netlist, or a netlist without
kp_core's resonator ports, exits non-zero.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "core_magic_small.spice")
BENCH = os.path.join(ROOT, "benches", "stray.py")


def run(netlist):
    env = dict(os.environ, SIGNOFF_NETLIST=netlist)
    return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=env)


def figures(text):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in text.splitlines() if "=" in l)}


def test_same_side_and_cross():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    assert abs(f["stray_r1p_r2p_ff"] - 0.73) < 1e-9
    assert f["stray_same_ff"] == f["stray_r1p_r2p_ff"]
    assert f["stray_cross_ff"] == 0.0


def test_no_netlist_fails(tmp_path):
    done = run(str(tmp_path / "none.spice"))
    assert done.returncode != 0


def test_no_resonator_ports_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(CASE).read().replace("inp inn r1p r1n r2p r2n", "inp inn a1p a1n a2p a2n"))
    done = run(str(bad))
    assert done.returncode != 0
