#!/usr/bin/env python3
"""The sense_noise bench of kunpass: the spread of the tune-mode chain's decision (design review T2).

A command bench of signoff/kunpass.toml (the chain's cells, kp_rfamp too), at the corner that
signoff gives. transient noise can't be seeded in ngspice (trnoise), so:
  1. benches/sense_noise.sp: .noise of the chain in phase A (pilot off) at v(d1, d2), the two
     detectors' outputs; at v(a1, a2), the preamp's inputs held by the az switches; at
     v(h1p, h1n), gain stage 1's outputs, 1 to 20 GHz; at v(xa1.bp), one of its bases, below
     1 GHz; and the impedance at each of those nodes.
  The input pins carry the pilot's true amplitude at the corner, benches/pilot.py pin_mv (46 / 50 /
  42 mV peak differential at tt / ss / ff, design review T12), the output pins that times r.
  2. benches/sense.sp without noise at the design ratio -/+ 0.1 dB (order sw 0 -> 1, the loop's):
     the latch's input difference l1 - l2 and the first stage's o1 - o2 per dB (the slopes),
     and r_i, where l1 - l2 interpolates to 0.
  3. benches/sense.sp at r_i, SEEDS times, each with seeded noise sources (numpy, a fixed seed per
     run), written as PWL sources into the chain's nodes, each node its own independent source:
       - at d1 and at d2: everything that .noise finds at v(d1, d2), the detectors' own noise,
         their gate and load resistors, the switches and biases; spectrum
         S_i(f) = 2 S_v(f) / |Z_diff(f)|^2, so that the pair rebuilds S_v(f) of v(d1, d2) in phase A;
       - at a1 and at a2, until az falls (160 ns) and zero after: the az switches' thermal noise,
         which the falling edge freezes on the input capacitors (kT/C);
       - at the gain stages' four bases, below 1 GHz: S_v(xa1.bp) / |Z(xa1.bp)|^2, the noise
         that moves a stage's bias and so its gain (in common mode through the tail, between the
         bases cancelled to first order in the full-wave detector: the transient does both);
       - at the gain stages' four outputs, the RF noise (the stages' devices and resistors and
         all ahead of them) that the detectors mix down with the pilot: a B source
         i = I(t) cos(w0 t) - Q(t) sin(w0 t) at the pilot's 5.8 GHz, I and Q seeded records of
         one-sided PSD S_i(f0 + f) + S_i(f0 - f) up to 1 GHz, S_i = 2 S_v(h) / |Z_diff(h)|^2.
     A noise record is 2.88 us at 0.1 ns (bins from 0.35 MHz to 5 GHz; below 0.35 MHz the 1/f
     noise is left out: it moves by less than the decision resolves between its two samples,
     180 ns apart, which the swap subtracts); the run uses its first 360 ns.
     Not modelled: the detectors' shot noise with the pilot on (.noise runs pilot-off; with the
     pilot the HBT detectors carry ~1.5x the current at tt: the quiet runs' d1 against its
     operating point say by how much, and sigma x sqrt of it bounds the error); the RF noise
     beyond the pilot -/+ 1 GHz (a run at tt with white RF sources from 1 to 25 GHz at a 20 ps
     step read ~15 % more spread on the same seeds: within what 10 seeds resolve, but it costs
     ~4x the time); correlations between nodes (vq's and vb's noise, common to both stages and
     detectors); the preamp's and the latch's own noise (behind the detection), and vcm's.
  4. The spread: sigma of o1 - o2 (the first preamp stage's output, linear over the spread;
     l1 - l2 behind three stages compresses) over the seeds (ddof 1) / its slope, in dB; the row's figure is
     3 sigma (sense_noise_3sigma_db); also the decisions' count of 1s (about half, at r_i).
Exits non-zero when a run fails or a figure is missing.
"""

import concurrent.futures
import math
import os
import sys

import numpy as np

from pilot import TAP_RATIO_DB, pin_mv
from sense_run import JOBS, BenchError, Env

