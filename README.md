# kunpass

kunpass is a 5.8 GHz second-order active bandpass filter for the receive path of an industrial
wireless-sensor radio, on IHP SG13G2 at 1.2 V. Two half-wave resonators, each Q-enhanced by a
cross-coupled sg13_lv NMOS pair whose negative conductance appears only differentially, are
coupled by MIM capacitors acting as J-inverters; a 3-bit tail-current code sets the insertion
loss while f0 and the 3-dB bandwidth stay put. Ports are differential 100 ohm (50 ohm a side),
AC-coupled at both ends; the output is a source-follower buffer behind a 1040 ohm termination.
This tree holds the filter with its core and its output buffer drawn: every block as a
hand-written SPICE subcircuit, the core (both gm cells, the DAC, the mirror and the J-inverter
capacitors) and the buffer (R_T, followers, sinks, DC blocks) each as a klayout.db script on the
kit's PCells, a bench for every row, and the sign-off configurations. Every "(extracted)" row
runs on both extractions, in 30 fixed-seed mismatch samples where the specification asks. The
model (`model/`, numpy and scikit-rf) gives SFDR and is compared with the transistors at every
corner; [`docs/datasheet.md`](docs/datasheet.md) is the datasheet. The tune mode of the
architecture ("Beyond the specification", part 2) is built: a loop that sets the loss code from
a pilot tone so that the pins' voltage gain at 5.80 GHz holds a designed value, its sensing
chain in transistors (schematic, not drawn yet), hung idle on the filter's pins in every row of
the specification, its logic in SystemVerilog (`rtl/kp_tune.sv`) with an Icarus bench and an
OpenROAD flow, and a bench of the whole filter with the logic in ngspice's d_cosim (below,
"Tune mode"). The fourth-order version (part 3) is not built.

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
   kp_core = kp_gm x2 + kp_dac + kp_mirror + kp_jinv (C01, C12), drawn;  kp_buf drawn;  kp_top = kp_core + ladders + kp_buf
