#!/usr/bin/env python3
"""The kick bench of kunpass: benches/kick.sp at every loss code, the codes side by side.

A command bench of signoff/kunpass.toml (its cells: kp_core and kp_buf as signoff extracts
them, and the sensing chain's blocks). In $SIGNOFF_DIR it writes kick_env.spice (signoff's
header for the corner, its netlist of the cells, and the fixture from spice/: the ladders, the
sensing chain's top and kp_top; model/bench.py's write_env), then for each code c = 0..7
kick_code<c>.sp: benches/kick.sp with its five includes replaced by kick_env.spice and its
.param code set to c. It runs the eight decks with ngspice, one thread each, as many at once as
there are cores (eight at most), so that a corner takes the time of its slowest code and not
the sum (design review E1: the fault's corners run one after another). It prints, per code,
kick_code<c>_mv, kick_decay_code<c>, kick_seed_r1_code<c>_mv and kick_seed_r2_code<c>_mv, and
the row's figure residual_mv with decay_ratio, the worst over the codes.
Exits non-zero when a run fails or a figure is missing or not a number.
"""

import concurrent.futures
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from bench import BenchError, run_deck, write_env  # noqa: E402  (the model bench's runner)

DECK = os.path.join(ROOT, "benches", "kick.sp")
CODES = range(8)
INCLUDE = re.compile(r"^\.include \$ROOT/spice/kp_(core|top|res|buf|sense)\.spice\n", re.M)
CODE = re.compile(r"^\.param code=0$", re.M)
NAMES = ("kick_mv", "kick_decay", "kick_seed_r1_mv", "kick_seed_r2_mv")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def deck_for(text, code):
    """benches/kick.sp for one code, reading kick_env.spice in place of its five includes."""
    if len(INCLUDE.findall(text)) != 5 or len(CODE.findall(text)) != 1:
        raise BenchError(f"{DECK}: expected its five .include $ROOT/spice/kp_*.spice lines and one '.param code=0'")
    first = INCLUDE.search(text).start()
    text = INCLUDE.sub("", text)
    text = text[:first] + ".include kick_env.spice\n" + text[first:]
    return CODE.sub(f".param code={code}", text)


def main():
    env = {k: os.environ.get(k, "") for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
    folder = env["SIGNOFF_DIR"]
    write_env(folder, "kick_env.spice", "the kick bench", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    text = open(DECK).read()
    for code in CODES:
        with open(os.path.join(folder, f"kick_code{code}.sp"), "w") as handle:
            handle.write(deck_for(text, code))

    jobs = max(1, min(len(CODES), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        logs = dict(zip(CODES, pool.map(lambda c: run_deck(folder, f"kick_code{c}.sp", [], who="kick"), CODES)))
    worst, wratio = -math.inf, -math.inf
    for code in CODES:
        figs = dict(FIGURE.findall(logs[code]))
        values = {}
        for name in NAMES:
            try:
                values[name] = float(figs[name])
            except (KeyError, ValueError):
                raise BenchError(f"kick_code{code}.sp printed no number for {name} (see kick_code{code}.log)") from None
            if not math.isfinite(values[name]):
                raise BenchError(f"kick_code{code}.sp: {name} = {figs[name]}")
        print(f"kick_code{code}_mv = {values['kick_mv']:.6g}")
        print(f"kick_decay_code{code} = {values['kick_decay']:.6g}")
        print(f"kick_seed_r1_code{code}_mv = {values['kick_seed_r1_mv']:.6g}")
        print(f"kick_seed_r2_code{code}_mv = {values['kick_seed_r2_mv']:.6g}")
        worst, wratio = max(worst, values["kick_mv"]), max(wratio, values["kick_decay"])
    print(f"residual_mv = {worst:.6g}")
    print(f"decay_ratio = {wratio:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"kick bench: {error}", file=sys.stderr)
        sys.exit(1)
