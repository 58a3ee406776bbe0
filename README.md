# kunpass

kunpass is a 5.8 GHz second-order active bandpass filter for the receive path of an industrial
wireless-sensor radio, on IHP SG13G2 at 1.2 V. Two half-wave resonators, each Q-enhanced by a
cross-coupled sg13_lv NMOS pair whose negative conductance appears only differentially, are
coupled by MIM capacitors acting as J-inverters; a 3-bit tail-current code sets the insertion
loss while f0 and the 3-dB bandwidth stay put. Ports are differential 100 ohm (50 ohm a side),
AC-coupled at both ends; the output is a source-follower buffer behind a 1040 ohm termination.
This tree holds the filter with its core drawn: every block as a hand-written SPICE
subcircuit, the core (both gm cells, the DAC, the mirror and the J-inverter capacitors) as one
klayout.db script on the kit's PCells, a bench for every row, and the sign-off configurations.
Every "(extracted)" row runs on the core's extraction, in 30 fixed-seed mismatch samples where
the specification asks. The model (`model/`, numpy and scikit-rf) gives SFDR and is compared
with the transistors at every corner; [`docs/datasheet.md`](docs/datasheet.md) is the
datasheet, generated from run R7. The specification
has no logic (the loss bits are pins driven 0 or vdd), so there is no logic bench or flow.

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
   kp_core = kp_gm x2 + kp_dac + kp_mirror + kp_jinv (C01, C12), drawn;  kp_top = kp_core + ladders + kp_buf
```

| block | file | what it is |
|---|---|---|
| kp_gm | `spice/kp_gm.spice` | cross-coupled pair 9u/0.13u a device (four 2.25 um fingers), ~580 ohm poly gate resistors, base cascode sink I_0 = 120 uA |
| kp_dac | `spice/kp_dac.spice` | 1-2-4 unit cascode sinks a tail, I_u = 27.5 uA (312.5 uA a cell at code 7); bits switch the sinks' gates |
| kp_mirror | `spice/kp_mirror.spice` | wide-swing cascode mirror, vbn and vbc from iref |
| kp_jinv | `spice/kp_jinv.spice` | cap_cmim C01 = 182 fF, C12 = 55 fF |
| kp_buf | `spice/kp_buf.spice` | R_T (rppd), 50 ohm gate stoppers, followers, 3.2 mA cascode sinks, 4.5 pF DC blocks |
| kp_res, kp_res1, kp_res2 | `spice/kp_res.spice` | ideal ladders, three pi sections a half, bare Q 10 at 5.80 GHz, series R 80 % of the loss |
| kp_core | `spice/kp_core.spice`; drawn by `layout/kp_core.py` (with `kp_sinks.py`, `kp_pair.py`, `kp_bias.py`) | the drawn core, 193 x 143 um ([picture](docs/kp_core_layout.png)) |
| kp_top | `spice/kp_top.spice` | the whole filter, included by every row's deck |

## Results

Two runs of the same tree, 2026-12-23 (`docs/review.md` names every run):
- **R3**, extracted: `signoff run signoff/kunpass.toml -j 8` in a fresh clone, after `make
  extract`. The core is simulated from its extraction (capacitance only); the ladders (ideal,
  outside the core) and the buffer (schematic, as the architecture says) are the decks'
  fixture. Every row's line reads "met".
- **R4**, schematic: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step
  blk_res blk_gm blk_dac blk_mirror blk_buf --schematic -j 3`: the same benches with the
  core's schematic. The ladders are centred for the extracted core, so on the schematic f0
  sits about 50 MHz higher (f0_high reads 5.953 GHz at ff, rej_7g0 9.999 dB at ff there);
  the column shows what the layout adds, the extracted one is the design's.

Each cell: schematic (R4) / extracted (R3), the worst over the eight codes as the rows define
them; where a row has 30 mismatch samples, the figure is the worst sample's and the range over
the 30 extracted samples follows in brackets.

