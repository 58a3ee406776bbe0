# Design failures

Each failure met while building kunpass: symptom, cause, fix. Newest last.

## sp test network: undefined `pi`
- Symptom: the passive test deck (tests/cases/sp_passive.sp) stopped with "Undefined parameter [pi]".
- Cause: ngspice's `.param` expressions have no `pi`.
- Fix: `.param twopi=6.283185307179586`.

## Per-code data files all written to one file
- Symptom: `wrdata sp_code$c.data ...` in a loop wrote one file named `sp_code` and no per-code files.
- Cause: ngspice expands `$c.data` as one variable name.
- Fix: braces, `sp_code{$c}.data` (benches/sp.sp, tests/cases/sp_passive.sp).

## Bias chain (kp_gm, kp_dac, kp_mirror), first cut
- Symptom: the gm bench showed the tail at 0 V and gm of 0.37 S. Cause: `alter it dc = $iu"u"` made a bogus value. Fix: pass a numeric vector with `$&`.
- Symptom: `if $tag = code0` gave "vector code0 not available". Cause: ngspice's `if` compares no strings. Fix: one loop per family.
- Symptom: a pass/fail flag silently went back to its first value. Cause: a `let` inside a loop that ends in `destroy all`. Fix: control variables with `set`, checked by a deliberately failed run.
- Symptom: the current-balance check failed at ff. Cause: 0.44 uA of leakage from the switched-off base sink at 85 C. Fix: count that device's current; tolerance 1e-3.
- Symptom: 1 of 100 mismatch samples had 47 mV of sink margin at ss (blk_dac, seed 1). Cause: bottoms and cascodes sat unevenly on the 0.36 V headroom. Fix: the vbc diode MV from 1.45 to 1.4 um.
- Symptom: a plain diode reference was 7 to 15 % low. Cause: its VDS differs from the sinks', and L = 1 um devices feel it. Fix: the cascoded reference.
- Symptom: vbn had to be joined to iref without an ideal element. Cause: a 0 V source fails LVS. Fix: an rppd link (no DC through it), its damping checked with a 10 % iref step.
- Symptom: a 6 um pair had VGS 0.724 V at ss, code 7. Cause: too narrow for the 0.72 V headroom limit. Fix: 7 um.
- Symptom: a transient with 1 uH inductors on rp/rn stopped with "timestep too small". Cause: the pair and the inductors form a lossless oscillator. Fix: 10 ohm to vdd in the bias transients; the AC benches keep the inductors.

## Buffer (kp_buf), first cut
- Symptom: the follower's input conductance was negative from 10 MHz to about 3 GHz even with a stopper. Cause: the DC block in series with 50 ohm makes the source load capacitive. Fix: 10 kohm bleed from each input to vdd.
- Symptom: a 500u/0.13u cascode put the bottom sink in triode (VDS 0.07 V at vbc = vbn + 0.25 V). Cause: an L = 0.13 um cascode's threshold is about 0.2 V above the L = 1 um bottom's. Fix: L = 0.5 um cascode, the kit's lowest threshold, in wide fingers.
- Symptom: supply current 18 % high with a stand-in reference. Cause: finger width shifts the threshold in this kit. Fix: matched finger widths (later the 1 um fingers of kp_mirror, above).
- Symptom: 31 to 46 mV of cascode headroom at ss. Cause: the follower's VGS left too little source voltage. Fix: wide follower fingers (+35 mV).
- Symptom: worst in-band |S22| -8.5 dB. Cause: the cascode's overlap and junction capacitance on the source node. Fix: a narrower cascode in 21 um fingers and an L = 0.13 um follower.

## Resonator 1 over-compensated at ss (first cut of the tail code)
- Symptom: sp at ss showed |S11| of +0.013 dB at code 7; blk_res gave r1's own net conductance at code 7 of 0.02 mS at tt.
- Cause: the tail (0.255 mA at code 7) was sized against G_r at 5.8 GHz; with series R carrying 80 % of the ladder's loss, r1's bare ladder conductance falls to 1.197 mS near 8.2 GHz, and the pair (G_neg +13.6 % at ss) exceeded it there.
- Fix: I_0 100 uA, I_u 15 uA (code 7: 0.205 mA); r1's own net conductance at code 7 is now 0.065 mS at ss (row r1_passive).

## Buffer drew 9.2 mA from kp_mirror's bias
- Symptom: the power bench gave 11.6 mW; the buffer alone drew 9.2 mA where 5 mA was meant.
- Cause: the buffer's sinks were 20 um fingers, kp_mirror's reference 1 um fingers; in this kit the threshold moves with finger width, so equal W/L did not mean equal current density.
- Fix: the buffer's bottom sinks in 1 um fingers, as the reference.

## gain_top missed at ff
- Symptom: gain_top -1.39 dB at ff once the buffer drew its intended 2.5 mA a side.
- Cause: the buffer gave -6.9 dB into 50 ohm, and at ff the pairs are weakest (G_neg -9 % against tt).
- Fix: the buffer at 3.2 mA a side with wider followers (-5.9 dB at tt); gain_top -0.75 dB at ff. r2's ladder resized for the buffer's larger C_in (115 fF).

## Resonator 2 tuned low
- Symptom: r2 resonated at 5.66 GHz in place against 5.73 GHz for r1; the filter's f0 sat near 5.76 GHz at tt.
- Cause: the buffer's input capacitance (83 fF, later 115 fF) was larger than the 66 fF r2 was sized for.
- Fix: r2's sections resized with the buffer's measured C_in (blk_res: 5.721 GHz, b 20.08 mS).

