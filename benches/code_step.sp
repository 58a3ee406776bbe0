kunpass code_step bench: the loss code stepped 0 -> 7 -> 0 under a tone at f0
* Design review D7; architecture, "Mode changes". A bit that switches moves
* charge between its units' gates and vbn, which also biases the base sinks
* and the buffer: a step on vbn is a step in every current. The budget is the
* output's: after a code step the envelope of a tone at f0 is within 0.1 dB of
* its final value within 100 ns, with no overshoot beyond the final gain
* + 0.5 dB.
* Source: differential, 50 ohm a side, a tone at code 7's f0 (found by AC, as
* zero_db_code.inc does) of 28.3 mV differential peak (-30 dBm available: the
* filter is linear there, P1dB is near -10 dBm). Load: 50 ohm a side.
* Bits: all three together, edges of 100 ps: code 0 until 20 ns, code 7 from
* 20 ns, code 0 again from 170 ns, end at 320 ns (each segment 150 ns: vbn's
* recovery is estimated at ~35 ns, the filter's envelope at ~0.6 ns).
* Integration: trapezoidal, step <= 5 ps (34 points a period at 5.8 GHz). Run CS1
* of docs/review.md, tt, against 2 ps: settle 16.476 against 16.477 ns, overshoot
* 0.0012 against 0.0021 dB, the envelope's level within 0.03 dB (the step warps
* the tone's frequency by 0.28 %); 316 s of one core against 701 s.
* The deck writes time, outp - outn, vbn and the tone's f0 to code_step.data;
* benches/code_step_post.py demodulates the envelope and prints the figures.
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
.param code=0 vpk=0 ftone=5.8g
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
* the bits: from .param code during the AC search, then the step sequence;
* the 'step' parameter selects the sequence (0: DC from code, 1: PWL)
.param step=0
vb0 b0 0 dc {step > 0.5 ? 0 : vdd*(code - 2*floor(code/2))} pwl(0 0 20n 0 20.1n {vdd*step} 170n {vdd*step} 170.1n 0)
vb1 b1 0 dc {step > 0.5 ? 0 : vdd*(floor(code/2) - 2*floor(code/4))} pwl(0 0 20n 0 20.1n {vdd*step} 170n {vdd*step} 170.1n 0)
vb2 b2 0 dc {step > 0.5 ? 0 : vdd*floor(code/4)} pwl(0 0 20n 0 20.1n {vdd*step} 170n {vdd*step} 170.1n 0)
* differential source: AC for the search, a sine of peak vpk (differential)
vsp src_p 0 dc 0 ac 0.5 sin(0 {vpk/2} {ftone})
vsn src_n 0 dc 0 ac -0.5 sin(0 {-vpk/2} {ftone})
rsp src_p inp 50
rsn src_n inn 50
rlp outp 0 50
rln outn 0 50
.options method=trap
.include $ROOT/benches/zero_db_code.inc
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
* code 7's f0 from the search (code c at index c + 1)
set ff = $f0l[8]
alterparam ftone = $ff
alterparam vpk = 28.28e-3
alterparam step = 1
reset
save v(outp) v(outn) v(xdut.vbn)
tran 5p 320n 0 5p
let vod = v(outp) - v(outn)
let vbn = v(xdut.vbn)
let ftone = vod*0 + $ff
let vpk = vod*0 + 28.28e-3
wrdata code_step.data vod vbn ftone vpk
echo "code_step: tone at $ff Hz, data written"
.endc
.end
