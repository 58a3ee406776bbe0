# kunpass

kunpass is a 5.8 GHz second-order active bandpass filter for the receive path of an industrial
wireless-sensor radio, on IHP SG13G2 at 1.2 V. Two half-wave resonators, each Q-enhanced by a
cross-coupled sg13_lv NMOS pair whose negative conductance appears only differentially, are
coupled by MIM capacitors acting as J-inverters; a 3-bit tail-current code sets the insertion
loss while f0 and the 3-dB bandwidth stay put. Ports are differential 100 ohm (50 ohm a side),
AC-coupled at both ends; the output is a source-follower buffer behind a 1040 ohm termination.
This tree holds the first cut in transistors: every block as a hand-written SPICE subcircuit, a
bench for every row, and the sign-off configuration. The model, the drawn and extracted core
and mismatch are not built yet (`signoff/pending`).

## Block diagram

```
            C01                 C12
   inp o---||---+---------------||---------------+                    +-- outp  50 ohm
                |  r1p                      r2p  |                    |
             [kp_res1]--vdd             [kp_res2]--vdd   R_T   [kp_buf]  source followers,
                |  r1n                      r2n  |   (in kp_buf)      |   AC-coupled outputs
   inn o---||---+---------------||---------------+                    +-- outn  50 ohm
            C01  |                 C12            |
              [kp_gm 1]                       [kp_gm 2]      cross-coupled pair + base sink I_0
                 | tail1                         | tail2
                 +----------- [kp_dac] ----------+   b2 b1 b0 (pins): code x I_u a tail
                              [kp_mirror] <- iref (50 uA from the bench)
   kp_core = kp_gm x2 + kp_dac + kp_mirror + kp_jinv (C01, C12);  kp_top = kp_core + ladders + kp_buf
```

| block | file | what it is |
|---|---|---|
| kp_gm | `spice/kp_gm.spice` | cross-coupled pair 7u/0.13u, base cascode sink I_0 = 100 uA |
| kp_dac | `spice/kp_dac.spice` | 1-2-4 unit cascode sinks a tail, I_u = 15 uA; bits switch the sinks' gates |
| kp_mirror | `spice/kp_mirror.spice` | wide-swing cascode mirror, vbn and vbc from iref |
| kp_jinv | `spice/kp_jinv.spice` | cap_cmim C01 = 178 fF, C12 = 53 fF |
| kp_buf | `spice/kp_buf.spice` | R_T (rppd), 50 ohm gate stoppers, followers, 3.2 mA cascode sinks, 4.5 pF DC blocks |
| kp_res, kp_res1, kp_res2 | `spice/kp_res.spice` | ideal ladders, three pi sections a half, bare Q 10 at 5.80 GHz, series R 80 % of the loss |
| kp_core, kp_top | `spice/kp_core.spice`, `spice/kp_top.spice` | the levels above, included by every deck |

## Results

Run R1: `signoff run signoff/kunpass.toml -j 8` on 2026-12-22, on the schematic (no layout is
drawn yet, so no row is judged extracted). Figures are the worst over the eight loss codes,
as the rows define them.

| row | limit | tt | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | status |
|---|---|---|---|---|---|
| f0_shift | <= 80 MHz | 15.75 | 15.75 | 14.39 | met on the schematic; extracted: pending |
| bw_low | >= 0.7 GHz | 0.802 | 0.852 | 0.748 | met on the schematic; extracted: pending |
| bw_high | <= 1.0 GHz | 0.846 | 0.891 | 0.796 | met on the schematic; extracted: pending |
| gain_top | >= -1 dB | 0.42 | 1.69 | -0.75 | met on the schematic; extracted: pending |
| rej_4g6 | >= 10 dB | 19.4 | 18.0 | 20.9 | met on the schematic; extracted: pending |
| rej_7g0 | >= 10 dB | 12.04 | 12.24 | 11.97 | met on the schematic; extracted: pending |
| s11_peak | <= 0 dB | -4.0e-7 | -4.8e-7 | -3.2e-7 | met on the schematic; extracted: pending |
| s22_peak | <= 0 dB | -0.0020 | -0.0023 | -0.0017 | met on the schematic; extracted: pending |
| kick | <= 1 mV | 1.1e-4 | 1.6e-4 | 2.4e-5 | met on the schematic; extracted: pending |
| p1db | >= -24 dBm | -10.58 | -10.27 | -10.62 | met on the schematic; extracted: pending |
| power | <= 20 mW | 8.24 | - | - | met (tt only, as the row says) |
| sfdr | >= 52 dB | - | - | - | pending: the model is not built |
| model_fit | <= 0.5 dB | - | - | - | pending: the model is not built |
| nf (stretch) | <= 12 dB | 10.88 | 9.94 | 11.99 | met on the schematic |
| f0_low (stretch) | >= 5.7 GHz | 5.784 | 5.727 | 5.847 | met on the schematic |
| f0_high (stretch) | <= 5.9 GHz | 5.799 | 5.743 | 5.861 | met on the schematic |

The project's own rows, in `signoff/kunpass.toml`, judge the block benches at every corner:
each resonator's own net conductance at code 7 stays positive from 10 MHz to 20 GHz
(r1_passive, r2_passive), each bare ladder has Q 10 (r1_ladder_q, r2_ladder_q), the buffer's
input conductance stays positive (buf_gin), the DAC is monotonic, and the sinks keep their
headroom at ss (dac_headroom, pair_headroom, buf_headroom); mirror_overhead holds the
mirror's budget. `docs/review.md` names, for each design-review finding, the run that closes
it and its figure.

## Use

On a fresh machine of the project's kind (chip: ngspice 45, the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff` on the PATH), two commands do all the set-up and the work; each
installs the Python packages it needs (`requirements.txt`) first:

    make sim CORNER=tt          # S21, S11, S22 at every code, then f0, BW, gain, rejection, P1dB per code
    make test                   # the tests, signoff/pending, then signoff run (what CI runs)

`make sim CORNER=ss TEMP=-40 VDD=1.08` runs the same at that point. The corners are tt, ss and
ff; TEMP must lie in -40 to 85 C and VDD in 1.08 to 1.32 V, or make stops with an error before
any simulation. `make corners` runs `signoff run` over every corner. `make layout`,
`make model` and `make datasheet` are not built yet and say so.

## Sign-off

The project needs `signoff`, the sign-off tool on the chip machines; `signoff help` describes
it. `signoff/kunpass.toml` is the configuration; it includes `signoff/kunpass.limits.toml`, an
equal copy of the specification's locked limits. Only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that all that failed stands in `signoff/pending`, with its reason.

`make test` took 29 min 11 s on 8 cores (run R2: `bash .ci/run`, which calls `make test`, in a
fresh clone of this tree with an empty HOME, 2026-12-23; it ended SIGNOFF OPEN, exit 0, with
both faults caught and the same figures as R1). The kick bench (about 13 min a corner) and the
kick fault (about 17 min a corner) are the long pole; on 2 cores expect about three times as
long, which was not run. CI allows 120 minutes.

## Layout of the tree

- `spice/`: one block a file; `benches/`: plain ngspice decks, one a row family and one a block,
  and the sp bench's post script; `tools/sim.py`: the `make sim` printer.
- `signoff/`: the configuration, the locked limits copy, `pending`.
- `tests/`: `test_sp_post.py` (the sp post script on a passive network, design review L4),
  `cases/` (test inputs the project writes), `faults/` (planted bugs for `[[fault]]`).
- `docs/review.md`: the design review's findings and the runs that close them;
  `docs/failures.md`: each design failure met, with its cause and fix.
