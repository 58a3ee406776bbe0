#!/usr/bin/env python3
"""The logic bench of the tune loop: rtl/kp_tune.sv against benches/kp_tune_tb.sv in Icarus.

A command bench of signoff/kunpass.toml with no_corners (the logic has no transistor corner).
It writes the cases (tables of gain against code with the sensing errors, below), compiles the
bench with iverilog -g2012 at N = 3 (the filter's code) and N = 4 (the fourth order's), runs
each with vvp and prints, as "name = number":

  failures           cases that failed, both widths (each failure is printed as "miss: ...")
  cases              cases run, both widths
  failures_n3, cases_n3, failures_n4, cases_n4
  search_us_max      worst time from start's rise to done's, N = 3 (us, 50 MHz)
  search_us_max_n4   the same at N = 4
  gain_abs_db_max    worst |gain| at the chosen code where some code lies within 0.5 dB, N = 3
  gain_abs_db_max_n4 the same at N = 4

It works in $SIGNOFF_DIR, or in a temporary folder when run by hand (--keep to keep it), and
exits non-zero when iverilog or vvp is missing, a compile or run fails, the bench prints a line
that is not understood, or the number of cases judged is not the number written.

The tables (gain in dB at code c, threshold THETA = -0.18 dB, design review T3):
  gain(c) = gain(c0) + sum of the steps from c0 to c, the steps 0.25 to 0.45 dB in five shapes
  (even, rising, falling, zigzag, seeded random); the threshold placed inside each step in turn
  (a fifth, half and four fifths of the way) and beyond either end (every code above, every code
  below, by 0.02, 0.3 and 1.2 dB); and corner-like tables: 0 dB near code 1 at ss, 4 at tt and 7
  at ff (architecture, "Tune mode"), and the sign-off run's gain at f0 per code at tt, ss and ff
  (datasheet, "Per loss code"; at f0, not at the pilot's 5.80 GHz).
  The sensing error e(c): zero, +0.2 dB, -0.2 dB, alternating in both phases, seeded random
  within +-0.2 dB; every table with every pattern. Then the pilot absent, reset mid-search,
  start again mid-search and auto low mid-search, at offsets across one search.
"""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "kp_tune.sv")
TB = os.path.join(ROOT, "benches", "kp_tune_tb.sv")

THETA = -0.18
SEED = 5800                     # every random table and error pattern comes from this seed
FRACTIONS = (0.2, 0.5, 0.8)     # where the threshold sits inside the step that it crosses
MARGINS = (0.02, 0.3, 1.2)      # dB beyond the end code for tables wholly above or below
ERR = 0.2                       # dB, the sensing error's bound
# Clock offsets after start for the reset, restart and auto cases: across the pilot check
# (edges 3 to 29 at SETTLE = WAKE = 8) and each later decision, and past done.
OFFSETS = (1, 2, 4, 10, 18, 19, 20, 21, 27, 28, 29, 30, 38, 39, 47, 48, 56, 65, 66, 75, 83, 84, 90, 101, 102)
# The sign-off run's gain at f0 per code (datasheet, "Per loss code", run R10).
SIGNOFF_TABLES = {
    "tt": (-2.14, -1.76, -1.39, -1.02, -0.66, -0.30, 0.05, 0.40),
    "ss": (-1.10, -0.68, -0.29, 0.09, 0.46, 0.82, 1.17, 1.51),
    "ff": (-3.14, -2.77, -2.40, -2.03, -1.67, -1.31, -0.96, -0.61),
}

KIND = {"search": 0, "nopilot": 1, "reset": 2, "restart": 3, "auto": 4}


class BenchError(Exception):
    pass


def step_shapes(n, rng):
    """Five step patterns of n steps, each step 0.25 to 0.45 dB."""
    up = [0.25 + 0.20 * i / max(n - 1, 1) for i in range(n)]
    return {
        "even": [0.35] * n,
        "up": up,
        "down": up[::-1],
        "zigzag": [0.25 if i % 2 == 0 else 0.45 for i in range(n)],
        "rand": [rng.uniform(0.25, 0.45) for _ in range(n)],
    }


def table(steps, anchor, value):
    """gain per code with gain(anchor) = value and the given steps between codes."""
    gains = [0.0] * (len(steps) + 1)
    gains[anchor] = value
    for c in range(anchor + 1, len(gains)):
        gains[c] = gains[c - 1] + steps[c - 1]
    for c in range(anchor - 1, -1, -1):
        gains[c] = gains[c + 1] - steps[c]
    return gains