```

| block | file | what it is |
|---|---|---|
| kp_gm | `spice/kp_gm.spice` | cross-coupled pair 9u/0.13u a device (four 2.25 um fingers), ~580 ohm poly gate resistors, base cascode sink I_0 = 120 uA |
| kp_dac | `spice/kp_dac.spice` | 1-2-4 unit cascode sinks a tail, I_u = 27.5 uA (312.5 uA a cell at code 7); bits switch the sinks' gates between vbd and vss (4 um switches) |
| kp_mirror | `spice/kp_mirror.spice` | wide-swing cascode mirror from iref: vbd, the DAC's own bias line (0.49 pF MIM), and vbn/vbc for the base sinks and the buffer, hung on vbd through ~110 kohm (design review E2) |
| kp_jinv | `spice/kp_jinv.spice` | cap_cmim C01 = 182 fF, C12 = 55 fF |
| kp_buf | `spice/kp_buf.spice`; drawn by `layout/kp_buf.py` | R_T (rppd), 50 ohm gate stoppers, followers and cascodes finger by finger as drawn, 3.2 mA sinks, 4.5 pF DC blocks; 254 x 123 um ([picture](docs/kp_buf_layout.png)) |
| kp_res, kp_res1, kp_res2 | `spice/kp_res.spice` | ideal ladders, three pi sections a half, bare Q 10 at 5.80 GHz, series R 80 % of the loss |
| kp_core | `spice/kp_core.spice`; drawn by `layout/kp_core.py` (with `kp_sinks.py`, `kp_pair.py`, `kp_bias.py`) | the drawn core, 193 x 146 um ([picture](docs/kp_core_layout.png)) |
| kp_tap | `spice/kp_tap.spice` | the tune mode's taps: a MIM from each pin into a path node, both nodes 20.0 fF; the chain's flip, -1.12 dB, is Cc_in / Cc_out (design review T1, T10) |
| kp_rfsw | `spice/kp_rfsw.spice` | eight 2 um NMOS RF switches at DC 0 and their decode: the swap (sw), rfon, the pilot check (pchk) |
| kp_rfamp | `spice/kp_rfamp.spice` | the RF gain stage ahead of each detector (two instances), inside what the swap exchanges: an HBT pair, resistive tail and loads, neutralised (design review T8) |
| kp_det | `spice/kp_det.spice` | envelope detector (two instances): an HBT pair, its load that travels with it (tau ~30 ns), the pilot-check threshold sink, its output held low while ten is low (T9) |
| kp_cmp | `spice/kp_cmp.spice` | three preamp stages (gain ~240 at tt) with offset storage before, between and after them (az), a StrongARM latch on lclk, a NOR SR latch: cmp |
| kp_sbias | `spice/kp_sbias.spice` | the chain's biases from resistors, all switched by ten (<= 1 uA idle) |
| kp_sense | `spice/kp_sense.spice` | the sensing chain: taps, switches, two gain stages and detectors, comparator, bias ([design note](docs/sense-chain.md)) |
| kp_tune | `rtl/kp_tune.sv` | the loop: pilot check, successive approximation over the code (width N), settle counts, reset, restart, auto passthrough |
| kp_top | `spice/kp_top.spice` | the whole filter with the sensing chain on its pins, included by every row's deck |
| kp_ptat | `spice/kp_ptat.spice` | the DAC units' reference rising with temperature (design review T11): designed, not attached ([design note](docs/range-at-hot.md)) |

## Results

Two runs of the same tree, 2026-12-23 (`docs/review.md` names every run):
- **R10**, extracted: `bash .ci/run` (which calls `make test`) in a fresh clone with an empty
  HOME: `make extract`, then `signoff run` on the three configurations side by side. kp_core
  and kp_buf are simulated from their extractions (capacitance only); the ladders (ideal,
  outside the drawn cells) are the decks' fixture. Every spec row's line reads "met".
- **SC1**, schematic: `signoff sim signoff/kunpass.toml sp kick p1db power noise code_step
  blk_res blk_gm blk_dac blk_mirror blk_buf --schematic -j 3` on the same cells (the kick
  bench was then one ngspice run over the codes, the same simulation): what the layout adds.
  The ladders are centred for the extracted cells, so on the schematics f0 sits higher and
  gain_top at ff misses (-1.86 dB): the extracted column is the design's.

Per row and corner: the schematic's figure (SC1), the extraction's nominal figure (R10) and,
where the row has 30 mismatch samples, the least and greatest over them (R10); the worst of
the eight codes as the rows define them. The same table is in the datasheet.

| row | limit | corner | schematic | extracted | mismatch least | mismatch greatest | status |
|---|---|---|---|---|---|---|---|
| f0_shift | ≤ 80 MHz | tt | 65.33 | 58.18 | 57.35 | 59.97 | met |
|  |  | ss | 71.52 | 63.47 | 62.49 | 65.49 |  |
|  |  | ff | 58.14 | 52.13 | 51.51 | 53.68 |  |
| bw_low | ≥ 0.7 GHz | tt | 0.8182 | 0.8043 | 0.8022 | 0.8071 | met |
|  |  | ss | 0.8576 | 0.8571 | 0.8546 | 0.8601 |  |
|  |  | ff | 0.7736 | 0.7482 | 0.7463 | 0.7511 |  |
| bw_high | ≤ 1 GHz | tt | 0.9037 | 0.8814 | 0.8799 | 0.8839 | met |
|  |  | ss | 0.9421 | 0.9291 | 0.9273 | 0.9323 |  |
|  |  | ff | 0.8614 | 0.8296 | 0.8283 | 0.8317 |  |
| gain_top | ≥ -1 dB | tt | -0.7287 | 0.3967 | 0.1754 | 0.5417 | met |
|  |  | ss | 0.4516 | 1.508 | 1.268 | 1.65 |  |
|  |  | ff | -1.857 | -0.6089 | -0.8078 | -0.4581 |  |
| rej_4g6 | ≥ 10 dB | tt | 18.71 | 19.19 | 19.12 | 19.23 | met |
|  |  | ss | 17.2 | 17.65 | 17.57 | 17.68 |  |
|  |  | ff | 20.21 | 20.8 | 20.73 | 20.84 |  |
| rej_7g0 | ≥ 10 dB | tt | 10.34 | 11.06 | 10.99 | 11.08 | met |
|  |  | ss | 10.59 | 11.22 | 11.14 | 11.25 |  |
|  |  | ff | 10.16 | 11 | 10.94 | 11.03 |  |
| s11_peak | ≤ 0 dB | tt | -3.860e-7 | -3.912e-7 | -3.925e-7 | -3.902e-7 | met |
|  |  | ss | -4.662e-7 | -4.720e-7 | -4.735e-7 | -4.708e-7 |  |
|  |  | ff | -3.134e-7 | -3.181e-7 | -3.192e-7 | -3.173e-7 |  |
| s22_peak | ≤ 0 dB | tt | -0.002012 | -0.002016 | -0.002051 | -0.001984 | met |
|  |  | ss | -0.002256 | -0.00226 | -0.002305 | -0.002219 |  |
|  |  | ff | -0.001713 | -0.001717 | -0.001742 | -0.001691 |  |
| kick | ≤ 1 mV | tt | 9.454e-5 | 7.793e-5 | no samples | no samples | met |
|  |  | ss | 6.838e-5 | 5.532e-5 | no samples | no samples |  |
|  |  | ff | 1.173e-4 | 9.738e-5 | no samples | no samples |  |
| p1db | ≥ -24 dBm | tt | -10.99 | -11.3 | no samples | no samples | met |
|  |  | ss | -11.66 | -11.28 | no samples | no samples |  |
|  |  | ff | -10.7 | -11.33 | no samples | no samples |  |
| power | ≤ 20 mW | tt | 8.472 | 8.472 | no samples | no samples | met |
| sfdr | ≥ 52 dB | tt | none (model) | 66.12 | no samples | no samples | met |
| model_fit | ≤ 0.5 dB | tt | none (model) | 0.0041 | no samples | no samples | met |
|  |  | ss | none (model) | 0.0029 | no samples | no samples |  |
|  |  | ff | none (model) | 0.0078 | no samples | no samples |  |

Stretch rows (printed, gate nothing):

| row | limit | corner | schematic | extracted | mismatch least | mismatch greatest | status |
|---|---|---|---|---|---|---|---|
| nf | ≤ 12 dB | tt | 11.83 | 11.16 | no samples | no samples | missed (stretch) |
|  |  | ss | 10.49 | 10.08 | no samples | no samples |  |
|  |  | ff | 13.08 | 12.18 | no samples | no samples |  |
| f0_low | ≥ 5.7 GHz | tt | 5.785 | 5.771 | no samples | no samples | met (stretch) |
|  |  | ss | 5.707 | 5.703 | no samples | no samples |  |
|  |  | ff | 5.866 | 5.843 | no samples | no samples |  |
| f0_high | ≤ 5.9 GHz | tt | 5.85 | 5.829 | no samples | no samples | met (stretch) |
|  |  | ss | 5.779 | 5.766 | no samples | no samples |  |
|  |  | ff | 5.924 | 5.895 | no samples | no samples |  |

sfdr and model_fit come from the model bench (`model/bench.py`), which builds the model from
block simulations of the extracted core and buffer at each corner; there is no schematic
column for them.

The thinnest binding margins on the extraction (R10, worst sample): gain_top at ff (-0.808 dB,
0.19 dB to the limit, short of the architecture's 0.5 dB: pending budget-gain), bw_low at ff
(0.046 GHz), rej_7g0 at ff (0.94 dB), f0_shift at ss (14.5 MHz).

The project's own rows, in `signoff/kunpass.toml`, judge the block benches at every corner
(R10): r1's own net conductance at code 7 stays positive from 10 MHz to 20 GHz in every sample
(r1_passive, extracted, nominal 0.260 / 0.163 / 0.304 mS at tt / ss / ff, worst sample at ss
0.143 mS), r2's likewise (2.90 mS at ss), each bare ladder has Q 10, the drawn buffer's input
conductance stays positive (33.8 uS at ss), the DAC is monotonic, the sinks keep their headroom
at ss (tail sinks 68.7 mV, pair's tail 0.379 V, buffer sinks 57.8 mV) and mirror_overhead holds
its budget (62 uA). blk_buf's rows read "met on the schematic" because its fixture's kp_mirror
has no layout; its kp_buf is the extraction (blk_buf reads the sinks' VDSAT from replicas at the
extracted nodes' voltages). A code step 0 -> 7 -> 0 under a tone at f0 (code_step, design review
D7, E2) settles to 0.1 dB in 16.6 / 20.5 / 16.6 ns (row <= 100 ns) with 0.003 dB of overshoot at
most. The sp bench also prints (E3, E4) the peak of |Sdd11| above 1 GHz (-0.083 dB at 8.8 GHz,
code 7, ss, worst sample: the pairs' margin), of |Sdd22| (-1.30 dB at 20 GHz) and the worst
Sdc21 and Scd21 over 4.5 to 7.5 GHz (-35.7 and -33.9 dB at ss, worst sample).

The drawn cells alone (R10): `signoff/kp_core.toml`: drc zero, lvs match, each tail's current at
code 7 within 0.28 to 3.2 % of I_0 + 7 I_u, the DAC monotonic, the stray r1-r2 coupling 0.73 fF
same side and 0.005 fF cross (each <= 2 fF); `signoff/kp_buf.toml`: drc zero, lvs match, the
buffer's gain into 50 ohm at 5.8 GHz extracted within 0.042 to 0.054 dB of the schematic's
(row <= 0.3 dB), wiring on sp 19.8 fF and on outp 6.6 fF beyond the devices' own strips and the
DC block's bottom plate (the whole nodes 79.2 and 35.3 fF; pending budget-wiring). The drawn
buffer's |S22| in 5.3 to 6.3 GHz reads -7.0 to -7.2 dB (blk_buf), short of the -10 dB design
target after three recorded attempts (pending budget-s22). `docs/review.md` names, for each
design-review finding, the run that closes it and its figure.

## Tune mode

With `auto` high, the loop finds the loss code itself: the radio gives a pilot at 5.80 GHz at
the input port (-20 dBm available, held within +-1 dB) and raises `start`; the loop compares
the output pins' amplitude with the input pins', searches the code and raises `done`, holding
the code until the next `start`. With `auto` low, b0..b2 drive the DAC straight through. The
clock is the radio's, 50 MHz.

**What the loop holds.** The input pins carry the incident wave times |1 + Sdd11|, which
follows the MIM corner (design review T6, T7): no loop that senses the pins can hold |Sdd21|.
What it holds is the pins' voltage gain |Sdd21 / (1 + Sdd11)| at 5.80 GHz, against the drift
of the Q-enhancement with the MOS corner and temperature: it takes the lowest code whose
voltage gain is at or above the designed -0.81 dB. At a -20 dBm pilot the search's pins read
0.31 dB below the small-signal voltage gain (the filter's compression at the pilot and the
chain's load while tuning, design review T10), so the chain itself flips at -1.12 dB, the
ratio of kp_tap's capacitors (`benches/pilot.py`).

```
  inp/inn --+--> filter (kp_core, ladders, kp_buf) --+--> outp/outn
            |                                        |
          [kp_tap in]  flip at -1.12 dB          [kp_tap out]
            +------------[kp_rfsw: swap]-------------+
                     |                   |
               [kp_rfamp 1]         [kp_rfamp 2]     HBT gain stages, inside the swap
               [kp_det 1]           [kp_det 2]       HBT detectors; loads travel with them
                      \                 /
                 [kp_cmp: 3 preamp stages, storage, latch] --cmp--> [kp_tune] --> b0..b2 (code)
                                               clk start auto b0..b2 ->  done err
