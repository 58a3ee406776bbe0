# kunpass: the design review's findings and the runs that close them

The findings of the design review of the plan (tags B, L, O) and of the second review of the
plan (cases 1 to 3), each with the test or run that shows it and its status. Runs named here:

- **R1**: `signoff run signoff/kunpass.toml -j 8`, 2026-12-22, every row at tt, ss and ff, on
  the schematic (nothing is drawn yet), with both `[[fault]]` entries.
- **R2**: `bash .ci/run` (which calls `make test`) in a fresh clone of this tree with an empty
  HOME, 2026-12-23: the same figures as R1 for every row, and the project's own rows at every
  corner (r1_passive 0.196 / 0.065 / 0.269 mS at tt / ss / ff); rppd_noise_ratio 1 at every
  corner (the noise bench); SIGNOFF OPEN, both faults caught.
- **Bx**: `signoff sim signoff/kunpass.toml BENCH --corner C` on the same tree, 2026-12-22, for
  the block benches (blk_res, blk_gm, blk_dac, blk_mirror, blk_buf), which R1 does not run for
  the specification's rows; the project's own rows in `signoff/kunpass.toml` run them in every
  later `signoff run`.

- **R3**: `signoff run signoff/kunpass.toml -j 8` in a fresh clone, 2026-12-23, on the drawn
  and extracted core (the netlist of `make extract`), every row at tt, ss and ff, the sp rows
  and r1_passive in 30 fixed-seed mismatch samples at each corner, with the faults.
- **R4**: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step blk_res blk_gm
  blk_dac blk_mirror blk_buf --schematic -j 3`, 2026-12-23: the same tree on the schematic
  core, for the README's schematic column.
- **R5**: `signoff run signoff/kp_core.toml`, 2026-12-23: drc, lvs and pex of the drawn core,
  its rows (core_tail, stray) and its two layout faults.
- **S1**: the sweep that set the top code (design review D8), 2026-12-23, `signoff sim` of sp
  at ff, blk_res at ss (30 samples each) and blk_gm at ss on the schematic, with the pair then
  written as one ng=4 instance a device (table under D8).
- **A1**: before and after re-centring the ladders for the extracted core (D4), 2026-12-23:
  `signoff sim ... blk_res --corner ss` and `sp --corner ff`, 30 samples each, on the
  extraction.
- **M1**: Magic's own netlist of kp_core against the merged one of tools/core_netlist.py,
  2026-12-23: `signoff sim ... sp --corner tt --samples 0` and `blk_res --corner ss
  --samples 0`, each on both netlists.
- **C1**: an ideal capacitor added from r1p to r2p and r1n to r2n (0, 12, 30, 60, 100 fF)
  on the extracted core, `signoff sim ... sp --corner ff --samples 0`, 2026-12-23.
- **R6**: `bash .ci/run` (which calls `make test`: the tests, then `signoff run` on
  signoff/kp_core.toml and signoff/kunpass.toml) in a fresh clone with an empty HOME,
  2026-12-23, on the tree of this issue before the model: 52 min 44 s on 8 cores shared with
  other jobs; kp_core SIGNOFF PASS; kunpass SIGNOFF OPEN (sfdr and model_fit pending then, the
  overlap's rej_7g0 entry a listed miss), exit 0; every figure as R3's; faults: s11_peak
  51.7 dB with the DAC unit ten times over (ff, sample 9), bw_high 1.018 GHz with the overlap
  (ss, sample 11), rej_7g0 10.75 dB with it (not caught).
- **R7**: the same command on the tree with the model, 2026-12-23 (the README gives its time
  and verdict): every figure of R3 again, and sfdr and model_fit from the model bench.
- **R8**: the same command on the final tree, 2026-12-23: 67 min 16 s, the same verdicts and
  figures as R7.
- **F1**: the DAC unit ten times over (tests/faults/dac_unit_tenfold.patch) on the schematic,
  `signoff sim ... kick --corner tt --schematic`, 2026-12-23.

Runs of the issue that drew the buffer and made the review's repairs (E1-E6), 2026-12-23:

- **K1**: the kick bench's step study, `python3 tools/kick_step.py` on the decks that
  `signoff sim signoff/kunpass.toml kick --corner tt|ss|ff` wrote (extracted core, schematic
  buffer), each code a run at 1, 2 and 4 ps, trapezoidal.
- **E2**: `signoff sim signoff/kunpass.toml code_step --corner tt|ss|ff`, `code_step --corner ss
  --samples 10`, `sp --corner ss|ff --samples 0`, `blk_dac blk_mirror blk_buf blk_gm --corner ss`
  and `signoff run signoff/kp_core.toml`, on the core with the DAC's own bias line vbd (before:
  the same benches on the tree of R8).
- **A2**: before and after re-centring the ladders for the drawn buffer (D4's rule):
  `signoff sim ... blk_res --corner ss --samples 30` and `sp --corner ff --samples 30`, with
  kp_core and kp_buf extracted; `python3 tools/recentre.py` between them (four rounds at tt).
- **S22**: the buffer's |S22| attempts, `signoff sim ... blk_buf --corner ss`, on the first
  schematic and on the drawn buffer (docs/failures.md, "|S22| on the drawn buffer").
- **R9**: `signoff run signoff/kunpass.toml -j 8` on this tree before its docs, with kp_core and
  kp_buf extracted (the netlists of `make extract`), every row at tt, ss and ff, the sp rows and
  r1_passive in 30 fixed-seed samples, with the faults; `signoff run signoff/kp_core.toml` and
  `signoff/kp_buf.toml` beside it (the kick bench was still one ngspice run over the codes).
- **R10**: `bash .ci/run` (which calls `make test`) in a fresh clone of this tree with an empty
  HOME, 8 cores: the tests, then `signoff run` on kp_core.toml, kp_buf.toml and kunpass.toml side
  by side; 33 min 16 s, kp_core and kp_buf SIGNOFF PASS, kunpass SIGNOFF OPEN (the listed miss
  alone), exit 0. Every figure of the README and the datasheet's extracted column.
- **SC1**: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step blk_res blk_gm
  blk_dac blk_mirror blk_buf --schematic -j 3` on the tree of R9: the schematic column.
- **M2**: `make model CORNER=tt` in a fresh clone of this tree with an empty HOME.

The rows tagged B, L, O and cases 1 and 2 below give the first cut's figures (R1, R2, Bx);
the present design's are under D1-D8 and in the README.

k is the pair's G_neg against a resonator's conductance. G_r is the bare ladder's conductance
at 5.80 GHz (r1 1.627 mS, r2 1.660 mS, Bx blk_res); the second review's case 1 also judges k
against the ladder's least conductance over the band (r1 1.197 mS near 8.2 GHz).

