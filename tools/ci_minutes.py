#!/usr/bin/env python3
"""Core-minutes per bench of a finished sign-off run (design review T14): the measured table
behind every CI time the docs claim.

    python3 tools/ci_minutes.py build/signoff/kunpass [--markdown]

Each run folder under RUN/spec/BENCH/POINT (and RUN/faults/...) is one simulation point. A
command bench that reports its decks (a progress.log of 'WHO: DECK done in N s' lines, as
model/bench.py's run_deck writes) counts their sum, since it runs them side by side on several
cores; any other run counts its wall time, from its command file's time (RUN.log.cmd, written
as it starts) to its log's last write, one core. It prints per bench the points, the core-minutes
and the longest single point (the wall time a bench can't go under), then the total. A run
folder whose times can't be read stops it with a non-zero status.
"""

import argparse
import collections
import os
import re
import sys

DONE = re.compile(r"done in (\d+(?:\.\d+)?) s")


def point_seconds(folder):
    """(core seconds, longest single deck in seconds) of one run folder, or None if not a run."""
    progress = os.path.join(folder, "progress.log")
    if os.path.isfile(progress):
        times = [float(x) for x in DONE.findall(open(progress).read())]
        if times:
            return sum(times), max(times)
    for stem in ("command", "run"):
        cmd, log = os.path.join(folder, f"{stem}.log.cmd"), os.path.join(folder, f"{stem}.log")
        if os.path.isfile(cmd) and os.path.isfile(log):
            wall = os.path.getmtime(log) - os.path.getmtime(cmd)
            if wall < 0:
                raise SystemExit(f"ci_minutes: {folder}: its log predates its command")
            return wall, wall
    return None


def table(run):
    rows = collections.OrderedDict()
    for part in ("spec", "faults"):
        top = os.path.join(run, part)
        if not os.path.isdir(top):
            continue
        for dirpath, dirnames, _ in os.walk(top):
            got = point_seconds(dirpath)
            if got is None:
                continue
            dirnames[:] = []
            rel = os.path.relpath(dirpath, run).split(os.sep)
            key = (part, rel[1] if part == "spec" else "/".join(rel[1:3]))
            n, core, longest = rows.get(key, (0, 0.0, 0.0))
            rows[key] = (n + 1, core + got[0], max(longest, got[1]))
    if not rows:
        raise SystemExit(f"ci_minutes: no run folder under {run}/spec or {run}/faults")
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run")
    ap.add_argument("--markdown", action="store_true")
    args = ap.parse_args()
    rows = table(args.run)
    total = sum(core for _, core, _ in rows.values())
    if args.markdown:
        print("| part | bench | points | core-minutes | longest point (min) |\n|---|---|---|---|---|")
        for (part, bench), (n, core, longest) in sorted(rows.items(), key=lambda kv: -kv[1][1]):
            print(f"| {part} | {bench} | {n} | {core / 60:.1f} | {longest / 60:.1f} |")
        print(f"| | total | {sum(n for n, _, _ in rows.values())} | {total / 60:.1f} | |")
    else:
        for (part, bench), (n, core, longest) in sorted(rows.items(), key=lambda kv: -kv[1][1]):
            print(f"{part:6} {bench:36} {n:4d} points {core / 60:8.1f} core-min  longest {longest / 60:6.1f} min")
        print(f"total {total / 60:.1f} core-minutes")


if __name__ == "__main__":
    sys.exit(main())
