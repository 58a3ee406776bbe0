#!/usr/bin/env python3
"""Writes the made-up run folders of the datasheet test (tests/test_datasheet.py).

Nothing here was simulated: every number is made up by the formulas below, written by the
project for the test, so that the generator (tools/datasheet.py) has a small run of the
form signoff leaves: report.json, spec/values.csv, and nominal run folders with run.log,
post.log and sp_code<c>.data, and core/report.json, a kp_core run's report. Two corners, tt and ff; four rows (f0_shift with 3 samples,
p1db, power at tt, nf as a stretch row) and one row that no bench measures (sfdr, pending).

    python3 tests/cases/datasheet/make_case.py     # rewrites run/, schem/ and core/ beside it
"""

import json
import math
import os
import shutil

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
CORNERS = {"tt": 0.0, "ff": 1.0}  # corner: a made-up shift of f0 and gain
CODES = range(8)
FREQ = np.array([0.01, 2, 4, 4.6, 5.2, 5.5, 5.7, 5.8, 5.9, 6.1, 6.4, 7, 10, 15, 20]) * 1e9
M = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def code_figures(corner, code):
    shift = CORNERS[corner]
    return {"f0": 5.80 - 0.008 * code + 0.06 * shift, "bw": 0.85 - 0.006 * code - 0.05 * shift,
            "gain": -1.6 + 0.4 * code - 1.0 * shift, "rej4g6": 19 + 0.2 * code, "rej7g0": 11 + 0.4 * code}


def sp_data(corner, code):
    """A made-up two-pole band pass: single-ended S of a purely differential network."""
    x = code_figures(corner, code)
    f0, q, g = x["f0"] * 1e9, x["f0"] / x["bw"], 10 ** (x["gain"] / 20)
    detune = 1j * q * (FREQ / f0 - f0 / FREQ)
    sdd21 = g / (1 + detune) ** 2
    sdd11 = 0.95 * detune / (1 + detune)
    smm = np.zeros((len(FREQ), 4, 4), complex)
    smm[:, 0, 0], smm[:, 1, 0], smm[:, 0, 1], smm[:, 1, 1] = sdd11, sdd21, sdd21, 0.4
    smm[:, 2, 2] = smm[:, 3, 3] = 0.9
    smm[:, 3, 2] = smm[:, 2, 3] = 0.05
    s = M.T @ smm @ M
    names = [f"S_{i}_{j}" for i in range(1, 5) for j in range(1, 5)]
    lines = ["frequency " + " ".join(f"{n} {n}" for n in names)]
    for k, f in enumerate(FREQ):
        words = [f"{f:.6g}"] + [f"{part:.6g}" for i in range(4) for j in range(4) for part in (s[k, i, j].real, s[k, i, j].imag)]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def sp_post(corner, sample=0):
    figures = {c: code_figures(corner, c) for c in CODES}
    lines = []
    for c, x in figures.items():
        lines += [f"f0_code{c}_ghz = {x['f0'] + 0.001 * sample:.6g}", f"bw_code{c}_ghz = {x['bw']:.6g}",
                  f"gain_code{c}_db = {x['gain']:.6g}", f"rej4g6_code{c}_db = {x['rej4g6']:.6g}",
                  f"rej7g0_code{c}_db = {x['rej7g0']:.6g}"]
    f0 = [x["f0"] for x in figures.values()]
    lines += [f"f0_shift_mhz = {(max(f0) - min(f0)) * 1e3 + sample:.6g}",
              f"zero_db_code = {min(CODES, key=lambda c: abs(figures[c]['gain']))}"]
    return "\n".join(lines) + "\n"


def p1db_log(corner):
    figures = {c: code_figures(corner, c) for c in CODES}
    zero = min(CODES, key=lambda c: abs(figures[c]["gain"]))
    lines = ["made-up p1db run log", f"zero_db_code_search: code {zero} at {figures[zero]['f0'] * 1e9:.6g} Hz"]
    for c in CODES:
        g = figures[c]["gain"]
        for pin in (-30, -18, -15, -12, -9):
            lines.append(f"p1db: code {c} pin {pin} dBm gain {g - 0.5 * 2 ** ((pin + 18) / 3) * 0.2:.6g} dB")
        lines.append(f"p1db_code{c}_dbm = {-9 - 0.3 * c:.6g}")
        if c == zero:
            lines.append(f"ip1db_dbm = {-9 - 0.3 * c:.6g}")
    return "\n".join(lines) + "\n", -9 - 0.3 * zero


def write(path, text):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write(text)


def run_folder(name, netlist, with_data):
    top = os.path.join(HERE, name)
    shutil.rmtree(top, ignore_errors=True)
    values = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        folder = os.path.join(top, "spec", "sp", corner)
        write(os.path.join(folder, "run.log"), "made-up sp run log\n")
        write(os.path.join(folder, "post.log"), sp_post(corner))
        if with_data:
            for code in CODES:
                write(os.path.join(folder, f"sp_code{code}.data"), sp_data(corner, code))
        for sample in (1, 2, 3):
            shift = float(sp_post(corner, sample).split("f0_shift_mhz = ")[1].split()[0])
            values.append(f"f0_shift,{corner} sample {sample},{shift},MHz,{netlist}")
        log, p1 = p1db_log(corner)
        write(os.path.join(top, "spec", "p1db", corner, "run.log"), log)
        values.append(f"p1db,{corner},{p1 - (0.2 if netlist == 'schematic' else 0):.6g},dBm,{netlist}")
        values.append(f"nf,{corner},{10.5 + CORNERS[corner]:.6g},dB,{netlist}")
    values.append(f"power,tt,8.25,mW,{netlist}")
    write(os.path.join(top, "spec", "values.csv"), "\n".join(values) + "\n")
    return top


def main():
    top = run_folder("run", "configured", True)
    run_folder("schem", "schematic", False)
    report = {
        "version": "made up", "name": "kunpass", "verdict": "OPEN",
        "figures": {"kp_core.area_um2": 12345.6},
        "checks": {"spec": {"status": "fail", "items": [
            {"name": "f0_shift", "status": "pass", "text": "made up"},
            {"name": "p1db", "status": "pass", "text": "made up"},
            {"name": "power", "status": "pass", "text": "made up"},
            {"name": "sfdr", "status": "fail", "text": "made up: no bench named model"}],
            "notes": ["stretch row nf, met: made up"]}}}
    write(os.path.join(top, "report.json"), json.dumps(report, indent=1) + "\n")
    core = {
        "version": "made up", "name": "kp_core", "verdict": "PASS", "figures": {"kp_core.area_um2": 23456.7},
        "checks": {name: {"status": "pass", "items": [{"name": "kp_core", "status": "pass", "text": f"made-up {name}"}]}
                   for name in ("drc", "lvs", "pex", "spec")}}
    write(os.path.join(HERE, "core", "report.json"), json.dumps(core, indent=1) + "\n")


if __name__ == "__main__":
    main()
