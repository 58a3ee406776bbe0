#!/usr/bin/env python3
"""The model bench of kunpass: block simulations -> model parameters -> model against transistors.

A command bench of signoff/kunpass.toml. At the corner that signoff gives (SIGNOFF_CORNER,
_TEMP, _VDD, _CAP), in $SIGNOFF_DIR, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST (kp_core as
signoff extracts it), it runs the plain decks in model/decks/, two at a time, one thread each:

    cells.sp    the two gm cells in place: Y at r1 and r2 per code, gate transfer, .noise
    g3.sp       the cells' differential DC I-V per code (its slope checks the AC read)
    g3rf.sp     the cells driven at f0 with growing amplitude per code (cubic term, P1dB)
    buf.sp      R_T and the buffer as a two-port (four-port S), its input and output noise
    sense.sp    the sensing chain idle (the tune mode's detectors, ten low): its admittance at
                the input pins and at the output pins, a shunt at each
    filter.sp   the whole filter (kp_top, extracted core): Sdd21 per code, f0, the 0 dB code,
                and noise.sp's NF at the 0 dB code
    twotone.sp  (tt only) a two-tone transient of the whole filter at the 0 dB code

then fits the model (model/kunpass.py) and prints, per code, the model's and the transistors'
|Sdd21| at the transistors' f0 and their difference, the model's P1dB, IIP3, NF and SFDR,
and the figures of the rows:

    s21_error_db   worst |model - transistors| over the 0 dB code and every code below it
    sfdr_db        the model's two-tone SFDR in 1 MHz at the 0 dB code

with, beside them, the model's NF against filter.sp's and (tt) the model's IIP3 against the
two-tone transient at the same tones. Touchstone files of Sdd per code: $SIGNOFF_DIR/
kunpass_model_code<c>.s2p. Each deck's end is printed as it comes and written to
$SIGNOFF_DIR/progress.log, which `make model` (tools/model.py) follows while signoff runs the
bench (design review E5). Exits non-zero when a simulation, a file or a fit fails.
"""

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kunpass  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
CODES = range(8)
TONE_GRID = 100e6  # the two-tone transient's tones: neighbours on this grid around f0
P_TONE_DBM = -20.0  # each tone's available power in the transient (well below P1dB)
SETTLE_NS = 6.0  # the filter's envelope settles with tau ~0.6 ns (benches/p1db.sp)
RF_AMPS = (0.01, 0.03, 0.06, 0.1, 0.15, 0.2, 0.3, 0.45, 0.6, 0.8, 1.0)  # g3rf.sp's drive, V peak differential
RF_FREQ = 1 / 172e-12  # g3rf.sp's tone
RF_WINDOW = (2.6e-9 - 5 / RF_FREQ, 2.6e-9)  # its last five periods


class BenchError(Exception):
    pass


# ---- running ngspice ----------------------------------------------------------------------


def spiceinit(pdk_root):
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, name)
        if not os.path.isfile(path):
            raise BenchError(f"kit OSDI model missing: {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


# The levels above the cells that signoff supplies: the ladders (the fixture), the sensing
# chain's top and kp_top; the decks of the command benches (model, kick, tune) include them
# through one env file.
FIXTURE = ("spice/kp_res.spice", "spice/kp_sense.spice", "spice/kp_top.spice")


def write_env(folder, name, who, header, netlist):
    """In folder: name (signoff's header and cells, then the fixture from spice/) and the
    .spiceinit with the kit's OSDI models, for a command bench's decks."""
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BenchError(f"missing: {path}")
    with open(os.path.join(folder, name), "w") as handle:
        handle.write(f"* {who}'s netlists: signoff's header and cells, the fixture from spice/\n")
        for path in (header, netlist) + tuple(os.path.join(ROOT, p) for p in FIXTURE):
            handle.write(f".include {path}\n")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit(os.environ.get("PDK_ROOT", "")))


PROGRESS = "progress.log"  # a line a deck as it ends, for `make model` to print while it runs
_progress_lock = threading.Lock()