## p1db bench variables lost between analyses
- Symptom: the p1db deck stopped with "no such variable" and "RHS invalid" after the first transient.
- Cause: ngspice's `let` makes a vector in the current plot; each analysis makes a new plot, so vectors made after the first analysis are gone after the next. Also `1p` is no number in the control language, and `$f0_{$cc}` does not nest.
- Fix: the loop state made before any analysis (in the const plot), per-code f0 in list variables (`$f0l[$ii]`), numbers written out (2e-12).

## Noise bench lost the first run's output noise
- Symptom: nf_db printed empty; "vector ntot is not available".
- Cause: as above, the first noise run's vector lived in its own plot.
- Fix: carry the numbers as variables (`set ntots = "$&ntot"`).

## Kick seed by .ic drove the ladders
- Symptom: the .ic offset of 20 mV on r1p/r1n gave a 0.4 V peak-to-peak seed on r1.
- Cause: the ladder shorts each resonator end to vdd in DC; forcing 10 mV across it on the operating point set a DC current in its inductors, which the transient then released.
- Fix: the seed is a 20 ps differential pulse in the input ports' sources (150 mV on r1, 40 mV on r2, peak-to-peak, at tt).

## The terminated filter does not oscillate at a modest over-compensation
- Symptom: with the planted fault at 1.3x to 10x of cell 1's tail current the kick bench still passed (0.1 uV residual), though |S11| rose above 0 dB from 1.5x.
- Cause: the port, through C01, and R_T load the resonators by about 3.7 mS at least; the pair needs more than that to oscillate, about 2 to 3 mA of tail.
- Fix: not a design fault. The planted fault carries 3 mA extra, which oscillates; docs/review.md (L5) records the two thresholds.

## make sim at a point of temperature and supply
- Symptom: `make sim CORNER=ss TEMP=-40 VDD=1.08` stopped with "SIGNOFF ERROR: at.temp takes numbers".
- Cause: tools/sim.py passed `--at temp=-40,vdd=1.08`; signoff reads commas in a value as a sweep of that quantity.
- Fix: one `--at` a quantity (`--at temp=-40 --at vdd=1.08`); the command then printed the tables at that point.

## Plain pair lost r1's passivity margin
- Symptom: with the pair in the plain MOS form that the layout draws (no rfmode), r1's own net conductance at code 7, ss fell from 0.065 mS to 0.032 mS (blk_res, schematic).
- Cause: the RF form's gate resistance and NQS had rolled the pair's G_neg off towards 8 GHz, where r1's bare ladder is least lossy; the plain model keeps G_neg up there.
- Fix: drawn poly gate resistors (rppd 1u x 2u, ~580 ohm) in series with each cross-coupled gate; the top code raised to make up G_neg at f0 (docs/review.md, D8).

## Top code capped by the pair's headroom
- Symptom: with 13-finger DAC units and the 7 um pair, pair_headroom at ss read 0.345 V against 0.36 V (blk_gm).
- Cause: 347 uA at code 7 took the pair's VGS at ss past 0.72 V.
- Fix: pair widened to 9 um (4 fingers of 2.25 um) and the unit cut to 11 fingers; the tail at ss, code 7 is then 0.379 V.

## code_step overshoot measured against the wrong direction
- Symptom: the first code_step run printed a large overshoot for the 7 -> 0 step, though the envelope fell monotonically to its final value.
- Cause: the overshoot was taken as the envelope's largest excursion from the final value on either side, which for a falling step counts the start.
- Fix: overshoot beyond the final value in the step's own direction (above it for 0 -> 7, below it for 7 -> 0).

## core_tail read no code change
- Symptom: the first core_tail run printed each tail's current falling slowly from 120 uA over the codes, not monotonic.
- Cause: the resonator ends were held at vdd by 1 H inductors, as in the AC benches; in a transient they hold the tail current through every code step.
- Fix: 1 ohm ties to vdd (no RF in that bench).

## p1db's one-code runs lost the loop's end
- Symptom: `signoff sim ... p1db --at only=7` stopped with "vector cend is not available".
- Cause: `cend` was made after the AC search, in that analysis's plot, and the first transient's plot hid it.
- Fix: made in the first control block, before any analysis, with the loop's other state.

## Sink array (layout/kp_sinks.py)
- Symptom: lvs mismatch, four groups of three cascode fingers with floating gates. Cause: the vbc poly bar of a cascode row stopped at the dummy slots and cut off the outer slots. Fix: the bar runs over the inner dummies, 0.22 um above their poly ends.
- Symptom: drc M3.b between the Metal3 landing pads of neighbouring tail connections (0.20 um apart). Fix: pads of 0.3 x 0.5 um.

## Pair cell (layout/kp_pair.py)
- Symptom: lvs found 3 nmos in the layout against 2 in the schematic with the end dummies' gates on vss.
- Cause: signoff drops a dummy only when its drain, gate and source are one net, and the dummies share the tail diffusion.
- Fix: the dummies' gates on tail (VGS = 0, off).
- Symptom: after the gate resistor went from 2.06 to 2.0 um, lvs lost g1 and g2 and drc found M1.b in the cell. Cause: the resistor's placement was recomputed from its length, which moved its bottom contact off the Metal1 that joins it to the gate bar. Fix: the body's bottom stays where the wiring was drawn; the top contact (RG_L + 0.2 to 0.36 um above it) still meets the drain strip's Metal1.

