kunpass sp bench: four 50 ohm single-ended ports, every loss code
* Ports: 1 = inp, 2 = inn, 3 = outp, 4 = outn, 50 ohm each, DC 0 (the
* filter is AC-coupled at both ends). Sweep 10 MHz to 20 GHz in 2000 steps of
* 10 MHz (design review, L4: steps <= 10 MHz above 1 GHz). Per code the deck
* writes all sixteen S_i_j with 15 digits to sp_code<c>.data; benches/sp_post.py
* turns them into mixed mode (Sdd, Scc) and prints the per-code figures and
* the row figures, the reflection peaks from 1 - |S|^2 computed from the port
* impedance.
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
* the loss code's bits, code = 4 b2 + 2 b1 + b0: set for each code by the control loop with
* alter, which needs no reset (the circuit is parsed once)
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
.csparam vddc={vdd}
vp1 inp  0 dc 0 ac 1 portnum 1 z0 50
vp2 inn  0 dc 0 ac 1 portnum 2 z0 50
vp3 outp 0 dc 0 ac 1 portnum 3 z0 50
vp4 outn 0 dc 0 ac 1 portnum 4 z0 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
let code = 0
while code < 8
  alter vb0 dc = vddc*(code - 2*floor(code/2))
  alter vb1 dc = vddc*(floor(code/2) - 2*floor(code/4))
  alter vb2 dc = vddc*floor(code/4)
  sp lin 2000 10meg 20g
  set cc = "$&code"
  wrdata sp_code{$cc}.data S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  echo "sp: code $&code written"
  let code = code + 1
end
.endc
.end