```

The chain hangs on kp_top's pins in every row's deck, idle (`ten` low, <= 1 uA): kp_top's pins
are the specification's and the tune mode's, `ten sw rfon pchk az lclk` (in) and `cmp` (out).
With `ten` low every node of the chain has a DC path (design review T9: kp_det's output held
low, kp_cmp's storage switches closed onto references pulled to vss); `make test` fails, naming
the deck, when any simulation's operating point came from ngspice's transient fallback
(tools/opcheck.py). The chain's design note is [`docs/sense-chain.md`](docs/sense-chain.md).

Pins of the loop (`rtl/kp_tune.sv`, N = 3): in `clk rst_n start auto b[N-1:0] cmp`, out
`code[N-1:0] done err ten sw rfon pchk az lclk`. `start` must be low at the third rising clock
edge after `rst_n` rises. An earlier rise is taken for a start held through reset and ignored,
so no search runs and `done` stays low.

One search (83 clocks, 1.64 us): a pilot check, then three decisions. A decision: the code
under test applied and phase A tracked (az high, sw low) for 8 clocks (16 on the first, the
chain's bias waking), az falls (phase A stored), the detectors swapped (sw high) for 8 clocks,
then lclk high for a clock and cmp sampled: cmp = 1 when the output is above the designed
ratio of the input. The search takes the lowest code at or above the threshold (design review
T3): r = 0; for k = N-1 down to 0, test code r + 2^k - 1 and add 2^k to r if cmp = 0. The
pilot check is a decision with only the input path connected and a threshold current on the
other detector: cmp = 1 there means no pilot, and the search ends with `done` and `err`, the
code as it was.

```
clk    _|~|_|~|_|~|_ ... 50 MHz
start  __|~~~~~~~~~~ ...          (two flops: the search begins 3 clocks after the rise)
ten    _____|~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~ ... ~~~~~~~~~~|_______
pchk   _____|~~~~~~~~~~~~~~~~~~~~~~~~~~|___________ ...
code   =held=================================X==3==X== ... ==X==result=====
az     _____|~~~~~~~~~~~~~~~~~~|___________|~~~~~~~ ...   phase A tracked, kept at the fall
sw     ________________________|~~~~~~~~|_________ ...   phase B: the detectors swapped
lclk   ________________________________|~|_______ ...   the comparator decides on the rise
done   _______________________________________________ ... ____________|~~~~~
         |<- pilot check: 16 + 1 + 8 + 1 clocks ->|<- 3 decisions x (8 + 1 + 8 + 1) ->|
