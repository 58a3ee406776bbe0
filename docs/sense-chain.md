# The sensing chain: design notes

The tune mode's sensing chain (architecture, "Beyond the specification", part 2) decides whether
|Vout| / |Vin| at the filter's pins is above the designed ratio, -1.12 dB (benches/pilot.py
TAP_RATIO_DB). Its blocks, in signal order: kp_tap, kp_rfsw, kp_rfamp (two), kp_det (two), kp_cmp;
kp_sbias biases them; kp_sense wires them. One section a block, then the noise budget and the
designs tried for it. Figures name the bench that made them (`signoff sim signoff/kunpass.toml
BENCH --corner C --samples 0`); the runs are SN1 of docs/review.md (2026-12-24).

```
 inp/inn --[kp_tap in: Cc_in, Csh]--+        +--[kp_tap out: Cc_out]-- outp/outn
                                    |        |
                            [kp_rfsw: the swap, rfon, pchk]
                              |                      |
                       [kp_rfamp 1]             [kp_rfamp 2]   gain ~4 (tt) at 5.8 GHz
                              |                      |
                        [kp_det 1]              [kp_det 2]     loads travel with them
                               \                    /
                      [kp_cmp: storage, 3 preamp stages, latch] --> cmp
```

The swap hands each (gain stage, detector) pair to each path in turn: phase A (sw = 0) the in
path into pair 1 and the out path into pair 2, phase B the other way round. The comparator
takes (d1A - d1B) - (d2A - d2B) = [f1 + f2](in) - [f1 + f2](out), where fk is pair k's whole
transfer from its path node to its detector's output: whatever fk is (the stage's gain, the
detector's threshold and load), the sign is that of |V(in node)| - |V(out node)|, and the ratio
that decides is kp_tap's alone (design review T1). Both pairs must therefore sit behind the
swap, and nothing ahead of the swap may differ between the paths but the taps.

## kp_tap: the ratio

Per pin a MIM from the pin (bottom plate, Metal5) to a path node (top plate). Both paths' nodes
carry the same total capacitance C_T, so each node's voltage is V(pin) Cc / (C_T + Cp), with Cp
(switches, the gain stage's input, the path resistor) the same on both paths since the swap
hands each pair to each path in turn: the ratio of the paths is Cc_in / Cc_out whatever Cp is.

- The kit's MIM is 1.5 fF/um2 of area and 40 aF/um of perimeter (both plates' edges, the model's
  CJSW): C(w, l) = 1.5 w l + 0.08 (w + l) fF. Sized on area alone, the first cut's in path carried
  0.16 fF more than its out path and the flip sat 0.03 dB low (docs/failures.md).
- Out path: Cc_out = C_T = C(3.5985, 3.5985) = 20.00 fF, no shunt. In path: Cc_in = C(3.5985,
  3.1568) = 17.580 fF = 0.87902 C_T, and Csh = C(1.2178, 1.2178) = 2.419 fF = C_T - Cc_in to vss:
  the flip at |Vout| / |Vin| = 0.87902, -1.12 dB: the designed voltage gain -0.81 dB less the
  0.31 dB by which the search's pins read below the AC voltage gain at the decision codes (the
  filter's compression at the pilot and the chain's load while tuning together; run TU2 of
  docs/review.md, against the review's estimate of 0.16 + 0.03 dB) (design review T7, T10).
- C_T against the pin load (<= 10 fF a side, sense_supply): the load is Cc in series with what
  the path node sees (Cp ~19 fF with a switch on and a gain stage behind it). Before the gain
  stage C_T was 22.27 fF (9.77 / 9.78 / 9.95 fF at tt / ss / ff); the stage's input, about 2 fF
  more than the detector gate's, took it to 10.3 to 10.4 fF, so design 1 took C_T to 18.2 fF
  (8.78 / 8.97 / 8.58 fF) and design 2 back to 20.0 fF (figures below). Idle, the load is the
  tap and the open switches: 4.1 to 5.4 fF.
- The MIMs' mismatch is on (mm_ok=1): 1 % / sqrt(area in um2) a plate, ~0.3 % for Cc, ~0.04 dB
  of flip (1 sigma).
- RBI/RBO (rhigh 0.5 x 30 um, ~100 kohm): each path node's DC at vss. The path nodes and the RF
  switches sit at 0 V, so the switches' gates get the whole vdd (at ss, with their channels at
  the detectors' 0.5 V bias, they barely conducted and the decision inverted). Their noise
  stays on this side of the gain stage's coupling capacitors; they load the node with
  omega R C ~ 90.

## kp_rfsw: the swap

Eight NMOS switches (w = 2 um, l = 0.13 um, one finger) between the path nodes and the two gain
stages' input pairs, and their static CMOS decode (NMOS 0.5 um, PMOS 1 um, 1.5 um in the NOR3
stacks).

