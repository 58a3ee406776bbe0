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
| O2 | the model as planned misses model_fit | model bench; blk_buf C_in and G_in at f0 | open: the model is not built (pending: model). C_in 115 fF and G_in 0.61 mS a side at 5.8 GHz (tt, Bx) are printed for it; C_in is larger than the plan's 46 fF, and r2's ladder is sized with it |
| O3 | "Zr 25 to 50 ohm" breaks the gain budget | sp at tt and ff, gain per code and gain_top | closed on the schematic: gain_top 0.42 dB tt, -0.75 dB ff (R1). R_T is 1040 ohm differential, set by b = 20 mS. The section impedance is 42.3 ohm (r1) and 41.8 ohm (r2), under the plan's 45 ohm: with the ladder's own Q 10 and b held at 20 mS (O4), a quarter-wave ladder with these end loads comes out near 42 ohm. The guard's reason, R_T and the step-up, is held by b |
| O4 | the resonator described by its section impedance widens the band | blk_res; sp at tt | closed: b 19.99 and 20.08 mS in place (Bx); bandwidth 0.80 to 0.85 GHz at tt, rej_7g0 12.04 dB (R1) |
| case 1 | the ladder's loss split decides \|S11\| | blk_res at every corner | fixed: series R carries 80 % of each ladder's loss at 5.8 GHz; the top code is set from r1's least bare-ladder conductance over the band (1.197 mS near 8.2 GHz), not from G_r at 5.8 GHz: the first cut's tail (0.255 mA at code 7) gave +0.013 dB of \|S11\| at ss, the tail is now 0.205 mA. Rows r1_passive and r2_passive |
| case 2 | Q 10 "in place" made the ladder lossier than Q 10 | blk_res | fixed: each bare ladder has Q 10 at 5.80 GHz (rows r1_ladder_q, r2_ladder_q); G_r in place is 1.63 and 1.66 mS, and k, the tail and the gain are sized against it |
| case 3 | no bench is tied to an extracted core | - | not built yet: the core is not drawn (pending: layout, extraction). Rule for that issue: kp_core gets `layout` and `parasitics` in its `[[cell]]`, so sp, kick and p1db simulate the netlist signoff extracts (schematic port order); signoff fails a row whose layout is missing |
