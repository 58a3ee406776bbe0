#!/usr/bin/env python3
"""The sense bench of kunpass: where the tune-mode chain's decision flips (design review T1, T14).

A command bench of signoff/kunpass.toml (cells kp_sbias, kp_tap, kp_rfsw, kp_det, kp_cmp; one
sample of one corner a call). It runs benches/sense.sp, one decision of the loop at a ratio r of
the output pins' amplitude to the input pins', the input pins at the pilot's amplitude at the
corner (benches/pilot.py, design review T12; set by sense_run), in both phase orders:
  sw01  sw 0 -> 1, as the loop plays it: decision "out larger" is cmp = 1;
  sw10  sw 1 -> 0, the decision's sense inverted: "out larger" is cmp = 0.
Four runs a sample: each order at r = design - 0.1 dB and design + 0.1 dB. Each run gives the
decision and the latch's input difference l1 - l2 at lclk's edge (its mean over the last ns).
For each order:
  - the decisions at the two ratios must differ, "not larger" at design - 0.1 dB and "larger" at
    design + 0.1 dB; then the flip lies within the bracket, and the bench reports r_i, where
    l1 - l2 interpolates (a straight line through the two runs) to zero;
  - when both decide alike the flip lies beyond the bracket's edge on that side: the order's
    figure is what the line extrapolates to, or, if that is not beyond the edge, the edge and
    0.0001 dB (the flip lies strictly beyond it, so the 0.1 dB row fails as it should);
  - "larger" below and "not larger" above: the chain decides backwards, the bench stops.
When the decisions differ, r_i may still lie outside the bracket (l1 - l2 of one sign at both
ratios, the latch's offset making the difference): the figure is then r_i, and the row fails.
Printed per order: sense_ri_<order>_err_db (the order's flip less the design ratio, dB, as
above), sense_slope_<order>_mv_db (|l1 - l2| per dB between the two runs), sense_larger_<order>_lo
and _hi (the decisions, 1 = "out larger", at design -/+ 0.1 dB); then the row's figure
sense_flip_err_db, the larger |error| of the two orders, sense_swap_shift_db (the two orders'
errors apart: what the swap does not cancel, such as the az switches' charge, which moves the
flip by opposite amounts in the two orders) and the cost (runs, core seconds). The design
ratio is kp_tap's, -1.12 dB (benches/pilot.py).

What the interpolation leaves out:
  - The latch's own offset V_os (referred to l1 - l2). The loop's flip is where l1 - l2 + V_os
    crosses zero, r_i - V_os / slope in order sw01 (r_i + V_os / slope in sw10). The earlier
    search of this bench (8 to 14 runs a sample) found that flip to 0.01 dB; this bench
    measures r_i and only bounds the rest: the decisions at design -/+ 0.1 dB must differ, so
    the loop's flip, latch included, lies within the row's 0.1 dB whenever the row passes, and
    within it the latch moves the flip by |V_os| / slope. kp_cmp's header gives a gain of ~240
    from the detectors to l1 - l2 and 5 to 12 mV of latch offset in the first cut's samples
    (its pair has since grown to 8 um / 0.5 um); the earlier search on tt's samples 1 to 6 at
    the pilot's amplitude put flip - r_i at 0 to 0.019 dB, V_os up to 6.6 mV (+-1.7 mV). The
    slope here, nominal and in the samples run (30 at tt and ss, 6 at ff): 303 to 366 / 853 to
    1099 / 89 to 99 mV/dB at tt / ss / ff, so 7 mV is at most 0.023 / 0.008 / 0.079 dB and
    12 mV 0.040 / 0.014 / 0.135 dB: at ff the latch's share can be most of the row, and only the
    decisions bound it there (sense_slope_* is printed for each sample: the bound is
    V_os / slope).
  - The line's own error: the detection is square-law, so l1 - l2 goes as
    10^(r/10) - 10^(r_flip/10), curved by ln(10)/10 per dB; a chord over a 0.2 dB bracket
    lands within 0.23 (r_flip - lo) (hi - r_flip) / 2 <= 0.0012 dB of the zero. A preamp that
    compresses at the bracket's ends pulls r_i towards the bracket's middle: at ss, nominal,
    where l1 - l2 is largest (-98 and +101 mV at the two ends), it gains 49.9 and 49.7 over the
    first stage's o1 - o2 there, and a line through o1 - o2 lands 0.0002 dB from r_i.

--step-check: both runs of order sw01 at 30 ps and at 15 ps; prints sense_step_shift_db, how far
halving the step moves r_i (the interpolated flip).

Exits non-zero when a run fails, a measure or figure is missing, l1 - l2 does not move between
the two ratios, or the chain decides backwards.
"""

import concurrent.futures
import math
import sys