DESIGN_DB = TAP_RATIO_DB  # the chain's own designed ratio, kp_tap (benches/pilot.py)
HALF = 0.1
SEEDS = 10
DT = 0.1e-9          # noise sample step
KEEP = 3601          # 0 .. 360 ns
RECORD = 8 * 3600    # the realisation's length (its lowest bin: 1 / 2.88 us)
AZ_FALL = 160e-9
NODES_D = ("xdut.d1", "xdut.d2")
NODES_A = ("xdut.xcmp.a1", "xdut.xcmp.a2")
# the RF gain stages (kp_rfamp): their outputs' RF noise, which the detectors mix down, at a step
# that resolves 5.8 GHz; their bases' low-frequency noise, which moves their gain
NODES_H = ("xdut.h1p", "xdut.h1n", "xdut.h2p", "xdut.h2n")
NODES_B = ("xdut.xa1.bp", "xdut.xa1.bn", "xdut.xa2.bp", "xdut.xa2.bn")
F_PILOT = 5.8e9      # the RF sources are I/Q records on the pilot's carrier
F_BB = 1e9           # their band: the pilot -/+ 1 GHz (the detectors keep ~20 MHz of it)
F_SPLIT = 1e9        # base sources below (no band counted twice)


def spectrum(folder, name):
    path = os.path.join(folder, name)
    if not os.path.isfile(path):
        raise BenchError(f"sense_noise.sp did not write {name}")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[0] < 10 or not np.all(np.isfinite(data[:, :2])):
        raise BenchError(f"{name}: no spectrum")
    return data[:, 0], data[:, 1]


def psd_on(freqs, f, s):
    """Log-log interpolation of a one-sided PSD s(f) onto freqs, held flat beyond its ends."""
    lf, ls = np.log(f), np.log(np.maximum(s, 1e-60))
    return np.exp(np.interp(np.log(np.maximum(freqs, f[0])), lf, ls))


def realisation(rng, freqs, psd, dt=DT, record=RECORD, keep=KEEP):
    """A gaussian record with one-sided PSD psd (A^2/Hz) at rate 1/dt, its first keep points."""
    white = rng.standard_normal(record)
    shaped = np.fft.rfft(white) * np.sqrt(psd / (2 * dt))
    shaped[0] = 0
    return np.fft.irfft(shaped, record)[:keep]


def pwl(name, node, values, dt=DT, voltage=False):
    """A PWL current into node (or, voltage=True, a PWL voltage at node)."""
    values = np.array(values, float)
    values[0] = 0.0
    times = np.arange(len(values)) * dt
    pairs = " ".join(f"{t:.7g} {v:.5g}" for t, v in zip(times, values))
    lines, line = [], "+"
    for token in pairs.split(" "):
        if len(line) > 200:
            lines.append(line)
            line = "+"
        line += " " + token
    lines.append(line + " )")
    nodes = f"{node} 0" if voltage else f"0 {node}"
    return f"{name} {nodes} pwl(\n" + "\n".join(lines) + "\n"


