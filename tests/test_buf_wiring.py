"""benches/buf_wiring.py reads the drawn buffer's wiring capacitance, and fails when it can't.

On tests/cases/buf_magic_small.spice: sp's wiring is its capacitance to vss and outp (8 fF;
cp and vdd, terminals of its MOS devices, are the devices' own); sn's is 6 fF (cn and gn
left out); outp's and outn's are their totals less the 55 um DC block's bottom plate, 28.727
fF by the kit's metal5 coefficients; no netlist, or one without a DC block, exits non-zero.
"""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASE = os.path.join(ROOT, "tests", "cases", "buf_magic_small.spice")
BENCH = os.path.join(ROOT, "benches", "buf_wiring.py")
PLATE = (56.2 * 56.2 * 7.136 + 4 * 56.2 * 27.527) * 1e-3


def run(netlist):
    env = dict(os.environ, SIGNOFF_NETLIST=netlist)
    return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=env)


def figures(text):
    return {k.strip(): float(v) for k, v in (l.split("=") for l in text.splitlines() if "=" in l)}


def test_wiring_per_node():
    done = run(CASE)
    assert done.returncode == 0, done.stderr
    f = figures(done.stdout)
    assert abs(f["wiring_sp_ff"] - 8.0) < 1e-3 and abs(f["sp_strips_ff"] - 3.0) < 1e-3
    assert abs(f["wiring_sn_ff"] - 6.0) < 1e-3 and abs(f["sn_strips_ff"] - 2.5) < 1e-3
    assert abs(f["outp_plate_ff"] - PLATE) < 1e-3
    assert abs(f["wiring_outp_ff"] - (33.0 - PLATE)) < 1e-3
    assert abs(f["wiring_outn_ff"] - (29.0 - PLATE)) < 1e-3
    assert abs(f["wiring_sp_side_ff"] - 8.0) < 1e-3
    assert abs(f["wiring_out_side_ff"] - (33.0 - PLATE)) < 1e-3


def test_missing_netlist_fails(tmp_path):
    done = run(str(tmp_path / "none.spice"))
    assert done.returncode != 0 and "no extracted netlist" in done.stderr


def test_missing_dc_block_fails(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text(open(CASE).read().replace("X8 sn outn cap_cmim l=55u w=55u\n", ""))
    done = run(str(bad))
    assert done.returncode != 0 and "outn" in done.stderr
