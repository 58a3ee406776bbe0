#!/usr/bin/env python3
"""The tune bench of kunpass: one search of the tune mode, the whole filter in transistors.

A command bench of signoff/kunpass.toml. Its cells are kp_core and kp_buf as signoff extracts
them and the sensing chain's blocks (all in $SIGNOFF_NETLIST); kp_top, the ladders and the
chain's top kp_sense are the fixture from spice/ (model/bench.py's write_env). The loop is
rtl/kp_tune.sv itself, compiled here by Icarus (iverilog -g2012, with benches/kp_tune_cosim.sv
around it) and run inside ngspice by the d_cosim model (simulation "ivlng"): one instance, one
list of inputs and one of outputs, through adc and dac bridges whose delays are set (1 ps in,
50 ps edges out) in place of XSPICE's 1 ns defaults.

Each case is one deck, tune_<case>.sp, in $SIGNOFF_DIR:
  - a pilot at 5.80 GHz from a differential source of 50 ohm a side, of the case's available
    power (EMF peak sqrt(8 * 100 ohm * P), so -20 dBm is 89.4 mV differential EMF, 44.7 mV at
    a matched input), loads of 50 ohm a side;
  - the clock, 50 MHz, rising at 10 ns + k 20 ns; rst_n high from 5 ns (the loop leaves reset
    on the edge at 30 ns); auto high from 100 ns, with the hand-set code b = 2 before it, which
    the loop's held code follows while auto is low (it takes b on the edge at 90 ns; so "the
    code as it was" is 2); start rising at 110 ns;
  - a transient (trapezoidal, step 5 ps: 34 points a period of the pilot; KLU, which serves a
    transient and an AC point here, 14 % faster than Sparse on this netlist) that stops when
    done has risen (7 ns after, for the code's bits to settle) or at TSTOP. Trapezoidal
    keeps a tone's amplitude and warps its frequency up by about (omega h)^2 / 12, 0.28 % at
    5 ps; the pins' ratio has a slope of a few dB/GHz there, so the step shows in it. Run TP1
    of docs/review.md, tt: at 10 ps every decision's ratio read 0.178 dB lower than at 5 ps
    (the same decisions and code), so the 5 ps bench reads the ratio about 0.06 dB low (h^2
    extrapolation); a source pre-warped for the step did not converge (0.10 dB up at 5 ps,
    0.20 dB at 10 ps: the step is not held at its maximum). 10 ps saved only 21 % of the time;
    the bench stays at 5 ps;
  - then, in the same deck, the filter alone (tune_ac.sp, sourced; the chain idle, as in the
    specification's rows): an AC point at 5.80 GHz at the chosen code and at the code below it,
    from a 1 V differential source of 50 ohm a side: |Sdd21| = 2 |v(outp) - v(outn)| and the
    pins' voltage gain |v(outp) - v(outn)| / |v(inp) - v(inn)| = |Sdd21 / (1 + Sdd11)|, which
    the loop holds (design review T7).
From the transient's pins (tune_<case>_pins.data) the bench reads what the chain was shown at
each decision: the pins' ratio |Vout| / |Vin| at 5.80 GHz (a Fourier integral over a whole
number of the pilot's periods in the last 80 ns of each phase, A and B averaged), with the
code under test and the comparator's decision. The ratio sensed at the chosen code, less the
AC voltage gain there, is the filter's compression at the pilot and the chain's load while
tuning (design review T10), printed as _sense_less_ac_db.
The cases: -20 dBm at every corner (the rows) and no pilot at tt (a row); with KP_TUNE_PILOTS=all
(make tune, outside CI) also -23, -21, -19 and -17 dBm at tt, printed, gating nothing. They run
side by side, one ngspice thread each. Printed, per case with its own prefix (tune_, tune_m23_,
tune_m21_, tune_m19_, tune_m17_, tune_nopilot_): _code (the code chosen), _done (1 if done
rose), _err (the error flag), _time_us (start to done), _gain_db (|Sdd21| at 5.80 GHz at that
code) and _gain_abs_db (its distance from 0 dB), _vgain_db and _vgain_below_db (the voltage
gain at the chosen code and at the code below; the latter only where the code is above 0),
_sensed_db and _sensed_below_db (the ratio at the pins in the search at those codes, where the
search tested them), _sense_less_ac_db, and per decision _dec<k>_code, _dec<k>_ratio_db,
_dec<k>_cmp. Exits non-zero when a compile or a run fails, or a figure is missing.
"""

