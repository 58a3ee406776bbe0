# CI time: core-minutes per bench

Design review T14 asks that every CI time claimed rest on a measured table. This one is from run
R12 of docs/review.md (`bash .ci/run` in a fresh clone with an empty HOME, 8 cores, from
04:43 UTC on 2026-12-24, the tree with the HBT sensing chain attached and sense_flip at 30
samples a corner), read by `python3 tools/ci_minutes.py build/signoff/kunpass --markdown` at
05:56, while the sense_noise, sense_supply, the loop's benches and all the faults were still
running (their points below are partial or absent).

How to read it: a deck bench's point counts its wall time, a command bench's point the sum of
its decks' wall times. Both overcount where more processes ran than cores: the kick bench runs
its eight codes side by side and signoff ran its three corners at once (24 ngspice runs on 8
cores), so a kick code read 510 s there against 154 s alone (code 7 at tt, run by hand on an
otherwise loaded machine; 85 s with the sensing chain left out of kp_top). The table is an upper
bound on the core time; the run's wall time is the figure that counts against CI's limit.

| part | bench | points | core-minutes | longest point (min) |
|---|---|---|---|---|
| spec | sense | 93 | 225.7 | 3.2 |
| spec | kick | 3 | 198.9 | 8.8 |
| spec | tune | 3 | 106.3 | 31.9 |
| spec | p1db | 3 | 68.7 | 24.5 |
| spec | sp | 124 | 48.8 | 1.3 |
| spec | code_step | 3 | 43.7 | 15.4 |
| spec | model | 3 | 39.8 | 10.9 |
| spec | blk_buf | 3 | 8.9 | 3.1 |
| spec | blk_res | 93 | 8.0 | 0.1 |
| spec | power | 1 | 1.7 | 1.7 |
| spec | sense_noise | 3 | 1.5 | 1.5 |
| spec | noise | 3 | 1.2 | 0.5 |
| spec | blk_dac | 3 | 0.1 | 0.1 |
| spec | tune_logic | 1 | 0.1 | 0.1 |
| spec | blk_mirror | 3 | 0.0 | 0.0 |
| spec | blk_gm | 1 | 0.0 | 0.0 |
| spec | tune_flow | 1 | 0.0 | 0.0 |
| spec | sense_step | 1 | 0.0 | 0.0 |
| spec | sense_supply | 3 | 0.0 | 0.0 |
| | total | 348 | 753.3 | |

What the table says: the sense flip bench is the largest item (about 2.2 core-minutes a sample
with the HBT chain, four decisions of a 360 ns transient), then the searches (the tune bench,
about 35 minutes of one core a corner under load), then the transient benches of the whole
filter, which the idle sensing chain on the pins slows about 1.8 times (kick above). The final
tree runs sense_flip at 10 samples a corner (signoff/pending, sense-flip-samples), about
140 core-minutes fewer than R12.
