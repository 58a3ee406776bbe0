#!/usr/bin/env python3
"""`make sim`: the sp and p1db benches at one corner, through `signoff sim`, printed for a designer.

    python3 tools/sim.py --corner tt [--temp T] [--vdd V]

Prints the sp bench's table (per-code f0, bandwidth, gain, rejection and reflection peaks, then
|Sdd21|, |Sdd11| and |Sdd22| in dB from 10 MHz to 20 GHz with the codes as columns) and the p1db
bench's input P1dB per code. The Makefile checks the arguments before this runs. Any failed
simulation or missing figure stops it with a non-zero status.
"""

import argparse
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "signoff/kunpass.toml"


def run_bench(bench, corner, at):
    """Runs one bench; returns its run folder. signoff's own summary line is cut after 30 figures."""
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner] + [w for a in at for w in ("--at", a)]
    print("$ " + " ".join(cmd), flush=True)
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    head = done.stdout.splitlines()[0] if done.stdout else ""
    if done.returncode != 0 or "=" not in head or "Error" in head:
        sys.exit(f"sim: {bench} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return newest_run_folder(bench, "run.log")


def newest_run_folder(bench, name):
    found = glob.glob(os.path.join(ROOT, f"build/signoff/kunpass.sim.{bench}/spec/{bench}/**/{name}"),
                      recursive=True)
    if not found:
        sys.exit(f"sim: no {name} under build/signoff/kunpass.sim.{bench}")
    return os.path.dirname(max(found, key=os.path.getmtime))


def figures(folder):
    """Every 'name = number' line the deck printed, from its run log."""
    with open(os.path.join(folder, "run.log")) as handle:
        return dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", handle.read(), re.M))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    # one --at a quantity: signoff reads commas in a value as a sweep
    at = [f"{k}={v}" for k, v in (("temp", args.temp), ("vdd", args.vdd)) if v]
    where = f"{args.corner}" + (f" at {', '.join(at)}" if at else "")

    folder = run_bench("sp", args.corner, at)
    table = os.path.join(ROOT, "build", f"sim_sp_{args.corner}.txt")
    post = subprocess.run([sys.executable, os.path.join(ROOT, "benches/sp_post.py"), "--dir", folder,
                           "--table", table], capture_output=True, text=True)
    if post.returncode != 0:
        sys.exit(f"sim: sp_post failed:\n{post.stderr}")
    print(f"\n==== kunpass, corner {where}: sp bench (run folder {os.path.relpath(folder, ROOT)}) ====\n")
    with open(table) as handle:
        print(handle.read())

    figs = figures(run_bench("p1db", args.corner, at))
    print(f"==== kunpass, corner {where}: p1db bench, input P1dB per code (one-tone transients at f0) ====")
    print("code  P1dB (dBm)")
    for code in range(8):
        name = f"p1db_code{code}_dbm"
        if name not in figs:
            sys.exit(f"sim: p1db printed no {name}")
        print(f"{code:>4}  {float(figs[name]):9.2f}")
    if "ip1db_dbm" not in figs:
        sys.exit("sim: p1db printed no ip1db_dbm")
    print(f"input P1dB at the 0 dB code: {float(figs['ip1db_dbm']):.2f} dBm")


if __name__ == "__main__":
    main()
