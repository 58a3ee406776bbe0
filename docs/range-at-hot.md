# The code range at hot (design review T11)

Design note for `spice/kp_ptat.spice` and the split references it needs in `spice/kp_mirror.spice`.
Schematic only: the drawn core (`layout/kp_core.py`) does not have it yet, so every figure
below is either a schematic run (`--schematic`, compared with today's schematic run at the same
check) or an emulation on today's extraction (below, "Emulation"), and says which.

**Where it stands in this tree.** The block `spice/kp_ptat.spice` is designed and simulated on
the schematic and by emulation (below), and is not attached: kp_mirror keeps its one reference
(vbd from iref), since the drawn core (`layout/kp_core.py`) does not draw the block yet and the
30-sample figures below leave no margin at either edge (ss at 85 C and r1 at ff). Attaching it
means kp_mirror's second reference pin (idac) for vbd, its bench (blk_ptat: the law over
temperature and the start-up from zero, which were run on the design's own branch), the layout,
and the extracted reruns. The row tune_range_hot stands pending with its figure.


## The failing case

At 85 C, 1.08 V, slow MOS and the ss corner's resistors and MIM (`res_wcs`, `cap_wcs`: rppd
+10 %, rsil +14 %, rhigh +25 %, MIM +10 %) the tune loop runs out of code: the top code's
voltage gain at 5.80 GHz is -1.42 dB on the extraction against the designed -0.81 dB.

    signoff sim signoff/kunpass.toml sp --corner ss --at temp=85 --samples 0 -j 1 --out build/dev/hot0
    -> vgain_top_5g8_db = -1.422 (extracted), -1.662 on the schematic (--schematic)

The row tune_range_hot asks for -0.51 dB there (the designed ratio plus one step), in 30
samples, with every row of the specification held at tt, ss and ff.

## What the target needs (step 1)

The DAC units' current was scaled by a factor s (every unit's bottom width 11 um x s, in the
schematic and in a scratch copy of the extraction alike, so that signoff still matches them;
never committed), and the rows read at the corners. Extracted, nominal:

| s | ss, 85 C vgain_top (dB) | ff f0_shift (MHz) | ff bw_min (GHz) | tt f0_shift (MHz) | r1_gnet7 min at ff (mS) |
|---|---|---|---|---|---|
| 1.00 | -1.422 | 52.0 | 0.748 | 58.1 | 0.304 |
| 1.50 | -0.319 | 71.4 | 0.720 | 81.7 | |
| 1.51 | | 71.9 | 0.720 | | 0.062 |
| 1.59 | | 74.7 | 0.716 | | 0.026 |
| 1.60 | -0.096 | 75.1 | 0.716 | | |

(`sp` and `blk_res` on the scaled copies, `--samples 0 -j 1`.) The top step is worth 2.2 dB
per unit of s at ss, 85 C (0.31 dB per 27.5 uA), so:

- ss, 85 C: s >= 1.41 for -0.51 dB (+95 uA a cell: the top code from 312.5 to 408 uA).
- ff (85 C, 1.32 V): r1's own net conductance at code 7 falls 0.47 mS per unit of s and is
  0.304 mS today: s <= ~1.5 keeps 0.06 mS for mismatch. f0_shift reaches 80 MHz near 1.73,
  bw_low 0.7 GHz near 1.95: r1_passive binds first, not bw_low.
- tt (27 C): f0_shift reaches 80 MHz near s = 1.46.
- ss (-40 C): s near 1 keeps today's r1_passive (0.143 mS worst sample), pair_headroom
  (0.379 V) and dac_headroom; the loop's own need there is s >= ~0.6 (+0.46 dB today).

So it is the DAC units only that must rise (the base sinks and the buffer's sinks stay on
iref: code 0's rejection at ff and the buffer's gain are untouched), by 1.45x or more from -40
to 85 C at ss, and the current at 85 C may differ by only a few per cent between ss and ff:
the hot window is s = 1.41 (ss) to ~1.5 (ff). The DAC units are 62 % of the top code, the
"about half" of the review.

## Why not a resistor-referenced PTAT

