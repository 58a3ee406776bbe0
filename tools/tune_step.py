#!/usr/bin/env python3
"""The tune bench's time-step study (design review T14; architecture, "Tune mode": CI), outside CI.

    python3 tools/tune_step.py RUN_DIR [--step 2] [--case p20] [--out build/tune_step]

RUN_DIR is the folder where `signoff sim signoff/kunpass.toml tune --corner C --out X` left its
decks (X/spec/tune/C: tune_<case>.sp, tune_ac.sp, tune_env.spice, .spiceinit, the compiled
loop) and the 5 ps run's pins (tune_<case>_pins.data). The case's deck is copied into --out
with its transient at the finer step (trapezoidal stays) and run by ngspice, one thread; both
runs' searches are then read as the bench reads them (benches/tune.py: the code under test,
the pins' ratio and cmp at each decision) and printed side by side, with the chosen code and
the AC voltage gain of each. The step is fit for CI when the chosen code and every decision
agree and the ratios differ by much less than the rows' 0.1 dB. A run that fails, or prints no
figure, stops the study with a non-zero status. A search at 2 ps costs about 2.5 times one at
5 ps (about 100 min of one core).
"""

import argparse
import importlib.util
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("tune_bench", os.path.join(ROOT, "benches", "tune.py"))
bench = importlib.util.module_from_spec(spec)
sys.path.insert(0, os.path.join(ROOT, "model"))
spec.loader.exec_module(bench)

TRAN = re.compile(r"^tran (\S+) (\S+) 0 \1$", re.M)
FIG = re.compile(r"^case_(\w+) = (\S+)\s*$", re.M)


def fine_deck(text, step_ps):
    if len(TRAN.findall(text)) != 1:
        raise SystemExit("tune_step: expected one 'tran STEP STOP 0 STEP' in the deck")
    return TRAN.sub(lambda m: f"tran {step_ps * 1e-12:.3e} {m[2]} 0 {step_ps * 1e-12:.3e}", text)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_dir")
    ap.add_argument("--step", type=float, default=2.0, help="the finer step, ps (default 2)")
    ap.add_argument("--case", default="p20")
    ap.add_argument("--vdd", type=float, default=None, help="the corner's vdd (default: read from the deck's header)")
    ap.add_argument("--out", default=os.path.join("build", "tune_step"))
    args = ap.parse_args()
    src = args.run_dir
    deck = os.path.join(src, f"tune_{args.case}.sp")
    pins = os.path.join(src, f"tune_{args.case}_pins.data")
    for path in (deck, pins, os.path.join(src, "tune_ac.sp"), os.path.join(src, "tune_env.spice")):
        if not os.path.isfile(path):
            sys.exit(f"tune_step: missing {path}")
    vdd = args.vdd
    if vdd is None:
        m = re.search(r"vclk clk 0 pulse\(0 (\S+) ", open(deck).read())
        if not m:
            sys.exit("tune_step: no clock source in the deck to read vdd from; give --vdd")
        vdd = float(m[1])
    if os.path.exists(args.out):
        shutil.rmtree(args.out)
    shutil.copytree(src, args.out, ignore=shutil.ignore_patterns("*.data", "*.log"))
    with open(os.path.join(args.out, f"tune_{args.case}.sp"), "w") as handle:
        handle.write(fine_deck(open(deck).read(), args.step))
    log = os.path.join(args.out, f"tune_{args.case}.log")
    with open(log, "w") as handle:
        rc = subprocess.call(["ngspice", "-b", f"tune_{args.case}.sp"], cwd=args.out, stdout=handle, stderr=subprocess.STDOUT)
    fine = dict(FIG.findall(open(log).read()))
    coarse = dict(FIG.findall(open(os.path.join(src, f"tune_{args.case}.log")).read()))
    if rc != 0 or "code" not in fine or "vgain_db" not in fine:
        sys.exit(f"tune_step: the {args.step:g} ps run failed or printed no code (see {log})")
    a = bench.decisions(pins, vdd)
    b = bench.decisions(os.path.join(args.out, f"tune_{args.case}_pins.data"), vdd)
    print(f"tune_step: case {args.case}, 5 ps ({src}) against {args.step:g} ps ({args.out})")
    print(f"chosen code: {float(coarse['code']):.0f} against {float(fine['code']):.0f}; voltage gain there "
          f"{float(coarse['vgain_db']):+.4f} against {float(fine['vgain_db']):+.4f} dB")
    print("decision  code  ratio at 5 ps  ratio at fine  difference  cmp")
    worst = 0.0
    for k, (x, y) in enumerate(zip(a, b)):
        worst = max(worst, abs(x[1] - y[1]))
        print(f"{k:8d}  {x[0]:>2}/{y[0]:<2} {x[1]:+13.4f}  {y[1]:+13.4f}  {y[1] - x[1]:+10.4f}  {x[2]}/{y[2]}")
    same = len(a) == len(b) and all(x[0] == y[0] and x[2] == y[2] for x, y in zip(a, b)) \
        and float(coarse["code"]) == float(fine["code"])
    print(f"largest ratio difference {worst:.4f} dB; decisions and code {'agree' if same else 'DIFFER'}")
    return 0 if same else 1


if __name__ == "__main__":
    sys.exit(main())
