#!/usr/bin/env python3
"""`make sim`: the sp and p1db benches at one corner, through `signoff sim`, printed for a designer.

    python3 tools/sim.py --corner tt [--temp T] [--vdd V]

Prints the sp bench's table (per-code f0, bandwidth, gain, rejection and reflection peaks, then
|Sdd21|, |Sdd11| and |Sdd22| in dB from 10 MHz to 20 GHz with the codes as columns) and the p1db
bench's input P1dB per code. The p1db bench's eight codes run as eight simulations (the deck's
parameter `only`), as many at once as there are cores, and each code's line is printed as soon as
its run ends. The Makefile checks the arguments before this runs. Any failed simulation or
missing figure stops it with a non-zero status.
"""

import argparse
import concurrent.futures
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


def run_p1db_code(code, corner, at):
    """One code of the p1db bench in its own output folder; returns the figures it printed.

    The row ip1db_dbm is printed only in the 0 dB code's run, so signoff's exit status (it
    finds the row unmeasured in the other runs) is not the test here: the code's own figure is.
    """
    out = f"build/sim_p1db_{corner}/code{code}"
    cmd = ["signoff", "sim", CONFIG, "p1db", "--corner", corner, "-j", "1", "--out", out,
           "--at", f"only={code}"] + [w for a in at for w in ("--at", a)]
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = glob.glob(os.path.join(ROOT, out, "spec/p1db/**/run.log"), recursive=True)
    figs = figures(os.path.dirname(logs[0])) if len(logs) == 1 else {}
    if f"p1db_code{code}_dbm" not in figs or "p1db_zcode" not in figs:
        sys.exit(f"sim: p1db code {code} failed (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return figs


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


def point():
    """(args, at) from --corner, --temp and --vdd: at is the `signoff sim` point, one --at a
    quantity (signoff reads commas in a value as a sweep). tools/model.py reads its point so too."""
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", required=True)
    parser.add_argument("--temp")
    parser.add_argument("--vdd")
    args = parser.parse_args()
    return args, [f"{k}={v}" for k, v in (("temp", args.temp), ("vdd", args.vdd)) if v]


def main():
    args, at = point()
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

    jobs = max(1, min(8, os.cpu_count() or 1))
    print(f"==== kunpass, corner {where}: p1db bench, input P1dB per code (one-tone transients at f0; "
          f"eight runs, {jobs} at a time, each code printed as it ends) ====", flush=True)
    p1 = {}
    zero = set()
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        runs = {pool.submit(run_p1db_code, code, args.corner, at): code for code in range(8)}
        for done in concurrent.futures.as_completed(runs):
            code = runs[done]
            figs = done.result()
            p1[code] = float(figs[f"p1db_code{code}_dbm"])
            zero.add(int(float(figs["p1db_zcode"])))
            print(f"p1db: code {code} done: input P1dB {p1[code]:.2f} dBm", flush=True)
    if len(zero) != 1:
        sys.exit(f"sim: the p1db runs disagree on the 0 dB code: {sorted(zero)}")
    zcode = zero.pop()
    print("code  P1dB (dBm)")
    for code in range(8):
        print(f"{code:>4}  {p1[code]:9.2f}" + ("   <- 0 dB code" if code == zcode else ""))
    print(f"input P1dB at the 0 dB code ({zcode}): {p1[zcode]:.2f} dBm")

if __name__ == "__main__":
    main()