| tag | finding | shown by | status |
|---|---|---|---|
| B1 | tail current and pair gm disagreed 2.5x | blk_gm at tt/ss/ff (G_neg, C, tail voltage, gm/ID against tail current); blk_dac at ss: tail sinks' least VDS - VDSAT | closed: tail 100 uA (code 0) to 205 uA (code 7) a cell; G_neg at code 7 1.015 mS tt, 1.153 ss, 0.925 ff; tail voltage at ss, code 7 0.387 V (pair VGS 0.693 V); sink margin at ss 71 mV (code 0), 69 mV (code 7); DAC monotonic (Bx). Rows dac_headroom, pair_headroom, dac_monotonic. gm/ID at code 7, tt is 10.8, above the 9 to 10 of the budget: the tail was cut to hold r1's passivity at ss (case 1) |
| B2 | code 7 had 5 % margin against gm +10 % at ss | blk_gm at ss; sp at ss | closed: k(ss, code 7) = 1.153 / 1.627 = 0.71 against G_r; G_neg rises 13.6 % from tt to ss (Bx); s11_peak at ss -4.8e-7 dB (R1) |
| B3 | ladder Q rules contradicted each other | blk_res | replaced by case 2: the bare ladder has Q 10 (r1 10.001, r2 10.002); in place, with C01 to the 50 ohm port, C12, the pair and the buffer as end loads: r1 f0 5.731 GHz, b 19.99 mS; r2 5.721 GHz, b 20.08 mS (Bx, tt) |
| B4 | 7.0 GHz rejection had under 1 dB of margin at code 0 | sp at ff | closed on the schematic: rej_7g0 11.97 dB at ff, 12.04 tt, 12.24 ss (R1). The stray r1-r2 coupling budget (<= 2 fF) is open until the core is drawn (pending: layout) |
| B5 | f0 missed the 5.9 GHz stretch at ff | sp at ss and ff | closed on the schematic: f0 5.727 to 5.861 GHz over the corners and codes (R1). Resonator 1 moves most with the MIM corner (r1 alone: 5.639 ss, 5.827 ff; Bx) since C01 is most of its end load |
| L1 | code 7 over-compensated at ss; the 3 f0 mode shares the margin | sp at ss, 10 MHz to 20 GHz; blk_res at ss | closed: s11_peak at ss -4.8e-7 dB, at 10 MHz (R1); r1's own net conductance at code 7, least over 10 MHz to 20 GHz: 0.065 mS at ss, 0.196 tt, 0.269 ff (Bx; row r1_passive). The pair's G_neg at code 7 falls to 0.91 mS at 15 GHz and 0.82 at 20 GHz (tt, Bx blk_gm). Margin at ss is thin: mismatch is not run yet (pending: mismatch) |
| L2 | 7.0 GHz rejection at ff code 0 at 10.0 to 10.2 dB | sp at ff | closed with B4 |
| L3 | the buffer's input conductance goes negative at 12 to 20 GHz | blk_buf at tt/ss/ff | closed: 50 ohm gate stoppers (above ~3 GHz) and 10 kohm bleeds to vdd (below ~3 GHz, where the DC block in series with 50 ohm makes the follower's load capacitive); least input conductance without R_T over 10 MHz to 20 GHz: 32.5 uS tt, 28.3 ss, 35.6 ff (Bx; row buf_gin) |
| L4 | the sp bench could judge passivity by print precision | tests/test_sp_post.py on tests/cases/sp_passive.sp | closed: 15-digit data, 10 MHz steps over the whole sweep, peaks from 1 - \|S\|^2 computed from the port impedance (exactly, not by subtraction), s11/s22 peaks in `as_printed`; the test finds two narrow traps (33 and 54 MHz wide) within half a step and 0.7 dB of their analytic peaks |
| L5 | the kick bench could pass an unstable circuit | kick bench; `[[fault]]` overcompensated_cell_s11 and overcompensated_cell_kick | closed: seed on both resonators (r1 ~150 mV, r2 ~40 mV peak-to-peak at tt), trapezoidal, 1 ps step, decay ratio printed; the planted over-compensated cell fails both rows (R1, faults). Over-compensation shows in \|S11\| from 0.1 mA of extra tail (x1.5) at tt, but the terminated filter oscillates only from 2 to 3 mA extra: the port (through C01) and R_T load the resonators by about 3.7 mS at least. So the fault carries 3 mA extra; s11_peak is the sensitive passivity row, kick the one for oscillation |
| O1 | the tail budget oscillates at tt | sp and kick at tt, codes 0 to 7 | closed: s11_peak -4.0e-7 dB, kick 1.1e-4 mV at tt (R1) |
| O2 | the model as planned misses model_fit | model bench (`signoff sim signoff/kunpass.toml model`) at tt, ss, ff | closed: the buffer with R_T is a two-port in the model, its Y parameters from a block deck on the extracted core's bias (C_in 157 fF, G_in 3.14 mS a side at 5.8 GHz with R_T, tt); s21_error_db 0.0008 tt, 0.0009 ss, 0.0005 ff over the 0 dB code and the codes below it (R7) |
| O3 | "Zr 25 to 50 ohm" breaks the gain budget | sp at tt and ff, gain per code and gain_top | closed on the schematic: gain_top 0.42 dB tt, -0.75 dB ff (R1). R_T is 1040 ohm differential, set by b = 20 mS. The section impedance is 42.3 ohm (r1) and 41.8 ohm (r2), under the plan's 45 ohm: with the ladder's own Q 10 and b held at 20 mS (O4), a quarter-wave ladder with these end loads comes out near 42 ohm. The guard's reason, R_T and the step-up, is held by b |
| O4 | the resonator described by its section impedance widens the band | blk_res; sp at tt | closed: b 19.99 and 20.08 mS in place (Bx); bandwidth 0.80 to 0.85 GHz at tt, rej_7g0 12.04 dB (R1) |
| case 1 | the ladder's loss split decides \|S11\| | blk_res at every corner | fixed: series R carries 80 % of each ladder's loss at 5.8 GHz; the top code is set from r1's least bare-ladder conductance over the band (1.197 mS near 8.2 GHz), not from G_r at 5.8 GHz: the first cut's tail (0.255 mA at code 7) gave +0.013 dB of \|S11\| at ss, the tail is now 0.205 mA. Rows r1_passive and r2_passive |
| case 2 | Q 10 "in place" made the ladder lossier than Q 10 | blk_res | fixed: each bare ladder has Q 10 at 5.80 GHz (rows r1_ladder_q, r2_ladder_q); G_r in place is 1.63 and 1.66 mS, and k, the tail and the gain are sized against it |
| case 3 | no bench is tied to an extracted core | R3, R5 | closed: kp_core has `layout`, `parasitics = "c"` and `extracted` in its `[[cell]]` of signoff/kunpass.toml; sp, kick, p1db, noise, power, code_step and blk_res simulate its extraction (signoff's line reads "met"); see D1 |

## Review of the first cut and of the plan for the drawn core (D1-D8)

| tag | finding | shown by | status |
|---|---|---|---|
| D1 | the extracted rows could keep simulating the schematic | R3; M1 | closed: kp_core is a `[[cell]]` with `layout`, `parasitics = "c"` and `extracted = "build/extracted/kp_core_sim.spice"` (`make extract`: Magic's extraction with the sink fingers merged, tools/core_netlist.py; signoff matches it against the schematic). kp_buf (schematic by the architecture) and the ladders (never drawn) are the decks' fixture, not cells, so every row's line in R3 reads "met" on the extraction. Figures moved: with the ladders centred for the schematic core, f0 over the codes at tt went from 5.770-5.830 GHz (schematic, pair then one ng=4 instance a device) to 5.680-5.738 GHz on the extraction (about 18 fF of wiring on each r1 node, and the pair's fingers), before the ladders were re-centred (D4); the merged netlist reads Magic's own within 1e-6 dB of gain and 1e-7 GHz of f0 and bandwidth on sp at tt, and the same r1 own net conductance at ss (0.18029 mS, M1) |
| D2 | the planted over-compensation would miss the extracted core | R3; F1 | closed: the ideal 3 mA sink in kp_core.spice is gone; tests/faults/dac_unit_tenfold.patch sizes the DAC unit ten times over (110 fingers) in both spice/kp_dac.spice and layout/kp_sinks.py, rebuilt by `make extract`, so the core still matches its schematic and the rows run on its extraction. Entries dac_unit_tenfold_s11 (caught: s11_peak 51.7 dB at ff) and dac_unit_tenfold_kick (caught), R6 and R7. On the schematic the same slip leaves 195 mV of ringing in the kick bench at tt (F1) |
| D3 | the layout's own faults need the configuration that has lvs | R5; R3 | closed: signoff/kp_core.toml (kind analog: drc, lvs, pex) catches c12_plate_small (C12n drawn 5.86 um for 6.01 um) by lvs, and r1_r2_overlap (a Metal4 plate under each C01 bottom plate strapped to C12's bottom plate: 11.6 fF same side, lvs clean) by its stray row. In kunpass.toml the same overlap was expected to fail rej_7g0; it moves rej_7g0 at ff by 0.24 dB only (10.99 to 10.75 dB, worst sample, R3), since this design's 7.0 GHz rejection moves about 0.03 dB a fF of same-side coupling, not 0.2 (C1: 11.08, 10.74, 10.05, 8.73 dB at 0, 12, 30, 60 fF), while the band widens by about 0.01 GHz a fF (bw_max at ff 0.83 to 0.93 GHz at 12 fF). That entry stays as a listed miss (signoff/pending); r1_r2_overlap_bw (fails bw_high) catches it |
| D4 | re-centring the ladders can move k by more than the margins | A1 | closed: tools/recentre.py scales each ladder's ls and cs together (section impedance kept: 42.3 and 41.8 ohm) and then ql, qc to Q 10. On the extraction, 30 samples: r1's own net conductance at code 7, ss, worst 0.158 mS before, 0.142 mS after; gain_top at ff, worst -0.236 dB before, -0.115 dB after (A1). r1: ls 462.10 -> 452.26 pH, cs 257.88 -> 252.39 fF |
| D5 | the extracted pair is not the simulated pair | R3; M1 | closed: the pair is the kit's plain MOS (no rfmode), and kp_gm writes it finger by finger as the extraction gives it back; the merged netlist keeps the pair's fingers as Magic extracts them (one ng=4 instance read r1's own net conductance at ss 0.046 mS high, M1; docs/failures.md). r1_passive at ss on the extraction, 30 samples: worst 0.142 mS (sample 21), range 0.142 to 0.207 (R3) |
| D6 | the floorplan contradicted itself | R5 | closed: signal top to bottom, p left and n right (docs/kp_core_layout.png); r1 and r2 wires never run side by side. From the extraction (stray bench, rows stray_same_side and stray_cross <= 2 fF): same side 0.73 fF (r1p-r2p, r1n-r2n), cross 0.005 fF (R5) |
| D7 | changing the code while running is untested | R3 | closed: code_step at every corner (tone at f0, code 0 -> 7 at 20 ns, 7 -> 0 at 170 ns): envelope within 0.1 dB after 73.2 / 93.8 / 81.3 ns at tt / ss / ff (row <= 100 ns), overshoot 0.025 / 0.032 / 0.017 dB (row <= 0.5 dB), vbn steps 11.6 / 9.0 / 10.9 mV on the way up (R3). The rise is set by vbn's recovery after the bit-2 units' gates take their charge from it; the link R0 is not the limit (85.8 ns at ss on the schematic with R0 2 kohm or ~0.6 kohm) |
| D8 | gain_top at ff is the thinnest binding margin | S1; A1; R3 | closed: the gate resistors that hold r1's passivity (docs/failures.md) cut G_neg at f0, and the corners pull apart; S1 swept the top code, the gate resistor and the pair (table below) and chose a 9 um pair, 2 um gate resistors (~580 ohm), 11-finger DAC units (27.5 uA, 312.5 uA a cell at code 7) and the band widened 2 % (C01 182 fF, C12 55 fF) for bw_low. Before (the first cut, the review's own 30-sample figures): gain_top at ff -0.86 dB worst, r1's own net conductance at ss 0.042 mS worst. After, extracted, 30 samples (R3): gain_top at ff -0.115 dB worst (0.885 dB to spare), r1_passive at ss 0.142 mS worst |