def sources(seed, freqs, psd_d, psd_a, psd_b=None, psd_iq=None):
    """The PWL sources of one seed. Each starts at 0 at t = 0, so that the operating point is the
    noiseless one (sense_run checks it against the quiet runs). psd_b and psd_iq (on freqs) add
    the gain stages' sources: at their bases, and at their outputs as I and Q records (V = A) of
    a current on the pilot's carrier, each record of one-sided PSD S(f0 + f) + S(f0 - f)."""
    rng = np.random.default_rng(20261223 + seed)
    text = [f"* seeded noise sources, seed {seed} (benches/sense_noise.py): currents into the nodes"]
    text.append("* detector side: all that .noise finds at v(d1, d2), one independent source a node")
    for k, node in enumerate(NODES_D):
        text.append(pwl(f"inzd{k}", node, realisation(rng, freqs, psd_d)))
    text.append("* az switches' thermal noise on the preamp's inputs, until az falls")
    gate = (np.arange(KEEP) * DT < AZ_FALL).astype(float)
    for k, node in enumerate(NODES_A):
        text.append(pwl(f"inza{k}", node, gate * realisation(rng, freqs, psd_a)))
    if psd_b is not None:
        text.append("* gain stages' bases below 1 GHz: what .noise finds at v(xa1.bp), one source a base")
        for k, node in enumerate(NODES_B):
            text.append(pwl(f"inzb{k}", node, realisation(rng, freqs, psd_b)))
    if psd_iq is not None:
        text.append("* gain stages' outputs near the pilot: what .noise finds at v(h1p, h1n) within the pilot")
        text.append("* -/+ 1 GHz, as I and Q records (seeded, PWL) on the pilot's carrier, one source a node")
        for k, node in enumerate(NODES_H):
            for part in ("i", "q"):
                values = realisation(rng, freqs, psd_iq)
                text.append(pwl(f"vnzh{part}{k}", f"nzh{part}{k}", values, voltage=True))
            text.append(f"bnzh{k} 0 {node} i = v(nzhi{k}) * cos({2 * math.pi * F_PILOT:.8e} * time)"
                        f" - v(nzhq{k}) * sin({2 * math.pi * F_PILOT:.8e} * time)")
    return "\n".join(text) + "\n"