Any current V / R with V free of process moves with 1 / R: rppd +10 % at ss, -10 % at ff, so
ff gets 1.22x ss's current at 85 C, far outside the window. The first attempt, a beta
multiplier (K = 8, moderate inversion, rppd; transient start-up shown) read 1.56x from -40 to
85 C, but ff/ss 1.49 at 85 C (1.37 at equal supply, its MOS part adding to the resistor's):
centred on ss, 85 C (-0.64 dB on the schematic, +1.02 dB over the schematic baseline) it took
f0_shift to 109 MHz at ff and 94 MHz at tt on the schematic (baselines 58 and 65), and bw_low
to 0.699 GHz at ff. See docs/failures.md.

## The design (step 2): iref x R_rsil / R_poly

The precise reference is iref. kp_ptat forms I2 = 2 iref R1 / R34:

- XSC/XSB, a 40 um sink of the mirror's convention on vbn/vbc, takes 100 uA (twice iref) from
  PD; PI copies it into R1 (rsil, 160 squares), na = 0.09 to 0.15 V.
- The PMOS pair M1/M2 (inputs near vss) with the mirror load N1/N2 drives the follower NB,
  which puts I2 through R3 (rppd) until vb = na. CC (0.6 pF) is the loop's dominant pole. PQ
  copies I2 twice into kp_mirror's idac.
- Law: rsil's tc1 is +3100 ppm/K, rppd's +170 ppm/K: 1.46x from -40 to 85 C at ss (a little
  flatter than T / 233 K's 1.54x). At the resistor corners the ratio moves little and the
  right way (rsil +-14 % over rppd +-10 %): ss gets 1 % more than ff at 85 C. Tried: an eighth
  and a quarter of R3 in rhigh steepen the law (1.52x, 1.55x) but, at +-25 %, hand ff more
  current than ss (1.5 % and 4.5 %).
- The amplifier's systematic offset (-1.7 to -3.7 mV over the corners; its gain is only ~20
  at this headroom) is part of the law as centred.
- No zero-current state: the amplifier runs from the iref copy, and with no I2 vb < na drives
  NB on. A transient from zero (vdd and iref from 0 in 100 ns, every node at 0 V) is in
  blk_ptat at every corner.
- kp_mirror now has two references: iref -> MCN/MBN -> vbi -> RI -> vbn (as before, vbn hangs
  on its reference through ~110 kohm) and idac -> MC0/MB0 -> vbd with CD; R0 is 1 kohm now, its
  pole with kp_ptat's output drain above 1 GHz. The benches that use kp_mirror alone feed idac
  from kp_ptat (blk_dac, blk_gm) or from an ideal 50 uA where vbd is unused or the mirror alone
  is measured (blk_buf, blk_mirror, buf_gain).

kp_ptat's output, schematic (`signoff sim signoff/kunpass.toml blk_ptat --corner C --schematic
-j 1 --out build/dev/pt_C`; ff at 1.08 V with `--at vdd=1.08`), in uA and as s = I / 50 uA:

| corner | -40 C | 27 C | 85 C | start-up within 1 % |
|---|---|---|---|---|
| tt | 52.14 | 64.93 (s 1.299) | 76.18 | 303 ns |
| ss | 52.51 (s 1.050) | 65.51 | 76.51 (s 1.530) | 493 ns (346 ns at 85 C) |
| ff | 51.24 | 63.84 | 75.63 (s 1.513) | 163 ns |
| ff, 1.08 V | 50.11 | 62.49 | 73.89 (s 1.478) | 193 ns |

In 30 samples at 85 C (`--at temp=85 --samples 30`, the same devices with a quarter of R3 in
rhigh, before the last re-centring): sigma 1.2 % (ss 71.1 to 74.8 uA, ff 72.0 to 75.9 uA;
each of the bench's two instances draws its own mismatch, so its start-against-op figure
reads +-4 % there). kp_ptat with the mirror's own branches draws 314 to 325 uA beyond iref and
the output at 27 C (ptat_ivdd), 0.38 mW at 1.2 V; power at tt went from 8.47 to 9.00 mW.

## Results (step 2)

Final sizing (commit "R3 all rppd"). s per corner from blk_ptat: 1.050 (ss, -40 C), 1.530
(ss, 85 C), 1.513 (ff), 1.478 (ff, 1.08 V), 1.299 (tt). Nominal, `--samples 0 -j 1`:

| check | today, schematic | kp_ptat, schematic | today, extracted | emulated (extracted, scaled units) |
|---|---|---|---|---|
| vgain_top_5g8_db, ss 85 C (target >= -0.51) | -1.662 | -0.673 | -1.422 | -0.252 |
| gain_top_db, ss 85 C (the crossing) | -1.392 | -0.465 | -0.373 | 0.724 |
| f0_shift_mhz, ss 85 C (no row there) | 62.96 | 88.35 | 55.67 | 80.33 |
| f0_shift_mhz tt / ss / ff (<= 80) | 65.22 / 71.44 / 58.01 | 80.48 / 74.18 / 79.74 | 58.10 / 63.41 / 52.02 | 72.46 / 66.33 / 71.85 |
| bw_min_ghz tt / ss / ff (>= 0.7) | 0.818 / 0.857 / 0.774 | 0.800 / 0.855 / 0.741 | 0.804 / 0.857 / 0.748 | 0.788 / 0.854 / 0.720 |
| gain_top_db tt / ss / ff (>= -1) | -0.739 / 0.446 / -1.872 | -0.098 / 0.550 / -0.813 | 0.390 / 1.506 / -0.621 | 1.118 / 1.640 / 0.548 |
| gain_top_db, ff at 1.08 V | -1.985 | -0.985 | -0.701 | 0.392 |
| vgain_top_5g8_db, ss -40 C (>= -0.51) | 0.164 | 0.276 | 0.464 | 0.609 |
| rej_7g0_db ff | 10.17 | 10.17 | 11.01 | 11.02 |
| r1_gnet7_min_ms tt / ss / ff (> 0) | 0.454 / 0.377 / 0.487 | 0.307 / 0.351 / 0.259 | 0.260 / 0.163 / 0.304 | 0.096 / 0.131 / 0.062 |
| r2_gnet7_min_ms ss | 3.265 | 3.237 | 2.899 | 2.864 |
| dac_headroom (ss, mV, >= 50) | 68.67 | 65.11 | | 66.34 |
| power (tt, mW, <= 20) | 8.472 | 8.997 | | |
| code_step settle, ss (ns, <= 100) | 18.7 | 20.7 | | |
| code_step overshoot, ss (dB, <= 0.5) | 0.0035 | 0.0015 | | |

pair_headroom (blk_gm) reads 0.379 V in both: that bench sets the code-7 current itself
(312.5 uA), so it does not see kp_ptat's 1.05x at ss, -40 C (+10 uA a cell); about 3 mV less
is to be expected there. The schematic's f0_shift at tt and ff sits at the limit, as today's
schematic gain_top at ff sits under its limit: the ladders are centred for the extraction
(README, "Results": SC1); the emulated column is the design's reading.

30 mismatch samples (`--samples 30 -j 1`; least to greatest):

| check | today, schematic | kp_ptat, schematic | emulated (without kp_ptat's own mismatch) |
|---|---|---|---|
| vgain_top_5g8_db, ss 85 C | -1.817 to -1.585 | -0.893 to -0.584 | -0.480 to -0.200 |
| gain_top_db, ss 85 C | -1.507 to -1.290 | -0.630 to -0.362 | 0.538 to 0.769 |
| f0_shift_mhz, ss 85 C (no row there) | 62.45 to 63.89 | 87.46 to 90.66 | 79.56 to 82.25 |
| f0_shift_mhz, ff | 57.41 to 58.95 | 79.03 to 81.99 | 71.06 to 73.90 |
| bw_min_ghz, ff | 0.771 to 0.776 | 0.738 to 0.745 | 0.718 to 0.723 |
| gain_top_db, ff | -1.993 to -1.770 | -1.009 to -0.675 | 0.329 to 0.718 |
| rej_7g0_db, ff | 10.12 to 10.20 | 10.12 to 10.20 | 10.96 to 11.05 |
| r1_gnet7_min_ms, ff | 0.472 to 0.504 | 0.241 to 0.298 | 0.044 to 0.095 |
| r1_gnet7_min_ms, ss | 0.358 to 0.401 | 0.326 to 0.398 | 0.110 to 0.175 |
| r2_gnet7_min_ms, ss | 3.227 to 3.345 | 3.185 to 3.287 | 2.837 to 2.936 |
| f0_shift_mhz, ss | 70.56 to 72.78 | 72.82 to 77.26 | 65.33 to 68.41 |
| vgain_top_5g8_db, ss -40 C | 0.006 to 0.259 | -0.003 to 0.424 | 0.366 to 0.735 |
| gain_top_db, ss | 0.323 to 0.566 | 0.322 to 0.699 | 1.397 to 1.783 |

kp_ptat's own spread (30 samples, 85 C, the earlier sizing above): sigma 1.2 %, -3.1 % to +2.0 %. On the extraction that
is about 0.04 dB a sigma at ss, 85 C and 0.008 mS of r1's conductance at ff: the worst emulated
sample with it would read about -0.50 dB and 0.03 mS.

## Verdict

Both edges of the window are held, but with almost nothing left: at ss, 85 C the worst sample
keeps 0.03 dB (emulated; about 0.01 dB once kp_ptat's own mismatch is added), and r1's own
conductance at ff keeps 0.044 mS (about 0.03 mS with it). The target of T11 sits on the
far side of r1_passive at ff: more current at 85 C buys the range at ss and takes r1's
passivity at ff by the same amount, and only the resistor corners tell them apart (ss here
gets 1 % more than ff). On the schematic f0_shift reads over 80 MHz at tt (80.5, nominal) and
at ff (up to 82.0 in samples), as today's schematic gain_top at ff reads under -1 dB; on the
emulated extraction every row checked holds. At the crossing itself (ss, 85 C, no row) f0
moves 79.6 to 82.3 MHz over the codes (emulated). Not drawn: the design leaves no margin worth
a layout (step 3's gate).

Next step, not run: part of R1 in rhigh (tc1 -2300 ppm/K, +25 % at ss) gives ss more current
than ff (about 13 % with a fifth of R1, 7 % with a tenth) at the cost of a flatter law, so a
higher current at ss, -40 C: with a tenth, about s = 1.56 at ss, 85 C, 1.46 at ff and 1.13 at
ss, -40 C (r1 at ss about 0.09 mS nominal, pair_headroom about 0.370 V): the margin moves from
the hot corners to ss, -40 C, where there is more of it.


## Emulation

"Emulated" figures run today's extraction with the DAC units' bottom widths scaled by kp_ptat's
s at that corner (scratch copies of the tree, schematic and extraction edited alike, never
committed). They show the law on the extracted core; they leave out kp_ptat's own mismatch,
its wiring and the new reference's dynamics.

## Not done

Not drawn: layout/kp_bias.py, kp_core.toml, `make extract` and the extracted reruns are still
to do (rsil's 80 um bar, two 0.6 pF MIMs' worth of area and a 0.5 x 0.5 mm budget check first).
Not run on the design: kick, p1db, noise, the model, the tune bench, and any row at tt in
samples; code_step at ss only, nominal, on the schematic (table above).

## Commands

Schematic (this branch; today's from a copy of the parent commit, 3cb5ee6):

    signoff sim signoff/kunpass.toml blk_ptat --corner {tt,ss,ff} [--at vdd=1.08 | --at temp=85] --schematic -j 1 --out build/dev/pt_C
    signoff sim signoff/kunpass.toml sp --corner ss --at temp=85 --samples {0,30} --schematic -j 1 --out build/dev/...
    signoff sim signoff/kunpass.toml sp --corner {tt,ss,ff} [--at vdd=1.08] --samples {0,30} --schematic -j 1 --out build/dev/...
    signoff sim signoff/kunpass.toml blk_res --corner {tt,ss,ff} --samples {0,30} --schematic -j 1 --out build/dev/...
    signoff sim signoff/kunpass.toml {blk_dac,blk_gm,power} --corner {ss,tt} --samples 0 --schematic -j 1 --out build/dev/...

Emulated: the same sp and blk_res commands without `--schematic`, run in scratch copies of the
parent commit with `make extract`'s build/ whose DAC unit bottoms (kp_dac.spice and
build/extracted/kp_core_sim.spice alike) are w = 11 um x s. Each sp run took 10 to 23 s of one
core at samples 0 and 470 to 550 s for 30 samples; blk_res 4 to 18 s and 120 to 180 s.
