# CI time: core-minutes per bench

Design review T14 asks that every CI time claimed rest on a measured table. This one is from run
R13 of docs/review.md: `bash .ci/run` in a fresh clone of commit 2a7dc9b with an empty HOME, 8
cores, nothing else running, from 09:07:59 to 10:05:30 UTC on 2026-12-24: **57.5 min** in all
(pip and the tests to 09:08:26; kunpass's spec part 38.4 min, its faults 18.6 min; kp_core and
kp_buf beside it, 2 jobs each, about 2 min of checks each), sense_flip at 10 samples a corner.
Read by `python3 tools/ci_minutes.py build/signoff/kunpass --markdown` in that clone after it
ended.

How to read it: a deck bench's point counts its wall time, a command bench's point the sum of
its decks' wall times, and a fault its whole run's wall time (its benches run side by side, so
a fault's figure is not its core time). Points overcount where more processes ran than cores:
the kick bench runs its eight codes side by side (24 ngspice runs for three corners), so its
177.6 stands for about 34 core-minutes (MT1: 85 s a code). The run's wall time is the figure
that counts against CI's limit.

| part | bench | points | core-minutes | longest point (min) |
|---|---|---|---|---|
| spec | kick | 3 | 177.6 | 7.9 |
| spec | tune | 3 | 75.7 | 22.9 |
| spec | sense | 33 | 55.1 | 2.0 |
| spec | p1db | 3 | 37.0 | 12.8 |
| spec | model | 3 | 34.4 | 9.6 |
| spec | sp | 124 | 24.9 | 0.6 |
| spec | sense_noise | 3 | 22.1 | 8.2 |
| faults | r1_r2_overlap_bw | 1 | 18.4 | 18.4 |
| faults | r1_r2_overlap | 1 | 18.3 | 18.3 |
| faults | dac_unit_tenfold_s11 | 1 | 18.2 | 18.2 |
| spec | code_step | 3 | 14.2 | 4.8 |
| faults | dac_unit_tenfold_kick | 1 | 9.9 | 9.9 |
| faults | r2_ladder_ls_decade | 1 | 7.2 | 7.2 |
| faults | ratio_cap_off | 1 | 7.1 | 7.1 |
| spec | blk_buf | 3 | 6.5 | 2.3 |
| spec | blk_res | 93 | 5.9 | 0.1 |
| spec | sense_supply | 3 | 2.2 | 0.8 |
| spec | sense_step | 1 | 2.1 | 2.1 |
| spec | power | 1 | 1.4 | 1.4 |
| spec | tune_flow | 1 | 1.3 | 1.3 |
| spec | noise | 3 | 1.0 | 0.4 |
| spec | blk_dac | 3 | 0.1 | 0.0 |
| faults | tune_keep_wrong_half | 1 | 0.1 | 0.1 |
| spec | tune_logic | 1 | 0.0 | 0.0 |
| faults | tune_settle_one | 1 | 0.0 | 0.0 |
| spec | blk_mirror | 3 | 0.0 | 0.0 |
| spec | blk_gm | 1 | 0.0 | 0.0 |
| | total | 296 | 540.6 | |

What moved it from R12 (83 min for the spec part alone, on a machine that other runs shared):
the sp deck steps the code by `alter` and parses its circuit once (run SP1: 13.9 s a run against
18.5 s, every S parameter within 7e-9), code_step at 5 ps (CS1) and p1db at 4 ps (P4), each by a
step study at tt, and sense_flip at 10 samples a corner (signoff/pending, sense-flip-samples:
30 would add about 110 core-minutes, some 14 min). The tune bench stays at 5 ps (TP1: 10 ps moved
the sensed ratio by 0.18 dB), and its searches, up to 23 min each, set the spec
part's length with sense_noise (8 min a corner) and p1db (13 min at the slowest corner) behind
them. The faults run after the spec part: the three sp faults (93 sp runs each, about 18 min of
wall time side by side) are the longest.

R14 of docs/review.md, the same tree's work (commit ce04918) in the same way, 21:15:44 to
22:38:13 UTC on 2026-12-24: **82.5 min** (spec part 53.9 min, faults 28.0 min). The same 296
points took 716.3 core-minutes: kick 201.8, tune 109.2 (the longest search 33.2 min), sense
77.1, p1db 47.3, model 42.8, sp 36.8, sense_noise 34.6, the three sp faults 27.4 to 27.6 each;
every bench but kick (overcounted, above) 1.3 to 1.5 times R13's. One sp deck at tt alone took
14.1 and 17.9 s in two runs after it (SP1: 13.9 s). R13's 57.5 min left 4 % of the 60: the
machine's speed alone takes CI past it (signoff/pending, ci-time).