```

Results (run TU4 of docs/review.md: `signoff sim signoff/kunpass.toml tune --corner tt|ss|ff`
on the final tree, the whole filter in transistors, both drawn cells extracted, the chain with its
HBT stages on the pins, the loop in d_cosim; a pilot of -20 dBm, and no pilot at tt). The
voltage gain is the pins' |Sdd21 / (1 + Sdd11)| at 5.80 GHz from an AC run at the chosen code
and the code below (rows tune_vgain >= -0.91 dB and tune_vgain_below <= -0.71 dB: the designed
-0.81 dB -/+ 0.1 dB); "sensed" is the pins' ratio in the search's transient at the chosen code.

| corner | pilot | decisions (code: ratio at the pins, cmp) | code | voltage gain | at the code below | \|Sdd21\| | sensed | start to done | error flag |
|---|---|---|---|---|---|---|---|---|---|
| tt | -20 dBm | 3: -1.648 dB, 0; 5: -0.859, 1; 4: -1.250, 0 | 5 | -0.555 dB | -0.968 dB | -0.314 dB | -0.859 dB | 1.641 us | 0 |
| ss | -20 dBm | 3: -1.312, 0; 5: -0.584, 1; 4: -0.943, 1 | 4 | -0.640 | -1.021 | +0.382 | -0.943 | 1.641 | 0 |
| ff | -20 dBm | 3: -2.204, 0; 5: -1.237, 0; 6: -0.763, 1 | 6 | -0.476 | -0.988 | -1.021 | -0.763 | 1.641 | 0 |
| tt | none | pilot check: no pilot | 2 (as it was) | | | | | 0.561 | 1 |

Both voltage-gain rows hold at every corner; each decision sat at least 0.11 dB from the chain's
flip at -1.12 dB. |Sdd21| at the chosen code is within 0.5 dB of 0 dB at tt and ss, and -1.02 dB
at ff: that row is kept and printed, out of reach by design review T7 (no code of the ff filter
is within 0.5 dB at 5.80 GHz; `signoff/pending`). The pilots off -20 dBm, `make tune CORNER=tt`
on commit 2a7dc9b (run TU5 of docs/review.md; six cases side by side, 29 min), gate nothing:

| pilot | code | voltage gain | at the code below | \|Sdd21\| | sensed | start to done | error flag |
|---|---|---|---|---|---|---|---|
| -23 dBm | 5 | -0.555 dB | -0.968 dB | -0.314 dB | -0.775 dB | 1.641 us | 0 |
| -21 dBm | 5 | -0.555 | -0.968 | -0.314 | -0.825 | 1.641 | 0 |
| -20 dBm | 5 | -0.555 | -0.968 | -0.314 | -0.859 | 1.641 | 0 |
| -19 dBm | 5 | -0.555 | -0.968 | -0.314 | -0.901 | 1.641 | 0 |
| -17 dBm | 5 | -0.555 | -0.968 | -0.314 | -1.013 | 1.641 | 0 |

The sensed ratio at code 5 falls 0.24 dB from -23 to -17 dBm (the filter's compression and the
chain's load at the pilot), still 0.11 dB above the chain's flip at -17 dBm: the same code over
the 6 dB.

The sensing chain alone (its own benches, schematic; docs/sense-chain.md): the flip, interpolated
from the latch's input difference at -1.12 -/+ 0.1 dB in both phase orders (four decisions a
sample), within 0.0005 / 0.0011 / 0.0019 dB of the designed ratio at tt / ss / ff nominal and
0.0063 dB at worst in 6 samples at ff (the sign-off run takes 10 a corner: R13, 0.0178 dB at worst); halving the step
moves it 0.0002 dB; the decision's spread with seeded noise, 3 sigma, 0.037 / 0.032 / 0.0525 dB
(row 0.05 dB: ff pending after three designs, from 1.04 / 0.30 / 2.52 dB before them); 0.95 mW
while tuning at ff, 0.29 uA with ten low, pin load 9.0 fF at ff. The range at hot (design review
T11) is designed (kp_ptat) and not attached: the top code's voltage gain at the ss corner at 85 C
reads -1.42 dB (pending, tune_range_hot; docs/range-at-hot.md).

## Model

`model/kunpass.py` (numpy and scikit-rf) is the filter as its odd-mode half circuit, one
function an equation: the ladders from their netlist elements, C01 and C12 from the extracted
core's MIM instances and wiring, each gm cell as -G(f, code) + jwC(f, code) with its cubic
term g3 and its drain-current noise, and R_T with the buffer as a two-port with its noise
(design review O2), all from block simulations at the corner (`model/decks/`). It gives Sdd21,
Sdd11 and Sdd22 per code (Touchstone files), P1dB, IIP3, NF and the two-tone SFDR in 1 MHz,
2/3 (IIP3 - (-174 dBm + NF + 60 dB)). Against the transistors (R10, tt): |Sdd21| at f0 within
0.0041 dB over the 0 dB code and the codes below it (0.0078 dB at ff); NF at the 0 dB code
11.36 dB against 11.16 dB from the noise bench's method; IIP3 at a two-tone transient's tones
-3.46 dBm against the transistors' -2.58 dBm; SFDR 66.1 dB at the 0 dB code. The model's P1dB
leaves out the buffer's compression. A planted slip in resonator 2's ladder (its section
inductance a decade small) takes the model's SFDR to 47.5 dB (fault r2_ladder_ls_decade, R10).

## Use

On a fresh machine of the project's kind (chip: ngspice 45, KLayout's Python module, the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff` on the PATH), two commands do all the set-up and
the work; each installs the Python packages it needs (`requirements.txt`) first and draws and
extracts the core and the buffer (`make extract`) before it simulates:

    make sim CORNER=tt          # S21, S11, S22 at every code, then f0, BW, gain, rejection, P1dB per code
    make test                   # the tests, signoff/pending, then signoff run on every configuration (what CI runs)