from pilot import TAP_RATIO_DB
from sense_run import JOBS, BenchError, Env

DESIGN_DB = TAP_RATIO_DB  # the chain's own designed ratio, kp_tap (benches/pilot.py)
HALF = 0.1        # the bracket: design -/+ 0.1 dB
BEYOND = 1e-4     # past the edge, when the flip lies outside the bracket (printed to 4 decimals)
ORDERS = {1: "sw01", 2: "sw10"}
EXPECT = ("sense_cmp_v", "sense_dl_v", "sense_d1_op_v", "sense_d2_op_v")


def larger(order, cmp_v, vdd):
    """The decision 'out larger' in this order, from cmp's voltage."""
    high = cmp_v > vdd / 2
    return high if order == 1 else not high


def flip(name, lo, hi, dl_lo, dl_hi, larger_lo, larger_hi):
    """One order's flip from its two runs: (error less the design ratio in dB, slope in V/dB).

    lo, hi: the two ratios (dB); dl_lo, dl_hi: l1 - l2 there (V); larger_lo, larger_hi: the
    decisions there. Inside the bracket: r_i, where the line through (lo, dl_lo), (hi, dl_hi)
    crosses zero. Outside (both decisions alike): the line's crossing if it lies beyond the edge
    on the decided side, else that edge and BEYOND."""
    if dl_lo == dl_hi:
        raise BenchError(f"{name}: l1 - l2 the same at {lo:.4f} and {hi:.4f} dB")
    slope = (dl_hi - dl_lo) / (hi - lo)
    r_i = lo - dl_lo / slope
    if larger_lo and not larger_hi:
        raise BenchError(f"{name}: decision 'out larger' at {lo:.4f} dB and not at {hi:.4f} dB")
    if not larger_lo and larger_hi:
        return r_i - DESIGN_DB, slope
    if larger_lo:       # larger at both: the flip lies below lo
        return min(r_i, lo - BEYOND) - DESIGN_DB, slope
    return max(r_i, hi + BEYOND) - DESIGN_DB, slope   # at neither: above hi


class Order:
    """The two runs of one phase order at design -/+ HALF, submitted at once."""

    def __init__(self, env, pool, order, tran=None, tag=None):
        self.env, self.order = env, order
        self.name = ORDERS[order] if tag is None else tag
        self.ratios = (DESIGN_DB - HALF, DESIGN_DB + HALF)
        self.runs = []
        for k, r in enumerate(self.ratios):
            deck = env.deck("sense.sp", f"sense_{self.name}_{k}.sp",
                            {"rdb": f"{r:.6f}", "ord": order}, tran)
            self.runs.append(pool.submit(env.run, deck, EXPECT))

    def result(self):
        """(error in dB, slope in V/dB, decision at lo, decision at hi)."""
        (vlo, vhi) = (run.result() for run in self.runs)
        dlo = larger(self.order, vlo["sense_cmp_v"], self.env.vdd)
        dhi = larger(self.order, vhi["sense_cmp_v"], self.env.vdd)
        err, slope = flip(self.name, *self.ratios, vlo["sense_dl_v"], vhi["sense_dl_v"], dlo, dhi)
        return err, slope, dlo, dhi


def step_check(env):
    """r_i of order sw01 at 30 ps and at 15 ps."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        found = {tran: Order(env, pool, 1, tran, f"sw01_{tran}") for tran in ("30p", "15p")}
        results = {tran: order.result() for tran, order in found.items()}
    for tran, (err, slope, dlo, dhi) in results.items():
        print(f"sense_step_ri_{tran}_db = {err:.5f}")
        print(f"sense_step_slope_{tran}_mv_db = {1e3 * abs(slope):.4g}")
        print(f"sense_step_larger_{tran}_lo = {int(dlo)}")
        print(f"sense_step_larger_{tran}_hi = {int(dhi)}")
    print(f"sense_step_shift_db = {abs(results['15p'][0] - results['30p'][0]):.5f}")


def main():
    env = Env("sense")
    if "--step-check" in sys.argv[1:]:
        step_check(env)
    else:
        errors = {}
        with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
            orders = [Order(env, pool, k) for k in ORDERS]
            for order in orders:
                err, slope, dlo, dhi = order.result()
                errors[order.name] = err
                if dlo == dhi:
                    side = "below" if dlo else "above"
                    print(f"sense bench: {order.name} decided alike at both ratios: the flip lies "
                          f"{side} design -/+ {HALF} dB", file=sys.stderr)
                print(f"sense_ri_{order.name}_err_db = {err:.4f}")
                print(f"sense_slope_{order.name}_mv_db = {1e3 * abs(slope):.4g}")
                print(f"sense_larger_{order.name}_lo = {int(dlo)}")
                print(f"sense_larger_{order.name}_hi = {int(dhi)}")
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