- sw = 0: in path -> pair 1, out path -> pair 2; sw = 1 the other way round. rfon = 0 or ten = 0:
  all eight open. pchk = 1: the out path's four open, and th1/th2 turn the pilot-check
  threshold sink on in the detector that would be on the out path (th2 = en & pchk & ~sw,
  th1 = en & pchk & sw, en = rfon & ten).
- Both sides of a switch sit at 0 V in DC (kp_tap's path resistors, kp_rfamp's input
  resistors), so VGS = vdd when on and there is no body effect: Ron ~0.7 to 1 kohm. What a
  switch costs is the RC that Ron makes with what it drives (the gain stage's input, ~6 fF, and
  the other switch's junction): omega R C ~0.25, a few % of the amplitude, the same on both
  paths. Wider switches lower Ron and add junction and channel charge to Cp (~2 fF a um): the
  tap's division and the pin load.
- The channel charge a switch lets go at a swap (~2 fC) leaves through the 100 kohm path and
  input resistors within a few ns.

## kp_rfamp: the gain stage (design review T8, T12)

Ahead of each detector, inside what the swap exchanges, so that its gain and offset cancel like
the detector's: an HBT pair (npn13G2, Nx = 1) with a resistive tail and resistive loads.

- Why an HBT. The stage must amplify 5.8 GHz into the detector's ~5 fF (behind its 100 fF
  coupling) plus its own collectors, ~11 fF in all, with an input no larger than the detector
  gate it replaces on the path node (the pin load) and within the 1 mW row at ff. Its gain is
  gm / |G + j omega C| at the output node, and gm per current is what counts: the HBT's
  Ic / UT (2.4 mS at 63 uA, tt) against ~1.1 mS for a 4 um lv NMOS at 100 uA, whose gate
  would also be the larger input.
- Input: each base behind a 100 fF MIM (the switch side at DC 0), biased from vq through
  ~9 kohm (rhigh 0.5 x 2.75 um; 0.1 mS of RF load). A base's resistor noise at low frequency
  moves the stage's gain, not its output, and the detector then sees it as a change in
  detection: between the two bases (differential) it cancels to first order in the full-wave
  detector (f(Gp A) + f(Gn A) with Gp + Gn fixed), and in common mode the tail degenerates it:
  dIc / Ic = v / (UT + 2 Ic R_T), ~9x less than v / UT at 0.11 V across the tail.