import concurrent.futures
import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
from bench import BenchError, run_deck, write_env  # noqa: E402  (the model bench's runner)

RTL = [os.path.join(ROOT, "benches", "kp_tune_cosim.sv"), os.path.join(ROOT, "rtl", "kp_tune.sv")]
VVP = "kp_tune_cosim"  # the compiled logic, in the run folder
F_PILOT = 5.80e9
R_DIFF = 100.0
T_START = 110e-9  # start's rising edge
TSTOP = 2.2e-6  # the transient's end if done never rises (a search is 83 clocks, 1.66 us)
TSTEP = 5e-12
HAND_CODE = 2  # b0..b2 before auto rises: the code a search without pilot must leave
CASES = {  # case: (prefix, pilot's available power in dBm, or None for no pilot)
    "p20": ("tune", -20.0),
    "none": ("tune_nopilot", None),
    "p23": ("tune_m23", -23.0),
    "p21": ("tune_m21", -21.0),
    "p19": ("tune_m19", -19.0),
    "p17": ("tune_m17", -17.0),
}
CI_CASES = {"tt": ["p20", "none"]}  # what signoff runs (a row each); other corners: p20 alone
ALL_CASES = {"tt": list(CASES)}  # KP_TUNE_PILOTS=all (make tune): the pilots off -20 dBm too
WINDOW = 80e-9  # the last part of each phase over which the pins' ratio is read
EDGE_GAP = 2e-9  # ... ending this long before the phase's closing edge
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)


def emf_peak(dbm):
    """Differential EMF peak of a source of 100 ohm with this available power."""
    return 0.0 if dbm is None else math.sqrt(8 * R_DIFF * 1e-3 * 10 ** (dbm / 10))


