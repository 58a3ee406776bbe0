kunpass core_tail bench: kp_core alone, each tail's current per code
* The drawn core as signoff gives it (kp_core.toml: its extraction), with the
* resonator ends held at vdd through 1 ohm each (the ladders' DC path; an
* ideal inductor would hold each tail's current through the code steps),
* inp/inn open through 1 Gohm, iref 50 uA from vdd, the bits
* driven 0 / vdd. Each tail's current is the supply current of its pair: the
* current through the two 1 ohm ties of its resonator.
* Figures: each tail's current per code; core_tail_err_pct, the larger
* deviation of the two tails at code 7 from the design's current
* (I_0 + 7 I_u: the sinks' fingers at 2.5 uA each, kp_mirror's reference
* ratio); core_dac_monotonic = 1 if every code step raises both tails.
* The current is taken from a transient's end (a failed operating point can
* pass silently; signoff notes), 200 ns at each code with the bits stepped
* every 200 ns, the mean of the last 20 ns.
* Design: I_0 = N0 fingers, I_u = NU fingers, 2.5 uA a finger (kp_gm, kp_dac).
.param n0=48 nu=11
.csparam itop={2.5u*(n0 + 7*nu)}
xcore inp inn r1p r1n r2p r2n b0 b1 b2 iref vbn vbc vdd 0 kp_core
vdd vdd 0 {vdd}
v1 vd1 0 {vdd}
v2 vd2 0 {vdd}
r1p vd1 r1p 1
r1n vd1 r1n 1
r2p vd2 r2p 1
r2n vd2 r2n 1
rip inp 0 1g
rin inn 0 1g
iref vdd iref 50u
* code c from 200c ns to 200(c+1) ns, edges of 1 ns
vb0 b0 0 pwl(0 0 200n 0 201n {vdd} 400n {vdd} 401n 0 600n 0 601n {vdd} 800n {vdd} 801n 0 1000n 0 1001n {vdd} 1200n {vdd} 1201n 0 1400n 0 1401n {vdd})
vb1 b1 0 pwl(0 0 400n 0 401n {vdd} 800n {vdd} 801n 0 1200n 0 1201n {vdd})
vb2 b2 0 pwl(0 0 800n 0 801n {vdd})
.control
set num_threads=1
save i(v1) i(v2)
tran 1n 1600n 0 1n
let mono = 1
let last1 = 0
let last2 = 0
let c = 0
while c < 8
  let t1 = 200n*c + 180n
  let t2 = 200n*c + 200n
  set cc = "$&c"
  meas tran ia1 avg i(v1) from=$&t1 to=$&t2
  meas tran ia2 avg i(v2) from=$&t1 to=$&t2
  let it1 = -ia1*1e6
  let it2 = -ia2*1e6
  echo "core_itail1_code{$cc}_ua = $&it1"
  echo "core_itail2_code{$cc}_ua = $&it2"
  if c > 0
    if it1 <= last1
      let mono = 0
    end
    if it2 <= last2
      let mono = 0
    end
  end
  let last1 = it1
  let last2 = it2
  let c = c + 1
end
let e1 = abs(last1*1e-6/itop - 1)*100
let e2 = abs(last2*1e-6/itop - 1)*100
let err = e1
if e2 > e1
  let err = e2
end
echo "core_tail_err_pct = $&err"
echo "core_dac_monotonic = $&mono"
.endc
.end