- Tail: rppd w 1 um, l 3 um (~0.84 kohm), ~0.11 V at 126 uA (tt). Loads: rppd 0.5 x 9 um
  (~4.7 kohm) to vdd, ~0.3 V of drop at tt. The loads and RQ (the bias) are the same kind, so
  the gain ~ Ic RL / UT keeps the resistor corner out; the current still follows
  (vdd - VBE) / RQ: 33 / 63 / 98 uA a device at ss / tt / ff (design 1), and so does the gain
  (2.8 / 3.9 / 4.7 from the switch side to the detector's input, an AC run), and the power.
- Neutralisation: a dummy of the pair's device (emitter on base: off) from each base to the
  other side's collector: its base-collector capacitance cancels the pair's Miller term
  (~1 fF x (1 + gain) at each base), which is what loads the path node and the pins. It adds
  ~2.3 fF to each output.
- Self-heating off (selft=0): ~50 uW a device, about 0.5 K; the model's thermal node stalls
  at zero current, idle (signoff-and-tools notes).
- Idle (ten low): vq held at vss (kp_sbias XMPQ), the pair off; the outputs sit at vdd through
  the loads, the bases at vss through their resistors, the tail node at vss: every node a DC
  path (design review T9), no current. The stage sits behind the open switches, so the pins'
  idle load is the tap's and the switches' alone.

## kp_det: the detectors

Full wave: two devices with their emitters (sources) at vss share the output node; their bases
(gates) take the p and n outputs of a gain stage through XCGP/XCGN (100 fF) and sit at vb
through XRGP/XRGN. An exponential device's current is I0 exp(v / n UT), and a tone of amplitude
A a side raises its mean by I0 (I0(A / n UT) - 1) a device (the modified Bessel function;
(A / n UT)^2 / 4 for small A): the detection.

- Designs 1 and 2: lv NMOS 4 um / 0.13 um (two 2 um fingers) at ~7 uA (tt), in weak inversion,
  where both of its noise figures are best at a given width (sqrt(ID) / (d2I/dV2), the
  shot-noise figure, flat within 10 % from 4 to 10 uA). Design 3: an HBT (npn13G2, Nx = 1) at the
  same ~7 uA: n = 1 against the MOS's ~1.3, so 1.7x the detection at the same current and shot
  noise (2.3x with the bias's larger current, and more at the pilot's amplitude behind the gain
  stage: A / UT ~2.8 at tt, where I0 grows faster than the square), and ~4 fF of input against
  the 4 um gate's ~5 fF on the gain stage's output. The spread is the detectors' shot noise in
  the output RC (.noise at v(d1, d2): the gate resistors' share through gm ~0.3 %, the load's
  ~20 %).
- XCG (MIM 8.16 um square, ~100 fF): the base's own DC at vb, the stage's at its collector.
- XRG (rhigh 0.5 x 2.75 um, ~9 kohm to vb): 3 kohm before the gain stage, where its noise
  mattered (~0.1 dB 1 sigma); behind the stage the 3 kohm (0.33 mS behind the coupling MIM) was
  half of the stage's output load (docs/failures.md).
- RL and CF, the output's load, travelling with the detector. Designs 1 and 2: RL ~40 kohm
  (rhigh 0.5 x 12.25 um); CF 0.25 pF (design 1: tau = RL (CF + kp_cmp's 0.25 pF input capacitor
  while az = 1) ~20 ns in phase A, ~11 ns in phase B) and 0.5 pF (design 2: ~30 ns). Design 3:
  the HBTs' detection lifts the pair's current from ~14 to ~21 uA at the pilot (tt), so RL is
  ~20 kohm (rhigh 0.5 x 6.05 um: the output at ~0.79 V at tt, ~0.79 V at ff) and CF 1.25 pF
  (28.8 um) to keep tau ~30 ns.
- tau against the loop's timing: 8 clocks (160 ns) a phase leave e^(-160/tau) of the previous
  phase's level, which carries the previous decision's ratio error (a code's step and more)
  into this one: ~x / 2 of that error in dB, x = e^-5.3 = 0.5 % at 30 ns (0.003 dB for 0.7 dB
  away), e^-8 at 20 ns. A longer tau quiets the decision further (the noise of the two samples
  180 ns apart correlates and the signal still settles) but leaks more of the last decision: at
  40 ns 1.8 %, ~0.013 dB for 1.4 dB away. Longer still would need the loop to clear the
  detectors between decisions (rtl/kp_tune.sv's timing unchanged here).
- XMTS/XMTK: the pilot-check threshold I_th, a sink of 0.3 um on vbn switched onto the output by
  th. The detection at a -20 dBm pilot grew from ~0.08 uA (before the stage) to ~0.8 uA (design
  1) and ~6.7 uA (design 3, tt), and at these amplitudes it falls faster than the square with the
  pilot: the sink went from l = 26 um (~12 nA) to 4 um (~75 nA, design 1) and 2.3 um (~0.13 uA,
  design 3). Not checked in the tune bench in this session: its -23 dBm and no-pilot cases
  would show where the check now stops.
- ten low: XMH off, vb at vss (kp_sbias): no current but leakage. XMOL holds the output (and,
  through RL, the head node) at vss: without it the output had no DC path but the off devices'
  leakage, and the filter's DC solve failed in mismatch (design review T9).

## kp_sbias: the biases

Local references from resistors, not from the filter's bias lines: the chain's wake-up and its
currents never move vbn/vbc of the core. ten low: the head switch (XMEN, PMOS 20 um, gate tenb)
is off, every rail is pulled to vss, nothing carries current (<= 1 uA at ff).

- vb: the detectors' base bias, a diode-connected replica of a detector HBT fed from vdd_en by
  RB (rhigh 0.5 x 21.8 um, ~71 kohm): ~7 uA at tt, following (vdd - VBE) / RB like vq (designs 1
  and 2: a replica of the 4 um NMOS on ~164 kohm). CVB (MIM 30 um square, ~1.4 pF) holds vb
  against the bases' RF return. vb's noise is common to both detectors and leaves
  V(d1) - V(d2).
- vbn: the NMOS rail of kp_cmp's tails and the pilot-check sinks, a 20 um / 1 um diode fed by RN
  (rhigh 0.5 x 10.6 um), ~20 uA at tt (1 uA per um of an l = 1 um sink), from a resistor of the
  preamp loads' kind.
- vcl / vcm: the comparator's references while az = 1, from three rhigh bars, each decoupled by
  a MIM (0.3 pF).
- vq: the gain stages' base bias, a replica of half a pair (XQR, Nx = 1, with two of the tail's
  resistors in series for a tail that carries two devices' current) fed by RQ (rppd, the
  loads' kind), decoupled by 150 fF; XMPQ holds it at vss with ten low. The replica costs one
  more device's current (five in all).

## The decision's noise (design review T2, T8, T12)

Bench sense_noise (benches/sense_noise.py and .sp): .noise of the chain in phase A (pilot off)
at the detectors' outputs, the preamp's inputs, the gain stage's outputs (1 to 20 GHz) and one
of its bases (below 1 GHz), each turned into seeded independent current sources (the outputs'
RF noise as I and Q records on the pilot's carrier, within the pilot +-1 GHz), then 10 seeded
decisions at the flip; 3 sigma of the first preamp stage's output over the seeds, over its
slope in dB. The input pins carry the pilot's true amplitude (46 / 50 / 42 mV peak
differential at tt / ss / ff, benches/pilot.py; design review T12).

What the model leaves out:
- The detectors' shot noise with the pilot on: .noise runs at the pilot-off operating point,
  and behind the gain stage the pilot raises the detector current by ~50 % (tt), so their
  share is about 20 % low.
- The RF noise away from the pilot (beyond +-1 GHz), which the pilot's harmonics could mix
  down: one run at tt with the outputs' RF noise as white records from 1 to 25 GHz at a 20 ps
  step (9 of 10 seeds, stopped by the bench's 30 min limit) read 5.18 mV of spread at the
  preamp against 4.53 mV with the I/Q model on the same seeds (3 sigma about 0.185 against
  0.160 dB): within what 10 seeds resolve (+-25 %), but not less.
- The preamp's and the latch's own noise (behind the detection, now ~10x larger), and the
  references' (vb, vq, vcm: common to both sides).
- Correlation between the two bases' noise and between the outputs' (each node its own
  independent source).

## Designs for the quiet decision (design review T8, T12)

Row sense_noise <= 0.05 dB (3 sigma, 10 seeds) at tt, ss and ff, within sense_power <= 1 mW and
sense_pin_load <= 10 fF (bench sense_supply), the nominal flip within 0.02 dB (bench sense,
sense_flip_typ; its pins still at 56 mV, benches/sense.sp being another branch's). Each figure:
`signoff sim signoff/kunpass.toml BENCH --corner C --samples 0 -j 1 --out build/dev/NAME`.

| design | sense_noise tt / ss / ff (dB) | sense_power tt / ss / ff (mW) | pin load tt / ss / ff (fF) | flip tt (dB) |
|---|---|---|---|---|
| baseline: the chain before this work, pins at the pilot's amplitude | 1.04 / 0.30 / 2.52 | 0.098 / 0.035 / 0.223 | 9.77 / 9.78 / 9.95 | |
| 1: HBT gain stage (kp_rfamp), taps 18.2 fF | 0.160 / 0.112 / 0.226 | 0.47 / 0.21 / 0.87 | 8.78 / 8.97 / 8.58 | 0.0033 |
| 2: 1 + detector tau ~30 ns (CF 0.5 pF), taps 20.0 fF, stage bias +9 % | 0.107 / 0.068 / 0.165 | 0.50 / 0.22 / 0.91 | 9.19 / 9.43 / 8.97 | 0.0030 |
| 3: 2 + HBT detectors (RL 20 kohm, CF 1.25 pF, tau ~30 ns) | 0.037 / 0.032 / 0.052 | 0.51 / 0.23 / 0.95 | 9.19 / 9.40 / 9.00 | 0.0001 (ff: 0.0015) |

Every design woke within the loop's 16 clocks and decided right at the designed ratio
+ 0.1 dB (sense_wake = 1) and drew at most 0.28 uA idle (sense_idle, ff) at every corner.

What limits design 3 at ff. The spread is the detectors' shot noise within the ~30 ns output
RC; the gain stage's RF noise mixed down by the pilot is a few % of the variance (its output
carries 19 to 26 nV/sqrt(Hz) differential at 5.8 GHz against ~70 to 80 mV of pilot), the
bases' low-frequency noise less. At ff the stage's gain is held by the 1 mW row (its current
follows (vdd - VBE) / RQ: ~107 uA a device at ff, ~35 uA at ss), UT is 30.9 mV against 25.9 mV
at tt, and the pilot is 42 mV at the pins against 46. The levers left, by size: the
detection's tau beyond 30 ns, which leaks the previous decision into this one unless the loop
clears the detectors between decisions (a change in rtl/kp_tune.sv's sequence: a clock of
clear before phase A); a bias that holds the stage's current flatter over the corners (more at
ss and tt, where the power row has room, is not where the row is short); several decisions a
step, last (they multiply the tune bench's time).

What the .noise-based model does not see, read from the same runs: the detectors' current with
the pilot is 1.49 / 1.47 / 1.39 times their operating point's at tt / ss / ff (design 3; the
quiet runs' V(d1) against vdd), so if the whole spread were their shot noise it would read
0.045 / 0.038 / 0.061 dB (bench figure sense_noise_3sigma_shot_bound_db from this commit on).
