#!/usr/bin/env python3
"""The sense_supply bench of kunpass: the tune-mode chain's supply and pin load.

A command bench of signoff/kunpass.toml (the chain's cells). It runs benches/sense_supply.sp
once, with the input pins at the pilot's true amplitude at the corner (benches/pilot.py pin_mv,
design review T12) and the output pins at the designed ratio + 0.1 dB (benches/pilot.py
TAP_RATIO_DB), and prints the deck's figures: the idle current, the pin load idle and tuning,
the mean power over the first decision after ten rises, and whether that decision was right.
Exits non-zero when the run fails or a figure is missing.
"""

import os
import sys

from pilot import TAP_RATIO_DB, pin_mv
from sense_run import BenchError, Env

FIGURES = ("sense_idle_ua", "sense_pin_in_idle_ff", "sense_pin_out_idle_ff", "sense_pin_in_tune_ff",
           "sense_pin_out_tune_ff", "sense_pin_in_idle_ms", "sense_pin_out_idle_ms",
           "sense_pin_in_tune_ms", "sense_pin_out_tune_ms", "sense_pin_load_ff", "sense_tune_mw",
           "sense_wake_ok")


def main():
    env = Env("sense_supply")
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        ain = pin_mv(corner) / 2000
    except ValueError as error:
        raise BenchError(str(error)) from None
    deck = env.deck("sense_supply.sp", "sense_supply.sp",
                    {"ain": f"{ain:.6f}", "rdb": f"{TAP_RATIO_DB + 0.1:.4f}"})
    values = env.run(deck, FIGURES)
    print(f"sense_supply_pin_mv = {2000 * ain:.4g}")
    for name in FIGURES:
        print(f"{name} = {values[name]:.6g}")
    print(f"sense_supply_core_s = {env.core_s:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sense_supply bench: {error}", file=sys.stderr)
        sys.exit(1)
