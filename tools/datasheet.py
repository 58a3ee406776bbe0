#!/usr/bin/env python3
"""kunpass datasheet: docs/datasheet.md and its plots, from a sign-off run and a schematic run.

    python3 tools/datasheet.py --run build/signoff/kunpass --schematic build/schem \
        --name "R3, 2026-12-23" [--out docs/datasheet.md] [--plots docs/plots]

What it reads, all of it needed (a missing file or figure stops it with status 1, and it
writes nothing; it never puts a blank or a 0 where a figure is missing):
- the configuration (signoff/kunpass.toml and what it includes): rows, limits, corners;
- signoff/pending: the reason of every row that the run did not measure (only a row listed
  there may stand unmeasured);
- the sign-off run (`signoff run`, its out folder): report.json, spec/values.csv, and each
  bench's nominal run folder spec/BENCH/CORNER/ (run.log, post.log; sp_code<c>.data);
- the schematic run (`signoff sim ... --schematic`, its out folder): spec/values.csv and the
  same nominal run folders;
- spice/kp_top.spice and spice/kp_core.spice: the pins, in the subcircuits' order.

A row's figure at a corner is its value in values.csv under that corner. A row with samples
has only its samples there, so its nominal figure is read from the bench's nominal run
folder as signoff reads it ("name = number" lines of run.log, post.log or command.log, the
worst where a name is printed more than once); the mismatch spread is the least and greatest
over its samples, and there must be as many as the row asks for.

The plots (matplotlib) come from the sign-off run's nominal runs: sp_code<c>.data of the sp
bench at each corner, the "p1db: code c pin P dBm gain G dB" lines of the p1db bench at the
0 dB code. The `model` bench, where the run has one, prints per code model_s21_code<c>_db
and trans_s21_code<c>_db (the model's and the transistors' |S21| at f0), and may leave
kunpass_model_code<c>.s2p (Sdd, Touchstone) beside them; without the bench the datasheet
says that the model is not in the run.
"""

import argparse
import csv
import importlib.util
import io
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = range(8)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# "name = number", and ngspice's measure lines "name = number at= ..." (also from=, targ=).
PRINTED = re.compile(rf"^[ \t]*(\w+)[ \t]*=[ \t]*({NUMBER})(?:[ \t]+\w+[ \t]*=.*)?[ \t]*$", re.M)
LOGS = ("run.log", "post.log", "command.log")
MODEL_NAMES = ("model_s21_code{c}_db", "trans_s21_code{c}_db")


# The drawn cells, each with its own sign-off configuration (signoff/CELL.toml) and picture
# (docs/CELL_layout.png): what it is, and the make variable that names its run.
DRAWN = {"kp_core": ("The drawn core", "CORE"), "kp_buf": ("The drawn output buffer", "BUF")}


class Missing(Exception):
    """A file or figure the datasheet needs: the generator stops, and writes nothing."""


# ---- the configuration ----------------------------------------------------


def load_config(path, root):
    """The configuration and the files it includes (paths from the project's root), merged:
    {'corner': [...], 'spec': [...], 'bench': [...]}, each entry tagged with its file."""
    merged = {"corner": [], "spec": [], "bench": [], "cell": []}

    def take(name):
        try:
            with open(name, "rb") as handle:
                data = tomllib.load(handle)
        except OSError as error:
            raise Missing(f"cannot read the configuration {name}: {error.strerror}") from None
        includes = data.get("include", [])
        for other in [includes] if isinstance(includes, str) else includes:
            take(os.path.join(root, other))
        for key in merged:
            for entry in data.get(key, []):
                merged[key].append(dict(entry, _file=name))

    take(path)
    if not merged["corner"] or not merged["spec"]:
        raise Missing(f"{path}: no [[corner]] or no [[spec]] rows")
    return merged


def load_pending(path):
    """{key: reason} of signoff/pending."""
    found = {}
    try:
        with open(path) as handle:
            for line in handle:
                if line.strip() and not line.startswith("#"):
                    key, _, reason = line.strip().partition(" ")
                    found[key] = reason.strip()
    except OSError as error:
        raise Missing(f"cannot read {path}: {error.strerror}") from None
    return found


def row_corners(row, corners):
    return row.get("corners") or [c["name"] for c in corners]


def point(row, corner):
    """Where signoff files a row's run: the corner, and the row's `at` settings as it writes them
    ("ss temp=85", "ff vdd=1.08"); its run folder is the same with '_' for the spaces and '='."""
    at = row.get("at") or {}
    return " ".join([corner] + [f"{k}={float(v):g}" for k, v in at.items()])


def limit_words(row):
    words = [f"{w} {row[k]:g}" for w, k in (("≥", "min"), ("≤", "max")) if k in row]
    return " and ".join(words) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    """Distance inside the limit (negative outside), as signoff judges the worst value."""
    return min([s * (value - row[k]) for s, k in ((1, "min"), (-1, "max")) if k in row], default=0)


# ---- a run's figures -------------------------------------------------------


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise Missing(f"cannot read {path}: {error.strerror}") from None


