kunpass kick bench: supply-step kick and ringing, every loss code
* Design review, L5: a differential seed of at least 20 mV (>= 10 x the 1 mV
* limit) on both resonators, trapezoidal integration (no numerical damping),
* and a supply step of +60 mV in 10 ps at 20 ns. The step is 4 ps, the largest
* of 1, 2 and 4 ps whose residual and decay ratio agree with the 1 ps run
* within 5 % at every code (design review E1; run K1 of docs/review.md,
* tools/kick_step.py: within 0.04 % and 0.73 % at tt, ss and ff), about 43
* points a period at f0. Ports: 50 ohm a side at
* both ends. The seed is a differential pulse of 0.24 V for 20 ps at 1 ns in
* the input ports' sources: it rings r1 (through C01) and r2 (through C12) at
* once, with no DC current left in the ladders (an .ic offset on r1p/r1n on
* the operating point drives the ladders' inductors, whose DC short to vdd it
* fights, and seeded 0.4 V). The seed on each resonator, the peak-to-peak of
* r1p - r1n and r2p - r2n from 1 to 3 ns, is printed per code: at tt, code 0,
* about 150 mV on r1 and 40 mV on r2 (20 mV amplitude).
* One code a run (.param code): benches/kick.py, the kick bench (a command bench of
* signoff/kunpass.toml), runs this deck for the eight codes side by side, the fixture and
* signoff's netlists in place of the four includes, and prints per code kick_code<c>_mv (half
* the peak-to-peak of outp, outn and outp - outn from 100 to 120 ns, the largest of the
* three), kick_decay_code<c> (that residual over the same measure from 20 to 40 ns, after the
* step) and the seeds; then residual_mv and decay_ratio, the worst over the codes. The code
* loop was one ngspice run once; as eight runs a corner (and a fault's corner) takes the time
* of its slowest code.
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
.param code=0
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vsup 0 kp_top
vdd vsup 0 pwl(0 {vdd} 20n {vdd} 20.01n {vdd+0.06})
iref vsup iref 50u
* the loss code's bits, from the one parameter code = 4 b2 + 2 b1 + b0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vsp srcp 0 pulse(0 0.12 1n 5p 5p 20p)
vsn srcn 0 pulse(0 -0.12 1n 5p 5p 20p)
rsp srcp inp 50
rsn srcn inn 50
rlp outp 0 50
rln outn 0 50
.options method=trap
.control
set num_threads=1
save v(outp) v(outn) v(xdut.r1p) v(xdut.r1n) v(xdut.r2p) v(xdut.r2n)
tran 4p 120n 0 4p
let vod = v(outp) - v(outn)
let vr1 = v(xdut.r1p) - v(xdut.r1n)
let vr2 = v(xdut.r2p) - v(xdut.r2n)
meas tran s1 pp vr1 from=1n to=3n
meas tran s2 pp vr2 from=1n to=3n
let seed1 = 1e3*s1
let seed2 = 1e3*s2
meas tran a1 pp v(outp) from=100n to=120n
meas tran a2 pp v(outn) from=100n to=120n
meas tran a3 pp vod from=100n to=120n
meas tran e1 pp v(outp) from=20n to=40n
meas tran e2 pp v(outn) from=20n to=40n
meas tran e3 pp vod from=20n to=40n
let late = 0.5e3*max(max(a1, a2), a3)
let early = 0.5e3*max(max(e1, e2), e3)
let ratio = late/early
echo "kick_mv = $&late"
echo "kick_decay = $&ratio"
echo "kick_seed_r1_mv = $&seed1"
echo "kick_seed_r2_mv = $&seed2"
.endc
.end
