#!/usr/bin/env python3
"""`make model`: the model bench at one corner, through `signoff sim`, printed for a designer.

    python3 tools/model.py --corner tt [--temp T] [--vdd V]

While signoff runs the bench (model/bench.py: block simulations of the extracted core and the
buffer, the whole filter's AC, then the model), it prints each block simulation's line as that
simulation ends, from the bench's progress file (design review E5: signoff shows a bench's
output only when the bench ends). Then, from the bench's log: the table per code (the model's
|Sdd21| at f0 against the transistors'), NF, IIP3, SFDR, s21_error_db and where the Touchstone
files are. The Makefile checks the arguments before this runs. A failed run, or a log without
the figures, stops it with a non-zero status.
"""

import glob
import os
import re
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from sim import point  # noqa: E402  (the --corner --temp --vdd point, as make sim reads it)
CONFIG = "signoff/kunpass.toml"
POLL_S = 2.0


def follow(proc, pattern):
    """Prints the progress file's new lines until proc ends; returns proc's exit status."""
    seen = 0
    while True:
        ended = proc.poll() is not None
        found = glob.glob(pattern, recursive=True)
        if found:
            with open(found[0]) as handle:
                lines = handle.read().splitlines()
            for line in lines[seen:]:
                print(line, flush=True)
            seen = len(lines)
        if ended:
            return proc.returncode
        time.sleep(POLL_S)


def summary(log):
    """The lines of the bench's log that a designer reads: the table and the figures."""
    text = open(log).read()
    if not re.search(r"^sfdr_db = ", text, re.M):
        sys.exit(f"model: the model bench gave no figures; see {log}")
    lines = text.splitlines()
    out, inside = [], False
    for line in lines:
        if line.startswith("code "):
            inside = True
        if inside:
            out.append(line)
            if re.match(r"^ *7 ", line):
                inside = False
    keep = re.compile(r"^(model|trans)_(nf|iip3)|^(s21_error_db|sfdr_db|model_zcode) |"
                      r"^model: (two-tone|noise shares|Touchstone)")
    return out + [line for line in lines if keep.search(line)]


def run_followed(bench, args, at, what, env=None):
    """`signoff sim` of one bench at the point into build/BENCH_CORNER, its progress file printed
    while it runs (what: the line said first); returns signoff's exit status and the newest
    command.log, or stops when the run left none. tools/tune.py runs its bench so too (env: more
    variables for the bench's command)."""
    out = os.path.join("build", f"{bench}_{args.corner}")
    cmd = ["signoff", "sim", CONFIG, bench, "--corner", args.corner, "--out", out] + \
        [w for a in at for w in ("--at", a)]
    print("$ " + " ".join(cmd), flush=True)
    print(what, flush=True)
    os.makedirs(os.path.join(ROOT, "build"), exist_ok=True)
    with open(os.path.join(ROOT, "build", f"{bench}_{args.corner}.signoff.log"), "w") as sink:
        proc = subprocess.Popen(cmd, cwd=ROOT, stdout=sink, stderr=subprocess.STDOUT,
                                env=None if env is None else {**os.environ, **env})
        rc = follow(proc, os.path.join(ROOT, out, "spec", bench, "**", "progress.log"))
    logs = glob.glob(os.path.join(ROOT, out, "spec", bench, "**", "command.log"), recursive=True)
    if not logs:
        sys.exit(f"{bench}: signoff sim exited {rc} and left no command.log under {out}; "
                 f"see build/{bench}_{args.corner}.signoff.log")
    return rc, max(logs, key=os.path.getmtime)


def main():
    args, at = point()
    rc, log = run_followed("model", args, at, "model: block simulations two at a time, each printed "
                           "as it ends (about 7 min in all at tt)")
    print("\n".join(summary(log)))
    if rc != 0:
        sys.exit(f"model: signoff sim exited {rc}; see build/model_{args.corner}.signoff.log")


if __name__ == "__main__":
    main()