class Run:
    """One out folder of signoff: values.csv and the benches' run folders."""

    def __init__(self, folder, label):
        self.folder, self.label = folder, label
        self.values = {}
        path = os.path.join(folder, "spec", "values.csv")
        text = read_text(path)
        for entry in csv.DictReader(io.StringIO(text)):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError, KeyError):
                raise Missing(f"{path}: row {entry.get('row')!r} at {entry.get('where')!r} has no number") from None
            if not math.isfinite(value):
                raise Missing(f"{path}: row {entry['row']} at {entry['where']} is {entry['value']}")
            self.values.setdefault(entry["row"], []).append((entry["where"], value, entry.get("netlist", "")))

    def run_folder(self, bench, corner):
        return os.path.join(self.folder, "spec", bench, corner.replace(" ", "_").replace("=", "_"))

    def printed(self, bench, corner):
        """{name: [values]} of the "name = number" lines of a nominal run: a deck's run.log and
        post.log, or a command bench's command.log."""
        folder = self.run_folder(bench, corner)
        found, logs = {}, [os.path.join(folder, n) for n in LOGS]
        if not self.ran(bench, corner):
            raise Missing(f"{self.label}: no run of bench {bench} at {corner} (no run.log or command.log in {folder})")
        for log in logs:
            if os.path.exists(log):
                for name, number in PRINTED.findall(read_text(log)):
                    found.setdefault(name.lower(), []).append(float(number))
        return found

    def ran(self, bench, corner):
        folder = self.run_folder(bench, corner)
        return any(os.path.exists(os.path.join(folder, n)) for n in ("run.log", "command.log"))

    def nominal(self, row, corner):
        """(value, netlist) of a row at a corner, without mismatch."""
        for where, value, netlist in self.values.get(row["name"], []):
            if where == corner:
                return value, netlist
        if not row.get("samples"):
            raise Missing(f"{self.label}: no figure {row['figure']} at {corner} (row {row['name']}) in values.csv")
        # A row with samples has only its samples in values.csv: its nominal run prints the figure.
        bench, _, name = row["figure"].rpartition(".")
        folder = self.run_folder(bench, corner)
        if " " in corner and not self.ran(bench, corner) and self.samples(row, corner):
            # a row at a point off the corner (its `at`) with samples: signoff runs only them
            return None, ""
        numbers = self.printed(bench, corner).get(name.lower()) if self.ran(bench, corner) else None
        if not numbers:
            raise Missing(f"{self.label}: no figure {row['figure']} at {corner} (row {row['name']}), "
                          f"neither in values.csv nor printed in {folder}")
        netlists = {n for w, _, n in self.values.get(row["name"], []) if w.split()[0] == corner}
        return min(numbers, key=lambda v: margin(row, v)), netlists.pop() if len(netlists) == 1 else ""

    def samples(self, row, corner):
        return [v for w, v, _ in self.values.get(row["name"], []) if re.fullmatch(rf"{re.escape(corner)} sample \d+", w)]

    def measured(self, row):
        return row["name"] in self.values


# ---- one tree -----------------------------------------------------------------


