#!/usr/bin/env python3
"""`make tune`: the tune bench at one corner, through `signoff sim`, printed for a designer.

    python3 tools/tune.py --corner tt [--temp T] [--vdd V]

The tune bench (benches/tune.py) runs one search of the tune mode on the whole filter in
transistors with rtl/kp_tune.sv in d_cosim: a pilot of -20 dBm at 5.80 GHz, and at tt also
no pilot and the pilots off -20 dBm (-23, -21, -19, -17 dBm: KP_TUNE_PILOTS=all, which CI does
not set), side by side. While signoff runs it, each case's line is printed as it ends (from the
bench's progress file, as `make model` does); then, per case: the code chosen, the pins'
voltage gain |Sdd21 / (1 + Sdd11)| at 5.80 GHz at that code and at the code below (from an AC
run), |Sdd21| there, the ratio at the pins that the chain was shown at that code in the search,
the time from start to done and the error flag. The Makefile checks the arguments before this
runs. A failed run, or a log without the figures, stops it with a non-zero status.
"""

import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
from model import run_followed  # noqa: E402  (signoff sim of a bench, its progress printed as it runs)
from sim import point  # noqa: E402  (the --corner --temp --vdd point, as make sim reads it)

CONFIG = "signoff/kunpass.toml"
CASES = (("tune", "-20 dBm"), ("tune_m23", "-23 dBm"), ("tune_m21", "-21 dBm"), ("tune_m19", "-19 dBm"),
         ("tune_m17", "-17 dBm"), ("tune_nopilot", "no pilot"))


def table(text):
    """The cases that the log holds, one line each."""
    figs = dict(re.findall(r"^(\w+) = (\S+)\s*$", text, re.M))
    rows = ["pilot      code  voltage gain  at code below  |Sdd21|     sensed  start to done  error flag",
            "                  (dB, AC)      (dB, AC)       (dB, AC)  (dB, tran)"]
    num = lambda name, fmt: f"{float(figs[name]):{fmt}}" if name in figs else f"{'-':>{fmt.split('.')[0].lstrip('+')}}"
    for prefix, label in CASES:
        if f"{prefix}_code" not in figs:
            continue
        rows.append(f"{label:<10} {figs[f'{prefix}_code']:>4}  {num(prefix + '_vgain_db', '+12.3f')}"
                    f"  {num(prefix + '_vgain_below_db', '+13.3f')}  {num(prefix + '_gain_db', '+8.3f')}"
                    f"  {num(prefix + '_sensed_db', '+9.3f')}  {float(figs[f'{prefix}_time_us']):10.3f} us"
                    f"  {figs[f'{prefix}_err']:>10}")
    if len(rows) == 2:
        return None
    return rows


def main():
    args, at = point()
    cases = "six cases side by side" if args.corner == "tt" else "one case"
    rc, log = run_followed("tune", args, at, f"tune: one search of the whole filter in transistors, {cases} (about 40 min)",
                           env={"KP_TUNE_PILOTS": "all"})
    rows = table(open(log).read())
    if rows is None:
        sys.exit(f"tune: the tune bench gave no figures; see {log}")
    print(f"\n==== kunpass tune mode, corner {args.corner}: one search (run folder {os.path.relpath(os.path.dirname(log), ROOT)}) ====")
    print("\n".join(rows))
    if rc != 0:
        sys.exit(f"tune: signoff sim exited {rc}; see build/tune_{args.corner}.signoff.log")


if __name__ == "__main__":
    main()