| row | limit | tt | ss (1.08 V, -40 C) | ff (1.32 V, 85 C) | status |
|---|---|---|---|---|---|
| f0_shift | <= 80 MHz | 69.4 / 60.4 (58.3 to 60.4) | 75.4 / 65.6 (63.2 to 65.6) | 62.9 / 54.4 (52.5 to 54.4) | met |
| bw_low | >= 0.7 GHz | 0.824 / 0.807 (0.807 to 0.812) | 0.871 / 0.857 (0.857 to 0.864) | 0.772 / 0.751 (0.751 to 0.755) | met |
| bw_high | <= 1.0 GHz | 0.907 / 0.885 (0.880 to 0.885) | 0.952 / 0.931 (0.924 to 0.931) | 0.857 / 0.833 (0.829 to 0.833) | met |
| gain_top | >= -1 dB | 0.47 / 0.94 (0.94 to 1.33) | 1.62 / 2.10 (2.10 to 2.50) | -0.60 / -0.11 (-0.11 to 0.28) | met |
| rej_4g6 | >= 10 dB | 19.7 / 19.3 (19.3 to 19.5) | 18.2 / 17.8 (17.8 to 18.0) | 21.2 / 20.9 (20.9 to 21.1) | met |
| rej_7g0 | >= 10 dB | 10.13 / 11.07 (11.07 to 11.23) | 10.38 / 11.28 (11.28 to 11.47) | 10.00 / 10.99 (10.99 to 11.13) | met |
| s11_peak | <= 0 dB | -3.9e-7 / -3.9e-7 | -4.7e-7 / -4.7e-7 | -3.1e-7 / -3.2e-7 | met |
| s22_peak | <= 0 dB | -0.0020 / -0.0020 | -0.0022 / -0.0022 | -0.0017 / -0.0017 | met |
| kick | <= 1 mV | 1.1e-4 / 8.7e-5 | 1.7e-4 / 1.6e-4 | 4.9e-5 / 6.7e-5 | met |
| p1db | >= -24 dBm | -9.96 / -10.35 | -9.99 / -10.31 | -10.44 / -11.19 | met |
| power | <= 20 mW | 8.50 / 8.50 | - | - | met (tt only, as the row says) |
| sfdr | >= 52 dB | - / 66.71 | - / (67.39) | - / (65.48) | met at tt (R7; the row is judged at tt, ss and ff printed) |
| model_fit | <= 0.5 dB | - / 0.0008 | - / 0.0009 | - / 0.0005 | met (R7) |
| nf (stretch) | <= 12 dB | 11.56 / 11.35 | 10.40 / 10.23 | 12.58 / 12.18 | missed at ff (stretch: printed, gates nothing) |
| f0_low (stretch) | >= 5.7 GHz | 5.817 / 5.770 | 5.746 / 5.703 | 5.891 / 5.841 | met |
| f0_high (stretch) | <= 5.9 GHz | 5.886 / 5.830 | 5.820 / 5.767 | 5.953 / 5.894 | met on the extraction |

sfdr and model_fit come from the model bench (`model/bench.py`), which builds the model from
block simulations of the extracted core at each corner; there is no schematic column for
them. They were judged in R7, a CI run (`.ci/run` on a fresh clone, below), whose other rows
read the same as R3's.

The thinnest binding margins on the extraction: rej_7g0 at ff (0.99 dB), bw_low at ff
(0.051 GHz), f0_shift at ss (14 MHz), gain_top at ff (0.89 dB).

