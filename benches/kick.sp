kunpass kick bench: supply-step kick and ringing, every loss code
* Design review, L5: a differential seed of 20 mV (>= 10 x the 1 mV limit) on
* both resonators (r1p - r1n and r2p - r2n start 20 mV apart, by .ic on the
* operating point), trapezoidal integration with a step of at most 1 ps, and
* a supply step of +60 mV in 10 ps at 20 ns. Ports: 50 ohm a side at both
* ends, no input signal.
* residual_mv: half the peak-to-peak of outp, outn and outp - outn from 100
* to 120 ns, the largest of the three and over the codes; the decay ratio is
* that residual over the same measure from 20 to 40 ns (after the step).
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.param c0=0 c1=0 c2=0
xdut inp inn outp outn b0 b1 b2 iref vsup 0 kp_top
vdd vsup 0 pwl(0 {vdd} 20n {vdd} 20.01n {vdd+0.06})
iref vsup iref 50u
vb0 b0 0 {c0*vdd}
vb1 b1 0 {c1*vdd}
vb2 b2 0 {c2*vdd}
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50
.ic v(xdut.r1p)={vdd+0.01} v(xdut.r1n)={vdd-0.01} v(xdut.r2p)={vdd+0.01} v(xdut.r2n)={vdd-0.01}
.options method=trap
.control
set num_threads=1
let code = 0
let worst = 0
let wratio = 0
while code < 8
  set cc = "$&code"
  let b0v = code % 2
  let b1v = floor(code / 2) % 2
  let b2v = floor(code / 4)
  alterparam c0 = $&b0v
  alterparam c1 = $&b1v
  alterparam c2 = $&b2v
  reset
  tran 1p 120n 0 1p
  let vod = v(outp) - v(outn)
  let vr1 = v(xdut.r1p) - v(xdut.r1n)
  meas tran s1 pp vr1 from=0 to=1n
  meas tran a1 pp v(outp) from=100n to=120n
  meas tran a2 pp v(outn) from=100n to=120n
  meas tran a3 pp vod from=100n to=120n
  meas tran e1 pp v(outp) from=20n to=40n
  meas tran e2 pp v(outn) from=20n to=40n
  meas tran e3 pp vod from=20n to=40n
  let late = 0.5e3*max(max(a1, a2), a3)
  let early = 0.5e3*max(max(e1, e2), e3)
  let ratio = late/early
  echo "kick_code{$cc}_mv = $&late"
  echo "kick_decay_code{$cc} = $&ratio"
  echo "kick: code $cc seed on r1 (pp, first ns) $&s1 V, 20-40 ns $&early mV"
  if late > worst
    let worst = late
  end
  if ratio > wratio
    let wratio = ratio
  end
  let code = code + 1
end
echo "residual_mv = $&worst"
echo "decay_ratio = $&wratio"
.endc
.end