def main():
    env = Env("sense_noise")
    folder = env.folder
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        ain = f"{pin_mv(corner) / 2000:.6f}"   # a side, V: the pilot's true amplitude (design review T12)
    except ValueError as error:
        raise BenchError(str(error)) from None
    deck = env.deck("sense_noise.sp", "sense_noise.sp", {})
    text_log = [None]
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        nz = pool.submit(env.run, deck, ())
        ends = {}
        for r in (DESIGN_DB - HALF, DESIGN_DB + HALF):
            name = env.deck("sense.sp", f"sense_quiet_{len(ends)}.sp", {"rdb": f"{r:.6f}", "ord": 1, "ain": ain})
            ends[r] = pool.submit(env.run, name, ("sense_dl_v", "sense_do_v", "sense_cmp_v", "sense_d1_op_v",
                                                 "sense_d2_op_v", "sense_d1a_v"))
        nz.result()
        (lo, vlo), (hi, vhi) = sorted((r, f.result()) for r, f in ends.items())
    a, b = vlo["sense_dl_v"], vhi["sense_dl_v"]
    if a == b:
        raise BenchError("l1 - l2 the same at both ends")
    slope = (b - a) / (hi - lo)
    r_i = lo - a / slope
    # the first stage's output o1 - o2: the spread's measure (l1 - l2, behind three stages,
    # compresses beyond ~0.1 V, some tenths of a dB at ss)
    slope_o = (vhi["sense_do_v"] - vlo["sense_do_v"]) / (hi - lo)
    if slope_o == 0:
        raise BenchError("o1 - o2 the same at both ends")

    f_d, s_d = spectrum(folder, "sense_nz_d.txt")
    f_a, s_a = spectrum(folder, "sense_nz_a.txt")
    f_zd, z_d = spectrum(folder, "sense_nz_zd.txt")
    f_za, z_a = spectrum(folder, "sense_nz_za.txt")
    freqs = np.fft.rfftfreq(RECORD, DT)
    # onoise_spectrum is V/sqrt(Hz): PSD = its square
    psd_d = 2 * psd_on(freqs, f_d, s_d ** 2) / psd_on(freqs, f_zd, z_d ** 2)
    psd_a = 2 * psd_on(freqs, f_a, s_a ** 2) / psd_on(freqs, f_za, z_a ** 2)
    # the gain stages: a base's own spectrum (single-ended) below F_SPLIT, the outputs'
    # differential spectrum above it, each as independent currents
    f_b, s_b = spectrum(folder, "sense_nz_b.txt")
    f_zb, z_b = spectrum(folder, "sense_nz_zb.txt")
    f_h, s_h = spectrum(folder, "sense_nz_h.txt")
    f_zh, z_h = spectrum(folder, "sense_nz_zh.txt")
    psd_b = psd_on(freqs, f_b, s_b ** 2) / psd_on(freqs, f_zb, z_b ** 2) * (freqs < F_SPLIT)
    # RF current at an output node, one-sided S_i(f) = 2 S_v / |Z|^2; its I and Q records each
    # carry S_i(f0 + f) + S_i(f0 - f) up to F_BB
    s_i = lambda f: 2 * psd_on(f, f_h, s_h ** 2) / psd_on(f, f_zh, z_h ** 2)
    psd_iq = (s_i(F_PILOT + freqs) + s_i(np.abs(F_PILOT - freqs))) * (freqs < F_BB)
    print(f"sense_nz_h_5g8_nv = {1e9 * float(np.interp(5.8e9, f_h, s_h)):.4g}")
    print(f"sense_nz_b_1m_nv = {1e9 * float(np.interp(1e6, f_b, s_b)):.4g}")
    for mhz in (1, 10, 30):
        print(f"sense_nz_d_{mhz}m_nv = {1e9 * float(np.interp(mhz * 1e6, f_d, s_d)):.4g}")
    print(f"sense_nz_a_10m_nv = {1e9 * float(np.interp(1e7, f_a, s_a)):.4g}")

    runs = []
    for seed in range(1, SEEDS + 1):
        name = f"sense_noise_seed{seed}.spice"
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(sources(seed, freqs, psd_d, psd_a, psd_b, psd_iq))
        runs.append(env.deck("sense.sp", f"sense_noisy_{seed}.sp", {"rdb": f"{r_i:.6f}", "ord": 1, "ain": ain},
                             extra=f".include {name}\n"))
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda d: env.run(d, ("sense_dl_v", "sense_do_v", "sense_cmp_v")), runs))
    dl = np.array([v["sense_dl_v"] for v in results])
    do = np.array([v["sense_do_v"] for v in results])
    ones = sum(v["sense_cmp_v"] > env.vdd / 2 for v in results)
    sigma_v = float(np.std(do, ddof=1))
    sigma_db = sigma_v / abs(slope_o)
    if not math.isfinite(sigma_db) or sigma_v == 0:
        raise BenchError(f"spread {sigma_v} V: the noise sources did nothing")
    print(f"sense_noise_pin_mv = {2000 * float(ain):.4g}")
    print(f"sense_noise_slope_mv_db = {1e3 * abs(slope):.4g}")
    print(f"sense_noise_slope_o_mv_db = {1e3 * abs(slope_o):.4g}")
    print(f"sense_noise_ri_err_db = {r_i - DESIGN_DB:.4f}")
    print(f"sense_noise_do_sigma_mv = {1e3 * sigma_v:.4g}")
    print(f"sense_noise_do_mean_mv = {1e3 * float(np.mean(do)):.4g}")
    print(f"sense_noise_dl_sigma_db = {float(np.std(dl, ddof=1)) / abs(slope):.4f}")
    print(f"sense_noise_ones = {ones}")
    print(f"sense_noise_seeds = {SEEDS}")
    print(f"sense_noise_sigma_db = {sigma_db:.4f}")
    print(f"sense_noise_3sigma_db = {3 * sigma_db:.4f}")
    # what the pilot-off .noise leaves out: the detectors' current with the pilot against their
    # operating point (V(d1) below vdd; the head switch's drop neglected), and the spread if all
    # of it were their shot noise at that current
    ratio = (env.vdd - vlo["sense_d1a_v"]) / (env.vdd - vlo["sense_d1_op_v"])
    print(f"sense_noise_det_i_ratio = {ratio:.3f}")
    print(f"sense_noise_3sigma_shot_bound_db = {3 * sigma_db * math.sqrt(max(ratio, 1.0)):.4f}")
    print(f"sense_noise_runs = {env.count}")
    print(f"sense_noise_core_s = {env.core_s:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"sense_noise bench: {error}", file=sys.stderr)
        sys.exit(1)