def error_patterns(nc, rng):
    return {
        "e0": [0.0] * nc,
        "ep": [ERR] * nc,
        "em": [-ERR] * nc,
        "ealt": [ERR if c % 2 == 0 else -ERR for c in range(nc)],
        "ealt2": [-ERR if c % 2 == 0 else ERR for c in range(nc)],
        "erand": [rng.uniform(-ERR, ERR) for _ in range(nc)],
    }


def tables(n, rng):
    """{name: gains} for code width n."""
    nc = 1 << n
    out = {}
    for shape, steps in step_shapes(nc - 1, rng).items():
        for c in range(1, nc):               # the threshold inside the step from c - 1 to c
            for f in FRACTIONS:
                out[f"{shape}_x{c}_f{int(f * 100)}"] = table(steps, c - 1, THETA - f * steps[c - 1])
        for m in MARGINS:                      # every code above, every code below
            out[f"{shape}_above_m{int(m * 100)}"] = table(steps, 0, THETA + m)
            out[f"{shape}_below_m{int(m * 100)}"] = table(steps, nc - 1, THETA - m)
    # Corner-like tables: 0 dB near code 1 at ss, 4 at tt, 7 at ff, steps shrinking with the
    # code (more tail current, less gain per unit), and at N = 4 their 16-level counterparts.
    shrink = [0.42 - 0.12 * i / (nc - 2) for i in range(nc - 1)]
    zero = {"ss": 1, "tt": 4, "ff": 7} if n == 3 else {"ss": 2, "tt": 8, "ff": 15}
    for corner, c0 in zero.items():
        out[f"arch_{corner}"] = table(shrink, c0, 0.03)
    if n == 3:
        for corner, gains in SIGNOFF_TABLES.items():
            out[f"signoff_{corner}"] = list(gains)
    return out