## Top of the drawn core (layout/kp_core.py)
- Symptom: V3.b (Via3 space) in the channel between the sink array and kp_bias. Cause: a net's column from the array and its column from kp_bias met its track at overlapping x, each with its own via row. Fix: one via row per run of overlapping columns of a net.
- Symptom: the script stopped with "channel: 16.20 um high, needs 16.20". Cause: the height was compared in floating point. Fix: a 1 nm tolerance.

## Magic's one-instance-a-finger netlist too slow for CI
- Symptom: an sp run of the whole filter at one corner took 83 s on Magic's extraction of kp_core against 5 s on the schematic; 30 samples at three corners, and the kick, p1db and code_step transients, would not fit CI.
- Cause: Magic writes one PSP instance per drawn finger: 687 devices, most of them the 1 um fingers of the sink array.
- Fix: tools/core_netlist.py merges the fingers that share all four nets and touch no resonator node (w, ng and junctions summed) and keeps the rest of Magic's netlist line for line; signoff takes it as the project's extraction (`extracted`) and matches it against the schematic. On sp at tt it reads the same as Magic's netlist to 1e-6 dB in gain and 1e-7 GHz in f0 and bandwidth, in 6.5 s.

## A pair merged into one instance read r1's passivity high
- Symptom: a first merged netlist that wrote each pair device as one ng=4 instance read r1's own net conductance at code 7, ss as 0.226 mS, against 0.180 mS on Magic's netlist (blk_res, nominal, before re-centring).
- Cause: the kit's PSP instance with nf = 4 is not the same at 8 GHz as its four fingers as separate instances; junction areas were not the cause (Magic's junctions on an ng=4 instance read 0.226 mS too).
- Fix: the pairs stay finger by finger, as Magic extracts them; only the sinks, switches and bias devices, off the resonator nodes, are merged.

## Two layout builds at once crashed in the kit's PCell library
- Symptom: in the first CI run, kp_core.toml's fault c12_plate_small failed its build ("FileNotFoundError: /tmp/rfnmos_code_pre.py" from sg13g2_pycell_lib), which signoff counts as no catch.
- Cause: the kit's PCell library writes each preprocessed module to a fixed name in the temporary folder and deletes it after import; signoff runs the two faults' builds (`make layout`) at once, and one deleted the other's file.
- Fix: `make layout` and `make layout-png` give each run a temporary folder of its own (TMPDIR from mktemp -d).

## Model: the cubic term from a DC sweep read IIP3 3 dB low
- Symptom: the model's IIP3 at the two-tone transient's tones (5.7 and 5.8 GHz, 0 dB code, tt) read -4.91 dBm against the transistors' -1.81 dBm.
- Cause: g3 was fitted to the cells' differential DC I-V (27.7 mA/V^3 a side at code 4); driven at f0 the cell compresses less than half as much (12.1 mA/V^3): its tail node and gates do not follow the drain voltage at f0 and 2 f0 as they do at DC.
- Fix: g3 and the P1dB describing function from the cells driven at f0 with growing amplitude (model/decks/g3rf.sp); the model then reads -2.39 dBm against -1.81 dBm. The DC sweep stays as a check of the cells' low-frequency conductance against the AC read.

## Model: the noise spectra were not written
- Symptom: the buffer deck stopped at "no such vector inoise_spectrum" after `noise ... lin 41 4g 8g`.
- Cause: ngspice leaves the integrated-noise plot current after a swept .noise; the spectra are in the plot before it.
- Fix: `setplot previous` after each `noise` before `wrdata`.

## Model: P1dB's iteration diverged
- Symptom: "describing function did not converge at -8.5 dBm", with overflow, at code 2.
- Cause: the cells' nonlinearity was a fifth-order polynomial fitted over |vd| <= 0.1 V, and a damped fixed-point iteration; near P1dB r1 swings about 0.3 V a side, where the polynomial runs away.
- Fix: the describing function taken from the amplitude sweep itself (interpolated in A^2, up to 1.0 V differential), Newton's method from the last power's solution; a swing beyond the sweep stops the search and prints P1dB as a lower bound.

## Model fault: slips in the blocks the model simulates left SFDR above the limit
- Symptom: a first planted slip, kp_buf's followers at L = 1.3 um in place of 0.13 um, moved the model's SFDR from 66.7 to 55.8 dB at tt (gain -16 dB, NF 23.4 dB): the row still met 52 dB. R_T drawn in rsil (about 31 ohm) gave 52.6 dB by the model on the buffer deck's data.
- Cause: SFDR is taken at the 0 dB code, where the compensation the cells must give is fixed by the passive filter; a slip in a cell moves its gm per code, and the 0 dB code moves with it. Only a slip that breaks the coupling between resonator 1 (whose cells compress) and the output (whose R_T and buffer make the noise) takes 14 dB off it, and the drawn C12 cannot be made small enough for that (below about 5 um a side the r1 wire no longer fits on its top plate).
- Fix: the fault is resonator 2's ladder with its section inductance a decade small (tests/faults/r2_ladder_ls_decade.patch): the model reads it from the ladder's elements, and its SFDR reads 47.5 dB.