S1, the D8 sweep (schematic, pair as one ng=4 instance a device, 30 samples; ladders as
centred for the first cut; gain_top and bw_low at ff, r1_passive and pair_headroom at ss;
pair_headroom from blk_gm at the unit's code-7 current, not run for every point):

| pair, gate R, unit | band | gain_top ff | bw_low ff | r1_passive ss | pair_headroom ss | f0_shift |
|---|---|---|---|---|---|---|
| 7 um, 2.06 um, 10 fingers | first cut | -0.518 dB | 0.723 GHz | 0.087 mS | - | 42 MHz (ff) |
| 7 um, 2.5 um, 10 | first cut | -0.750 | 0.726 | 0.184 | - | 46 (ff) |
| 7 um, 2.5 um, 11 | first cut | -0.542 | 0.720 | 0.136 | - | 50 (ff) |
| 7 um, 3 um, 11 | first cut | -0.827 | 0.724 | 0.248 | - | 54 (ff) |
| 7 um, 3 um, 12 | first cut | -0.630 | 0.719 | 0.205 | - | 58 (ff) |
| 7 um, 3 um, 13 | first cut | -0.435 | 0.713 | 0.162 | 0.345 V (fails) | 62 (ff) |
| 9 um, 2.4 um, 13 | first cut | -0.280 | 0.697 (fails) | 0.121 | 0.371 V | 68 (ff) |
| 8 um, 2.7 um, 13 | first cut | -0.371 | 0.705 | 0.147 | 0.359 V (fails) | 66 (ff) |
| 9 um, 2.4 um, 13 | +2 % | -0.156 | 0.718 | 0.121 | 0.371 V | 81 (ss, fails) |
| 9 um, 2.4 um, 12 | +2 % | -0.364 | 0.723 | 0.169 | 0.375 V | 76 (ss) |
| 9 um, 2 um, 12 | +2 % | -0.036 | 0.719 | 0.041 | 0.375 V | 70 (ss) |
| 9 um, 2 um, 11 (chosen) | +2 % | -0.257 | 0.724 | 0.093 | 0.379 V | 65 (ss) |

A buffer at 4.0 mA a side (followers and sinks scaled with it) in place of 3.2 mA raised
the top code's gain at tt by 0.04 dB only, on the design of that moment (7 um pair, 9-finger units) (sp at tt, nominal, 2026-12-23): its larger input capacitance
and conductance load r2 about as much as its gain rises, so the buffer was left at 3.2 mA.

## Review of the filter as built (E1-E6), and the buffer drawn

| tag | finding | shown by | status |
|---|---|---|---|
| E1 | CI had no room left, and failed on a slower machine | K1; R9; R10 | closed: the kick bench steps at 4 ps, the largest of 1, 2 and 4 ps whose residual and decay ratio agree with the 1 ps run within 5 % at every code (K1: within 0.034 % and 0.73 % at tt, 0.028 % and 0.62 % at ss, 0.033 % and 0.73 % at ff; the seeds within 3 %); trapezoidal stays. The kick bench became a command bench (benches/kick.py) that runs its eight codes side by side: in R9, before that, the DAC fault's kick corners ran one after another in 9, 7 and 7 min and the whole run took 37 min 29 s on 8 cores (with a schematic run beside its faults); a corner now takes its slowest code's time (1 min 33 s at tt, against 3 min 20 s as one run). The configurations run side by side in `make test`. No fault, row or sample was removed: the DAC fault still fails kick at every corner and s11_peak (R9: s11_peak 41.0 dB at ss, sample 12), the overlap fails bw_high (1.016 GHz, ss, sample 18). `.ci/run` in 33 min 16 s on 8 cores (R10; the aim 45 min): the spec rows 17.5 min, the faults 15 min, the DAC fault still failing kick at every corner (141.7 to 167.5 mV) |
| E2 | code_step at ss settled in 94 ns against 100 | E2; R9 | closed: vbd, the DAC's own bias line (the reference diode's gate, the switches, a 0.49 pF MIM), apart from vbn (base sinks, buffer sinks, vbc generator), which hangs on vbd through ~110 kohm of rhigh; the switch NMOS 4 um (0.5 um held the bit-2 gates back ~30 ns at ss). Envelope within 0.1 dB after 16.6 / 20.5 / 16.7 ns at tt / ss / ff (was 73.2 / 93.8 / 81.3), 20.3 to 21.7 ns in 10 samples at ss; overshoot 0.0033 / 0.0014 / 0.0056 dB; vbn steps 0.89 / 0.80 / 0.76 mV (was 11.6 / 9.0 / 10.9); vbd dips 151 / 167 / 132 mV and is back within 1 mV after 15 to 17 ns (E2, on the extracted core with the buffer's schematic). With the buffer drawn: 16.6 / 20.5 / 16.6 ns (R9). Read in R10's waveform at ss (code_step.data): the output's peak rises from 12.4 to 16.6 mV by 40 ns, 20 ns after the edge, right at 0.1 dB of its final 16.78 mV, and creeps the last 0.1 dB over about 100 ns while vbn, behind its ~110 kohm link, recovers 0.5 mV (450.4 mV at 40 ns, 450.9 mV at 160 ns): the settling figure sits on that slow tail, so a small change of the tail's size moves it by tens of ns (still far under the 100 ns row). Cost: vbn 0.24 / 0.14 / 0.46 mV under vbd (gate leakage through the link): gain_top -0.009 dB at ss and -0.024 dB at ff, rej_7g0 -0.004 / -0.009 dB. Headroom 68.7 mV and mirror overhead 62.3 uA unchanged; kp_core SIGNOFF PASS, core_tail 0.28 to 3.21 % |
| E3 | s11_peak and s22_peak were read at 10 MHz | R9 | closed: the sp bench prints, beside the rows, the peak of \|Sdd11\| and \|Sdd22\| above 1 GHz with its frequency and code (s11_peak_hf_db, _ghz, _code; the search starts where the AC-coupled ports' roll-off ends, benches/sp_post.py). R9, worst of 30 samples: \|Sdd11\| -0.0885 / -0.0834 / -0.0828 dB at 9.15 / 8.78 / 9.36 GHz, code 7, at tt / ss / ff (the pairs' margin above the band, where r1's ladder is least lossy); \|Sdd22\| -1.30 dB at 20 GHz at every corner (the buffer's output, rising to the sweep's end) |
| E4 | common mode passes and was never measured against mismatch | R9 | closed: the sp bench prints the worst Sdc21 and Scd21 over 4.5 to 7.5 GHz per code and over the codes (sdc21_max_db, scd21_max_db). R9, nominal (the drawn cells' own asymmetry): Sdc21 -54.9 / -53.6 / -56.0 dB, Scd21 -63.0 / -60.1 / -65.6 dB at tt / ss / ff; over 30 samples, worst Sdc21 -37.5 / -35.7 / -39.1 dB, Scd21 -35.3 / -33.9 / -36.7 dB |
| E5 | `make model` was silent for about 5 min | M2 | closed: model/bench.py writes a line a deck as it ends to its progress file; `make model` (tools/model.py) follows it while signoff runs the bench and prints each line, then the table. M2 (5 min 58 s, after the layout and extraction): a line for each of cells.sp (13 s), filter.sp (17 s), g3.sp (9 s), buf.sp (5 s), twotone.sp (41 s) and g3rf.sp (326 s, the long one) as it ended, then the table; s21_error_db 0.0041, sfdr_db 66.12 |
| E6 | kp_jinv's comments and the stray row's price were out of date | reading | closed: spice/kp_jinv.spice gives the squares drawn, 10.96 and 6.01 um (181.9 and 55.1 fF by the kit's formula), and the band widened 2 % (D8); the stray_same_side row's `about` in signoff/kp_core.toml and benches/stray.py price a fF at about 0.03 dB of 7.0 GHz rejection and 0.01 GHz of bandwidth (C1) |
| buffer | kp_buf drawn and extracted (architecture, "Beyond the specification", part 1) | R9; R10; A2; S22 | drawn: layout/kp_buf.py, 254 x 123 um; signoff/kp_buf.toml: drc zero, lvs match, gain into 50 ohm at 5.8 GHz extracted against schematic 0.049 / 0.054 / 0.042 dB at tt / ss / ff (row <= 0.3 dB), wiring beyond the devices' own strips and the DC block's plate 19.8 fF on sp, 6.6 fF on outp (rows <= 30 fF; the whole nodes 79.2 and 35.3 fF: pending budget-wiring), the DC blocks drawn 5 % small caught by lvs. The schematic writes the followers and cascodes finger by finger, as drawn (an ng instance had 38 fF less input capacitance). In signoff/kunpass.toml kp_buf is a cell with its layout (`parasitics = "c"`, bottom sinks merged): every row runs on both extractions. The ladders were re-centred by electrical length (A2): r1_passive at ss, worst of 30, 0.1439 mS before and 0.1431 mS after; gain_top at ff -1.111 dB before (8 samples under -1 dB) and -0.808 dB after. budget-s22 stays pending after three attempts (S22: -7.04 dB at ss on the drawn buffer), and so does the gain row's 0.5 dB of spare (0.19 dB) |

## Review of the plan for the tune mode (T1-T3), and the tune mode built

Runs of the issue that built the tune mode, 2026-12-23:

- **TS1**: `signoff sim signoff/kunpass.toml sp --corner tt|ss|ff` on the tree before the
  tune mode (both cells extracted): Sdd21 and Sdd11 at 5.80 GHz per code, the sensed ratio
  |Sdd21| / |1 + Sdd11| (table under T6).
- **LG1**: `make logic` and `make flow`, and `signoff sim signoff/kunpass.toml tune_logic
  tune_flow --corner tt`, on rtl/kp_tune.sv as committed; the two logic faults applied to copies
  (`patch -p1`) and the logic bench run on each.
- **SE1**: `signoff sim` of the sense, sense_step, sense_noise and sense_supply benches at tt, ss
  and ff (sense in 5 fixed-seed samples a corner and nominal), on a scratch configuration with
  this tree's entries, by the helper who built the sensing chain; the ratio fault applied to a
  copy (nominal runs).
- **TU1**: `signoff sim signoff/kunpass.toml tune --corner tt|ss` on the final sensing chain but
  for the pilot-check threshold (halved after it), at 5 ps (the tune bench: the whole filter
  with the loop in d_cosim); a first run at tt, at 4 ps on the chain's first cut, is quoted
  where named.
- **R11**: `bash .ci/run` in a fresh clone with an empty HOME, 8 cores, from 20:53, on the tree
  that hung the idle sensing chain on kp_top in every row's deck: stopped after 57 min (the
  tune bench at ff and the faults not run) once its finished sp runs showed s11_peak failing at
  ss (docs/failures.md, "The idle sensing chain"); every tune and sense figure quoted here
  from R11 is from its finished run folders. The final tree (the chain in kp_tune_top only)
  was not run through .ci/run.

| tag | finding | shown by | status |
|---|---|---|---|
| T1 | swapping the detectors cancelled the designed ratio | SE1; R11 | closed: the ratio sits in kp_tap, ahead of the swap: per pin a MIM into a path node, both paths' nodes of one total capacitance C_T = 22.27 fF, so the ratio is Cc_in / Cc_out = 20.08 / 22.27 fF (area and perimeter) whatever the switches and detectors add; each detector's load travels with it, so phase A minus phase B is [f1 + f2](in) - [f1 + f2](out), stored as charge (storage before, between and after the three preamp stages) before one decision. The chain alone flips within 0.0035 / 0.0012 / 0.0051 dB of the designed -0.90 dB at tt / ss / ff with no mismatch, and within 0.034 / 0.033 / 0.057 dB in 5 mismatch samples a corner (R11; SE1 alike), both phase orders (sw 0 -> 1 and 1 -> 0), the orders at most 0.08 dB apart. The input coupling capacitor 10 % off moves the flip +0.39 / +0.37 / +0.42 dB (the fault ratio_cap_off). The issue's 30 samples a corner cost about 7 core-hours and stand pending (sense-flip-samples) |
| T2 | noise alone broke the 0.1 dB budget | SE1 (sense_noise: 10 seeds a corner, sources sized from .noise); R11 | open: 3 sigma 0.69 / 0.24 / 1.39 dB at tt / ss / ff against 0.05 dB, after three designs (docs/failures.md); the pilot at -20 dBm and the pin load of 10 fF bound the gate's amplitude (about 12 mV a side), and a decision of 360 ns bounds the averaging; the preamp's gain is about 240 (the latch's own offset 0.009 dB at tt and ss, 0.024 dB at ff). Pending (sense_noise) |
| T3 | one threshold can't pick the nearer of two neighbours | LG1 (tune_logic: 2590 cases, N = 3 and 4, unequal steps, +-0.2 dB of sensing error at every crossing); TU1 | closed in the logic: the threshold half a step low and the lowest code at or above it (r = 0; for k = N-1 .. 0: test r + 2^k - 1, keep the bit if below); no case fails, the worst chosen gain over tables that allow it 0.48 dB, a search 83 clocks (1.653 us; 2.013 us at N = 4). In transistors (R11's waveforms; its printed codes were read too early, docs/failures.md): tt code 5 at -20 and -23 dBm (-0.35 dB by TS1's AC, met), code 6 at -17 dBm (-0.01 dB); ss code 5 (+0.67 dB: pending, the chain sensed code 4, +0.32 dB, below the ratio); no pilot: done with the error flag, the code left at 2, 0.561 us; ff out of reach (T6), not run in R11 |
| T6 | (found in building) the input pins do not carry V_inc (1 + Sdd11) "about -18 dB and in phase" | TS1 | the sensed ratio |Sdd21| / \|1 + Sdd11\| at 5.80 GHz on the extracted filter: \|1 + Sdd11\| is +0.24 to +0.55 dB at tt, +0.94 to +1.11 dB at ss and -0.69 to +0.33 dB at ff over the codes (Sdd11 -13 to -25 dB, its phase -140 to +85 degrees), so the ratio at the threshold (Sdd21 = -0.18 dB) is about -0.39 dB at tt and -1.24 dB at ss, and not reachable at ff: 1.7 dB of drift against the budget's 0.1 dB. No fixed ratio holds all three; -0.90 dB (in kp_tap) puts tt's choice on code 5 (-0.35 dB) and ss's on code 4 (+0.32 dB), each about 0.15 dB inside its window. At ff no code is within 0.5 dB at 5.80 GHz (best -0.68 dB at code 7; f0 is 5.895 GHz there): tune_gain at ff is out of reach for any loop on this filter (pending) |
| tune mode | the loop, its logic, flow and mixed-signal bench built (architecture, part 2) | LG1; TU1; SE1; R11 | built: rtl/kp_tune.sv (synthesisable, N a parameter, SETTLE 8 clocks = 160 ns, WAKE 8); its Icarus bench (failures 0 of 2590; the two logic faults caught with 2538 and 2590 failures); its flow (ORFS on ihp-sg13g2, slow and fast: setup slack 8.26 ns, hold 0.098 ns at fast, 229 cells, core 8578 um^2, DRC 0 but the chip's density rules, pending tune-flow-density, 1.6 min on 2 cores); the tune bench (kp_tune_top: the whole filter, both drawn cells extracted, with the chain, the loop in d_cosim; a search 1.64 us from start to done, 29 min of one core at 5 ps alone, 39 min on R11's loaded machine); the sensing chain in transistors (kp_sbias, kp_tap, kp_rfsw, kp_det, kp_cmp; 0.10 / 0.048 / 0.22 mW while tuning, 0.006 / 0.0001 / 0.28 uA idle, pin load 9.8 to 9.95 fF tuning, 4.3 to 5.8 fF idle; R11 alike), schematic, not drawn; not attached in the specification's rows (pending sense-attach: idle on the pins it broke s11_peak at ss in mismatch, R11), so those rows still run kp_top alone and read "met" |

## Review after the tune mode was built (T6 to T14): the second pass

Runs of the issue that made the loop judged on the gain it can sense, 2026-12-24 (each
`signoff sim signoff/kunpass.toml ...` on this tree, both drawn cells extracted, the sensing
chain hung idle on kp_top's pins in every deck):

- **AT1**: `sp --corner ss -j 4` (30 samples) and `sp --corner tt|ss|ff --samples 0` with the
  chain attached after the T9 repair (kp_det's output held low with ten low, kp_cmp's stage
  gates held), the taps then at -0.90 dB; `p1db noise code_step --corner ss`; `model --corner tt`.
- **TS2**: AT1's nominal sp runs read by benches/sp_post.py, which now prints |Sdd21|, the input
  pins' |1 + Sdd11| and the pins' voltage gain |Sdd21 / (1 + Sdd11)| at 5.80 GHz per code
  (table under T7 below).
- **HOT1**: `sp --corner ss --at temp=85 --samples 0` and `sp --corner ff --at vdd=1.08
  --samples 0`: the crossing of T11.
- **TU2**: `tune --corner tt|ss|ff` with the taps at -1.00 dB (the designed voltage gain
  -0.81 dB less the review's estimate of compression and tuning load, 0.19 dB).
- **TU3**: `tune --corner tt|ss` with the taps at -1.12 dB (less the 0.31 dB that TU2 measured).
- **SN1**: the quiet decision's designs (T8, T12), by the helper who built them: `sense_noise`,
  `sense_supply` and `sense --samples 0` at tt, ss and ff for each design (docs/sense-chain.md
  has the table); on the final tree `sense_noise --corner ff`, `sense_supply --corner ff`,
  `sense --corner tt|ss|ff --samples 0`, `sense --corner ff --samples 6`, `sense_step --corner
  tt`, `kick --corner ss`.
- **FL1**: the flip bench of four decisions a sample (T14), by the helper who built it, on the
  chain before the gain stages: `sense --corner tt|ss --samples 30`, `--samples 6` at ff, the
  ratio fault on a patched copy.
- **TU4**: `tune --corner tt|ss|ff` on the final tree (the HBT chain, the taps at -1.12 dB, kp_cmp's
  storage switches closed while ten is low).
- **TU5**: `make tune CORNER=tt` on commit 2a7dc9b (signoff sim ... tune --corner tt with
  KP_TUNE_PILOTS=all: the six cases side by side, 29 min): the pilots off -20 dBm (-23, -21, -19,
  -17 dBm) all chose code 5, the ratio sensed there -0.775 / -0.825 / -0.901 / -1.013 dB (-0.859
  at -20 dBm); no pilot: done with the error flag, the code left at 2 (README, "Tune mode").
- **R12**: `bash .ci/run` in a fresh clone of commit 0f7166a with an empty HOME (no ../shared
  beside it: signoff's lock check N/A), 8 cores, from 04:43 UTC: read from its run folders
  before it ended (the session's time ran out with the faults running): the tests (103 passed),
  kp_core and kp_buf SIGNOFF PASS, every spec bench and project row at every corner, sense_flip
  in 30 samples a corner; tools/opcheck.py over its 989 logs: none from the transient fallback.
- **SC2**: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step blk_res blk_gm
  blk_dac blk_mirror blk_buf --schematic -j 3`, on the tree before the HBT chain was merged
  (commit 0c65059): the datasheet's schematic column.

Runs of the CI time (T14), 2026-12-24 from 06:36 UTC, each `signoff sim signoff/kunpass.toml
BENCH --corner tt` on commit 22f74e0 or a copy of one of its decks, one ngspice thread, on a
machine shared with the other runs of this list (so the times are upper bounds):

- **MT1**: kick, sense, sp (62 points: nominal, 30 samples, 30 samples at 85 C, 1.08 V), model,
  p1db, code_step, tune, sense_noise, sense_step, sense_supply, power, noise, blk_buf at tt,
  read by tools/ci_minutes.py: kick 11.4 core-minutes (eight codes side by side, 85 s each),
  sp 28.5, model 10.1, sense 18.6 for 11 points (1.7 a sample), code_step 701 s, p1db 878 s,
  tune 1919 s (its -20 dBm case; the machine loaded to 27 by SC3 meanwhile), sense_noise
  454 s, sense_step 135 s, sense_supply 51 s. One flip decision alone on an idle machine:
  24.0 s, 12025 time points, 42794 iterations, 21.0 s of it in the devices' load.
- **SP1**: the sp deck stepping the bits by `alter` (no `reset`, the circuit parsed once)
  against `alterparam` and `reset`: every S parameter of the eight codes within 7e-9 at tt;
  13.9 s against 18.5 s a run. rusage: each code's operating point takes about 390 iterations
  (dynamic gmin stepping; plain Newton fails even at 500 iterations), the AC sweep 7.0 s of
  13.6. KLU gave nothing on sp (13.7 s against 11.2 s) and 4 % on a kick code.
- **CS1**: code_step at 5 ps against 2 ps: settle 16.476 against 16.477 ns, overshoot 0.0012
  against 0.0021 dB, the envelope's level within 0.03 dB; 316 s against 701 s.
- **P4**: p1db at 4 ps (the DFT's window counted in 4 ps points) against 2 ps: every code's
  P1dB within 0.035 dB, ip1db -11.297 against -11.316 dBm; 384 s against 878 s. (A first try
  that kept the window's count at 2 ps read 0.3 to 0.45 dB off: docs/failures.md.)
- **TP1**: the tune bench's step, `tools/tune_step.py` at 10 ps on MT1's -20 dBm case: the same
  decisions and code, every decision's ratio 0.174 to 0.179 dB lower; and the pilot's source
  pre-warped for the step (at atan(pi f h) / (pi h)), at 5 and at 10 ps in two copies of the
  tree: the ratios 0.095 to 0.106 dB and 0.19 to 0.22 dB above the 5 ps bench's, and at 10 ps
  the search chose code 4 (voltage gain -0.968 dB, under the row). Not taken: the bench stays
  at 5 ps, unwarped (docs/failures.md).
- **SC3**: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step blk_res blk_gm
  blk_dac blk_mirror blk_buf --schematic -j 5 --out build/schem` on commit 22f74e0 (p1db and
  code_step still at 2 ps): 28 min; the datasheet's schematic column.

- **R13**: `bash .ci/run` in a fresh clone of commit 2a7dc9b with an empty HOME (no ../shared
  beside it: signoff's lock check N/A), 8 cores, nothing else running, 09:07:59 to 10:05:30 UTC:
  57.5 min, exit 0; the tests 103 passed; kp_core and kp_buf SIGNOFF PASS; kunpass SIGNOFF OPEN,
  spec 43 of 46 (tune_gain at ff, tune_range_hot, sense_noise at ff: all pending), faults 7 of 8
  (the listed miss r1_r2_overlap); tools/opcheck.py: 1382 logs, none from the transient
  fallback. Its table of core-minutes per bench is docs/ci-time.md; README, "Sign-off", has its
  figures; the datasheet is generated from it and SC3.
- **R14**: `bash .ci/run` in a fresh clone of commit ce04918 (R13's benches, with sp's and p1db's
  tidied decks of 5867859) with an empty HOME, 8 cores, nothing else running, 21:15:44 to
  22:38:13 UTC: 82.5 min, exit 0 (spec part 53.9 min, faults 28.0 min); the same verdicts, the
  same failing items and the same worst figures as R13 (s11_peak, gain_top, bw_low, bw_high,
  rej_7g0, r1_passive, kick, p1db, power, sfdr, model_fit, nf, sense_flip read from its
  report); tools/opcheck.py: 1382 logs, none from the transient fallback. The same 296 points
  took 716.3 core-minutes against R13's 540.6, every bench but kick 1.3 to 1.5 times R13's
  (`tools/ci_minutes.py`); one sp deck at tt alone, run twice after it, took 14.1 and 17.9 s
  (SP1: 13.9 s): the machine's speed, not the tree's work, moved.

TS2, the pins at 5.80 GHz per code on the extracted filter with the idle chain (nominal):

| corner | | code 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|---|
| tt | voltage gain (dB) | -2.70 | -2.26 | -1.82 | -1.39 | -0.97 | -0.55 | -0.15 | +0.25 |
| tt | \|Sdd21\| (dB) | -2.15 | -1.77 | -1.40 | -1.03 | -0.67 | -0.31 | +0.03 | +0.37 |
| ss | voltage gain | -2.23 | -1.82 | -1.41 | -1.02 | -0.64 | -0.27 | +0.10 | +0.46 |
| ss | \|Sdd21\| | -1.13 | -0.73 | -0.34 | +0.03 | +0.38 | +0.73 | +1.07 | +1.39 |
| ff | voltage gain | -3.61 | -3.08 | -2.55 | -2.02 | -1.50 | -0.99 | -0.48 | +0.03 |
| ff | \|Sdd21\| | -3.29 | -2.90 | -2.51 | -2.13 | -1.75 | -1.39 | -1.02 | -0.66 |
| ss, 85 C (HOT1) | voltage gain | -3.61 | -3.28 | -2.95 | -2.64 | -2.32 | -2.02 | -1.72 | -1.42 |
| ff, 1.08 V (HOT1) | voltage gain | -3.73 | -3.17 | -2.62 | -2.09 | -1.55 | -1.03 | -0.51 | +0.01 |

The designed voltage gain, -0.81 dB, sits between two codes at each corner with at least
0.16 dB either side (tt between codes 4 and 5, ss between 3 and 4, ff between 5 and 6); the
|Sdd21| that follows is -0.31 / +0.38 / -1.02 dB: at ff no code that the loop may pick is within
0.5 dB of 0 dB, and at 5.80 GHz no code at all is (-0.66 dB at code 7), as T7 says.

| tag | finding | shown by | status |
|---|---|---|---|
| T6, T7 | the pins don't carry the incident wave; no loop that senses them can hold \|Sdd21\| | TS2; TU2; TU3 | closed on what the loop holds: the tune bench runs an AC at the chosen code and the code below in its own deck and prints the pins' voltage gain at both and \|Sdd21\| (benches/tune.py); rows tune_vgain (>= -0.91 dB) and tune_vgain_below (<= -0.71 dB) at tt, ss and ff. TU2: code 5 at tt (-0.555 / -0.969 dB at it and below; \|Sdd21\| -0.314 dB), 4 at ss (-0.640 / -1.021; +0.383), 6 at ff (-0.477 / -0.988; -1.022): both rows met at every corner. TU3 (taps at -1.12 dB): the same codes and figures at tt and ss. TU4, the final tree: code 5 at tt (-0.555 / -0.968 dB; \|Sdd21\| -0.314 dB), 4 at ss (-0.640 / -1.021; +0.382), 6 at ff (-0.476 / -0.988; -1.021); no pilot at tt: done with the error flag, the code left at 2. tune_gain (\|Sdd21\| within 0.5 dB) kept and printed: met at tt and ss, -1.02 dB at ff (pending, out of reach by T7's analysis after three recorded attempts: R11's ratio -0.90 dB on \|Sdd21\|, TU2, TU3) |
| T8, T12 | the decision too noisy; the sense benches drove the pins too hard | SN1 | the sense benches drive the input pins at each corner's pilot amplitude (benches/pilot.py: 46 / 50 / 42 mV peak differential at tt / ss / ff): the chain as it was then read 3 sigma 1.04 / 0.30 / 2.52 dB. The review's levers in order, each shown against sense_power and the pin load (docs/sense-chain.md): an HBT gain stage ahead of each detector inside the swap (0.160 / 0.112 / 0.226 dB), the detection over ~30 ns and taps of 20 fF (0.107 / 0.068 / 0.165), HBT detectors (0.037 / 0.032 / 0.052 dB; 0.51 / 0.23 / 0.95 mW; pin load 9.19 / 9.40 / 9.00 fF); on the final tree 0.0525 dB at ff: sense_noise at ff pending after three designs. The flip's slope rose from ~0.1 to 7.5 V/dB at ff, so the latch's offset and the storage switches weigh ~80 times less |
| T9 | the idle chain broke the operating point | AT1 | closed: kp_det's output held at vss by a 0.3 um NMOS on tenb, kp_cmp's stage gates (a, b, c, l) by 0.3 um NMOS while ten is low; the chain hangs idle on kp_top's pins in every row's deck again. AT1: s11_peak at ss in 30 samples -2.2e-4 dB at worst (at 10 MHz; above 1 GHz -0.086 dB), p1db -11.30 dBm, nf 10.07 dB, code_step 20.5 ns at ss; model_fit 0.0041 dB and sfdr 66.1 dB at tt; no log says "Transient op finished". signoff keeps the figures of such a run with a note (and signoff sim prints none): pending row tool-transient-op, with tools/opcheck.py failing `make test` and naming the deck beside it. R12, the final chain attached: every row of the specification met at tt, ss and ff in its 30 samples (s11_peak -5.5e-5 dB at worst, gain_top -0.82 dB at ff, bw_min 0.746 GHz, rej_7g0 10.96 dB, r1_passive 0.143 mS at ss; kick, p1db, power, sfdr and model_fit as R10's within 0.01), none of its 989 logs from the transient fallback |
| T10 | the loop decides on a compressed filter | TU2; TU3; TU5; TP1 | closed: the bench prints, per decision, the code under test, the pins' ratio in the transient and cmp, and at the chosen code the sensed ratio less the AC voltage gain: -0.314 / -0.310 / -0.299 dB at tt / ss / ff (TU2), the filter's compression at -20 dBm and the chain's load while tuning together, against 0.19 dB estimated. The taps now flip at -1.12 dB, the designed -0.81 dB less 0.31 dB: in TU3 the chain was shown -0.869 dB at tt's code 5 and -1.261 dB at code 4 (0.25 dB above and 0.14 dB below the flip), -0.950 / -1.319 dB at ss's codes 4 and 3 (0.17 above, 0.20 below); TU2 at -1.00 dB had left ss 0.05 dB above. TU5, the pilots off -20 dBm at tt: code 5 at every one, the ratio sensed there -0.775 dB at -23 dBm to -1.013 dB at -17 dBm (0.11 dB above the flip). TP1: about 0.06 dB of the 0.31 dB is the tune bench's own 5 ps step (benches/pilot.py) |
| T11 | the code range runs out at hot with the MIM high | HOT1; R13 | open: the top code's voltage gain at the ss corner at 85 C is -1.42 dB against the row tune_range_hot (>= -0.51 dB: the designed ratio plus one step); gain_top there -0.37 dB and at ff at 1.08 V -0.70 dB (printed rows); R13 in 30 samples: -1.38 to -1.61 dB (pending, tune_range_hot, with kp_ptat designed and not attached: docs/range-at-hot.md) |
| T13 | the fourth order's chain arithmetic | - | the fourth order is not built (pending, fourth-order) |
| T14 | CI can't hold parts 2 and 3 | FL1; SN1; R12; MT1; SP1; CS1; P4; TP1; R13; R14 | open on CI's time (R14: 82.5 min, pending ci-time) and on the flip's samples: the flip bench decides only at the designed ratio -/+ 0.1 dB in both orders, the flip interpolated from the latch's input difference (FL1: 0.0065 to 0.0696 dB at tt and 0.0045 to 0.0514 dB at ss in 30 samples; the same interpolated flips as the old search on 6 tt samples, the latch's share 0 to 0.019 dB, bounded in benches/sense.py). R12 ran sense_flip in 30 samples a corner (0.0096 / 0.0155 / 0.0179 dB at worst at tt / ss / ff) and took 83 min for its spec part on a shared machine. Measured per bench (MT1) and cut where a study allowed: the sp deck steps the code by alter and parses once (SP1, 25 % of a run), code_step at 5 ps (CS1), p1db at 4 ps (P4); the tune bench stays at 5 ps (TP1: 10 ps moved the sensed ratio 0.18 dB, and a pre-warped source did not converge). R13, the whole CI on 8 cores with sense_flip at 10 samples a corner: 57.5 min, within the issue's 60; R14, the same work: 82.5 min, the machine a third slower; 30 samples would add about 110 core-minutes (pending, sense-flip-samples). The off -20 dBm pilots run only through `make tune` (KP_TUNE_PILOTS=all; TU5); the tune bench is first in the configuration; tools/tune_step.py is the step study, outside CI (TP1); tools/ci_minutes.py makes the table of core-minutes per bench (docs/ci-time.md, from R13) |
| T9 (found in the flip bench) | the first idle holds on kp_cmp's gates leaked at ff | FL1; SN1 | closed: small NMOS holds on the preamp's and the latch's gates (the first T9 repair) leaked unequally at ff and 85 C while tuning and moved the flip up to 0.57 dB in 5 of 6 ff samples (FL1; 0.025 dB with them removed, by hand on sample 5); kp_cmp now keeps its storage switches closed while ten is low (azb = nor(az, tenb)), onto vcm and vcl, which kp_sbias pulls to vss: every node keeps a DC path and nothing leaks onto the gates while tuning. Final tree: the flip 0.0026 to 0.0063 dB in 6 ff samples (SN1) |
