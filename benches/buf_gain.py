#!/usr/bin/env python3
"""buf_gain bench: the drawn buffer's gain into 50 ohm at 5.8 GHz, extracted against schematic.

A command bench of signoff/kp_buf.toml, run at each corner. Two small ngspice decks in
$SIGNOFF_DIR, each through $SIGNOFF_HEADER (the corner's models, temperature and vdd):
  ext  kp_buf as signoff extracted it from the layout ($SIGNOFF_NETLIST)
  sch  spice/kp_buf.spice, its subcircuit renamed kp_buf_sch
and in each the same fixture: kp_mirror's schematic (spice/kp_mirror.spice) from a 50 uA iref
biases vbn and vbc, as in the filter; inp and inn are driven differentially from vdd (where
the ladder holds them in DC) through 50 ohm a side; outp and outn see 50 ohm to ground.
The gain is read pin to pin, (outp - outn) / (inp - inn), as blk_buf and the filter's
arithmetic take it (the step-up at r2, then the buffer). The source is 50 ohm rather than an
r2 stand-in: a resistive source is flat with frequency, so the figure does not depend on how
a stand-in resonator is tuned, which the drawn buffer's larger input capacitance would
detune; read pin to pin, the source sets only the drive.
Prints buf_gain_ext_db, buf_gain_sch_db and buf_gain_delta_db (|ext - sch|, the row's
figure), and beside them each netlist's input capacitance a side at 5.8 GHz (R_T included,
its conductance left out), supply current and sp's DC level. Exits non-zero when a deck
fails, ngspice reports an error, or a figure is missing or not a number.
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
F0 = 5.8e9

FIXTURE = """
vdd vdd 0 {{vdd}}
* bias: kp_mirror's schematic from 50 uA, as in the filter
iref vdd iref 50u
xmir iref vbn vbd vbc vdd 0 kp_mirror
* differential drive from vdd through 50 ohm a side
vsp sa vdd dc 0 ac 0.5
vsn sb vdd dc 0 ac 0.5 180
rsp sa inp 50
rsn sb inn 50
* the buffer's own supply current through vmd
vmd vdd bvdd 0
xbuf inp inn outp outn vbn vbc bvdd 0 {cell}
rlp outp 0 50
rln outn 0 50
.control
set num_threads=1
op
let idd_ma = i(vmd) * 1e3
let sp_v = v(xbuf.sp)
echo "idd_ma = $&idd_ma"
echo "sp_v = $&sp_v"
ac lin 1 {f0} {f0}
let gain_db = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
let yin = (v(sa) - v(inp)) / 50 / v(inp)
let cin_ff = imag(yin) / (2 * pi * {f0}) * 1e15
echo "gain_db = $&gain_db"
echo "cin_ff = $&cin_ff"
.endc
.end
"""


def fail(msg):
    sys.exit(f"buf_gain: {msg}")


def spiceinit(folder):
    osdi = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            fail(f"kit OSDI model missing: {path}")
        lines.append(f"osdi {path}")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(lines) + "\n")


def run(folder, name, includes, cell):
    deck = os.path.join(folder, f"buf_gain_{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"kp_buf gain at 5.8 GHz into 50 ohm a side, {name}\n")
        for path in includes:
            handle.write(f".include {path}\n")
        handle.write(FIXTURE.format(cell=cell, f0=F0))
    log = deck[:-3] + ".log"
    with open(log, "w") as handle:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    errors = [l for l in text.splitlines() if re.match(r"\s*(error|fatal)", l, re.I)
              or "simulation(s) aborted" in l.lower() or "no such vector" in l.lower()
              or "could not find" in l.lower()]
    if rc != 0 or errors:
        fail(f"{name}: ngspice exit {rc}, {errors[:3]} (see {log})")
    got = {}
    for key in ("idd_ma", "sp_v", "gain_db", "cin_ff"):
        m = re.search(rf"^{key} = (\S+)\s*$", text, re.M)
        if not m:
            fail(f"{name}: no {key} in {log}")
        try:
            got[key] = float(m.group(1))
        except ValueError:
            fail(f"{name}: {key} = {m.group(1)} is not a number (see {log})")
        if not math.isfinite(got[key]):
            fail(f"{name}: {key} = {m.group(1)} (see {log})")
    return got


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    header = os.environ.get("SIGNOFF_HEADER", "")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    for what, path in (("SIGNOFF_DIR", folder), ("SIGNOFF_HEADER", header), ("SIGNOFF_NETLIST", netlist)):
        if not path or not os.path.exists(path):
            fail(f"{what} '{path}' not found")
    if not re.search(r"^\.subckt kp_buf ", open(netlist).read(), re.M | re.I):
        fail(f"no subcircuit kp_buf in {netlist}")
    schematic = open(os.path.join(ROOT, "spice", "kp_buf.spice")).read()
    renamed, n = re.subn(r"^(\.(?:subckt|ends)\s+)kp_buf\b", r"\1kp_buf_sch", schematic, flags=re.M | re.I)
    if n != 2:
        fail("spice/kp_buf.spice: expected one .subckt kp_buf and its .ends")
    sch_file = os.path.join(folder, "kp_buf_sch.spice")
    with open(sch_file, "w") as handle:
        handle.write(renamed)
    mirror = os.path.join(ROOT, "spice", "kp_mirror.spice")
    spiceinit(folder)
    ext = run(folder, "ext", [header, netlist, mirror], "kp_buf")
    sch = run(folder, "sch", [header, sch_file, mirror], "kp_buf_sch")
    for tag, got in (("ext", ext), ("sch", sch)):
        if not 1.0 < got["idd_ma"] < 20.0:
            fail(f"{tag}: buffer supply current {got['idd_ma']:.3f} mA: the operating point is not the design's")
    for tag, got in (("ext", ext), ("sch", sch)):
        print(f"buf_idd_{tag}_ma = {got['idd_ma']:.4f}")
        print(f"buf_sp_{tag}_v = {got['sp_v']:.4f}")
        print(f"buf_cin_{tag}_ff = {got['cin_ff']:.2f}")
    print(f"buf_gain_ext_db = {ext['gain_db']:.4f}")
    print(f"buf_gain_sch_db = {sch['gain_db']:.4f}")
    print(f"buf_gain_delta_db = {abs(ext['gain_db'] - sch['gain_db']):.4f}")


if __name__ == "__main__":
    main()
