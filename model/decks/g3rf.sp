kunpass model, block bench 4: the cells' large-signal admittance at f0 (cubic term)
* Each resonator node of the extracted core driven by a differential sine
* vd = A_d sin(w t) at 1/(172 ps) = 5.814 GHz (whole 1 ps steps a period)
* about vdd (rp = vdd + vd/2, rn = vdd - vd/2), the input pins and the
* other resonator at AC ground, as in cells.sp; the currents into rp and rn
* through zero-volt ammeters. The bench takes, per peak
* amplitude A_d (11 of them, 0.01 to 1.0 V), the fundamental of (i_p - i_n)/2
* over the last 5 periods (1.74 to 2.6 ns; the tail and the gates settle
* within about 0.5 ns, the tail's DC within 2 % by then at the largest A_d):
* Y(A) a side, whose growth with A is the cell's compression at f0, the
* tail's response at 2 f0 and at DC included (what a close two-tone sees).
* Per code c and amplitude index k: g3rf_<c>_<k>.data.
.include model_env.spice
.param code=0 amp=0.02
vdd vdd 0 {vdd}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vxd xd 0 dc 0 sin(0 {amp} {1/172p})
* core C: resonator 1's node
iref_c vdd iref_c 50u
xcc 0 0 r1p r1n vdd vdd b0 b1 b2 iref_c vbn_c vbc_c vdd 0 kp_core
ec1p e1p vdd xd 0 0.5
ec1n e1n vdd xd 0 -0.5
vm1p e1p r1p 0
vm1n e1n r1n 0
* core D: resonator 2's node
iref_d vdd iref_d 50u
xcd 0 0 vdd vdd r2p r2n b0 b1 b2 iref_d vbn_d vbc_d vdd 0 kp_core
ec2p e2p vdd xd 0 0.5
ec2n e2n vdd xd 0 -0.5
vm2p e2p r2p 0
vm2n e2n r2n 0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=15
set amps = ( 0.01 0.03 0.06 0.1 0.15 0.2 0.3 0.45 0.6 0.8 1.0 )
let code = 0
while code < 8
  set cc = "$&code"
  let k = 0
  foreach a $amps
    alterparam code = $&code
    alterparam amp = $a
    reset
    set kk = "$&k"
    save v(xd) i(vm1p) i(vm1n) i(vm2p) i(vm2n)
    tran 1p 2.6n 0 2p
    let i1 = (i(vm1p) - i(vm1n))/2
    let i2 = (i(vm2p) - i(vm2n))/2
    let vd = v(xd)
    linearize i1 i2 vd
    wrdata g3rf_{$cc}_{$kk}.data vd i1 i2
    destroy all
    let k = k + 1
  end
  echo "g3rf: code $cc written"
  let code = code + 1
end
.endc
.end
