kunpass model, block bench 2: the cells' large-signal differential I-V (cubic term)
* Each resonator node of the extracted core driven by a differential DC
* voltage vd about vdd (rp = vdd + vd/2, rn = vdd - vd/2), the other node and
* the input pins at their operating point; the cell's current into rp and rn
* through zero-volt ammeters. The odd part (i_p - i_n)/2 against vd gives the
* cell's differential conductance and its cubic term at DC.
* Per code c: g3_<c>.data (vd from -0.6 to 0.6 V).
.include model_env.spice
.param code=0
vdd vdd 0 {vdd}
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vxd xd 0 dc 0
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
let code = 0
while code < 8
  alterparam code = $&code
  reset
  set cc = "$&code"
  dc vxd -0.6 0.6 0.005
  let i1 = (i(vm1p) - i(vm1n))/2
  let i2 = (i(vm2p) - i(vm2n))/2
  wrdata g3_{$cc}.data i1 i2
  echo "g3: code $cc written"
  let code = code + 1
end
.endc
.end
