kunpass model, block bench 1: the two gm cells in place, on the extracted core
* The model's cell admittance Y(f, code) = -G + jwC and its noise current,
* each resonator node read with the ladders taken away:
*   core A: r1p/r1n held at vdd by 1 H (the ladder's DC path, open at RF), the
*           input pins and r2p/r2n at AC ground; a differential current of
*           1 A from r1n into r1p. Y1 = 2 / (v(r1p) - v(r1n)) a side.
*   core B: the same for r2, with the input pins and r1p/r1n at AC ground.
* Y1 so read holds C01 and C12 to AC ground; the model takes them out again
* (as it computes them from the netlist), which leaves the cell: the pair, its
* gate resistors, the DAC and wiring capacitance on the node.
* Noise: .noise with the same 1 A drive; inoise_spectrum is the differential
* noise current of the cell (A/sqrt(Hz)).
* Per code c: cells_ac_<c>.data (10 MHz to 20 GHz, 10 MHz steps) and
* cells_noise1_<c>.data, cells_noise2_<c>.data (4 to 8 GHz).
.include model_env.spice
.param code=0
vdd vdd 0 {vdd}
* the loss code's bits, from the one parameter code = 4 b2 + 2 b1 + b0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
* core A: resonator 1's node
iref_a vdd iref_a 50u
xca 0 0 r1p r1n vdd vdd b0 b1 b2 iref_a vbn_a vbc_a vdd 0 kp_core
la1 vdd r1p 1
la2 vdd r1n 1
ia r1n r1p dc 0 ac 1
* core B: resonator 2's node
iref_b vdd iref_b 50u
xcb 0 0 vdd vdd r2p r2n b0 b1 b2 iref_b vbn_b vbc_b vdd 0 kp_core
lb1 vdd r2p 1
lb2 vdd r2n 1
ib r2n r2p dc 0 ac 1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
let code = 0
while code < 8
  alterparam code = $&code
  reset
  set cc = "$&code"
  ac lin 2000 10meg 20g
  let y1 = 2/(v(r1p) - v(r1n))
  let y2 = 2/(v(r2p) - v(r2n))
  wrdata cells_ac_{$cc}.data y1 y2
  noise v(r1p, r1n) ia lin 41 4g 8g
  setplot previous
  wrdata cells_noise1_{$cc}.data inoise_spectrum
  noise v(r2p, r2n) ib lin 41 4g 8g
  setplot previous
  wrdata cells_noise2_{$cc}.data inoise_spectrum
  echo "cells: code $cc written"
  let code = code + 1
end
.endc
.end
