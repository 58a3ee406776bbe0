#!/usr/bin/env python3
"""The kick bench's time-step study (design review E1; architecture, "Beyond the specification").

    python3 tools/kick_step.py RUN_DIR [RUN_DIR ...] [--steps 1,2,4] [-j 8] [--out build/kick_step]

Each RUN_DIR is a folder that `signoff sim signoff/kunpass.toml kick --corner C --out X` left
(X/spec/kick/C: benches/kick.py wrote there kick_code<c>.sp for each loss code, kick_env.spice
and .spiceinit). For each step (ps) and each code, the code's deck is copied with its `tran`
at that step, whatever step it has (trapezoidal stays, the deck's own `.options method=trap`),
and run by ngspice, one thread a run, as many runs at once as -j. It prints per corner and
code the residual (mV) and the decay ratio at each step, and each one's deviation from the
first step given (1 ps), then the largest deviation per step. A run that fails, or prints no
figure, stops the study with a non-zero status. (Run K1 used the deck of that time, one
ngspice run looping over the codes; the decks per code are the same simulation.)
"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys

CODES = range(8)
TRAN = re.compile(r"^[ \t]*tran ([0-9.]+)p 120n 0 \1p$", re.M)


def deck_for(text, step_ps):
    """A code's deck with its tran at step_ps."""
    if len(TRAN.findall(text)) != 1:
        raise SystemExit("kick_step: expected one 'tran Np 120n 0 Np' in the deck")
    return TRAN.sub(f"tran {step_ps}p 120n 0 {step_ps}p", text)


def run(job):
    folder, = job
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, "run.log"), "w") as log:
        log.write(done.stdout + done.stderr)
    figs = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    return folder, done.returncode, figs


def main():
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("runs", nargs="+")
    ap.add_argument("--steps", default="1,2,4")
    ap.add_argument("-j", type=int, default=os.cpu_count())
    ap.add_argument("--out", default="build/kick_step")
    args = ap.parse_args()
    steps = [int(s) for s in args.steps.split(",")]

    jobs = {}
    for rd in args.runs:
        corner = os.path.basename(os.path.normpath(rd))
        for step in steps:
            for code in CODES:
                deck = os.path.join(rd, f"kick_code{code}.sp")
                if not os.path.isfile(deck):
                    raise SystemExit(f"kick_step: no {deck} (a kick bench run folder of benches/kick.py?)")
                folder = os.path.join(args.out, f"{corner}_{step}ps_code{code}")
                os.makedirs(folder, exist_ok=True)
                open(os.path.join(folder, "run.sp"), "w").write(deck_for(open(deck).read(), step))
                for name in ("kick_env.spice", ".spiceinit"):
                    shutil.copy(os.path.join(rd, name), folder)
                jobs[(corner, step, code)] = folder

    results = {}
    with concurrent.futures.ThreadPoolExecutor(args.j) as pool:
        futures = {pool.submit(run, (f,)): key for key, f in jobs.items()}
        for fut in concurrent.futures.as_completed(futures):
            key = futures[fut]
            folder, rc, figs = fut.result()
            c = key[2]
            name_r, name_d = "kick_mv", "kick_decay"
            if rc != 0 or name_r not in figs or name_d not in figs:
                raise SystemExit(f"kick_step: {folder} failed (exit {rc}); see its run.log")
            results[key] = (float(figs[name_r]), float(figs[name_d]))
            print(f"kick_step: {key[0]} {key[1]} ps code {c} done", flush=True)

    ref = steps[0]
    worst = {}
    print(f"corner code " + " ".join(f"res_{s}ps_mv decay_{s}ps" for s in steps)
          + " " + " ".join(f"dres_{s}ps_pct ddecay_{s}ps_pct" for s in steps[1:]))
    for corner in dict.fromkeys(k[0] for k in jobs):
        for code in CODES:
            row = [results[(corner, s, code)] for s in steps]
            devs = []
            for s, (r, d) in zip(steps[1:], row[1:]):
                r0, d0 = row[0]
                dr, dd = 100 * (r / r0 - 1), 100 * (d / d0 - 1)
                devs += [dr, dd]
                w = worst.setdefault((corner, s), [0.0, 0.0])
                w[0], w[1] = max(w[0], abs(dr)), max(w[1], abs(dd))
            print(f"{corner} {code} " + " ".join(f"{r:.5g} {d:.5g}" for r, d in row) + " "
                  + " ".join(f"{x:+.3f}" for x in devs))
    for (corner, s), (wr, wd) in worst.items():
        print(f"worst deviation from {ref} ps at {corner}, {s} ps: residual {wr:.3f} %, decay ratio {wd:.3f} %")


if __name__ == "__main__":
    sys.exit(main())