`make sim CORNER=ss TEMP=-40 VDD=1.08` runs the same at that point. The corners are tt, ss and
ff; TEMP must lie in -40 to 85 C and VDD in 1.08 to 1.32 V, or make stops with an error before
any simulation. `make sim` prints a line for each code of the p1db bench as it ends; the
eight codes run as separate simulations, as many at once as there are cores. `make corners`
runs `signoff run` over every corner.

`make layout` draws the core into `build/layout/kp_core.gds` (and the buffer, below); `make extract` extracts it
(`signoff extract`, Magic) and writes the netlist the filter's benches simulate,
`build/extracted/kp_core_sim.spice` (tools/core_netlist.py: Magic's netlist with the sink
array's parallel fingers merged, since one PSP instance a finger made an sp run 16 times
slower; on sp at tt it reads Magic's own netlist within 1e-6 dB, run M1 of docs/review.md).
The same two targets draw and extract the output buffer (`layout/kp_buf.py`,
`build/layout/kp_buf.gds`; `build/extracted/kp_buf.spice`, and `kp_buf_sim.spice` with its
bottom-sink fingers merged), signed off on its own by `signoff/kp_buf.toml`.
`make layout-png` redraws `docs/kp_core_layout.png` and `docs/kp_buf_layout.png`.
`python3 tools/recentre.py` re-centres the two ladders on the extracted cells at tt (their
electrical length at a fixed section impedance, then Q 10 again). `python3 tools/kick_step.py`
reruns the kick bench's per-code decks at other time steps against the first (the study that set
its 4 ps, run K1). `make model CORNER=tt` runs the model bench through `signoff sim`, prints each
block simulation as it ends (about 7 min in all at tt), then, per code, the model's |Sdd21| at
f0 against the whole filter in transistors, its P1dB, IIP3, NF and SFDR, and where its
Touchstone files are. `make tune CORNER=tt` runs the tune bench through `signoff sim` (one
search of the whole filter in transistors with the loop in d_cosim; at tt six cases side by
side, the pilots off -20 dBm among them, about 30 min) and prints, per pilot, the code chosen,
the pins' voltage gain at it and at the code below, |Sdd21| at it, the ratio the chain was shown
in the search, the time from start to done and the error flag; it checks its arguments as `make
sim` does. `python3 tools/tune_step.py RUN_DIR` reruns a finished search at a finer step (2 ps)
and compares its decisions (the step study, outside CI). `python3 tools/ci_minutes.py
build/signoff/kunpass` prints the core-minutes per bench of a finished sign-off run.
`make logic` runs the loop's Icarus bench (a few seconds), `make flow` its OpenROAD flow on
ihp-sg13g2 (about 2 min on 2 cores, work folder build/flow; it prints setup and hold slack at
the slow and fast corners, DRC violations and area), `make flow-png` redraws
`docs/kp_tune_layout.png` from the flow's GDS. `make datasheet` writes `docs/datasheet.md` and
`docs/plots/` from a finished sign-off run and a schematic run of the same tree (`RUN=`,
`SCHEMATIC=`, and the run's name as the datasheet cites it, `NAME=`); where they are missing
it runs them first (the spec rows and the schematic run, about 40 min on 8 cores), and it
stops, writing nothing, if a figure it needs is missing. The committed datasheet came from
`make datasheet NAME="R10, 2026-12-23" RUN=<R10's build/signoff/kunpass> SCHEMATIC=<SC1's
out folder> SCHEMATIC_NAME="SC1, 2026-12-23" CORE=<R10's build/signoff/kp_core>
BUF=<R10's build/signoff/kp_buf>`.

## Sign-off

The project needs `signoff`, the sign-off tool on the chip machines; `signoff help` describes
it. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that all that
failed stands in `signoff/pending`, with its reason. Three configurations, which `make test`
runs side by side (the two drawn cells' with two jobs each, the filter's with every core):
- `signoff/kunpass.toml` (kind models): every row of the specification, on the extracted core
  and buffer;
  it includes `signoff/kunpass.limits.toml`, an equal copy of the specification's locked
  limits. Faults: the DAC unit ten times over in both schematic and layout script (must fail
  s11_peak and kick), an r1-r2 metal overlap that lvs can't see (must fail rej_7g0: a listed
  miss, see `signoff/pending`; and bw_high, which it fails), resonator 2's ladder with its
  inductance a decade small (must fail sfdr, by the model). The kick bench (benches/kick.py)
  runs its eight codes side by side, so that the DAC fault's three corners, which signoff runs
  one after another, take their slowest codes' time. The tune mode's rows are in it too: the
  tune bench at every corner, the sensing chain's benches (sense, sense_step, sense_noise,
  sense_supply), the loop's logic bench and flow (command benches with `no_corners`, rows at
  one corner), with three more faults: the search keeping the wrong half and the settle count
  cut to one clock (caught by the logic bench), the input path's ratio capacitor 10 % off
  (caught by the nominal flip row, sense_flip_typ).