def tune_deck(case, dbm, vdd):
    """The transient deck of one case (its AC point follows in tune_ac.sp)."""
    half = emf_peak(dbm) / 2
    hb = [vdd * ((HAND_CODE >> k) & 1) for k in range(3)]
    vth = vdd / 2
    return f"""kunpass tune bench: one search, case {case} ({'no pilot' if dbm is None else f'{dbm:g} dBm'})
* Written by benches/tune.py; the whole filter (kp_top: the extracted core and buffer, the
* ladders, the sensing chain) with rtl/kp_tune.sv in d_cosim.
.include tune_env.spice
xdut inp inn outp outn b0 b1 b2 iref ten sw rfon pchk az lclk cmp vdd 0 kp_top
vdd vdd 0 {{vdd}}
iref vdd iref 50u
* the pilot: {half * 2 * 1e3:.2f} mV differential EMF peak, 50 ohm a side
vsp src_p 0 dc 0 sin(0 {half:.6e} {F_PILOT:.6e})
vsn src_n 0 dc 0 sin(0 {-half:.6e} {F_PILOT:.6e})
rsp src_p inp 50
rsn src_n inn 50
rlp outp 0 50
rln outn 0 50
* the radio's side of the loop: clock, reset, auto, the hand-set code, start
vclk clk 0 pulse(0 {vdd} 10n 50p 50p 9.95n 20n)
vrst rst_n 0 pwl(0 0 5n 0 5.05n {vdd})
vauto auto 0 pwl(0 0 100n 0 100.05n {vdd})
vstart start 0 pwl(0 0 {T_START * 1e9:g}n 0 {T_START * 1e9 + 0.05:g}n {vdd})
vh0 hb0 0 {hb[0]}
vh1 hb1 0 {hb[1]}
vh2 hb2 0 {hb[2]}
aadc [clk rst_n start auto hb0 hb1 hb2 cmp] [d_clk d_rst d_start d_auto d_b0 d_b1 d_b2 d_cmp] tune_adc
.model tune_adc adc_bridge in_low={vth} in_high={vth} rise_delay=1p fall_delay=1p
alogic [d_clk d_rst d_start d_auto d_b0 d_b1 d_b2 d_cmp]
+ [d_c0 d_c1 d_c2 d_done d_err d_ten d_sw d_rfon d_pchk d_az d_lclk] kp_tune_logic
.model kp_tune_logic d_cosim simulation="ivlng" sim_args=["{VVP}"]
adac [d_c0 d_c1 d_c2 d_done d_err d_ten d_sw d_rfon d_pchk d_az d_lclk]
+ [q_b0 q_b1 q_b2 done err q_ten q_sw q_rfon q_pchk q_az q_lclk] tune_dac
* the logic's output drive: 1 kohm a pin (a small gate's output resistance; it also keeps
* the bridges' ideal edges off the gates)
rq0 q_b0 b0 1k
rq1 q_b1 b1 1k
rq2 q_b2 b2 1k
rq3 q_ten ten 1k
rq4 q_sw sw 1k
rq5 q_rfon rfon 1k
rq6 q_pchk pchk 1k
rq7 q_az az 1k
rq8 q_lclk lclk 1k
.model tune_dac dac_bridge out_low=0 out_high={vdd} out_undef={vth} t_rise=50p t_fall=50p
rdone done 0 1meg
rerr err 0 1meg
* done delayed by ~7 ns (1 kohm, 10 pF) for the stop: done and the code change on one clock
* edge, and the code's bits reach the DAC's gates through 1 kohm, so the code is read once
* they have settled, not at the instant done rises
rdd done done_d 1k
cdd done_d 0 10p
.options method=trap klu
.control
set num_threads=1
save v(done) v(done_d) v(err) v(b0) v(b1) v(b2) v(outp) v(outn) v(inp) v(inn) v(cmp) v(lclk) v(az) v(sw) v(pchk) v(ten) v(rfon)
stop when v(done_d) > {vth}
tran {TSTEP:.3e} {TSTOP:.4e} 0 {TSTEP:.3e}
let n = length(time) - 1
meas tran tend when v(done)={vth} rise=1
let done_f = v(done)[n] gt {vth}
let err_f = v(err)[n] gt {vth}
let code_f = (v(b0)[n] gt {vth}) + 2 * (v(b1)[n] gt {vth}) + 4 * (v(b2)[n] gt {vth})
let time_us = (tend - {T_START:.4e}) * 1e6
echo "case_done = $&done_f"
echo "case_err = $&err_f"
echo "case_code = $&code_f"
echo "case_time_us = $&time_us"
wrdata tune_{case}.data v(done) v(err) v(b0) v(b1) v(b2) v(cmp) v(lclk) v(az) v(sw) v(pchk) v(ten)
set wr_singlescale
set wr_vecnames
wrdata tune_{case}_pins.data v(inp) v(inn) v(outp) v(outn) v(b0) v(b1) v(b2) v(cmp) v(lclk) v(az) v(pchk) v(rfon)
let code_b = code_f - 1
set code_v = "$&code_f"
set code_bv = "$&code_b"
source tune_ac.sp
alterparam code = $code_v
reset
ac lin 1 {F_PILOT:.6e} {F_PILOT:.6e}
let sdd21 = 2 * mag(v(outp) - v(outn))
let g_db = 20 * log10(sdd21)
let vg_db = 20 * log10(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))
echo "case_gain_db = $&g_db"
echo "case_vgain_db = $&vg_db"
if $code_bv >= 0
  alterparam code = $code_bv
  reset
  ac lin 1 {F_PILOT:.6e} {F_PILOT:.6e}
  let vgb_db = 20 * log10(mag(v(outp) - v(outn)) / mag(v(inp) - v(inn)))
  echo "case_vgain_below_db = $&vgb_db"
end
.endc
.end
"""


