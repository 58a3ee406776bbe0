kunpass sense bench: one decision of the tune-mode sensing chain (kp_sense) at one ratio
* The chain alone, its pins driven by ideal 5.80 GHz tones: the input pins at the pilot's peak
* differential at the corner (.param ain a side; benches/sense_run.py sets it from
* benches/pilot.py: 46 / 50 / 42 mV at tt / ss / ff, design review T12), the output pins at that
* times the ratio r (.param rdb, in dB), 90 degrees later (the ratio is what counts; the phase
* only sets how the two paths' tones meet in the switches' off capacitance).
* The control sources play one decision of the loop (architecture, part 2; 20 ns a clock): the
* chain biased (ten=1, rfon=1, the operating point as after an earlier decision), phase A for
* 8 clocks with az=1, az=0 for a clock, the swap, phase B for 8 clocks, lclk=1 for a clock;
* cmp is read at the end of that clock. .param ord: 1 plays sw 0 -> 1 (the loop's order;
* cmp=1 means the out path is the larger), 2 plays sw 1 -> 0 (cmp=1 then means the smaller).
* Printed: sense_cmp_v (cmp at 359 ns), sense_dl_v (l1 - l2 at the latch's inputs, the mean
* over the last ns before lclk rises), sense_do_v (o1 - o2, the first preamp stage's output,
* the same mean), the detector outputs at the operating point (t = 0: the bench checks that
* every run of a sample draws the same mismatch) and at the ends of both phases, and the
* supply current over the decision.
* benches/sense.py runs it at the designed ratio -/+ 0.1 dB in both orders and interpolates
* the flip from sense_dl_v.
* Integration: trapezoidal (no numerical damping), step at most 30 ps (5.7 points a period
* at 5.8 GHz); sense.py --step-check halves it.
.include $ROOT/spice/kp_sbias.spice
.include $ROOT/spice/kp_tap.spice
.include $ROOT/spice/kp_rfsw.spice
.include $ROOT/spice/kp_det.spice
.include $ROOT/spice/kp_cmp.spice
.include $ROOT/spice/kp_sense.spice
.param rdb=-1.12
.param ord=1
* ain: tt's 23 mV a side; sense_run.py writes the corner's
.param ain=0.023
.param aout={ain*pow(10, rdb/20)}
.param swa={vdd*(ord-1)}
.param swb={vdd*(2-ord)}
vdd vdd 0 {vdd}
vip inp 0 sin(0 {ain} 5.8g)
vin inn 0 sin(0 {-ain} 5.8g)
vop outp 0 sin(0 {aout} 5.8g 0 0 90)
von outn 0 sin(0 {-aout} 5.8g 0 0 90)
vten ten 0 {vdd}
vrf rfon 0 {vdd}
vpc pchk 0 0
vsw sw 0 pwl(0 {swa} 180n {swa} 180.1n {swb})
vaz az 0 pwl(0 {vdd} 160n {vdd} 160.1n 0)
vlk lclk 0 pwl(0 0 340n 0 340.1n {vdd})
xdut inp inn outp outn ten sw rfon pchk az lclk cmp vdd 0 kp_sense
.options method=trap reltol=1e-3
.control
set num_threads=1
save v(cmp) v(xdut.d1) v(xdut.d2) v(xdut.xcmp.o1) v(xdut.xcmp.o2) v(xdut.xcmp.l1) v(xdut.xcmp.l2) i(vdd)
tran 30p 360n 0 30p
let dl = v(xdut.xcmp.l1) - v(xdut.xcmp.l2)
meas tran sense_cmp_v find v(cmp) at=359n
meas tran sense_dl_v avg dl from=339n to=340n
let dout = v(xdut.xcmp.o1) - v(xdut.xcmp.o2)
meas tran sense_do_v avg dout from=339n to=340n
meas tran sense_d1_op_v find v(xdut.d1) at=0
meas tran sense_d2_op_v find v(xdut.d2) at=0
meas tran sense_d1a_v avg v(xdut.d1) from=155n to=160n
meas tran sense_d2a_v avg v(xdut.d2) from=155n to=160n
meas tran sense_d1b_v avg v(xdut.d1) from=335n to=340n
meas tran sense_d2b_v avg v(xdut.d2) from=335n to=340n
meas tran sense_idd_a avg i(vdd) from=0 to=360n
.endc
.end