- `signoff/kp_core.toml` (kind analog): drc, lvs and pex of the drawn core, its rows on the
  extraction (each tail's current, the DAC's monotonicity, the stray r1-r2 coupling) and two
  layout faults (a C12 plate drawn 5 % small, caught by lvs; the r1-r2 overlap, caught by the
  stray row).
- `signoff/kp_buf.toml` (kind analog): drc, lvs and pex of the drawn output buffer, its rows
  on the extraction (gain into 50 ohm at 5.8 GHz within 0.3 dB of the schematic's, at each
  corner; wiring on sp/sn and outp/outn, beyond the devices' own strips and plates, <= 30 fF)
  and a layout fault (the DC blocks drawn 5 % small, caught by lvs). About 30 s on 2 cores.

With the tune mode's second pass, `.ci/run` ran to its end in **R13** of docs/review.md: a fresh
clone of commit 2a7dc9b with an empty HOME and no ../shared beside it (so signoff's lock check
read N/A), 8 cores, nothing else running, from 09:07:59 to 10:05:30 UTC on 2026-12-24: **57.5
min**, exit 0. The tests passed (103); kp_core and kp_buf SIGNOFF PASS; kunpass SIGNOFF OPEN,
all that failed on signoff/pending: tune_gain at ff (1.02 dB from 0 dB), tune_range_hot (-1.38
to -1.61 dB in 30 samples), sense_noise at ff (0.0525 dB) and the listed miss r1_r2_overlap.
Every row of the specification met with the sensing chain attached and idle, at tt, ss and ff in
30 samples where it asks: s11_peak -5.5e-5 dB at worst, gain_top -0.820 dB at ff, bw_low
0.746 GHz and bw_high 0.828 GHz at ff, rej_7g0 10.96 dB at ff, r1_passive 0.143 mS at ss, kick
9.7e-5 mV, p1db -11.33 dBm at ff, power 8.47 mW, sfdr 66.1 dB, model_fit 0.0078 dB; the printed
nf 12.18 dB at ff (a stretch row, 12 dB). tools/opcheck.py read its 1382 logs: none from the
transient fallback. The tune bench as TU4 (above); sense_flip 0.0178 dB at worst in 10 samples a
corner, sense_noise 0.037 / 0.032 / 0.0525 dB, sense_power 0.95 mW at ff; seven of the eight
faults caught. `docs/ci-time.md` is its table of core-minutes per bench: what cut the time from
R12 (83 min for the spec part alone, sense_flip in 30 samples a corner, on a shared machine) is
the sp deck parsing its circuit once and two step studies (code_step at 5 ps, p1db at 4 ps); the
tree runs sense_flip at 10 samples a corner (signoff/pending, sense-flip-samples; R12 ran 30:
0.0096 / 0.0155 / 0.0179 dB at worst at tt / ss / ff). After R13's commit only docs, signoff/pending's wording, the
datasheet (regenerated from R13 and the schematic run SC3) and its generator's reading of a row
that runs only samples at an `at` point changed, and two decks were tidied with the same
output at tt (sp's bits set only by its code loop, p1db's window counted from its step: the same
S parameters and P1dB at every code as R13's, by `signoff sim ... --corner tt`). **R14** of
docs/review.md ran that tree (commit ce04918) through `.ci/run` in a fresh clone with an empty
HOME on 8 cores: **82.5 min**, exit 0, the same verdicts, failing items and worst figures as
R13; its benches took 1.3 to 1.5 times R13's core-minutes on the same points, so CI's 60 min is
not held on a slower machine (signoff/pending, ci-time).

## Layout of the tree

- `spice/`: one block a file; `benches/`: plain ngspice decks, one a row family and one a block,
  their post scripts, `kick.py` (the kick bench: kick.sp at the eight codes side by side),
  `stray.py` (the r1-r2 coupling read from the extraction), and the drawn buffer's
  `buf_gain.py` and `buf_wiring.py`.
- `layout/`: `kp_core.py` (the top level: floorplan, capacitors, wires, ports) with the sink
  array (`kp_sinks.py`), the pair cell (`kp_pair.py`) and the bias block (`kp_bias.py`), each
  a klayout.db script placing the kit's PCells; `kp_buf.py`, the drawn output buffer;
  `kp_core_png.py` draws the PNGs.
- `model/`: `kunpass.py`, the model as its equations; `bench.py`, the model bench (a command
  bench); `decks/`, its plain ngspice decks.
- `rtl/kp_tune.sv`: the tune mode's loop; `flow/`: its OpenROAD flow's configuration
  (config.mk, constraint.sdc, the Tcl hooks); `benches/tune_logic.py` with `kp_tune_tb.sv` (its
  Icarus bench), `benches/flow.py` (its flow run), `benches/tune.py` with `kp_tune_cosim.sv`
  (the whole filter with the loop in d_cosim), `benches/sense*.py`, `sense*.sp` (the sensing
  chain alone).
- `tools/`: `sim.py` (the `make sim` printer), `model.py` (the `make model` printer), `tune.py`
  (the `make tune` printer),
  `core_netlist.py` (the simulated extractions), `recentre.py` (the ladders' re-centring),
  `kick_step.py` (the kick bench's step study), `tune_step.py` (the tune bench's), `opcheck.py`
  (no operating point from ngspice's transient fallback, run by `make test`), `ci_minutes.py`
  (core-minutes per bench of a run), `datasheet.py` (`make datasheet`); `benches/pilot.py`
  holds the pilot's amplitude at the pins per corner and the designed ratios.
- `signoff/`: the three configurations (`kunpass.toml`, `kp_core.toml`, `kp_buf.toml`), the
  locked limits copy, `pending`.
- `tests/`: `test_sp_post.py` (the sp post script on a passive network, design review L4),
  `test_make_args.py` (bad arguments stop make), `test_core_netlist.py`, `test_stray.py`,
  `test_buf_wiring.py`, `test_blk_buf.py` (blk_buf's replicas are the buffer's devices),
  `test_kick.py`, `test_model.py`, `test_datasheet.py`, `test_tune.py` (the tune bench's decks),
  `test_tune_logic.py` (the logic bench's cases), `test_sense.py` and `test_sense_pilot.py` (the
  sense benches' decks and the flip's interpolation), `test_opcheck.py`, `test_ci_minutes.py`;
  `cases/` (test inputs the project writes), `faults/` (planted bugs for `[[fault]]`).
- `docs/review.md`: the design review's findings and the runs that close them; `docs/design/`,
  `docs/sense-chain.md`, `docs/range-at-hot.md`: design notes of the blocks; `docs/ci-time.md`:
  the measured core-minutes per bench;
  `docs/failures.md`: each design failure met, with its cause and fix;
  `docs/kp_core_layout.png`, `docs/kp_buf_layout.png`: the drawn core and buffer (made by
  `make layout-png`); `docs/kp_tune_layout.png`: the loop routed by the flow (`make flow-png`); `docs/datasheet.md`
  and `docs/plots/`: the datasheet (made by `make datasheet`).