AC_DECK = """kunpass tune bench: the filter alone at the chosen code, |Sdd21| at 5.80 GHz
* Written by benches/tune.py; sourced by each tune_<case>.sp after its search, the code set by
* alterparam. A 1 V differential source of 50 ohm a side, loads of 50 ohm a side, the sensing
* chain idle (its controls low), as in the specification's rows.
.include tune_env.spice
.param code=0
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vsp src_p 0 dc 0 ac 0.5
vsn src_n 0 dc 0 ac -0.5
rsp src_p inp 50
rsn src_n inn 50
rlp outp 0 50
rln outn 0 50
.end
"""


def compile_logic(folder):
    for path in RTL:
        if not os.path.isfile(path):
            raise BenchError(f"missing: {path}")
    cmd = ["iverilog", "-g2012", "-o", os.path.join(folder, VVP)] + RTL
    try:
        out = subprocess.run(cmd, capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchError("iverilog not found (Icarus Verilog is needed for the loop in d_cosim)") from None
    if out.returncode != 0:
        raise BenchError(f"iverilog failed: {out.stderr.strip()[:500]}")


def phase_ends(t, v, vth, rising):
    """Times where v crosses vth (rising or falling), linearly interpolated."""
    above = v > vth
    idx = np.nonzero(above[1:] != above[:-1])[0]
    out = []
    for i in idx:
        if bool(above[i + 1]) == rising:
            out.append(t[i] + (vth - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))
    return out


def tone(t, v, t0, t1, f=F_PILOT):
    """Amplitude of v's component at f over [t0, t1] cut to a whole number of periods: the
    Fourier integral (2 / T) |int v e^(-j w t) dt| by the trapezoid rule on the run's own points."""
    periods = math.floor((t1 - t0) * f)
    if periods < 10:
        raise BenchError(f"a window of {(t1 - t0) * 1e9:.1f} ns holds under ten periods")
    t0 = t1 - periods / f
    k = (t >= t0) & (t <= t1)
    tk, vk = t[k], v[k]
    z = vk * np.exp(-2j * np.pi * f * tk)
    return float(2 / (tk[-1] - tk[0]) * abs(np.sum((z[1:] + z[:-1]) / 2 * np.diff(tk))))


def decisions(path, vdd):
    """What the chain was shown at each decision of the search: [(code under test, the pins'
    ratio |Vout| / |Vin| at 5.80 GHz in dB, phases A and B averaged, cmp)], the pilot check left out."""
    try:
        d = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}") from None
    names = open(path).readline().split()
    if d.ndim != 2 or d.shape[1] != len(names) or names[0] != "time":
        raise BenchError(f"{path}: unexpected columns {names}")
    col = {name: d[:, k] for k, name in enumerate(names)}
    t, vth = col["time"], vdd / 2
    vin = col["v(inp)"] - col["v(inn)"]
    vout = col["v(outp)"] - col["v(outn)"]
    out = []
    for t_store, t_decide in zip(phase_ends(t, col["v(az)"], vth, False), phase_ends(t, col["v(lclk)"], vth, True)):
        at = lambda name, tx: float(np.interp(tx, t, col[name]))
        if at("v(pchk)", t_store - EDGE_GAP) > vth:
            continue
        code = sum(int(at(f"v(b{k})", t_store - EDGE_GAP) > vth) << k for k in range(3))
        code_b = sum(int(at(f"v(b{k})", t_decide - EDGE_GAP) > vth) << k for k in range(3))
        if code_b != code:
            raise BenchError(f"{path}: the code changed within the decision at {t_store * 1e9:.1f} ns")
        ratios = []
        for t_end in (t_store, t_decide):
            a, b = t_end - EDGE_GAP - WINDOW, t_end - EDGE_GAP
            ratios.append(tone(t, vout, a, b) / tone(t, vin, a, b))
        lfall = [x for x in phase_ends(t, col["v(lclk)"], vth, False) if x > t_decide]
        if not lfall:
            raise BenchError(f"{path}: lclk did not fall after its rise at {t_decide * 1e9:.1f} ns")
        cmp = int(at("v(cmp)", lfall[0] - 0.5e-9) > vth)
        out.append((code, 20 * math.log10(sum(ratios) / 2), cmp))
    return out


