#!/usr/bin/env python3
"""The sense bench of kunpass: where the tune-mode chain's decision flips (design review T1).

A command bench of signoff/kunpass.toml (cells kp_sbias, kp_tap, kp_rfsw, kp_det, kp_cmp; one
sample of one corner a call). It runs benches/sense.sp, one decision of the loop at a ratio r of
the output pins' amplitude to the input pins', in both phase orders:
  sw01  sw 0 -> 1, as the loop plays it: decision "out larger" is cmp = 1;
  sw10  sw 1 -> 0, the decision's sense inverted: "out larger" is cmp = 0.
For each order:
  1. r = design -/+ 0.1 dB: the latch's input difference l1 - l2 at lclk's edge, and the
     decision at both (they must differ; else the bracket widens by 0.2 dB, up to +-0.7 dB);
  2. r_i, where l1 - l2 interpolates to zero (the chain without the latch's own offset);
  3. the decision at r_i -/+ 0.005 dB, then, towards where it differs, at 0.02, 0.04, ... dB
     and halving, until two runs at most 0.01 dB apart decide differently: the flip is their
     midpoint, +-0.005 dB, and it includes everything the simulated chain does, the latch's
     offset too. The second order starts from where the first order's latch offset (in l1 - l2)
     puts it, so it mostly takes two runs.
Prints per order sense_flip_<order>_err_db (flip - design ratio, dB), sense_slope_<order>_mv_db
(l1 - l2 per dB at the flip) and sense_latch_os_<order>_db (flip - r_i: the latch's offset and
what the interpolation leaves), then the row's figure sense_flip_err_db = the larger |error| of
the two orders, and the cost (runs, core seconds). The design ratio is kp_tap's, -1.12 dB (benches/pilot.py).

--step-check: step 1 and 2 of order sw01 at 30 ps and at 15 ps; prints sense_step_shift_db, how
far halving the step moves r_i (the flip less the latch's offset).

Exits non-zero when a run fails, a measure or figure is missing, or the flip is not found.
"""

import concurrent.futures
import math
import sys

from pilot import TAP_RATIO_DB
from sense_run import JOBS, BenchError, Env

DESIGN_DB = TAP_RATIO_DB  # the chain's own designed ratio, kp_tap (benches/pilot.py)
HALF = 0.1        # the first bracket: design -/+ 0.1 dB
STEP = 0.01       # the resolution of the flip
EXPECT = ("sense_cmp_v", "sense_dl_v", "sense_d1_op_v", "sense_d2_op_v")