def subckts(text):
    """{name: body lines} of the .subckt blocks of a netlist, comments and spacing left out."""
    found = {}
    for hit in re.finditer(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends\b", text):
        found[hit[1].lower()] = [" ".join(line.split()).lower() for line in hit[2].splitlines()
                                 if line.strip() and not line.lstrip().startswith("*")]
    return found


def same_tree(config, run, schem):
    """The subcircuits that both runs simulated from their schematics, each the same in both
    (every nominal run folder's cells.spice and run.sp): the schematic and extracted columns
    must come from one tree. The drawn cells (a layout in the configuration) differ by design."""
    drawn = {c["name"].lower() for c in config["cell"] if c.get("layout") or c.get("extracted")}
    compared = set()
    spec = os.path.join(run.folder, "spec")
    benches = sorted(n for n in os.listdir(spec) if os.path.isdir(os.path.join(spec, n))) if os.path.isdir(spec) else []
    for bench in benches:
        for corner in (c["name"] for c in config["corner"]):
            for name in ("cells.spice", "run.sp"):
                a = os.path.join(run.run_folder(bench, corner), name)
                b = os.path.join(schem.run_folder(bench, corner), name)
                if not (os.path.exists(a) and os.path.exists(b)):
                    continue
                mine, theirs = subckts(read_text(a)), subckts(read_text(b))
                for sub in sorted((mine.keys() & theirs.keys()) - drawn):
                    if mine[sub] != theirs[sub]:
                        raise Missing(f"the two runs are not of one tree: {sub} differs between {a} and {b}")
                    compared.add(sub)
    return sorted(compared)


# ---- the report ------------------------------------------------------------


def load_report(folder):
    path = os.path.join(folder, "report.json")
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise Missing(f"{path}: not JSON ({error})") from None
    if "verdict" not in report or "spec" not in report.get("checks", {}):
        raise Missing(f"{path}: no verdict or no spec check")
    return report


def row_status(report, row, run, pending):
    """signoff's words for the row: its note (stretch rows) or its spec item (binding rows),
    "on the schematic" where the run's values.csv says so, and the pending reason of a miss."""
    spec = report["checks"]["spec"]
    for note in spec.get("notes", []):
        hit = re.match(rf"stretch row {re.escape(row['name'])}, ([^:]+):", note)
        if hit:
            return hit[1] + " (stretch)"
    if not run.measured(row):
        return "not measured"
    items = [item for item in spec.get("items", []) if item.get("name") == row["name"]]
    if not items:
        raise Missing(f"report.json: no spec item and no stretch note for row {row['name']}")
    hit = re.search(r"has no layout yet; (.*)$", items[0].get("text", ""))
    if hit:
        return hit[1]
    status = {"pass": "met", "fail": "missed", "error": "error"}.get(items[0]["status"], items[0]["status"])
    if any(netlist == "schematic" for _, _, netlist in run.values[row["name"]]):
        status += " on the schematic"
    reason = items[0].get("pending") or pending.get(f"kunpass:spec:{row['name']}")
    return status + (f" (pending: {reason})" if reason and items[0]["status"] != "pass" else "")


# ---- numbers ---------------------------------------------------------------


def fmt(value, digits=4):
    """A figure to `digits` significant digits: plain from 1e-3 to 1e5, else as m.mmme-N."""
    if value == 0:
        return "0"
    if 1e-3 <= abs(value) < 1e5:
        return f"{value:.{digits}g}"
    mantissa, exponent = f"{value:.{digits - 1}e}".split("e")
    return f"{mantissa}e{int(exponent)}"


def shown(path):
    """A run folder as the datasheet names it: from the project's root (build/...), wherever
    the tree that ran it lies."""
    path = os.path.abspath(path)
    here = os.path.abspath(os.getcwd())
    if path.startswith(here + os.sep):
        return os.path.relpath(path, here)
    parts = path.split(os.sep)
    return os.path.join(*parts[parts.index("build"):]) if "build" in parts else path


# ---- pins --------------------------------------------------------------------

# Direction and words of each pin; the list must equal the subcircuit's ports.
PINS = {
    "kp_top": [
        ("inp, inn", "in", "RF input, differential 100 ohm (50 ohm a side), AC-coupled on chip by C01: no DC"),
        ("outp, outn", "out", "RF output, source followers through on-chip MIM DC blocks, into 50 ohm a side"),
        ("b0, b1, b2", "in", "loss code = 4 b2 + 2 b1 + b0, each driven 0 or vdd; tail current a cell I_0 + code x I_u, 120 uA + code x 27.5 uA (kp_gm, kp_dac)"),
        ("iref", "in", "bias reference: sinks 50 uA from a source tied to vdd"),
        ("ten", "in", "tune mode: the sensing chain's enable from kp_tune; low (the chain off, <= 1 uA) in every row of the specification"),
        ("sw, rfon, pchk", "in", "tune mode: the detectors' swap (phase A / B), their RF switches, the pilot check; from kp_tune"),
        ("az, lclk", "in", "tune mode: the comparator's storage (phase A kept on az's fall) and its clock (decides on the rise); from kp_tune"),
        ("cmp", "out", "tune mode: the decision to kp_tune, 0 or vdd: 1 = the output above the designed ratio (in a pilot check: no pilot)"),
        ("vdd", "supply", "1.08 to 1.32 V"),
        ("vss", "ground", "0 V"),
    ],
    "kp_core": [
        ("inp, inn", "in", "differential input, 50 ohm a side, no DC (C01 blocks it)"),
        ("r1p, r1n", "inout", "resonator 1 ends: the ladder kp_res1 outside the core holds them at vdd"),
        ("r2p, r2n", "inout", "resonator 2 ends: ladder kp_res2 and the buffer kp_buf (R_T across them)"),
        ("b0, b1, b2", "in", "loss code, driven 0 or vdd"),
        ("iref", "in", "bias current in, 50 uA from a source tied to vdd"),
        ("vbn, vbc", "out", "bias out (sink gate, cascode gate) for the output buffer's sinks"),
        ("vdd", "supply", "1.08 to 1.32 V"),
        ("vss", "ground", "0 V"),
    ],
}


def subckt_ports(path, name):
    text = read_text(path)
    hit = re.search(rf"(?im)^\.subckt\s+{name}\s+([^\n]*)$", text)
    if not hit:
        raise Missing(f"{path}: no .subckt {name}")
    return [word for word in hit[1].split() if "=" not in word]


def pin_tables(root):
    out = []
    for cell, title in (("kp_top", "the filter"), ("kp_core", "the drawn core")):
        ports = subckt_ports(os.path.join(root, "spice", f"{cell}.spice"), cell)
        listed = [p.strip() for names, _, _ in PINS[cell] for p in names.split(",")]
        if listed != ports:
            raise Missing(f"the datasheet's pins of {cell} ({' '.join(listed)}) differ from spice/{cell}.spice "
                          f"({' '.join(ports)}): update PINS in tools/datasheet.py")
        out += [f"**{cell}** ({title}), ports in order `{' '.join(ports)}`:", "",
                "| pin | direction | what |", "|---|---|---|"]
        out += [f"| {names} | {d} | {words} |" for names, d, words in PINS[cell]] + [""]
    return out


# ---- S-parameters ------------------------------------------------------------


def sp_post(root):
    """benches/sp_post.py as a module: its reader and mixed-mode conversion."""
    path = os.path.join(root, "benches", "sp_post.py")
    spec = importlib.util.spec_from_file_location("sp_post", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_sp(post, run, corner):
    """(f, {code: (Sdd11, Sdd21, Sdd22)}) of the nominal sp run at a corner."""
    folder = run.run_folder("sp", corner)
    f, curves = None, {}
    for code in CODES:
        try:
            fc, s = post.read_data(post.data_file(folder, code))
        except post.DataError as error:
            raise Missing(f"{run.label}: {error}") from None
        if f is not None and (len(fc) != len(f) or abs(fc - f).max() > 1e-6 * f.max()):
            raise Missing(f"{run.label}: {post.data_file(folder, code)}: its frequencies differ from code 0's")
        f = fc
        s11, s21, s22, _ = post.sdd(s)
        curves[code] = (s11, s21, s22)
    return f, curves


def per_code(run, corner):
    """{code: {f0, bw, gain, rej4g6, rej7g0, p1db}} and the 0 dB code, from the nominal sp and
    p1db runs at a corner."""
    sp, p1 = run.printed("sp", corner), run.printed("p1db", corner)
    table = {}
    for code in CODES:
        names = {"f0": f"f0_code{code}_ghz", "bw": f"bw_code{code}_ghz", "gain": f"gain_code{code}_db",
                 "rej4g6": f"rej4g6_code{code}_db", "rej7g0": f"rej7g0_code{code}_db"}
        entry = {}
        for key, name in names.items():
            if name not in sp:
                raise Missing(f"{run.label}: sp at {corner} printed no {name}")
            entry[key] = sp[name][-1]
        name = f"p1db_code{code}_dbm"
        if name not in p1:
            raise Missing(f"{run.label}: p1db at {corner} printed no {name}")
        entry["p1db"] = p1[name][-1]
        table[code] = entry
    if "zero_db_code" not in sp:
        raise Missing(f"{run.label}: sp at {corner} printed no zero_db_code")
    return table, int(sp["zero_db_code"][-1])


def compression(run, corner):
    """(0 dB code, [(pin dBm, gain dB)]) of the p1db bench at a corner."""
    text = read_text(os.path.join(run.run_folder("p1db", corner), "run.log"))
    hit = re.search(r"zero_db_code_search: code (\d+)", text)
    if not hit:
        raise Missing(f"{run.label}: p1db at {corner}: no 'zero_db_code_search: code' line")
    code = int(hit[1])
    points = [(float(p), float(g)) for c, p, g in re.findall(
        rf"^p1db: code (\d+) pin ({NUMBER}) dBm gain ({NUMBER}) dB", text, re.M) if int(c) == code]
    if len(points) < 3:
        raise Missing(f"{run.label}: p1db at {corner}: fewer than three compression points at code {code}")
    return code, points


def model_points(run, corner):
    """{code: (model dB, transistors dB)} of the model bench at a corner, or None without it."""
    if not os.path.isdir(os.path.join(run.folder, "spec", "model")):
        return None
    printed = run.printed("model", corner)
    out = {}
    for code in CODES:
        names = [n.format(c=code) for n in MODEL_NAMES]
        if all(n in printed for n in names):
            out[code] = tuple(printed[n][-1] for n in names)
    if not out:
        raise Missing(f"{run.label}: the model bench at {corner} printed no {MODEL_NAMES[0]} / {MODEL_NAMES[1]}")
    return out


def touchstones(run, corner):
    """{code: (f, S21)} from the model bench's Touchstone files (kunpass_model_code<c>.s2p), where
    it left them; {} where it did not (the plot then shows the figures at f0 alone)."""
    import numpy as np

    found = {}
    for code in CODES:
        path = os.path.join(run.run_folder("model", corner), f"kunpass_model_code{code}.s2p")
        if not os.path.exists(path):
            continue
        unit, form, rows = 1e9, "MA", []
        for line in read_text(path).splitlines():
            line = line.split("!")[0].strip()
            if line.startswith("#"):
                words = line[1:].upper().split()
                unit = {"HZ": 1, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}.get(next((w for w in words if w.endswith("HZ")), "GHZ"), 1e9)
                form = next((w for w in words if w in ("RI", "MA", "DB")), "MA")
            elif line:
                rows.append([float(w) for w in line.split()])
        table = np.array([r for r in rows if len(r) == 9])
        if not len(table):
            raise Missing(f"{path}: no two-port data lines")
        a, b = table[:, 3], table[:, 4]  # S21, the second pair of a Touchstone 1 two-port line
        s21 = a + 1j * b if form == "RI" else (a if form == "MA" else 10 ** (a / 20)) * np.exp(1j * np.radians(b))
        found[code] = (table[:, 0] * unit, s21)
    return found


# ---- plots ---------------------------------------------------------------------

STYLES = {0: "-", 1: "--", 2: ":"}


def plots(post, run, corners, folder, model):
    """The PNGs; returns [(file, caption)]."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import numpy as np

    os.makedirs(folder, exist_ok=True)
    made = []
    data = {c: read_sp(post, run, c) for c in corners}
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(CODES)))

    def save(fig, name, caption):
        path = os.path.join(folder, name)
        fig.savefig(path, dpi=80)
        plt.close(fig)
        made.append((path, caption))

    def db(x):
        return 20 * np.log10(np.maximum(np.abs(x), 1e-12))

    # |Sdd21| per code, each corner.
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), gridspec_kw={"width_ratios": [1, 1.3]})
    for k, corner in enumerate(corners):
        f, curves = data[corner]
        for code in CODES:
            for ax in axes:
                ax.plot(f / 1e9, db(curves[code][1]), STYLES.get(k, "-."), color=colours[code], lw=0.9 if k else 1.2,
                        label=f"code {code}" if k == 0 and ax is axes[1] else None)
    axes[0].set(xlim=(0, 20), ylim=(-60, 5), xlabel="f (GHz)", ylabel="|Sdd21| (dB)", title="10 MHz to 20 GHz")
    axes[1].set(xlim=(4.5, 7.5), ylim=(-20, 4), xlabel="f (GHz)", title="passband")
    for k, corner in enumerate(corners):
        axes[0].plot([], [], STYLES.get(k, "-."), color="k", label=corner)
    axes[0].legend(fontsize=7, loc="lower left")
    axes[1].legend(fontsize=7, ncol=2, loc="lower center")
    for ax in axes:
        ax.grid(alpha=0.3)
    fig.tight_layout()
    save(fig, "sdd21.png", f"|Sdd21| per loss code; {', '.join(f'{c} {w}' for c, w in zip(corners, ('solid', 'dashed', 'dotted')))}")

    # |Sdd11| and |Sdd22|.
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for k, corner in enumerate(corners):
        f, curves = data[corner]
        for code in CODES:
            for ax, index in zip(axes, (0, 2)):
                ax.plot(f / 1e9, db(curves[code][index]), STYLES.get(k, "-."), color=colours[code], lw=0.8,
                        label=f"code {code}" if k == 0 and ax is axes[0] else None)
    for ax, name in zip(axes, ("|Sdd11| (dB)", "|Sdd22| (dB)")):
        ax.set(xlim=(0, 20), ylim=(-40, 2), xlabel="f (GHz)", title=name)
        ax.axhline(0, color="r", lw=0.6)
        ax.grid(alpha=0.3)
    axes[0].set_ylabel("dB")
    axes[0].legend(fontsize=6, ncol=2, loc="lower right")
    fig.tight_layout()
    save(fig, "sdd11_sdd22.png", "|Sdd11| and |Sdd22| per loss code, 10 MHz to 20 GHz; the red line is 0 dB")

    # Compression at the 0 dB code.
    fig, ax = plt.subplots(figsize=(5.5, 3.6))
    for k, corner in enumerate(corners):
        code, points = compression(run, corner)
        pin, gain = zip(*points)
        line, = ax.plot(pin, gain, "o" + STYLES.get(k, "-."), ms=3, label=f"{corner}, code {code}")
        p1 = run.printed("p1db", corner).get("ip1db_dbm")
        if not p1:
            raise Missing(f"{run.label}: p1db at {corner} printed no ip1db_dbm")
        p1 = p1[-1]
        ax.axvline(p1, color=line.get_color(), lw=0.6, ls=":")
    ax.set(xlabel="input power (dBm)", ylabel="gain (dB)", title="gain against input power at the 0 dB code")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    save(fig, "p1db.png", "gain against available input power at each corner's 0 dB code; dotted: input P1dB")

    if model:
        first = corners[0]
        curves = touchstones(run, first)
        fig, axes = plt.subplots(1, 2 if curves else 1, figsize=(9 if curves else 5.5, 3.4), squeeze=False)
        ax = axes[0][0]
        for k, corner in enumerate(corners):
            codes = sorted(model[corner])
            ax.plot(codes, [model[corner][c][1] for c in codes], "o" + STYLES.get(k, "-."), ms=4, label=f"{corner} transistors")
            ax.plot(codes, [model[corner][c][0] for c in codes], "x", ms=6, color=ax.lines[-1].get_color(), label=f"{corner} model")
        ax.set(xlabel="loss code", ylabel="|S21| at f0 (dB)", title="at f0, per code")
        ax.grid(alpha=0.3)
        ax.legend(fontsize=7)
        if curves:
            ax = axes[0][1]
            f, sp = data[first]
            for code, (fm, s21m) in sorted(curves.items()):
                ax.plot(f / 1e9, db(sp[code][1]), "-", color=colours[code], lw=1.2, label=f"code {code}")
                ax.plot(fm / 1e9, db(s21m), "--", color=colours[code], lw=1.0)
            ax.set(xlim=(4.5, 7.5), ylim=(-20, 4), xlabel="f (GHz)", ylabel="|Sdd21| (dB)",
                   title=f"{first}: transistors (solid), model (dashed)")
            ax.grid(alpha=0.3)
            ax.legend(fontsize=6, ncol=2, loc="lower center")
        fig.tight_layout()
        save(fig, "model.png", "the model against the transistors: |S21| at f0 per code (x model, o transistors)"
             + (f"; |Sdd21| at {first} from the model's Touchstone files against the sp bench" if curves else ""))
    return made


# ---- the datasheet -----------------------------------------------------------

THESIS = ('H.-H. Wu, "Complementary-Conducting-Strips Transmission Line CMOS Active Filter Design", '
          "doctoral dissertation, Department of Communication Engineering, National Chiao Tung University, 2006")

# Table 4.1 of the thesis (section 4.7, "Figure of Merit"), as printed there; measured filters.
PUBLISHED = [
    # label, technology, order, f0 GHz, BW MHz, S21 dB, P1dB dBm, PDC mW, NF dB
    ("Karacaoglu and Robertson, IEEE T-MTT 1995", "GaAs 0.5 um", 2, 4.7, 400, 0, "1.4 (from IIP3)", 150, 7.5),
    ("Li and Tsividis, IEEE JSSC 2002", "SiGe 0.5 um", 4, 1.7, 102, 0, -6.9, 150.12, 32.8),
    ("Dulger, Sanchez-Sinencio and Silva-Martinez, IEEE JSSC 2003", "CMOS 0.35 um", 2, 2.19, 53.8, -5, -30, 5.2, 26.8),
    ("Mohieldin, Sanchez-Sinencio and Silva-Martinez, IEEE JSSC 2003", "CMOS 0.5 um", 4, 1.8, 80, -15, -21, 43.2, 9.3),
    ("Soorapanth and Wong, IEEE JSSC 2002", "CMOS 0.25 um", 3, 2.14, 60, 0, -13.4, 5, 18.9),
    ("Li, Stanic, Soumyanath and Tsividis, RFIC 2005", "CMOS 0.18 um", 4, 6.0, 100, 0, -27.5, 43.5, 23.3),
    ("Wu (the thesis's own filter)", "CMOS 0.18 um", 2, 6.0, 1140, -2.2, -15.2, 5.4, 11.4),
]


# The tune mode's benches: the schematic run (the specification's benches) does not hold them.
TUNE_BENCHES = {"tune", "tune_logic", "tune_flow", "sense", "sense_step", "sense_noise", "sense_supply"}


def rows_in_order(config):
    """(group title, rows): the specification's binding rows, its stretch rows, the project's rows."""
    spec = [r for r in config["spec"] if "limits" in os.path.basename(r["_file"])]
    own = [r for r in config["spec"] if r not in spec]
    tune = [r for r in own if r["figure"].split(".")[0] in TUNE_BENCHES]
    return [("Binding rows of the specification", [r for r in spec if not r.get("stretch")]),
            ("Stretch rows of the specification", [r for r in spec if r.get("stretch")]),
            ("The project's own rows (design rules, block benches)", [r for r in own if r not in tune]),
            ("The tune mode's rows (the project's own)", tune)]


def figure_table(config, run, schem, report, pending):
    corners = [c["name"] for c in config["corner"]]
    out = []
    for title, rows in rows_in_order(config):
        if not rows:
            continue
        out += [f"### {title}", "",
                "| row | limit | corner | schematic | extracted | mismatch least | mismatch greatest | status |",
                "|---|---|---|---|---|---|---|---|"]
        notes = []
        for row in rows:
            status = row_status(report, row, run, pending)
            if not run.measured(row):
                key = f"kunpass:spec:{row['name']}"
                if key not in pending:
                    raise Missing(f"row {row['name']} has no figure in {run.label} and signoff/pending has no {key}")
                for n, corner in enumerate(row_corners(row, config["corner"])):
                    sch = fmt(schem.nominal(row, corner)[0]) if schem.measured(row) else "not measured"
                    out.append(f"| {row['name'] if n == 0 else ''} | {limit_words(row) if n == 0 else ''} | {corner} "
                               f"| {sch} | not measured | not measured | not measured "
                               f"| {status + ': ' + pending[key] if n == 0 else ''} |")
                continue
            first = True
            for corner in row_corners(row, config["corner"]):
                if corner not in corners:
                    raise Missing(f"row {row['name']} names corner {corner}, which the configuration lacks")
                at = row.get("at")
                corner = point(row, corner)
                ext, netlist = run.nominal(row, corner)
                # the model bench builds the model from the extracted core: no schematic run of it;
                # nor of the tune mode's benches (the schematic run is the specification's)
                bench = row["figure"].split(".")[0]
                if bench == "model":
                    sch_text = "none (model)"
                elif bench in TUNE_BENCHES or at:
                    sch_text = "not in it"
                else:
                    sch_text = fmt(schem.nominal(row, corner)[0])
                ext_text = "samples only" if ext is None else fmt(ext) + (" †" if netlist == "schematic" else "")
                spread = run.samples(row, corner)
                if row.get("samples"):
                    if len(spread) != row["samples"]:
                        raise Missing(f"{run.label}: row {row['name']} at {corner} has {len(spread)} samples, "
                                      f"the row asks for {row['samples']}")
                    least, most = fmt(min(spread)), fmt(max(spread))
                else:
                    least = most = "no samples"
                out.append(f"| {row['name'] if first else ''} | {limit_words(row) if first else ''} | {corner} "
                           f"| {sch_text} | {ext_text} | {least} | {most} | {status if first else ''} |")
                first = False
            if row.get("about"):
                notes.append(f"- **{row['name']}**: {row['about']}")
        out += [""] + notes + [""]
    if any("†" in line for line in out):
        out += ["† The sign-off run simulated this row's bench on the schematic: a block bench of a "
                "block simulated alone, whose cell has no layout of its own (the blocks are drawn inside "
                "kp_core).", ""]
    return out


def corner_table(config):
    out = ["| corner | process | vdd (V) | temperature (C) | resistors, capacitors, HBT |", "|---|---|---|---|---|"]
    for c in config["corner"]:
        passive = ", ".join(c[k] for k in ("res", "cap", "hbt") if k in c) or "typical"
        out.append(f"| {c['name']} | {c['process']} | {c['vdd']:g} | {c['temp']:g} | {passive} |")
    vdds = [c["vdd"] for c in config["corner"]]
    temps = [c["temp"] for c in config["corner"]]
    return out, (min(vdds), max(vdds)), (min(temps), max(temps))


def code_tables(run, corners):
    out = []
    for corner in corners:
        table, zero = per_code(run, corner)
        out += [f"**{corner}** (0 dB code: {zero})", "",
                "| code | f0 (GHz) | 3-dB BW (GHz) | gain at f0 (dB) | rejection 4.6 GHz (dB) "
                "| rejection 7.0 GHz (dB) | input P1dB (dBm) |", "|---|---|---|---|---|---|---|"]
        for code, e in table.items():
            out.append(f"| {code} | {e['f0']:.4f} | {e['bw']:.3f} | {e['gain']:.2f} "
                       f"| {e['rej4g6']:.1f} | {e['rej7g0']:.1f} | {e['p1db']:.1f} |")
        out.append("")
    return out


def comparison(post, run, config):
    """Table 4.1 of the thesis with kunpass's column, from the sign-off run at tt."""
    import numpy as np

    rows = {r["name"]: r for r in config["spec"]}
    tt = config["corner"][0]["name"]
    table, zero = per_code(run, tt)
    f, curves = read_sp(post, run, tt)
    f0 = table[zero]["f0"] * 1e9
    s11 = float(np.interp(f0, f, np.abs(curves[zero][0])))
    need = {}
    for key in ("nf", "p1db", "power"):
        if key not in rows or not run.measured(rows[key]):
            raise Missing(f"the comparison needs row {key}, which {run.label} did not measure")
        need[key] = run.nominal(rows[key], tt)[0]
    kun = ("kunpass (this datasheet; simulated, extracted core, ideal Q-10 ladders)", "SG13G2 0.13 um CMOS", 2,
           table[zero]["f0"], table[zero]["bw"] * 1e3, table[zero]["gain"], need["p1db"], need["power"], need["nf"])
    out = ["| filter | technology | order | f0 (GHz) | 3-dB BW (MHz) | S21 (dB) | input P1dB (dBm) | P_DC (mW) | NF (dB) |",
           "|---|---|---|---|---|---|---|---|---|"]
    for label, tech, order, f0g, bw, s21, p1, pdc, nf in PUBLISHED:
        out.append(f"| {label} | {tech} | {order} | {f0g:g} | {bw:g} | {s21:g} | {p1 if isinstance(p1, str) else f'{p1:g}'} "
                   f"| {pdc:g} | {nf:g} |")
    label, tech, order, f0g, bw, s21, p1, pdc, nf = kun
    out.append(f"| **{label}** | {tech} | {order} | {f0g:.3f} | {bw:.0f} | {s21:.2f} | {p1:.1f} | {pdc:.2f} | {nf:.2f} |")
    return out, zero, -20 * math.log10(s11) if s11 > 0 else math.inf


def model_section(run, pending, corners):
    have = {c: model_points(run, c) for c in corners} if os.path.isdir(os.path.join(run.folder, "spec", "model")) else {}
    if not have:
        reason = pending.get("model", "")
        return [f"The model is not in this run: {run.label} has no `model` bench"
                + (f" (the pending list, model: {reason})" if reason else "") + ".", ""], None
    out = ["|S21| at f0 per code (dB), the model against the transistors (the `model` bench):", "",
           "| corner | code | model | transistors | difference |", "|---|---|---|---|---|"]
    for corner in corners:
        for code, (m, t) in sorted(have[corner].items()):
            out.append(f"| {corner} | {code} | {m:.3f} | {t:.3f} | {m - t:+.3f} |")
    return out + [""], have


# The tune mode's timing, one decision and a search (rtl/kp_tune.sv; clocks of 20 ns at 50 MHz).
TUNE_TIMING = """\
clk    _|~|_|~|_|~|_ ... 50 MHz
start  __|~~~~~~~~~~ ...          (two flops: the search begins 3 clocks after the rise)
ten    _____|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~|_______
pchk   _____|~~~~~~~~~~~~~~~~~~~~~~~~~~|___________ ...
code   =held=================================X==3==X== ... ==X==result=====
az     _____|~~~~~~~~~~~~~~~~~~|___________|~~~~~~~ ...   phase A tracked, kept at the fall
sw     ________________________|~~~~~~~~|_________ ...   phase B: the detectors swapped
lclk   ________________________________|~|_______ ...   the comparator decides on the rise
done   _______________________________________________ ... ____________|~~~~~
         |<- pilot check: 16 + 1 + 8 + 1 clocks ->|<- 3 decisions x (8 + 1 + 8 + 1) ->|
"""


def tune_section(run, pending, corners):
    """The tune mode: its timing, and the tune bench's search per corner (the code chosen, the
    pins' voltage gain at it and at the code below, |Sdd21| at 5.80 GHz at it, the ratio sensed
    at the pins in the search, the time from start to done)."""
    cases = (("tune", "-20 dBm"), ("tune_m23", "-23 dBm"), ("tune_m21", "-21 dBm"), ("tune_m19", "-19 dBm"),
             ("tune_m17", "-17 dBm"), ("tune_nopilot", "no pilot"))
    out = ["One search: the pilot check, then three decisions of the successive approximation "
           "(rtl/kp_tune.sv), 83 clocks of 20 ns from start's rise to done's:", "", "```", *TUNE_TIMING.splitlines(), "```", "",
           "`start` must be low at the third rising clock edge after `rst_n` rises. An earlier rise is "
           "taken for a start held through reset and ignored, so no search runs and `done` stays low.", ""]
    if not os.path.isdir(os.path.join(run.folder, "spec", "tune")):
        reason = pending.get("kunpass:spec:tune_gain", "")
        return out + [f"The tune bench is not in this run: {run.label} has no `tune` bench"
                      + (f" ({reason})" if reason else "") + ".", ""]
    out += ["The tune bench (`benches/tune.py`): the whole filter in transistors (both drawn cells "
            "extracted, the sensing chain on the pins) with the loop in ngspice's d_cosim, a pilot at "
            "5.80 GHz; the hand-set code before the search is 2. The voltage gain is the pins' "
            "\\|Sdd21 / (1 + Sdd11)\\| at 5.80 GHz from an AC run at the chosen code and at the code "
            "below, which the loop holds at or above the designed -0.81 dB (design review T7); the "
            "sensed ratio is the pins' \\|Vout\\| / \\|Vin\\| in the search's transient at the chosen "
            "code, the pilot's compression and the chain's load included (T10).", "",
            "| corner | pilot | code chosen | voltage gain (dB) | at the code below (dB) | \\|Sdd21\\| (dB) "
            "| sensed (dB) | start to done (us) | error flag |",
            "|---|---|---|---|---|---|---|---|---|"]
    for corner in corners:
        figs = run.printed("tune", corner)
        for prefix, label in cases:
            if f"{prefix}_code" not in figs:
                continue
            def one(name):
                values = figs.get(f"{prefix}_{name}")
                if not values:
                    raise Missing(f"{run.label}: the tune bench at {corner} printed no {prefix}_{name}")
                return values[-1]
            def maybe(name):
                values = figs.get(f"{prefix}_{name}")
                return f"{values[-1]:+.3f}" if values else "-"
            out.append(f"| {corner} | {label} | {one('code'):.0f} | {maybe('vgain_db')} | {maybe('vgain_below_db')} "
                       f"| {one('gain_db'):+.3f} | {maybe('sensed_db')} | {one('time_us'):.3f} | {one('err'):.0f} |")
    return out + [""]


def cell_lines(folder, cell):
    """A drawn cell's own sign-off run (signoff/CELL.toml): verdict, drc, lvs, pex and its rows."""
    report = load_report(folder)
    checks = report["checks"]
    out = [f"{cell}'s sign-off run (`{shown(folder)}`): verdict {report['verdict']}.", "",
           "| check | status | what |", "|---|---|---|"]
    for name in ("drc", "lvs", "pex", "spec"):
        if name not in checks:
            raise Missing(f"{folder}/report.json: no {name} check")
        for item in checks[name].get("items", []):
            out.append(f"| {name} {item['name']} | {item['status']} | {item['text'].replace('|', '/')} |")
    area = report.get("figures", {}).get(f"{cell}.area_um2")
    if area is None:
        raise Missing(f"{folder}/report.json: no figure {cell}.area_um2")
    return out + ["", f"Area (bounding box): {area:.0f} um2."]


def build(args):
    root = args.root
    config = load_config(os.path.join(root, args.config), root)
    pending = load_pending(os.path.join(root, args.pending))
    report = load_report(args.run)
    run = Run(args.run, f"the sign-off run ({args.run})")
    schem = Run(args.schematic, f"the schematic run ({args.schematic})")
    post = sp_post(root)
    corners = [c["name"] for c in config["corner"]]
    out_dir = os.path.dirname(os.path.abspath(args.out))

    alike = same_tree(config, run, schem)
    figures = figure_table(config, run, schem, report, pending)
    codes = code_tables(run, corners)
    compared, zero, return_loss = comparison(post, run, config)
    modelled, model = model_section(run, pending, corners)
    tuned = tune_section(run, pending, corners)
    pictures = {}
    for cell in DRAWN:
        pictures[cell] = os.path.join(root, "docs", f"{cell}_layout.png")
        if not os.path.exists(pictures[cell]):
            raise Missing(f"no {pictures[cell]} (make layout-png)")
    made = plots(post, run, corners, args.stage, model)
    ctable, (v0, v1), (t0, t1) = corner_table(config)
    runs = {"kp_core": args.core, "kp_buf": args.buf}
    drawn = {cell: cell_lines(runs[cell], cell) if runs[cell] else [
        f"No {cell} sign-off run was given (`{DRAWN[cell][1]}=build/signoff/{cell}`), so its checks are not "
        "quoted here."] for cell in DRAWN}

    def link(path):
        return os.path.relpath(os.path.abspath(path), out_dir)

    schem_name = args.schematic_name or f"{args.name}, schematic"
    lines = [
        "<!-- Generated by tools/datasheet.py (make datasheet); do not edit by hand. -->",
        "# kunpass datasheet",
        "",
        f"Generated by `tools/datasheet.py` (`make datasheet`) from two runs: the sign-off run "
        f"**{args.name}** (`{shown(args.run)}`, verdict {report['verdict']}) and the schematic run "
        f"**{schem_name}** (`{shown(args.schematic)}`). Every measured figure below is read from those runs; "
        "the pins' descriptions and operating range are the design's, written in the generator, and the "
        "published filters' column is quoted from the thesis named in the comparison. "
        + (f"Both runs simulated the same schematics outside the drawn core ({', '.join(alike)}; compared "
           "in their run folders)." if alike else "The run folders hold no netlists to compare the two runs' trees by."),
        "",
        "## What it is",
        "",
        "kunpass is a 5.8 GHz second-order active bandpass filter for the receive path of an industrial "
        "wireless-sensor radio, on IHP SG13G2 at 1.2 V. Two half-wave resonators, each Q-enhanced by a "
        "cross-coupled sg13_lv NMOS pair whose negative conductance appears only differentially, are "
        "coupled by MIM capacitors acting as J-inverters. A 3-bit tail-current code sets the insertion "
        "loss while f0 and the 3-dB bandwidth stay put. Ports are differential 100 ohm (50 ohm a side), "
        "AC-coupled at both ends; the output is a source-follower buffer. The drawn core (kp_core) holds "
        "the two gm cells, the DAC, the bias mirror and the coupling capacitors; the drawn buffer (kp_buf) "
        "holds R_T, the followers, their sinks and the DC blocks; the resonators are lumped ladders with "
        "Q 10, outside both.",
        "",
        "## Pins",
        "",
        *pin_tables(root),
        "## Operating range",
        "",
        f"Supply {v0:g} to {v1:g} V; temperature {t0:g} to {t1:g} C; bias 50 uA into iref; bits at 0 or vdd; "
        "source and load 50 ohm a side. The rows are judged at these corners:",
        "",
        *ctable,
        "",
        "## Figures",
        "",
        "Per row and corner: the schematic run's figure, the sign-off run's (kp_core extracted, "
        "and kp_buf extracted, capacitance only, around the ideal ladders), and, where the row has "
        "mismatch samples, the least and greatest over them (sign-off run). Status is signoff's. "
        "Rows that say \"every code\" give the worst of the eight codes.",
        "",
        *figures,
        "### Per loss code (sign-off run, nominal)",
        "",
        *codes,
        "## Curves",
        "",
        "From the sign-off run's nominal runs (no mismatch).",
        "",
    ]
    for path, caption in made:
        final = os.path.join(args.plots, os.path.basename(path))
        lines += [f"![{caption}]({link(final)})", "", f"*{caption}.*", ""]
    lines += [
        "## Model against the transistors",
        "",
        *modelled,
        "## Tune mode",
        "",
        "With auto high, the loop kp_tune finds the loss code itself from a pilot at 5.80 GHz: two "
        "envelope detectors on the input and the output pins, swapped between the paths from one "
        "phase to the next so that their offsets cancel while the designed ratio (-0.90 dB, in the "
        "coupling capacitors ahead of the swap) stays, a preamp and a clocked comparator, and a "
        "successive approximation for the lowest code at or above the threshold (pins above; the "
        "rows are in the figures' tune group).",
        "",
        *tuned,
        "## Comparison with published filters",
        "",
        f"Published monolithic active bandpass filters as compared in {THESIS}, section 4.7 "
        "(\"Figure of Merit\"), Table 4.1, with kunpass's column from the sign-off run at "
        f"{corners[0]} (0 dB code {zero}: f0, bandwidth and gain from the sp bench, input P1dB "
        "from the p1db bench, P_DC from the power bench at the highest code, NF from the noise bench). "
        "The published figures are measured; kunpass's are simulated. The table's area, output "
        "noise and figure of merit are left out: kunpass's resonators are ideal ladders outside the "
        f"drawn core, so its area does not compare. kunpass's return loss at f0, 0 dB code, {corners[0]}: "
        f"{return_loss:.1f} dB (the thesis's filter: 7.64 dB).",
        "",
        *compared,
        "",
        "## Layout",
        "",
    ]
    for cell, (what, _) in DRAWN.items():
        lines += [f"{what}, {cell}: layout/{cell}.py (klayout.db, the kit's PCells), the picture by "
                  "layout/kp_core_png.py.", "", *drawn[cell], "", f"![{cell} layout]({link(pictures[cell])})", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--run", required=True, help="the sign-off run's out folder (report.json, spec/)")
    parser.add_argument("--schematic", required=True, help="the schematic run's out folder (spec/)")
    parser.add_argument("--name", required=True, help='the sign-off run\'s name and date, e.g. "R3, 2026-12-23"')
    parser.add_argument("--schematic-name", help="the schematic run's name and date (default: NAME, schematic)")
    parser.add_argument("--core", help="kp_core's own sign-off run (report.json), quoted under Layout")
    parser.add_argument("--buf", help="kp_buf's own sign-off run (report.json), quoted under Layout")
    parser.add_argument("--out", default="docs/datasheet.md")
    parser.add_argument("--plots", default="docs/plots")
    parser.add_argument("--config", default="signoff/kunpass.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=ROOT, help="the project's root (spice/, benches/, docs/)")
    args = parser.parse_args(argv)
    if not args.name.strip():
        parser.error("--name is empty: give the run's name and date")
    # The plots are drawn into a scratch folder and moved in place only when all succeeded:
    # a failed run leaves the committed datasheet and plots as they were.
    parent = os.path.dirname(os.path.abspath(args.plots))
    os.makedirs(parent, exist_ok=True)
    args.stage = tempfile.mkdtemp(prefix=".datasheet-", dir=parent)
    try:
        text = build(args)
        os.makedirs(args.plots, exist_ok=True)
        for name in os.listdir(args.stage):
            os.replace(os.path.join(args.stage, name), os.path.join(args.plots, name))
    except Missing as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    finally:
        shutil.rmtree(args.stage, ignore_errors=True)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(text)
    print(f"datasheet: wrote {args.out} and {args.plots}/")
    return 0


if __name__ == "__main__":
    sys.exit(main())
