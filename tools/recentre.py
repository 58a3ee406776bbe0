#!/usr/bin/env python3
"""Re-centres the two ladders (kp_res1, kp_res2 in spice/kp_res.spice) at tt.

    python3 tools/recentre.py [--schematic] [--target 5.80] [--rounds 4]

The architecture's rule ("Layout of the core", Re-centring): the ladders follow the core,
never the core the ladders, and the lever is each ladder's electrical length at a fixed
section impedance: ls and cs are scaled together by one factor k (sqrt(ls/cs) stays), then
ql and qc together until the bare ladder's Q at 5.80 GHz is 10 again.

Each round runs blk_res and sp at tt, nominal (no mismatch), through `signoff sim` (on the
extracted core when kp_core has a layout, unless --schematic):
  - each resonator's f0 in place (blk_res r1_f0_ghz, r2_f0_ghz) is moved to a common value T,
    with k from the local sensitivity f ~ k^-a (a from the previous round, 0.8 at first);
  - T itself moves by the sp bench's miss: the filter's f0 range over the codes (f0_min_ghz,
    f0_max_ghz) is centred on --target;
  - ql and qc are scaled by Q / 10 from blk_res (r1_qlad, r2_qlad).
It rewrites the kp_res1/kp_res2 lines of spice/kp_res.spice in place and prints each round.
Any failed run stops it with a non-zero status.
"""

import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RES = os.path.join(ROOT, "spice/kp_res.spice")
LINE = re.compile(r"^(xr rp rn mid kp_res) ls=(\S+)p cs=(\S+)f ql=(\S+) qc=(\S+)$", re.M)


def ladders():
    text = open(RES).read()
    found = LINE.findall(text)
    if len(found) != 2:
        sys.exit("recentre: expected two 'xr rp rn mid kp_res ls=..p cs=..f ql=.. qc=..' lines")
    return [dict(ls=float(f[1]), cs=float(f[2]), ql=float(f[3]), qc=float(f[4])) for f in found]


def write(lads):
    text = open(RES).read()
    parts = iter(lads)

    def sub(match):
        d = next(parts)
        return f"{match.group(1)} ls={d['ls']:.2f}p cs={d['cs']:.2f}f ql={d['ql']:.3f} qc={d['qc']:.3f}"
    open(RES, "w").write(LINE.sub(sub, text))


def run(bench, tag, schematic):
    out = f"build/recentre/{tag}"
    cmd = ["signoff", "sim", "signoff/kunpass.toml", bench, "--corner", "tt", "--samples", "0",
           "-j", "1", "--out", out] + (["--schematic"] if schematic else [])
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    logs = glob.glob(os.path.join(ROOT, out, f"spec/{bench}/**/run.log"), recursive=True)
    posts = glob.glob(os.path.join(ROOT, out, f"spec/{bench}/**/post.log"), recursive=True)
    figs = {}
    for path in logs + posts:
        figs.update(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", open(path).read(), re.M))
    if not figs:
        sys.exit(f"recentre: {bench} printed nothing (exit {done.returncode}):\n{done.stdout}{done.stderr}")
    return {k: float(v) for k, v in figs.items()}


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--schematic", action="store_true")
    ap.add_argument("--target", type=float, default=5.80)
    ap.add_argument("--rounds", type=int, default=4)
    args = ap.parse_args()
    alpha = [0.8, 0.8]
    last = [None, None]
    T = None
    for rnd in range(args.rounds + 1):
        lads = ladders()
        br = run("blk_res", f"r{rnd}_blk_res", args.schematic)
        sp = run("sp", f"r{rnd}_sp", args.schematic)
        f = [br["r1_f0_ghz"], br["r2_f0_ghz"]]
        q = [br["r1_qlad"], br["r2_qlad"]]
        lo, hi = sp["f0_min_ghz"], sp["f0_max_ghz"]
        centre = 0.5 * (lo + hi)
        print(f"round {rnd}: r1 ls {lads[0]['ls']:.2f}p cs {lads[0]['cs']:.2f}f f0 {f[0]:.4f} GHz Q {q[0]:.3f}; "
              f"r2 ls {lads[1]['ls']:.2f}p cs {lads[1]['cs']:.2f}f f0 {f[1]:.4f} GHz Q {q[1]:.3f}; "
              f"filter f0 {lo:.4f} to {hi:.4f} GHz (centre {centre:.4f})", flush=True)
        if rnd == args.rounds:
            break
        if T is None:
            T = 0.5 * (f[0] + f[1])
        T += args.target - centre
        for i in range(2):
            if last[i] is not None and abs(math.log(lads[i]["ls"] / last[i][0])) > 1e-4 \
                    and abs(f[i] - last[i][1]) > 1e-4:
                a = -math.log(f[i] / last[i][1]) / math.log(lads[i]["ls"] / last[i][0])
                alpha[i] = min(max(a, 0.3), 1.2)
            last[i] = (lads[i]["ls"], f[i])
            k = (f[i] / T) ** (1.0 / alpha[i])
            lads[i]["ls"] *= k
            lads[i]["cs"] *= k
            lads[i]["ql"] *= 10.0 / q[i]
            lads[i]["qc"] *= 10.0 / q[i]
        write(lads)


if __name__ == "__main__":
    main()
