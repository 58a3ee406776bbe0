kunpass resonator bench: each resonator's f0, slope b and G_r in place
* Design review B3 and O4, second review of the plan cases 1 and 2.
* Admittances are per side, single-ended equivalent for the odd (differential)
* mode: a differential AC current of 1 A from rn into rp gives
* Y = 2 / (v(rp) - v(rn)).
* 1. The bare ladders (kp_res1, kp_res2 alone): G_r = Re Y at 5.80 GHz, the
*    ladder's own Q = (w0/2) dB/dw / G at 5.80 GHz (must be 10), and the
*    minimum of Re Y from 1 to 20 GHz (case 1: with series R dominant it
*    falls above f0, to its lowest near the bare ladder's own resonance).
* 2. Each resonator in place, with its real end loads: for r1 the core (C01
*    into the 50 ohm ports, C12 with r2 held at AC ground, pair 1 biased at
*    code 3, the middle); for r2 the core (C12 with r1 held at AC ground,
*    pair 2) and the buffer with R_T. From Im Y: f0 (B = 0) and the slope
*    b = (w0/2) dB/dw there.
* 3. Each resonator's own net conductance (ladder + devices - pair, no port)
*    at code 7, its minimum from 10 MHz to 20 GHz (architecture, decision 4):
*    for r1 with the input pins open (1 Gohm to ground for DC).
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
.param code=3 rport=50
vdd vdd 0 {vdd}
* the loss code's bits, from the one parameter code = 4 b2 + 2 b1 + b0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
* bare ladders
xl1 l1p l1n 0 kp_res1
il1 l1n l1p dc 0 ac 1
xl2 l2p l2n 0 kp_res2
il2 l2n l2p dc 0 ac 1
* r1 in place: core A, with r2 held at vdd (AC ground)
iref_a vdd iref_a 50u
xca ina inn_a r1p r1n vdd vdd b0 b1 b2 iref_a vbn_a vbc_a vdd 0 kp_core
xra r1p r1n vdd kp_res1
rpa ina 0 {rport}
rna inn_a 0 {rport}
ir1 r1n r1p dc 0 ac 1
* r2 in place: core B, with r1 held at vdd, and the buffer
iref_b vdd iref_b 50u
xcb inb innb vdd vdd r2p r2n b0 b1 b2 iref_b vbn_b vbc_b vdd 0 kp_core
xrb r2p r2n vdd kp_res2
xbuf r2p r2n outp outn vbn_b vbc_b vdd 0 kp_buf
rinb inb 0 50
rinnb innb 0 50
rlp outp 0 50
rln outn 0 50
ir2 r2n r2p dc 0 ac 1
.control
set num_threads=1
* --- bare ladders
ac lin 3 5.799g 5.801g
let y1 = 2/(v(l1p) - v(l1n))
let y2 = 2/(v(l2p) - v(l2n))
let q1 = (5.8e9/2)*(imag(y1[2]) - imag(y1[0]))/2e6/real(y1[1])
let q2 = (5.8e9/2)*(imag(y2[2]) - imag(y2[0]))/2e6/real(y2[1])
let g1 = 1e3*real(y1[1])
let g2 = 1e3*real(y2[1])
echo "r1_gr_ms = $&g1"
echo "r1_qlad = $&q1"
echo "r2_gr_ms = $&g2"
echo "r2_qlad = $&q2"
ac lin 1901 1g 20g
let gl1 = 1e3*real(2/(v(l1p) - v(l1n)))
let gl2 = 1e3*real(2/(v(l2p) - v(l2n)))
meas ac r1_gladmin_ms min gl1
meas ac r2_gladmin_ms min gl2
* --- in place at the middle code: f0 and b
ac lin 3001 4.5g 7.5g
let by1 = imag(2/(v(r1p) - v(r1n)))
let by2 = imag(2/(v(r2p) - v(r2n)))
meas ac fr1 when by1=0 rise=1
meas ac fr2 when by2=0 rise=1
let dby1 = deriv(by1)
let dby2 = deriv(by2)
meas ac dy1 find dby1 at=fr1
meas ac dy2 find dby2 at=fr2
let b1 = 1e3*fr1*dy1/2
let b2 = 1e3*fr2*dy2/2
let f1g = fr1/1e9
let f2g = fr2/1e9
echo "r1_f0_ghz = $&f1g"
echo "r1_b_ms = $&b1"
echo "r2_f0_ghz = $&f2g"
echo "r2_b_ms = $&b2"
* --- own net conductance at code 7, no port on r1
alterparam code = 7
alterparam rport = 1e9
reset
ac lin 1999 10meg 20g
let gn1 = 1e3*real(2/(v(r1p) - v(r1n)))
let gn2 = 1e3*real(2/(v(r2p) - v(r2n)))
meas ac r1_gnet7_min_ms min gn1
meas ac r2_gnet7_min_ms min gn2
.endc
.end