The project's own rows, in `signoff/kunpass.toml`, judge the block benches at every corner
(R3): r1's own net conductance at code 7 stays positive from 10 MHz to 20 GHz in every sample
(r1_passive, extracted: worst 0.243 / 0.142 / 0.291 mS at tt / ss / ff), r2's likewise
(2.62 mS at ss), each bare ladder has Q 10, the buffer's input conductance stays positive
(28.3 uS at ss), the DAC is monotonic, the sinks keep their headroom at ss (tail sinks 68.7 mV,
pair's tail 0.379 V, buffer sinks 57.9 mV) and mirror_overhead holds its budget (62 uA). A
code step 0 -> 7 -> 0 under a tone at f0 (code_step, design review D7) settles to 0.1 dB in
73 / 94 / 81 ns (row <= 100 ns) with 0.03 dB of overshoot at most. `signoff/kp_core.toml`
judges the drawn core alone (R5): drc zero, lvs match, each tail's current at code 7 within
0.22 to 3.2 % of the design's I_0 + 7 I_u, the DAC monotonic, and the stray r1-r2 coupling
0.73 fF same side and 0.005 fF cross (each <= 2 fF). `docs/review.md` names, for each
design-review finding, the run that closes it and its figure.

## Model

`model/kunpass.py` (numpy and scikit-rf) is the filter as its odd-mode half circuit, one
function an equation: the ladders from their netlist elements, C01 and C12 from the extracted
core's MIM instances and wiring, each gm cell as -G(f, code) + jwC(f, code) with its cubic
term g3 and its drain-current noise, and R_T with the buffer as a two-port with its noise
(design review O2), all from block simulations at the corner (`model/decks/`). It gives Sdd21,
Sdd11 and Sdd22 per code (Touchstone files), P1dB, IIP3, NF and the two-tone SFDR in 1 MHz,
2/3 (IIP3 - (-174 dBm + NF + 60 dB)). Against the transistors (R7, tt): |Sdd21| at f0 within
0.001 dB at every code; NF at the 0 dB code 11.53 dB against 11.35 dB from the noise bench's
method; IIP3 at a two-tone transient's tones -2.39 dBm against the transistors' -1.81 dBm;
SFDR 66.7 dB at the 0 dB code. The model's P1dB at the 0 dB code (-9.06 dBm at tt) leaves out
the buffer's compression and reads 1.3 dB above the p1db bench's -10.35 dBm. A planted slip
in resonator 2's ladder (its section inductance a decade small) takes the model's SFDR to
47.5 dB (fault r2_ladder_ls_decade).

## Use

On a fresh machine of the project's kind (chip: ngspice 45, KLayout's Python module, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff` on the PATH), two commands do all the set-up and
the work; each installs the Python packages it needs (`requirements.txt`) first and draws and
extracts the core (`make extract`) before it simulates:

    make sim CORNER=tt          # S21, S11, S22 at every code, then f0, BW, gain, rejection, P1dB per code
    make test                   # the tests, signoff/pending, then signoff run on every configuration (what CI runs)

`make sim CORNER=ss TEMP=-40 VDD=1.08` runs the same at that point. The corners are tt, ss and
ff; TEMP must lie in -40 to 85 C and VDD in 1.08 to 1.32 V, or make stops with an error before
any simulation. `make sim` prints a line for each code of the p1db bench as it ends; the
eight codes run as separate simulations, as many at once as there are cores. `make corners`
runs `signoff run` over every corner.

`make layout` draws the core into `build/layout/kp_core.gds`; `make extract` extracts it
(`signoff extract`, Magic) and writes the netlist the filter's benches simulate,
`build/extracted/kp_core_sim.spice` (tools/core_netlist.py: Magic's netlist with the sink
array's parallel fingers merged, since one PSP instance a finger made an sp run 16 times
slower; on sp at tt it reads Magic's own netlist within 1e-6 dB, run M1 of docs/review.md).
The same two targets draw and extract the output buffer (`layout/kp_buf.py`,
`build/layout/kp_buf.gds`; `build/extracted/kp_buf.spice`, and `kp_buf_sim.spice` with its
bottom-sink fingers merged), signed off on its own by `signoff/kp_buf.toml`.
`make layout-png` redraws `docs/kp_core_layout.png` and `docs/kp_buf_layout.png`. `python3 tools/recentre.py` re-centres
the two ladders on the extracted core at tt (their electrical length at a fixed section
impedance, then Q 10 again). `make model CORNER=tt` runs the model bench through `signoff sim` and prints, per code, the
model's |Sdd21| at f0 against the whole filter in transistors, its P1dB, IIP3, NF and SFDR, and
where its Touchstone files are. `make datasheet` writes `docs/datasheet.md` and
`docs/plots/` from a finished sign-off run and a schematic run of the same tree (`RUN=`,
`SCHEMATIC=`, and the run's name as the datasheet cites it, `NAME=`); where they are missing
it runs them first (the spec rows and the schematic run, about 40 min on 8 cores), and it
stops, writing nothing, if a figure it needs is missing. The committed datasheet came from
`make datasheet NAME="R7, 2026-12-23" RUN=<R7's build/signoff/kunpass> SCHEMATIC=<R4's
out folder> SCHEMATIC_NAME="R4, 2026-12-23" CORE=<R7's build/signoff/kp_core>`.

## Sign-off

The project needs `signoff`, the sign-off tool on the chip machines; `signoff help` describes
it. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, with its reason. Two configurations:
- `signoff/kunpass.toml` (kind models): every row of the specification, on the extracted core;
  it includes `signoff/kunpass.limits.toml`, an equal copy of the specification's locked
  limits. Faults: the DAC unit ten times over in both schematic and layout script (must fail
  s11_peak and kick), an r1-r2 metal overlap that lvs can't see (must fail rej_7g0: a listed
  miss, see `signoff/pending`; and bw_high, which it fails), resonator 2's ladder with its
  inductance a decade small (must fail sfdr, by the model).