class Order:
    def __init__(self, env, pool, order, tran):
        self.env, self.pool, self.order, self.tran = env, pool, order, tran
        self.name = {1: "sw01", 2: "sw10"}[order]
        self.cache = {}

    def futures(self, ratios):
        out = {}
        for r in ratios:
            key = round(r, 6)
            if key not in self.cache:
                deck = self.env.deck("sense.sp", f"sense_{self.name}_{len(self.cache)}.sp",
                                     {"rdb": f"{key:.6f}", "ord": self.order}, self.tran)
                self.cache[key] = self.pool.submit(self.env.run, deck, EXPECT)
            out[key] = self.cache[key]
        return out

    def get(self, r):
        return self.futures([r])[round(r, 6)].result()

    def larger(self, values):
        """The decision 'out larger' in this order."""
        high = values["sense_cmp_v"] > self.env.vdd / 2
        return high if self.order == 1 else not high

    def bracket(self):
        lo, hi = DESIGN_DB - HALF, DESIGN_DB + HALF
        while True:
            vlo, vhi = self.get(lo), self.get(hi)
            dlo, dhi = self.larger(vlo), self.larger(vhi)
            if not dlo and dhi:
                return lo, hi, vlo, vhi
            if dlo and not dhi:
                raise BenchError(f"{self.name}: decision 'out larger' at {lo} dB and not at {hi} dB")
            if max(abs(lo - DESIGN_DB), abs(hi - DESIGN_DB)) > 0.7 + 1e-9:
                raise BenchError(f"{self.name}: no flip within the design ratio -/+ 0.7 dB")
            if dlo:
                lo, hi = lo - 0.2, lo
            else:
                lo, hi = hi, hi + 0.2

    def interpolate(self):
        lo, hi, vlo, vhi = self.bracket()
        a, b = vlo["sense_dl_v"], vhi["sense_dl_v"]
        if a == b:
            raise BenchError(f"{self.name}: l1 - l2 the same at {lo} and {hi} dB")
        r_i = lo + (hi - lo) * (0 - a) / (b - a)
        return r_i, (b - a) / (hi - lo), (lo, hi)

    def search(self, center, lo, hi):
        """The flip to within STEP: decide at center -/+ STEP/2 (at once), then widen towards
        where the decision differs (steps of 2, 4, 8 x STEP) and halve until two runs at most
        STEP apart decide differently. lo decides 'not larger', hi 'larger' (the bracket)."""
        below, above = lo, hi            # highest 'not larger', lowest 'larger' seen so far
        pair = [min(max(center - STEP / 2, lo + STEP / 4), hi - STEP / 4),
                min(max(center + STEP / 2, lo + STEP / 4), hi - STEP / 4)]
        probes = list(pair)
        widen = 2 * STEP
        seen_both = False
        while True:
            futures = self.futures(probes)
            for key in sorted(futures):
                if self.larger(futures[key].result()):
                    above = min(above, key)
                else:
                    below = max(below, key)
            if below >= above:
                raise BenchError(f"{self.name}: decision not monotonic in r near {below:.4f} dB")
            if above - below <= STEP + 1e-9:
                return (below + above) / 2, above - below
            decided = [self.larger(futures[k].result()) for k in sorted(futures)]
            if not seen_both and len(set(decided)) == 1 and widen < hi - lo:
                # all probes on one side: widen towards the other
                edge = max(probes) if not decided[0] else min(probes)
                nxt = edge + widen if not decided[0] else edge - widen
                nxt = min(max(nxt, below + STEP / 4), above - STEP / 4)
                widen *= 2
            else:
                seen_both = True
                nxt = (below + above) / 2
            probes = [nxt]

    def flip(self, center=None):
        r_i, slope, (lo, hi) = self.interpolate()
        flip, width = self.search(r_i if center is None else center(r_i, slope), lo, hi)
        return flip, r_i, slope, width


def step_check(env):
    """r_i of order sw01 at 30 ps and at 15 ps."""
    found = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        for tran in ("30p", "15p"):
            order = Order(env, pool, 1, tran)
            order.name = f"sw01_{tran}"
            order.futures([DESIGN_DB - HALF, DESIGN_DB + HALF])
            found[tran] = order
        r = {tran: o.interpolate()[0] for tran, o in found.items()}
    print(f"sense_step_ri_30p_db = {r['30p'] - DESIGN_DB:.5f}")
    print(f"sense_step_ri_15p_db = {r['15p'] - DESIGN_DB:.5f}")
    print(f"sense_step_shift_db = {abs(r['15p'] - r['30p']):.5f}")


def main():
    env = Env("sense")
    if "--step-check" in sys.argv[1:]:
        step_check(env)
    else:
        errors = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            orders = [Order(env, pool, k, None) for k in (1, 2)]
            for order in orders:   # both orders' first brackets at once
                order.futures([DESIGN_DB - HALF, DESIGN_DB + HALF])
            offset = None   # the latch's offset in l1 - l2, from the first order
            for order in orders:
                if offset is None:
                    flip, r_i, slope, width = order.flip()
                    offset = -slope * (flip - r_i)   # l1 - l2 + offset = 0 at the flip
                else:
                    flip, r_i, slope, width = order.flip(lambda ri, s: ri - offset / s)
                if width > STEP + 1e-9:
                    raise BenchError(f"{order.name}: bracket {width} dB wider than {STEP} dB")
                err = flip - DESIGN_DB
                errors[order.name] = err
                print(f"sense_flip_{order.name}_err_db = {err:.4f}")
                print(f"sense_ri_{order.name}_err_db = {r_i - DESIGN_DB:.4f}")
                print(f"sense_latch_os_{order.name}_db = {flip - r_i:.4f}")
                print(f"sense_slope_{order.name}_mv_db = {1e3 * abs(slope):.4g}")
        worst = max(abs(e) for e in errors.values())
        if not math.isfinite(worst):
            raise BenchError(f"flip errors {errors}")
        print(f"sense_flip_err_db = {worst:.4f}")
        print(f"sense_swap_shift_db = {abs(errors['sw01'] - errors['sw10']):.4f}")
    print(f"sense_runs = {env.count}")
    print(f"sense_core_s = {env.core_s:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sense bench: {error}", file=sys.stderr)
        sys.exit(1)
