#!/usr/bin/env python3
"""The project's own check that no simulation's operating point came from ngspice's transient
fallback (design review T9): every log under the given run folders is read, and each one that
says "Transient op finished" is named with its deck; then it exits 1. A folder that is missing
or holds no log fails too (a check that can't run is no pass).

    python3 tools/opcheck.py build/signoff/kunpass [more folders]

signoff run keeps the figures of such a run with a note, and signoff sim prints no notes, so
this stands beside it (signoff/pending, the row whose reason starts with 'tool:').
"""

import os
import sys

MARK = "Transient op finished"


def scan(folders):
    """(logs read, [(log, deck)] whose operating point came from the transient fallback)."""
    read, bad = 0, []
    for folder in folders:
        if not os.path.isdir(folder):
            raise SystemExit(f"opcheck: no run folder {folder}")
        for top, _, files in os.walk(folder):
            for name in sorted(files):
                if not name.endswith(".log"):
                    continue
                path = os.path.join(top, name)
                read += 1
                with open(path, errors="replace") as handle:
                    if MARK in handle.read():
                        deck = path[:-4] + ".sp"
                        if name == "run.log":
                            deck = os.path.join(top, "run.sp")
                        bad.append((path, deck if os.path.isfile(deck) else "(deck not found beside it)"))
    return read, bad


def main(argv):
    if not argv:
        raise SystemExit(__doc__.strip().splitlines()[0] + "\nusage: opcheck.py FOLDER [FOLDER ...]")
    read, bad = scan(argv)
    if read == 0:
        raise SystemExit(f"opcheck: no simulation log under {', '.join(argv)}")
    for log, deck in bad:
        print(f"opcheck: operating point from the transient fallback: {deck} (log {log})")
    print(f"opcheck: {read} logs read, {len(bad)} with an operating point from the transient fallback")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