def progress(folder, line):
    """One line on stdout and in $SIGNOFF_DIR/progress.log (signoff shows the bench's output only
    when it ends; tools/model.py follows this file meanwhile)."""
    with _progress_lock:
        print(line, flush=True)
        with open(os.path.join(folder, PROGRESS), "a") as handle:
            handle.write(line + "\n")


def run_deck(folder, deck, expect, who="model"):
    """ngspice -b on one deck in folder; fails on a non-zero exit, an error line or a missing file.
    Its end, with its time, goes to the progress file (a line starting 'WHO:')."""
    start = time.monotonic()
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        rc = subprocess.call(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = open(log).read()
    errors = [line for line in text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.I) or "simulation(s) aborted" in line.lower()
              or "timestep too small" in line.lower()]
    if rc != 0 or errors:
        raise BenchError(f"{deck}: ngspice exit {rc}; {errors[:3]} (see {log})")
    missing = [name for name in expect if not os.path.isfile(os.path.join(folder, name))]
    if missing:
        raise BenchError(f"{deck}: did not write {missing[:3]} (see {log})")
    progress(folder, f"{who}: {deck} done in {time.monotonic() - start:.0f} s")
    return text


def read_data(path):
    """ngspice wrdata (wr_singlescale, wr_vecnames): {name: vector}; a complex vector is
    written as two columns under one name."""
    with open(path) as handle:
        lines = [line for line in handle.read().split("\n") if line.strip()]
    if len(lines) < 2:
        raise BenchError(f"{path}: no data")
    header = lines[0].split()
    data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    if data.shape[1] != len(header):
        raise BenchError(f"{path}: {data.shape[1]} columns against a header of {len(header)}")
    out, k = {}, 0
    while k < len(header):
        name = header[k]
        if k + 1 < len(header) and header[k + 1] == name:
            out[name] = data[:, k] + 1j * data[:, k + 1]
            k += 2
        else:
            out[name] = data[:, k]
            k += 1
    return out


def figure(text, name):
    m = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not m:
        raise BenchError(f"filter.sp printed no {name}")
    return float(m[-1])


# ---- the transistor side ------------------------------------------------------------------


def band(f, s21):
    """f0 (geometric centre of the -3 dB band around the maximum) and |S21| there, in dB."""
    g = 20 * np.log10(np.abs(s21))
    k = int(np.argmax(g))
    i, j = k, k
    while i > 0 and g[i - 1] >= g[k] - 3:
        i -= 1
    while j < len(g) - 1 and g[j + 1] >= g[k] - 3:
        j += 1
    if i == 0 or j == len(g) - 1:
        raise BenchError("transistors: the -3 dB band runs off the sweep")
    fl = np.interp(g[k] - 3, [g[i - 1], g[i]], [f[i - 1], f[i]])
    fh = np.interp(g[k] - 3, [g[j + 1], g[j]], [f[j + 1], f[j]])
    f0 = math.sqrt(fl * fh)
    return f0, float(np.interp(f0, f, g))


def dft_amplitude(t, v, freq):
    """Peak amplitude of the component at freq over a window of whole periods."""
    return 2 * abs(np.mean(v * np.exp(-2j * np.pi * freq * t)))


def twotone_iip3(folder, f1, f2):
    d = read_data(os.path.join(folder, "twotone.data"))
    t, v = d["time"], d["vod"]
    window = 1 / TONE_GRID
    t_end = t[-1]
    sel = t >= t_end - window - 1e-15
    t, v = t[sel][:-1], v[sel][:-1]
    if abs((t[-1] - t[0]) + (t[1] - t[0]) - window) > 1e-3 * window:
        raise BenchError("twotone: the window is not 1/df long")
    a1, a2 = dft_amplitude(t, v, f1), dft_amplitude(t, v, f2)
    lo, hi = dft_amplitude(t, v, 2 * f1 - f2), dft_amplitude(t, v, 2 * f2 - f1)
    def dbm(a):
        return 10 * math.log10(a ** 2 / (2 * 2 * kunpass.R0) / 1e-3)
    iip3_lo = P_TONE_DBM + (dbm(a1) - dbm(lo)) / 2
    iip3_hi = P_TONE_DBM + (dbm(a2) - dbm(hi)) / 2
    return min(iip3_lo, iip3_hi), (dbm(a1), dbm(a2), dbm(lo), dbm(hi))