def run_case(folder, case, vdd):
    pilot = CASES[case][1] is not None
    text = run_deck(folder, f"tune_{case}.sp", [f"tune_{case}.data", f"tune_{case}_pins.data"], who="tune")
    figs = dict(FIGURE.findall(text))
    values = {}
    names = ["done", "err", "code", "time_us", "gain_db", "vgain_db"]
    for name in names:
        try:
            values[name] = float(figs[f"case_{name}"])
        except (KeyError, ValueError):
            raise BenchError(f"tune_{case}.sp printed no number for case_{name} (see tune_{case}.log)") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"tune_{case}.sp: case_{name} = {figs[f'case_{name}']}")
    if values["code"] > 0:
        try:
            values["vgain_below_db"] = float(figs["case_vgain_below_db"])
        except (KeyError, ValueError):
            raise BenchError(f"tune_{case}.sp printed no voltage gain at the code below (see tune_{case}.log)") from None
    values["decisions"] = decisions(os.path.join(folder, f"tune_{case}_pins.data"), vdd) if pilot else []
    return values


def printed(prefix, v):
    """The case's "name = number" lines."""
    lines = [f"{prefix}_done = {v['done']:.0f}", f"{prefix}_err = {v['err']:.0f}",
             f"{prefix}_code = {v['code']:.0f}", f"{prefix}_time_us = {v['time_us']:.4f}",
             f"{prefix}_gain_db = {v['gain_db']:.4f}", f"{prefix}_gain_abs_db = {abs(v['gain_db']):.4f}",
             f"{prefix}_vgain_db = {v['vgain_db']:.4f}"]
    if "vgain_below_db" in v:
        lines.append(f"{prefix}_vgain_below_db = {v['vgain_below_db']:.4f}")
    sensed = {}
    for k, (code, ratio, cmp) in enumerate(v["decisions"]):
        lines += [f"{prefix}_dec{k}_code = {code}", f"{prefix}_dec{k}_ratio_db = {ratio:.4f}",
                  f"{prefix}_dec{k}_cmp = {cmp}"]
        sensed[code] = ratio
    code = int(v["code"])
    if code in sensed:
        lines.append(f"{prefix}_sensed_db = {sensed[code]:.4f}")
        lines.append(f"{prefix}_sense_less_ac_db = {sensed[code] - v['vgain_db']:.4f}")
    if code - 1 in sensed:
        lines.append(f"{prefix}_sensed_below_db = {sensed[code - 1]:.4f}")
    return lines


def main():
    env = {k: os.environ.get(k, "") for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                              "SIGNOFF_CORNER", "SIGNOFF_VDD")}
    missing = [k for k, v in env.items() if not v]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)} (run through signoff sim or signoff run)")
    folder, corner, vdd = env["SIGNOFF_DIR"], env["SIGNOFF_CORNER"], float(env["SIGNOFF_VDD"])
    write_env(folder, "tune_env.spice", "the tune bench", env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"])
    compile_logic(folder)
    every = os.environ.get("KP_TUNE_PILOTS", "") == "all"
    cases = (ALL_CASES if every else CI_CASES).get(corner, ["p20"])
    with open(os.path.join(folder, "tune_ac.sp"), "w") as handle:
        handle.write(AC_DECK)
    for case in cases:
        with open(os.path.join(folder, f"tune_{case}.sp"), "w") as handle:
            handle.write(tune_deck(case, CASES[case][1], vdd))
    jobs = max(1, min(len(cases), os.cpu_count() or 1))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        results = dict(zip(cases, pool.map(lambda c: run_case(folder, c, vdd), cases)))
    late = [case for case in cases if not results[case]["done"]]
    if late:
        raise BenchError(f"done did not rise by {TSTOP * 1e6:g} us in case(s) {', '.join(late)}: no search time")
    for case in cases:
        print("\n".join(printed(CASES[case][0], results[case])))

if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"tune bench: {error}", file=sys.stderr)
        sys.exit(1)