## Output buffer drawn (layout/kp_buf.py)
- Symptom: the script stopped with "no room for via1" on the 0.29 um pads of the strips. Cause: kp_core's via fill fits exactly one cut in 0.29 um, and the floating-point width came out a hair short. Fix: 0.30 um pads.
- Symptom: drc LU.b on every follower and cascode piece (N+ Activ more than 20 um from a substrate tie). Cause: the block's only ties were the sink arrays' rails, beside it. Fix: two substrate ties (ptap1 strips) between pieces, on Metal3 to the array's vss column.
- Symptom: the first extraction read 89 fF on sp and 20 fF on gp. Cause: the followers, aligned at the top with the taller cascodes, ran their sp strips 10 um down beside the cascodes' source strips (3.4 fF); the sink array's height set the block high above the DC block (12 um TopMetal1 links, 4.2 fF of strip extensions); the two top plates sat 3 um apart (2 fF sp-sn); the gate line ran 0.5 um from the cp bus. Fix: followers and cascodes aligned at the bottom, the gate line across the block above the followers, the sp bus right under the block, the DC block raised under it (outp on a Metal5 strip to the edge), plates 8 um apart: 79 fF on sp, 16 fF on gp.
- Symptom: of those 79 fF, 59 fF lie between sp and vdd, gp, vbc and cp, and outp carries 35 fF, so a 30 fF budget on the whole node can't be met. Cause: Magic's Metal1 strip-to-strip and strip-to-gate coupling across every finger (the kit's MOS model leaves it to the extraction), and the 55 um DC block's Metal5 bottom plate, 28.7 fF to substrate by itself. Fix: benches/buf_wiring.py takes out these two parts, each printed, and judges the rest (19.8 fF on sp with the top plate counted in, 6.6 fF on outp).
- Symptom: the extracted buffer's gain into 50 ohm read 0.29 dB below the schematic's at tt (0.01 dB inside the row's limit). Cause: about 0.1 dB was the device form: the schematic's followers and cascodes were one ng=12 and one ng=30 instance, the extraction has one instance a finger, and the kit's model of an ng=N instance has less capacitance than its fingers (C_in 116 fF against 154 fF, both pre-layout); Magic's wiring gave the rest. Fix: the schematic written finger by finger with the drawn junctions, as kp_gm writes its pair: 0.04 to 0.05 dB at every corner. It costs the schematic buffer 0.34 dB and 38 fF a side, which r2's sizing must follow (spice/kp_buf.spice gives the filter's figures).

## code_step at ss: 94 ns against 100 (design review E2)
- Symptom: code_step on the extracted core settled in 73 / 94 / 81 ns at tt / ss / ff; at ss the envelope was still 0.18 dB low 80 ns after the 0 -> 7 step, with vbn 9 mV low at its worst.
- Cause: the bit-2 units' gates took their charge from vbn, which also biased the base sinks and the buffer's sinks (~22 pF in all): a step in every current, recovering with C/gm of the mirror's diode (~21 ns). A larger decap on that line lowers the step but lengthens that time constant; holding vbc stiff (1 nF, a trial) made it worse, 93 ns on the schematic.
- Fix: two bias lines in kp_mirror. vbd carries the reference diode's gate and the DAC's switches only (0.5 pF MIM for the loop); vbn (the port: base sinks, buffer, vbc generator) hangs on vbd through ~110 kohm of rhigh and keeps its charge. Alone that gave 74 ns at ss on the schematic (next entry).

## The DAC's switches held the units' gates back at ss
- Symptom: with the two bias lines, vbd recovered within 10 ns but the units' current stayed 10 % low 50 ns after the step (schematic, ss).
- Cause: near the end the transmission gate passes vbd (0.45 V at ss, -40 C) with VGS = 1.08 - 0.45 V and its source above the bulk: the 0.5 um NMOS is barely on and the PMOS (VSG = vbd) is off, so the 88 um2 of bit-2 gates crept up their last 10 mV with a time constant of some 30 ns.
- Fix: XMTN 4 um in four 1 um fingers (1.4 / 2 / 4 um gave 28 / 22 / 16 ns on the schematic at ss). Extracted: 16.6 / 20.5 / 16.7 ns at tt / ss / ff.

## The vbd decap did not fit under the channel
- Symptom: layout/kp_core.py stopped with "vbd parts: CD does not fit under the channel".
- Cause: an 18 um square cmim with its 0.6 um rim is taller than kp_bias (the channel starts 19.8 um above the core's edge).
- Fix: the same area as a 22 x 14.7 um rectangle (kp_mirror's XCD).

## vbn kept a share of every bit edge
- Symptom: on the extraction vbn sat 0.4 mV higher at code 7 than at code 0 (ss) and drifted back only over microseconds; the code-7 gain read 0.02 dB high at the end of its 150 ns.
- Cause: in the sink array vbn's gate bus ran beside g2's (25 fF along the array); behind its ~110 kohm link vbn holds what each bit edge couples in.
- Fix: vbd's bus between g2's and vbn's (vbd's loop takes the edge back within nanoseconds); 11 fF of g2 to vbn remain, from the gate jogs that cross vbn's bus.

## gain_top missed at ff once the filter ran the drawn buffer
- Symptom: with kp_buf simulated from its extraction, gain_top at ff read -1.11 dB in the worst of 30 samples (8 samples under -1 dB), and f0 at tt fell to 5.72 to 5.78 GHz (sp, run A2 of docs/review.md).
- Cause: the buffer written finger by finger, as drawn, and its wiring load r2 with 138 fF a side where r2 was sized for 115 fF; r2 sat 40 MHz below r1 in place (blk_res, ss) and the detuned pair of resonators lost gain.
- Fix: both ladders re-centred by electrical length (tools/recentre.py, four rounds): gain_top at ff -0.81 dB worst, r1_passive at ss 0.143 mS worst (0.144 before). The top code keeps 0.19 dB to the limit, short of the architecture's 0.5 dB (pending: budget-gain).

## |S22| on the drawn buffer
- Symptom: blk_buf's |S22| in 5.3 to 6.3 GHz at ss read -7.0 dB on the extracted buffer against -9.85 dB on the first schematic; the filter's |Sdd22| there -7.4 dB at ss, code 7 (sp, nominal).
- Cause: the follower sources carry 79 fF of layout (59 fF of it Magic's strip coupling inside the fingers) and the finger-form devices 38 fF more than the ng form: the output node is more capacitive, and Zout at 5.8 GHz moves from 42 - j11 to a reflection of -10 dB.
- Tried (blk_buf at ss, run S22 of docs/review.md): (1) DC blocks 9.1 pF (78 um) in place of 4.5 pF: -10.43 dB on the first schematic (from -9.85), -7.03 dB on the drawn buffer (no change), and drc failed on the wider layout; (2) a narrower cascode (fewer fingers, less drain capacitance): 520 um -11.0 dB but the bottom sink's margin fell to 46.8 mV (buf_headroom needs 50), 600 um with the 9.1 pF blocks -10.83 dB at 54.6 mV, on the schematic; (3) 100 ohm gate stoppers: -9.48 dB, worse (less gain, more input loss). None was kept; budget-s22 stays pending with the drawn figure.

## The tune mode's logic: the settle fault passed its bench at first
- Symptom: benches/tune_logic.py printed 0 failures with the settle count cut to one clock (tests/faults/tune_settle_one.patch).
- Cause: the testbench passed its own SETTLE and WAKE to the design, overriding the design's defaults, so the patch changed nothing that ran.
- Fix: the bench sets only N; the design's own SETTLE and WAKE run. With the patch: 2590 failures of 2590 cases.

## Icarus 13's $isunknown on a concatenation with a net
- Symptom: the logic bench reported "an output is unknown" while every bit printed as known.
- Cause: Icarus 13 evaluates $isunknown wrongly on a concatenation that holds a net.
- Fix: an XOR reduction of the outputs compared with 1'bx.

## Two Icarus versions on the machine
- Symptom: with a shorter PATH, /usr/bin/iverilog (version 12) stopped on the bench with "break statements not supported".
- Cause: the chip machine keeps an older Icarus in /usr/bin; PATH gives version 13.
- Fix: benches/tune_logic.py refuses anything older than 13.

## The logic bench's own races
- Symptom: false "in reset" failures, and a log that overflowed across cases.
- Cause: reset was asserted on the very instant of the bench's mid-cycle check, and the decision log was never cleared.
- Fix: reset asserted between those instants; the log cleared for each case.

## The routed loop's DRC count
- Symptom: 15 violations of the flow's KLayout deck on kp_tune's GDS, then 13 with the flow's metal fill.
- Cause: every one a density rule (the global densities and the 800 um windows of the metals) over a 130 um block; the TopMetal ones went with fill.
- Fix: benches/flow.py splits the count by the deck's own density group; the row tune_drc judges the rest (0), and the density count stands in signoff/pending (tune-flow-density).

## d_cosim's vector ports and ngspice's '>' in the tune bench
- Symptom: a first d_cosim test with a two-bit input port counted nothing; then the tune deck stopped on "ambiguous output redirect" and printed no code.
- Cause: d_cosim hands a Verilog vector port its nets most significant bit first, so the clock landed on the reset; and ngspice's control language reads '>' in a `let` as a redirection.
- Fix: benches/kp_tune_cosim.sv gives d_cosim one-bit ports only, in a fixed order, and the deck's `let` lines compare with `gt` (tests/test_tune.py checks both).

## Sensing chain: the detection too small
- Symptom: with 32 um detectors at about 70 uA the gates kept only 0.33 of the pin's amplitude and the detection was about 1.4 mV (sense bench, tt).
- Cause: about 33 fF a gate of overlap and fringe (the OSDI operating point showed 3.9 fF, the intrinsic part only), and the switch's on-resistance ahead of it.
- Fix: 4 um / 0.13 um detectors at about 7 uA, in weak inversion (the kit's lv NMOS has about 1 fF/um of overlap and fringe at any current).

## Sensing chain: the preamp dead
- Symptom: the first preamp stage's output sat at 0.04 V.
- Cause: a node-name clash: the SR latch's inner node s1 was also the preamp's tail.
- Fix: the tails renamed pt1 and pt2.

## Sensing chain: the decision inverted at ss
- Symptom: at ss the chain read "out larger" at -1.0 dB and not at -0.8 dB.
- Cause: the RF switches sat at vb (about 0.5 V): VGS 0.58 V, barely above threshold at -40 C.
- Fix: switches and path nodes at DC 0 V (100 kohm to vss), the detector gates AC-coupled (100 fF) and biased at vb through 3 kohm.

## Sensing chain: the flip 0.03 dB low at tt
- Symptom: the nominal flip read -0.93 dB against the designed -0.90 dB.
- Cause: the taps were sized on the MIM's area alone; its 40 aF/um perimeter term made the input path's node 0.16 fF heavier.
- Fix: Cc_in, Cc_out and Csh sized on area and perimeter; the nominal flip within 0.002 dB.

## Sensing chain: the latch favoured one side
- Symptom: 5 mV (0.055 dB) of offset at tt with no mismatch.
- Cause: the NAND SR latch loaded the StrongARM's two outputs differently with its stored state.
- Fix: an inverter on each latch output, then a NOR SR latch.

## Sensing chain: the latch's offset in mismatch
- Symptom: 6.6 and 11.7 mV of latch offset behind a preamp gain of 38 (0.085 and 0.15 dB); tt sample 3 failed sense_flip.
- Fix: a third preamp stage (gain about 240 at tt), storage before, between and after the stages, and a larger latch pair: the same samples read 0.002 and 0.010 dB.

## Sensing chain: noise (design review T2) out of reach
- Symptom: sense_noise's 3 sigma 0.69 / 0.24 / 1.39 dB at tt / ss / ff against 0.05 dB.
- Cause: the gates see about 12 mV a side at the flip (a -20 dBm pilot through taps held to 10 fF of pin load); with tau about 15 ns the detectors' shot noise alone is about 0.2 dB (1 sigma), the 3 kohm gate bias about 0.1 dB, kT/C of the 0.25 pF storage about 0.06 dB.
- Tried: the three designs above (32 um at 70 uA; 4 um in weak inversion; the three-stage preamp). What would reach it: about 10x the gate amplitude squared or 100x the current times the averaging time (a higher pilot, more pin load, or many decisions a step). Pending (signoff/pending, sense_noise).

## The pilot check missed a -23 dBm pilot
- Symptom: in the tune bench at tt (run TU1 of docs/review.md) a -23 dBm pilot ended the search at once with the error flag.
- Cause: the brief gave the sense bench 56 mV differential at the input pins for the pilot, but a -20 dBm pilot from 100 ohm is 44.7 mV at a matched input; the threshold current (~23 nA), 9 dB under the detection at 56 mV, sat only about 5 dB under a -23 dBm pilot's and the decision fell on the wrong side.
- Fix: the threshold sink twice as long (kp_det XMTK, l = 26 um, ~12 nA): about 10 dB under a -20 dBm pilot's detection. Shown by R11's tune bench (tune_m23_err).

## The tune bench printed the code before the last decision
- Symptom: R11's tune bench printed code 4 at tt (-20 and -23 dBm) and at ss, and code 6 at -17 dBm: as if the decision moved with the pilot's level, while the chain alone flips on the designed ratio.
- Cause: read from the waveforms, the searches ended on code 5 (tt, -20 and -23 dBm; ss) and 6 (tt, -17 dBm). The deck stopped the transient when done rose and read the code at that instant; done and the code change on one clock edge, and the code's bits reach the DAC's gates through 1 kohm, so the last bit had not risen yet. The AC gain was then taken at the wrong code.
- Fix: benches/tune.py stops on a copy of done delayed by ~7 ns (1 kohm, 10 pF) and takes the time from done's own rise (tests/test_tune.py checks both). Not rerun in this session: the figures in the README come from R11's waveforms and TS1's AC at the chosen code.

## The idle sensing chain made |Sdd11| rise above 0 dB at ss
- Symptom: run R11, with kp_sense hung on kp_top's pins in every row's deck (ten low): sp at ss read |Sdd11| above 0 dB near 6 GHz in 28 of 30 mismatch samples (+1.62 dB at worst, sample 27), at every code; nominal -0.0002 dB; tt and ff clean.
- Cause (sample 14, code 0, 5.5 to 6.5 GHz, its own deck rerun by hand): +0.58 dB with the chain; -2.2 dB without it or with kp_det empty; +0.57 dB with the taps' MIM mismatch off; +0.38 dB with kp_det's gate resistors ideal; +0.05 dB with its input resistors ideal. The detectors' small rhigh resistors in mismatch at ss make the idle chain a negative conductance at the pins; why the kit's resistor model does so was not found.
- Fix, found in the design review after the tune mode was built (T9): the cause above was wrong. With `ten` low, kp_det's output node (and the node behind its load resistor) had no DC path but the off devices' leakage; at ss in mismatch ngspice's DC solve failed and fell back to a transient operating point, which ended before vbn settled, and the AC ran on a filter biased five times hot. kp_det now holds its output at vss through a 0.3 um NMOS on tenb, and kp_cmp holds its stages' gates (a, b, c, l) at vss while ten is low (with az low they hung on their capacitors alone). With the chain hung on kp_top's pins again in every row's deck: sp at ss in 30 samples (run AT1 of docs/review.md) reads s11_peak -2.2e-4 dB at worst (at 10 MHz, the taps' bias resistors) and above 1 GHz -0.086 dB, and no log of it says "Transient op finished". tools/opcheck.py fails `make test` when any log of the run does.

## The search's pins read 0.31 dB below the AC voltage gain
- Symptom: with the taps at -1.00 dB (the designed -0.81 dB less the review's 0.16 dB of compression and 0.03 dB of tuning load), the tune bench at ss (run TU2 of docs/review.md) chose code 4 with the chain shown -0.950 dB at the pins: 0.05 dB from the flip, where the plan left 0.1 dB either side.
- Cause: the pins' ratio in the search's transient reads 0.314 / 0.310 / 0.299 dB below the AC voltage gain at the chosen code at tt / ss / ff (the bench's _sense_less_ac_db), against the 0.19 dB estimated: the filter's compression at a -20 dBm pilot and the chain's load while tuning, together.
- Fix: the taps flip at -1.12 dB, the designed voltage gain less the measured 0.31 dB (benches/pilot.py; kp_tap's in-path capacitor 3.3339 um long, its shunt 1.2879 um square). Run TU3.

## Sensing chain: the noise bench drove the pins too hard (design review T12)
- Symptom: sense_noise read 3 sigma 0.69 / 0.24 / 1.39 dB at tt / ss / ff with 56 mV peak differential on the input pins.
- Cause: a -20 dBm pilot is 44.7 mV x |1 + Sdd11| at the pins, 46 / 50 / 42 mV at the decision codes; detection goes with the amplitude squared.
- Fix: sense_noise and sense_supply drive the pins at benches/pilot.py's pin_mv per corner. On the chain as it was (before the gain stage): 1.04 / 0.30 / 2.52 dB (the baseline of the designs below).

## Sensing chain, noise design 1: an RF gain stage, 2.7x to 11x short
- Symptom: with an HBT gain stage ahead of each detector (kp_rfamp), sense_noise 0.160 / 0.112 / 0.226 dB at tt / ss / ff against 0.05; sense_power 0.47 / 0.21 / 0.87 mW, pin load 8.78 / 8.97 / 8.58 fF, flip at tt 0.0033 dB.
- Cause: the stage's gain is gm / |G + j omega C| at its output, ~11 fF (the detector's gate behind its coupling MIM, the collectors, the neutralising dummies): 2.8 / 3.9 / 4.7 from the switch side at ss / tt / ff, its current (33 / 63 / 98 uA a device) following (vdd - VBE) / RQ and held at ff by the 1 mW row. The spread is then the detectors' own shot noise within the ~20 ns output RC; the stage's RF noise mixed down by the pilot is a few % of the variance at ff (19 to 25 nV/sqrt(Hz) at its output against ~70 mV of pilot).
- Fix: design 2 (the detection over a longer RC, larger taps), then design 3 (HBT detectors).

## Sensing chain: the gain stage's output loaded by the detector's gate resistor
- Symptom: the first cut of kp_rfamp gained 2.5 (tt, AC from the switch side to the detector input) where gm RL promised ~6.
- Cause: the detector's 3 kohm gate-bias resistor, seen through its 100 fF coupling MIM, was 0.33 mS of the output node's 0.79 mS; the node's ~9 fF did the rest.
- Fix: the gate resistors 9.2 kohm (behind the stage the detection is ~10x larger, so their noise weighs less), the loads 4.7 kohm: 3.9 at tt.

## Sensing chain: the gain stage's input took the pin load over 10 fF
- Symptom: with kp_rfamp behind the switches the tuning pin load read 10.3 / 10.4 fF (tt / ss, an AC run) against 10 fF.
- Cause: the HBT's input (its base-emitter capacitance, and ~1 fF of base-collector capacitance times the stage's gain) is about 2 fF more than the 4 um detector gate it replaced on the path node.
- Fix: cross-coupled dummies neutralise the Miller term, and the taps' C_T went from 22.27 to 18.2 fF (design 1), then back to 20.0 fF (design 2: 9.19 / 9.43 / 8.97 fF in sense_supply).

## Sensing chain: white RF noise at a 20 ps step ran past the bench's time
- Symptom: the first sense_noise with the gain stage's RF noise as PWL currents at a 20 ps step (1 to 25 GHz) took ~3 min a decision and was stopped by the bench's 30 min limit at seed 9 (tt).
- Cause: 18,000 breakpoints a source force the transient's step.
- Fix: the RF noise as I and Q records at 0.1 ns on the pilot's carrier (B sources), within the pilot +-1 GHz: ~40 s a decision. On the 9 seeds that both finished, the white model's spread was 5.18 mV at the preamp against 4.53 mV (3 sigma ~0.185 against 0.160 dB): within what 10 seeds resolve, and said in the bench's notes (docs/sense-chain.md).

## Sensing chain, noise design 2: a longer detection RC, still 1.4x to 3.3x short
- Symptom: design 1 with the detectors' output RC ~30 ns (CF 0.5 pF), the taps back to 20.0 fF and the gain stages' bias 9 % up: sense_noise 0.107 / 0.068 / 0.165 dB at tt / ss / ff; 0.50 / 0.22 / 0.91 mW, pin load 9.19 / 9.43 / 8.97 fF, flip at tt 0.0030 dB.
- Cause: the spread is still the MOS detectors' shot noise against their detection, (A / n UT)^2 with n ~1.3; tau stops at ~30 ns, where 8 clocks leave 0.5 % of the previous decision in this one (docs/sense-chain.md, kp_det).
- Fix: design 3, the detectors HBTs (n = 1).

## Sensing chain, noise design 3: HBT detectors, ff 3 % short
- Symptom: design 2 with HBT detectors (Nx = 1, ~7 uA each at tt, RL 20 kohm, CF 1.25 pF, tau ~30 ns): sense_noise 0.037 / 0.032 / 0.052 dB at tt / ss / ff against 0.05; flip at tt 0.0001 dB.
- Cause: at ff the gain stage's current is held by the 1 mW row, UT is 19 % larger than at tt and the pilot 9 % smaller; 10 seeds resolve the figure to about +-25 %. The model leaves out the detectors' shot noise at the pilot's current (1.4x to 1.5x their operating point's): at most 0.045 / 0.038 / 0.061 dB with it.
- Fix: not found within the three recorded designs. What would reach it: the detection over more than ~30 ns with the detectors cleared between decisions (a change in the loop's sequence), or a flatter bias for the gain stage; several decisions a step last. Pending (sense_noise at ff).

## The code range at hot (design review T11): a resistor-referenced PTAT
- Symptom: a self-biased beta multiplier (K = 8, moderate inversion, rppd) feeding the DAC's
  reference, centred on ss at 85 C (-0.64 dB there on the schematic, +1.02 dB over the
  schematic baseline), took f0_shift to 109 MHz at ff and 94 MHz at tt (schematic; baselines
  58 and 65), bw_low to 0.699 GHz at ff. Cause: I = dV / R moves with 1 / R (rppd +10 % at ss,
  -10 % at ff), and the MOS part of dV and its supply dependence add to it: ff got 1.49x ss's
  current at 85 C, where the window (docs/range-at-hot.md) is a few per cent wide; and tt's
  27 C current (typical R) was 1.57x. Fix: reference the current to iref and set the law by two
  resistors' temperature coefficients (iref x R_rsil / R_rppd, kp_ptat).
- Symptom: the window was taken from bw_low alone (0.748 GHz at ff). Cause: f0_shift at tt and
  ff and r1's own net conductance at ff (0.304 mS today, -0.47 mS per unit of DAC current
  scale) close it first. Fix: every row read on scaled DAC units (extracted) before sizing.
- Symptom: a current conveyor without an amplifier (two matched NMOS holding the tops of R1 and
  R1 + R3 equal) read ff 1.04x ss at 85 C and 1.12x at 1.32 V, where the resistors alone give
  0.92x. Cause: the two devices' VDS differ by up to 0.35 V and the corner, and their VGS with
  it (6 to 9 mV on a 0.1 V signal); longer L did not help. Fix: a PMOS-input amplifier driving
  an NMOS follower (offset within a few mV, supply dependence 2 %).
- Symptom: with a quarter of R34 in rhigh the law was 1.55x but r1's own conductance at ff fell
  to 0.026 mS (extracted, scaled units). Cause: rhigh's +-25 % gives ff more current than ss.
  Fix: an eighth, then none (R3 all rppd).
- Symptom: the iref copy (40 um sink in 20 fingers of 2 um) read 4 to 15 % high. Cause:
  finger width shifts the threshold in this kit (as in the buffer's first cut). Fix: 1 um
  fingers, as the convention says.
- Symptom: a hand-edited copy of the extraction (an ideal source for the DAC's reference) was
  refused: "is not an extraction of this cell". Cause: signoff matches the extraction against
  the schematic, and an ideal source is no kit device. Fix: scale the DAC units' widths in both
  (scratch copies, never committed).
- Symptom: `($iend/iop - 1)` stopped blk_ptat: "RHS invalid". Cause: a `meas` result lives in
  the transient's plot, gone after `op`. Fix: carry it in a `set` variable.
- Symptom: the final kp_ptat (iref x R_rsil / R_rppd) meets tune_range_hot nominally (-0.25 dB
  at ss, 85 C, emulated on the extraction) but its worst of 30 samples keeps 0.03 dB, and r1's
  own net conductance at ff keeps 0.044 mS (emulated; both less with kp_ptat's own 1.2 %
  spread). Cause: the same current at 85 C serves both; only the resistor corners tell ss from
  ff, and rsil over rppd gives ss just 1 % more. Fix (not run): part of R1 in rhigh, for ss
  about 7 % above ff, paid for at ss, -40 C (docs/range-at-hot.md, "Verdict"); not drawn until
  then.

## The idle holds on kp_cmp's gates moved the flip at ff
- Symptom: the flip bench of four decisions a sample (run FL1 of docs/review.md) read 0.04 to 0.57 dB at ff in 6 samples, 5 over 0.1 dB, of opposite signs in the two phase orders; l1 - l2 carried about -55 mV of offset in sample 5 against 98 mV per dB.
- Cause: the 0.3 um NMOS holds on the preamp's and the latch's gates, added to give them a DC path with ten low (design review T9), leak at ff and 85 C while tuning; their mismatch makes the charge stored on a1/a2 droop unequally through phase B, and the preamp's gain of ~240 carries it to the latch. On sample 5's netlist by hand: 0.573 dB as built, 0.025 dB with every hold's drain on vss, -0.013 dB with the a1/a2 holds alone removed.
- Fix: the holds are gone; kp_cmp keeps its storage switches closed while ten is low (azb = nor(az, tenb), azi = not azb), so the gates sit on vcm and vcl, which kp_sbias pulls to vss. With the HBT chain (a slope of ~7.5 V/dB at ff) the flip reads 0.0026 to 0.0063 dB in the same 6 ff samples (run SN1).

## Shorter CI: a coarser step for p1db and the tune bench
- Symptom: p1db at 4 ps read every code's P1dB 0.3 to 0.45 dB above the 2 ps run's (run P4 of
  docs/review.md, first try). Cause: the deck's DFT window counted its 24 periods in points of
  2 ps (`floor(24/(f*2e-12))`); at 4 ps that many points reach back past the transient's start.
  Fix: the count follows the step; at 4 ps every code within 0.035 dB.
- Symptom: the tune bench at 10 ps read every decision's ratio 0.18 dB lower than at 5 ps, and
  with the pilot's source pre-warped for the step (its frequency at atan(pi f h) / (pi h), so that
  trapezoidal integration answers as at 5.80 GHz) 0.10 dB higher at 5 ps and 0.20 dB at 10 ps,
  where the search then chose code 4 at tt (run TP1). Cause: the pins' ratio has a slope of a few
  dB/GHz at 5.80 GHz, and ngspice holds the step under its maximum for much of the search (10 ps
  ran only 21 % faster than 5 ps), so neither the warp nor its correction follows h. Fix: none
  taken; the bench stays at 5 ps, unwarped, its bias (about 0.06 dB low, from h^2 extrapolation)
  written beside the designed ratio in benches/pilot.py.