def simulate(folder, corner):
    """Runs the decks, two at a time; returns their logs and the two-tone's (f1, f2) or None."""
    jobs = {
        "filter.sp": [f"filter_ac_{c}.data" for c in CODES],
        "cells.sp": [f"cells_{k}_{c}.data" for c in CODES for k in ("ac", "noise1", "noise2")],
        "g3rf.sp": [f"g3rf_{c}_{k}.data" for c in CODES for k in range(len(RF_AMPS))],
        "g3.sp": [f"g3_{c}.data" for c in CODES],
        "buf.sp": ["buf_sp.data", "buf_noise_in.data", "buf_noise_out.data"],
        "sense.sp": ["sense_yin.data", "sense_yout.data"],
    }
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(run_deck, folder, name, files) for name, files in jobs.items()}
        logs["filter.sp"] = futures["filter.sp"].result()
        zcode = int(figure(logs["filter.sp"], "filter_zcode"))
        zf0 = figure(logs["filter.sp"], "filter_zf0")
        twotone = None
        if corner == "tt":
            f1 = math.floor(zf0 / TONE_GRID) * TONE_GRID
            f2 = f1 + TONE_GRID
            vt = math.sqrt(8 * 2 * kunpass.R0 * 1e-3 * 10 ** (P_TONE_DBM / 10)) / 2
            tstop = SETTLE_NS * 1e-9 + 1 / TONE_GRID
            with open(os.path.join(folder, "twotone_param.spice"), "w") as handle:
                handle.write(f".param code={zcode} f1={f1:.6e} f2={f2:.6e} vt={vt:.9e}\n")
                handle.write(f".csparam tstep_c=1e-12\n.csparam tstop_c={tstop:.6e}\n")
            twotone = (pool.submit(run_deck, folder, "twotone.sp", ["twotone.data"]), f1, f2)
        for name, fut in futures.items():
            logs[name] = fut.result()
        if twotone:
            twotone[0].result()
            twotone = twotone[1:]

    return logs, twotone


# ---- main ---------------------------------------------------------------------------------