def cases(n):
    """Case lines for code width n: name kind param pilot prior gains... errors..."""
    rng = random.Random(SEED + n)
    nc = 1 << n
    lines = []

    def add(name, kind, param, pilot, prior, gains, errs):
        nums = " ".join(f"{g:.5f}" for g in gains) + " " + " ".join(f"{e:.5f}" for e in errs)
        lines.append(f"{name} {KIND[kind]} {param} {int(pilot)} {prior} {nums}")

    tabs = tables(n, rng)
    for i, (tname, gains) in enumerate(tabs.items()):
        for j, (ename, errs) in enumerate(error_patterns(nc, rng).items()):
            add(f"n{n}_{tname}_{ename}", "search", 0, True, (3 * i + j) % nc, gains, errs)
    # The pilot absent, from several codes.
    tt = tabs["arch_tt"]
    for prior in range(0, nc, max(1, nc // 4)):
        add(f"n{n}_nopilot_from{prior}", "nopilot", 0, False, prior, tt, [0.0] * nc)
    # Reset, restart and auto low mid-search, at offsets across the search.
    rand = tabs["rand_x3_f50"]
    for k, off in enumerate(OFFSETS):
        errs = [rng.uniform(-ERR, ERR) for _ in range(nc)]
        add(f"n{n}_reset_at{off}", "reset", off, True, (k * 5) % nc, rand, errs)
        if off >= 5:
            add(f"n{n}_restart_at{off}", "restart", off, True, (k * 3) % nc, rand, errs)
            add(f"n{n}_restart_nopilot_at{off}", "restart", off, False, (k * 3 + 1) % nc, tt, errs)
        add(f"n{n}_auto_at{off}", "auto", off, True, (k * 7) % nc, tt, errs)
    return lines


CASE = re.compile(r"^CASE (\S+)\s+(ok|FAIL) us=(\S+) gain=(\S+) allowed=([01])$")
FAIL = re.compile(r"^FAIL (\S+): (.*)$")
END = re.compile(r"^END cases=(\d+) failed=(\d+)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(\S+\)$")


def run_width(n, folder):
    """Compiles and runs the bench at code width n; returns its figures and its misses."""
    lines = cases(n)
    case_file = os.path.join(folder, f"cases_n{n}.txt")
    with open(case_file, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    image = os.path.join(folder, f"kp_tune_tb_n{n}.vvp")
    compile_cmd = ["iverilog", "-g2012", "-Wall", f"-Pkp_tune_tb.N={n}", "-o", image, RTL, TB]
    done = subprocess.run(compile_cmd, capture_output=True, text=True)
    with open(os.path.join(folder, f"iverilog_n{n}.log"), "w") as handle:
        handle.write(" ".join(compile_cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed at N = {n}:\n{done.stdout}{done.stderr}")
    run_cmd = ["vvp", "-n", image, f"+cases={case_file}"]
    done = subprocess.run(run_cmd, capture_output=True, text=True, cwd=folder)
    log = os.path.join(folder, f"vvp_n{n}.log")
    with open(log, "w") as handle:
        handle.write(" ".join(run_cmd) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp failed at N = {n} (exit {done.returncode}); see {log}")
    if done.stderr.strip():
        raise BenchError(f"vvp wrote to stderr at N = {n}: {done.stderr.strip().splitlines()[0]}; see {log}")
    judged, misses, end = {}, [], None
    for line in done.stdout.splitlines():
        if m := CASE.match(line):
            judged[m[1]] = (m[2] == "ok", float(m[3]), float(m[4]), m[5] == "1")
        elif m := FAIL.match(line):
            misses.append(f"{m[1]}: {m[2]}")
        elif m := END.match(line):
            end = (int(m[1]), int(m[2]))
        elif FINISH.match(line) or not line.strip():
            continue
        else:
            raise BenchError(f"N = {n}: a line not understood: {line!r}; see {log}")
    if end is None:
        raise BenchError(f"N = {n}: the bench printed no END line; see {log}")
    if end[0] != len(lines) or len(judged) != len(lines):
        raise BenchError(f"N = {n}: {len(lines)} cases written, {end[0]} run, {len(judged)} judged; see {log}")
    failed = [name for name, (ok, *_rest) in judged.items() if not ok]
    if len(failed) != end[1]:
        raise BenchError(f"N = {n}: the bench counts {end[1]} failed cases, its case lines {len(failed)}")
    times = [us for ok, us, _g, _a in judged.values() if us >= 0]
    gains = [abs(g) for name, (ok, us, g, allowed) in judged.items()
             if allowed and "nopilot" not in name and us >= 0]
    if not times or not gains:
        raise BenchError(f"N = {n}: no search ended with a time and a gain; see {log}")
    return {"cases": len(lines), "failures": len(failed), "search_us_max": max(times),
            "gain_abs_db_max": max(gains)}, misses


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--keep", action="store_true", help="keep the temporary folder (by hand)")
    args = parser.parse_args()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found on PATH")
    version = subprocess.run(["iverilog", "-V"], capture_output=True, text=True).stdout
    found = re.match(r"Icarus Verilog version (\d+)\.", version)
    if not found or int(found[1]) < 13:
        raise BenchError(f"the bench is written for Icarus 13 (iverilog -g2012), and {shutil.which('iverilog')} is "
                         f"{version.splitlines()[0] if version else 'unknown'}")
    folder = os.environ.get("SIGNOFF_DIR", "")
    temporary = not folder
    if temporary:
        folder = tempfile.mkdtemp(prefix="tune_logic_")
    os.makedirs(folder, exist_ok=True)
    try:
        figures, misses = {}, []
        for n in (3, 4):
            got, missed = run_width(n, folder)
            figures[n] = got
            misses += missed
        for miss in misses:
            print(f"miss: {miss}")
        print(f"failures = {figures[3]['failures'] + figures[4]['failures']}")
        print(f"cases = {figures[3]['cases'] + figures[4]['cases']}")
        for n in (3, 4):
            print(f"failures_n{n} = {figures[n]['failures']}")
            print(f"cases_n{n} = {figures[n]['cases']}")
        print(f"search_us_max = {figures[3]['search_us_max']:.4f}")
        print(f"search_us_max_n4 = {figures[4]['search_us_max']:.4f}")
        print(f"gain_abs_db_max = {figures[3]['gain_abs_db_max']:.4f}")
        print(f"gain_abs_db_max_n4 = {figures[4]['gain_abs_db_max']:.4f}")
        if temporary and args.keep:
            print(f"# work folder kept: {folder}", file=sys.stderr)
    finally:
        if temporary and not args.keep:
            shutil.rmtree(folder, ignore_errors=True)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tune_logic: {error}", file=sys.stderr)
        sys.exit(1)
