#!/usr/bin/env python3
"""Post script of the code_step bench: the output envelope after each loss-code step.

benches/code_step.sp writes code_step.data in $SIGNOFF_DIR (else the current folder), ngspice
wrdata with wr_singlescale and wr_vecnames: columns time, vod (outp - outn), vbn, ftone (the
tone's frequency, constant) and vpk (the source's differential peak, constant). The code is 0
until EDGE_UP, 7 until EDGE_DOWN, 0 until the end.

Envelope: the differential output resampled on a uniform grid, multiplied by cos and sin of
the tone, each averaged over a sliding window of N_PERIODS whole periods (which nulls the 2 f0
products), A(t) = 2 sqrt(I^2 + Q^2). Each segment's final value is the envelope's mean over
its last FINAL_NS; settling is the time from the edge until |20 log10(A / A_final)| stays
within 0.1 dB (architecture, "Mode changes"); overshoot is the largest 20 log10(A / A_final)
after the edge, 0 if none. vbn's step is its largest deviation from its own final value after
the edge. Gains are Sdd21 at the tone, 2 A / vpk for 100 ohm at both ends.

    python3 benches/code_step_post.py [--dir DIR]
"""

import argparse
import math
import os
import sys

import numpy as np

EDGE_UP, EDGE_DOWN, END = 20e-9, 170e-9, 320e-9
N_PERIODS = 4
FINAL_NS = 10.0
TOL_DB = 0.1
STEP = 0.5e-12  # resampling grid


class DataError(Exception):
    """Something the script cannot read or judge: it must fail, never print a figure."""


def read(path):
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise DataError(f"cannot read {path}: {error}") from None
    want = ["time", "vod", "vbn", "ftone", "vpk"]
    if [h.lower() for h in header] != want:
        raise DataError(f"{path}: columns {header}, expected {want}")
    if rows.shape[0] < 1000 or rows.shape[1] != len(want):
        raise DataError(f"{path}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise DataError(f"{path}: a NaN or infinite value")
    t = rows[:, 0]
    if np.any(np.diff(t) <= 0) or t[-1] < END * (1 - 1e-6):
        raise DataError(f"{path}: time does not increase to {END * 1e9:g} ns (truncated?)")
    return t, rows[:, 1], rows[:, 2], float(rows[0, 3]), float(rows[0, 4])


def envelope(t, v, f):
    """(times, A): the tone's amplitude by I/Q demodulation over N_PERIODS whole periods."""
    n_win = int(round(N_PERIODS / f / STEP))
    grid = t[0] + STEP * np.arange(int((t[-1] - t[0]) / STEP))
    vg = np.interp(grid, t, v)
    ph = 2 * math.pi * f * grid
    i_c = np.convolve(vg * np.cos(ph), np.ones(n_win) / n_win, mode="valid")
    q_c = np.convolve(vg * np.sin(ph), np.ones(n_win) / n_win, mode="valid")
    # the window's centre time: the envelope is not shifted by the averaging
    return grid[n_win // 2: n_win // 2 + len(i_c)], 2 * np.hypot(i_c, q_c)


def segment(te, a, tv, vbn, edge, end):
    """Settling (ns), overshoot (dB), final amplitude, vbn's step (mV) after one edge. The
    overshoot is the excursion beyond the final value in the step's own direction: above it
    after a step up, below it after a step down."""
    final = (te > end - FINAL_NS * 1e-9) & (te <= end - N_PERIODS * 0.2e-9)
    after = (te > edge) & (te <= end)
    if final.sum() < 100 or after.sum() < 1000:
        raise DataError(f"segment from {edge * 1e9:g} ns: too few points")
    a_final = float(np.mean(a[final]))
    err = 20 * np.log10(a[after] / a_final)
    outside = np.nonzero(np.abs(err) > TOL_DB)[0]
    if outside.size and te[after][outside[-1]] > end - FINAL_NS * 1e-9:
        raise DataError(f"segment from {edge * 1e9:g} ns: not settled within 0.1 dB at its end")
    settle = (te[after][outside[-1]] - edge) * 1e9 if outside.size else 0.0
    before = (te > edge - FINAL_NS * 1e-9) & (te <= edge)
    if before.sum() < 100:
        raise DataError(f"segment from {edge * 1e9:g} ns: too few points before the edge")
    direction = 1.0 if a_final >= np.mean(a[before]) else -1.0
    overshoot = max(0.0, float((direction * err).max()))
    vfinal = (tv > end - FINAL_NS * 1e-9) & (tv <= end)
    vafter = (tv > edge) & (tv <= end)
    vbn_step = float(np.max(np.abs(vbn[vafter] - np.mean(vbn[vfinal])))) * 1e3
    return settle, overshoot, a_final, vbn_step


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or ".")
    args = parser.parse_args(argv)
    try:
        t, vod, vbn, f, vpk = read(os.path.join(args.dir, "code_step.data"))
        te, a = envelope(t, vod, f)
        up = segment(te, a, t, vbn, EDGE_UP, EDGE_DOWN)
        down = segment(te, a, t, vbn, EDGE_DOWN, END)
        first = (te > EDGE_UP - FINAL_NS * 1e-9) & (te <= EDGE_UP)
        if first.sum() < 100:
            raise DataError("too few points before the first edge")
        a0_before = float(np.mean(a[first]))
    except DataError as error:
        print(f"code_step_post: {error}", file=sys.stderr)
        return 1
    gain = lambda amp: 20 * math.log10(2 * amp / vpk)
    lines = {
        "tone_ghz": f / 1e9,
        "gain_code0_db": gain(down[2]),
        "gain_code0_start_db": gain(a0_before),
        "gain_code7_db": gain(up[2]),
        "step_up_settle_ns": up[0],
        "step_up_overshoot_db": up[1],
        "vbn_step_up_mv": up[3],
        "step_down_settle_ns": down[0],
        "step_down_overshoot_db": down[1],
        "vbn_step_down_mv": down[3],
        "settle_ns": max(up[0], down[0]),
        "overshoot_db": max(up[1], down[1]),
    }
    print("\n".join(f"{k} = {v:.6g}" for k, v in lines.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