def main():
    env = {k: os.environ.get(k, "") for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                              "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD", "SIGNOFF_CAP")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
    folder, corner = env["SIGNOFF_DIR"], env["SIGNOFF_CORNER"]
    temp_c = float(env["SIGNOFF_TEMP"])
    pdk = os.environ.get("PDK_ROOT", "")
    models_dir = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "models")
    for path in (env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], models_dir):
        if not os.path.exists(path):
            raise BenchError(f"missing: {path}")

    # the run folder: the decks, the fixture around the core, the kit's OSDI models
    write_env(folder, "model_env.spice", "the model bench", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    for name in os.listdir(DECKS):
        shutil.copy(os.path.join(DECKS, name), folder)
    shutil.copy(os.path.join(ROOT, "benches", "zero_db_code.inc"), folder)
    for stale in os.listdir(folder):
        if stale.endswith(".data") or stale.endswith(".s2p") or stale == PROGRESS:
            os.remove(os.path.join(folder, stale))

    logs, twotone = simulate(folder, corner)
    evaluate(folder, env, models_dir, logs, twotone)


def evaluate(folder, env, models_dir, logs, twotone):
    """Reads the runs, fits the model, prints the comparison and the figures."""
    corner, temp_c = env["SIGNOFF_CORNER"], float(env["SIGNOFF_TEMP"])
    zcode = int(figure(logs["filter.sp"], "filter_zcode"))
    # ---- parameters: the netlists
    mim = kunpass.kit_mim(models_dir, env["SIGNOFF_CAP"])
    mims, wires = kunpass.core_capacitors(env["SIGNOFF_NETLIST"], mim, temp_c)
    c01 = kunpass.coupling(mims, wires, "inp", "inn", "r1p", "r1n")
    c12 = kunpass.coupling(mims, wires, "r1p", "r1n", "r2p", "r2n")
    c_in = kunpass.input_shunt(wires)
    c01_mim = 0.5 * (mims.get(("inp", "r1p"), 0) + mims.get(("inn", "r1n"), 0))
    c12_mim = 0.5 * (mims.get(("r1p", "r2p"), 0) + mims.get(("r1n", "r2n"), 0))
    if not (c01_mim > 0 and c12_mim > 0):
        raise BenchError("the extracted kp_core holds no cap_cmim inp-r1p or r1p-r2p")
    res_path = os.path.join(ROOT, "spice", "kp_res.spice")
    lad1, _ = kunpass.ladder_elements(res_path, "kp_res1")
    lad2, _ = kunpass.ladder_elements(res_path, "kp_res2")
    print(f"model: corner {corner}, {temp_c:g} C, vdd {env['SIGNOFF_VDD']} V, MIM cap_{env['SIGNOFF_CAP']}")
    print(f"model_c01_ff = {c01 * 1e15:.3f}")
    print(f"model_c01_mim_ff = {c01_mim * 1e15:.3f}")
    print(f"model_c12_ff = {c12 * 1e15:.3f}")
    print(f"model_c12_mim_ff = {c12_mim * 1e15:.3f}")
    print(f"model_cin_ff = {c_in * 1e15:.3f}")
    print(f"model_r1_ladder_q = {kunpass.ladder_q(5.8e9, lad1):.4f}")
    print(f"model_r2_ladder_q = {kunpass.ladder_q(5.8e9, lad2):.4f}")

    # ---- parameters: the buffer
    bsp = read_data(os.path.join(folder, "buf_sp.data"))
    fgrid = np.real(bsp["frequency"])
    S4 = np.stack([np.stack([bsp[f"S_{i}_{j}"] for j in range(1, 5)], axis=1) for i in range(1, 5)], axis=1)
    y_buf = kunpass.buffer_y(fgrid, S4)
    # ---- parameters: the sensing chain idle, a shunt at the input and at the output pins
    y_sense = {}
    for side in ("in", "out"):
        d = read_data(os.path.join(folder, f"sense_y{side}.data"))
        if not np.allclose(np.real(d["frequency"]), fgrid):
            raise BenchError("sense.sp and buf.sp frequency grids differ")
        y_sense[side] = d[f"y_{side}"]
    k58 = int(np.argmin(abs(fgrid - 5.8e9)))
    for side in ("in", "out"):
        print(f"model_sense_c{side}_5g8_ff = {y_sense[side][k58].imag / (2 * np.pi * fgrid[k58]) * 1e15:.3f}")
    bni = read_data(os.path.join(folder, "buf_noise_in.data"))
    bno = read_data(os.path.join(folder, "buf_noise_out.data"))
    fn = bni["frequency"]
    s_buf_in = 2 * bni["inoise_spectrum"] ** 2
    y22 = np.interp(fn, fgrid, y_buf[:, 1, 1].real) + 1j * np.interp(fn, fgrid, y_buf[:, 1, 1].imag)
    s_buf_out = bno["onoise_spectrum"] ** 2 / 2 * np.abs(y22 + 1 / kunpass.R0) ** 2
    print(f"model_buf_gin_5g8_ms = {y_buf[k58, 0, 0].real * 1e3:.4f}")
    print(f"model_buf_cin_5g8_ff = {y_buf[k58, 0, 0].imag / (2 * np.pi * fgrid[k58]) * 1e15:.3f}")

    # ---- the transistors' side
    trans = {}
    for c in CODES:
        d = read_data(os.path.join(folder, f"filter_ac_{c}.data"))
        trans[c] = band(np.real(d["frequency"]), d["s21"])
    nf_trans = figure(logs["filter.sp"], "filter_nf_db")
    temp_k = figure(logs["filter.sp"], "filter_temp_k")

    # ---- per code: the cells, the model, the comparison
    print("code  f0_tr/GHz  |S21|_tr/dB  |S21|_model/dB  diff/dB  f0_model/GHz  G1(f0)/mS  C1(f0)/fF  "
          "g3_1/mA/V3  P1dB/dBm  IIP3/dBm  NF/dB  SFDR/dB")
    errors, results = [], {}
    for c in CODES:
        a = read_data(os.path.join(folder, f"cells_ac_{c}.data"))
        n1 = read_data(os.path.join(folder, f"cells_noise1_{c}.data"))
        n2 = read_data(os.path.join(folder, f"cells_noise2_{c}.data"))
        g = read_data(os.path.join(folder, f"g3_{c}.data"))
        if not np.allclose(np.real(a["frequency"]), fgrid):
            raise BenchError("cells.sp and buf.sp frequency grids differ")
        y1 = kunpass.cell_admittance(a["y1"], fgrid, c01 + c12)
        y2 = kunpass.cell_admittance(a["y2"], fgrid, c12)
        vd = g["v-sweep"]
        fit1, fit2 = kunpass.fit_cubic(vd, g["i1"]), kunpass.fit_cubic(vd, g["i2"])
        # the DC fit and the AC read must agree on the cell's low-frequency conductance
        for k, fit, y in ((1, fit1, y1), (2, fit2, y2)):
            if abs(fit["g1"] - y[0].real) > 0.05 * abs(y[0].real) + 20e-6:
                raise BenchError(f"code {c}: cell {k} DC g1 {fit['g1']*1e3:.4f} mS against AC {y[0].real*1e3:.4f} mS at 10 MHz")
        # the RF amplitude sweep: Y(A) a side, then g3 and the describing function
        amp, yrf = {1: [], 2: []}, {1: [], 2: []}
        for kk, a_d in enumerate(RF_AMPS):
            r = read_data(os.path.join(folder, f"g3rf_{c}_{kk}.data"))
            sel = (r["time"] >= RF_WINDOW[0] - 1e-15) & (r["time"] < RF_WINDOW[1] - 1e-15)
            if abs(sel.sum() * 1e-12 - 5 / RF_FREQ) > 0.5e-12:
                raise BenchError(f"g3rf_{c}_{kk}.data: the window is not five periods of 1 ps steps")
            for k in (1, 2):
                a_side, y_a = kunpass.large_signal_admittance(r["time"][sel], r["vd"][sel], r[f"i{k}"][sel], RF_FREQ)
                if abs(2 * a_side - a_d) > 1e-3 * a_d:
                    raise BenchError(f"g3rf_{c}_{kk}.data: drive {2*a_side:.4g} V, not {a_d} V")
                amp[k].append(a_side)
                yrf[k].append(y_a)
        g3rf = {}
        for k, y_small in ((1, y1), (2, y2)):
            g3rf[k], table = kunpass.fit_compression(amp[k], yrf[k])
            g3rf[k, "table"] = table
            # the sweep's smallest drive and the AC read agree on G at f0
            y_ac = np.interp(RF_FREQ, fgrid, (a[f"y{k}"]).real)
            if abs(yrf[k][0].real - y_ac) > 0.1 * abs(y_ac) + 50e-6:
                raise BenchError(f"code {c}: cell {k} G at f0 {yrf[k][0].real*1e3:.4f} mS (transient) against {y_ac*1e3:.4f} mS (AC)")
        fnoise = n1["frequency"]
        def on_grid(x):
            return np.interp(fgrid, fnoise, x, left=np.nan, right=np.nan)
        p = {
            "f": fgrid, "temp": temp_k, "c01": c01, "c12": c12, "c_in": c_in,
            "y_lad1": lambda f: kunpass.ladder_admittance(f, lad1),
            "y_lad2": lambda f: kunpass.ladder_admittance(f, lad2),
            "y_cell1": y1, "y_cell2": y2,
            "g3_1": g3rf[1], "g3_2": g3rf[2], "dy_1": g3rf[1, "table"], "dy_2": g3rf[2, "table"],
            "s_cell1": on_grid(2 * n1["inoise_spectrum"] ** 2), "s_cell2": on_grid(2 * n2["inoise_spectrum"] ** 2),
            "y_buf": y_buf, "s_buf_in": on_grid(s_buf_in), "s_buf_out": on_grid(s_buf_out),
            "y_sense_in": y_sense["in"], "y_sense_out": y_sense["out"],
        }
        model = kunpass.Filter(p)
        f0_tr, s21_tr = trans[c]
        s21_model = 20 * math.log10(abs(model.s_params([f0_tr])[0, 1, 0]))
        diff = s21_model - s21_tr
        f0_m, bw_m = model.f0()
        nf_m, parts = model.noise_figure([f0_m])
        nf_m = float(nf_m[0])
        iip3 = model.iip3(f0_m - 0.5e6, f0_m + 0.5e6)
        p1, p1_note = model.p1db(f0_m)
        sf = kunpass.sfdr(iip3, nf_m)
        ycell = model.at("y_cell1", [f0_tr])[0]
        results[c] = dict(model=model, f0=f0_m, nf=nf_m, iip3=iip3, sfdr=sf, parts=parts, diff=diff,
                          g3=g3rf, g3dc=(fit1["g3"], fit2["g3"]))
        print(f"{c:4d}  {f0_tr/1e9:9.4f}  {s21_tr:11.3f}  {s21_model:14.3f}  {diff:7.3f}  {f0_m/1e9:12.4f}  "
              f"{-ycell.real*1e3:9.4f}  {ycell.imag/(2*np.pi*f0_tr)*1e15:9.2f}  {g3rf[1].real*1e3:10.3f}  "
              f"{p1_note}{p1:7.2f}  {iip3:8.2f}  {nf_m:5.2f}  {sf:7.2f}")
        model.network(fgrid, f"kunpass_model_code{c}").write_touchstone(
            os.path.join(folder, f"kunpass_model_code{c}"), skrf_comment=False,
            write_z0=False)
        if c <= zcode:
            errors.append(abs(diff))
    for c in CODES:
        print(f"model_s21_code{c}_db = {20*math.log10(abs(results[c]['model'].s_params([trans[c][0]])[0,1,0])):.4f}")
        print(f"trans_s21_code{c}_db = {trans[c][1]:.4f}")
        print(f"s21_diff_code{c}_db = {results[c]['diff']:.4f}")
    z = results[zcode]
    print(f"model_zcode = {zcode}")
    print(f"model_nf_db = {z['nf']:.3f}")
    print(f"trans_nf_db = {nf_trans:.3f}")
    print("model: noise shares at f0, 0 dB code: " +
          ", ".join(f"{k} {float(v[0]) * 100:.1f} %" for k, v in z["parts"].items()))
    print(f"model_iip3_dbm = {z['iip3']:.3f}")
    for k in (1, 2):
        g = z["g3"][k]
        print(f"model_g3_cell{k}_ma_v3 = {g.real*1e3:.3f}")
        print(f"model: cell {k} at the 0 dB code: g3 at f0 {g.real*1e3:.3f}{g.imag*1e3:+.3f}j mA/V^3 a side, "
              f"at DC {z['g3dc'][k-1]*1e3:.3f} mA/V^3")
        s_i = float(z["model"].at(f"s_cell{k}", [z["f0"]])[0])
        g_neg = -float(z["model"].at(f"y_cell{k}", [z["f0"]])[0].real)
        print(f"model: cell {k} noise current at f0 {math.sqrt(s_i)*1e12:.3f} pA/sqrt(Hz) a side, "
              f"{s_i / (4 * kunpass.K_B * temp_k * g_neg):.3f} x 4kT G_neg")
    if twotone:
        f1, f2 = twotone
        tr_iip3, (pa, pb, pl, ph) = twotone_iip3(folder, f1, f2)
        m_iip3 = z["model"].iip3(f1, f2)
        print(f"model: two-tone at {f1/1e9:.2f} and {f2/1e9:.2f} GHz, {P_TONE_DBM:g} dBm a tone: transistors' "
              f"tones {pa:.2f}, {pb:.2f} dBm, products {pl:.2f}, {ph:.2f} dBm")
        print(f"model_iip3_twotone_dbm = {m_iip3:.3f}")
        print(f"trans_iip3_twotone_dbm = {tr_iip3:.3f}")
    print("model: Touchstone files (Sdd, 100 ohm) " + os.path.join(folder, "kunpass_model_code<c>.s2p"))
    print(f"s21_error_db = {max(errors):.4f}")
    print(f"sfdr_db = {z['sfdr']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError, OSError, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