- `signoff/kp_core.toml` (kind analog): drc, lvs and pex of the drawn core, its rows on the
  extraction (each tail's current, the DAC's monotonicity, the stray r1-r2 coupling) and two
  layout faults (a C12 plate drawn 5 % small, caught by lvs; the r1-r2 overlap, caught by the
  stray row).
- `signoff/kp_buf.toml` (kind analog): drc, lvs and pex of the drawn output buffer, its rows
  on the extraction (gain into 50 ohm at 5.8 GHz within 0.3 dB of the schematic's, at each
  corner; wiring on sp/sn and outp/outn, beyond the devices' own strips and plates, <= 30 fF)
  and a layout fault (the DC blocks drawn 5 % small, caught by lvs). About 30 s on 3 cores.

`make test` took 63 min 43 s on 8 cores (run R7 of docs/review.md: `bash .ci/run`, which
calls `make test`, in a fresh clone with an empty HOME, 2026-12-23, while another CI run and
other simulations shared the machine for its first part); it ended kp_core SIGNOFF PASS and
kunpass SIGNOFF OPEN, exit 0: every row met, four of the five faults caught and the fifth the
listed miss in `signoff/pending`. The run of the issue before the model (R6) took 52 min 44 s. The last run, R8, on the tree as
committed here (after R7 only the datasheet, `make datasheet`'s own runs and the Makefile's
klayout recipe changed), took 67 min 16 s with the machine to itself and ended the same:
kp_core SIGNOFF PASS, kunpass SIGNOFF OPEN (the listed miss alone), exit 0.
The long pole is the kick fault (the DAC unit ten times over): its three corners ran one after
another, about 15 min each; the spec rows took 16 min. On 2 cores expect about three times as
long, which was not run. CI allows 120 minutes.

## Layout of the tree

- `spice/`: one block a file; `benches/`: plain ngspice decks, one a row family and one a block,
  their post scripts, `stray.py` (the r1-r2 coupling read from the extraction), and the
  drawn buffer's `buf_gain.py` and `buf_wiring.py`.
- `layout/`: `kp_core.py` (the top level: floorplan, capacitors, wires, ports) with the sink
  array (`kp_sinks.py`), the pair cell (`kp_pair.py`) and the bias block (`kp_bias.py`), each
  a klayout.db script placing the kit's PCells; `kp_buf.py`, the drawn output buffer;
  `kp_core_png.py` draws the PNGs.
- `model/`: `kunpass.py`, the model as its equations; `bench.py`, the model bench (a command
  bench); `decks/`, its plain ngspice decks.
- `tools/`: `sim.py` (the `make sim` printer), `core_netlist.py` (the simulated extraction),
  `recentre.py` (the ladders' re-centring), `datasheet.py` (`make datasheet`).
- `signoff/`: the three configurations (`kunpass.toml`, `kp_core.toml`, `kp_buf.toml`), the
  locked limits copy, `pending`.
- `tests/`: `test_sp_post.py` (the sp post script on a passive network, design review L4),
  `test_make_args.py` (bad arguments stop make), `test_core_netlist.py`, `test_stray.py`,
  `test_buf_wiring.py`,
  `test_model.py`, `test_datasheet.py`;
  `cases/` (test inputs the project writes), `faults/` (planted bugs for `[[fault]]`).
- `docs/review.md`: the design review's findings and the runs that close them;
  `docs/failures.md`: each design failure met, with its cause and fix;
  `docs/kp_core_layout.png`, `docs/kp_buf_layout.png`: the drawn core and buffer (made by
  `make layout-png`); `docs/datasheet.md`
  and `docs/plots/`: the datasheet (made by `make datasheet`).
