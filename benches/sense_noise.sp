kunpass sense_noise bench, part 1: .noise of the tune-mode chain in phase A
* kp_sense alone, biased as in phase A of a decision (ten=1, rfon=1, sw=0, az=1, lclk=0), the
* pilot off (.noise is small-signal). Runs:
* 1. .noise at v(d1, d2), the two detectors' outputs: what reaches the decision from the
*    detectors, their bias and loads (the sources common to both detectors, vb's, leave this
*    difference).
* 2. .noise at v(a1, a2), the preamp's inputs held at vcm by the az switches through the
*    input capacitors: the switches' share, which az's falling edge freezes on CI (kT/C).
* 3. .noise at v(h1p, h1n), the RF gain stage's output (kp_rfamp), from 1 to 20 GHz: the noise
*    of the gain stage and of all ahead of it (switches, taps' resistors, base resistors), which
*    the detector mixes down with the pilot; .noise can't (it is linear), the transient does.
* 4. .noise at v(xa1.bp), one base of the gain stage, from 100 kHz to 1 GHz: the noise that
*    moves the stage's bias and so its gain (through the pair's tail or, between the two bases,
*    cancelled to first order in the full-wave detector); again only a transient sees it.
* 5. AC: 1 A into d1 and out of d2, into a1 and out of a2, into h1p and out of h1n, into xa1.bp:
*    the impedances there, so that benches/sense_noise.py can turn each spectrum into
*    independent current sources at those nodes.
* The spectra go to sense_nz_{d,a,h,b}.txt, the impedances to sense_nz_z{d,a,h,b}.txt (wrdata);
* ngspice's noise totals are in the log. The chain's leaf cells (kp_rfamp too) come with
* signoff's netlist (benches/sense_run.py).
.include $ROOT/spice/kp_sbias.spice
.include $ROOT/spice/kp_tap.spice
.include $ROOT/spice/kp_rfsw.spice
.include $ROOT/spice/kp_det.spice
.include $ROOT/spice/kp_cmp.spice
.include $ROOT/spice/kp_sense.spice
vdd vdd 0 {vdd}
vip inp 0 dc 0 ac 1
vin inn 0 dc 0
vop outp 0 0
von outn 0 0
vten ten 0 {vdd}
vrf rfon 0 {vdd}
vpc pchk 0 0
vsw sw 0 0
vaz az 0 {vdd}
vlk lclk 0 0
xdut inp inn outp outn ten sw rfon pchk az lclk cmp vdd 0 kp_sense
iz1 0 xdut.d1 dc 0 ac 0
iz1b xdut.d2 0 dc 0 ac 0
iz2 0 xdut.xcmp.a1 dc 0 ac 0
iz2b xdut.xcmp.a2 0 dc 0 ac 0
iz3 0 xdut.h1p dc 0 ac 0
iz3b xdut.h1n 0 dc 0 ac 0
iz4 0 xdut.xa1.bp dc 0 ac 0
.control
set num_threads=1
set wr_singlescale
noise v(xdut.d1, xdut.d2) vip dec 20 100k 1g
setplot noise2
print all
setplot noise1
wrdata sense_nz_d.txt onoise_spectrum
noise v(xdut.xcmp.a1, xdut.xcmp.a2) vip dec 20 100k 10g
setplot noise3
wrdata sense_nz_a.txt onoise_spectrum
noise v(xdut.h1p, xdut.h1n) vip dec 20 1g 20g
setplot noise5
wrdata sense_nz_h.txt onoise_spectrum
noise v(xdut.xa1.bp) vip dec 20 100k 1g
setplot noise7
wrdata sense_nz_b.txt onoise_spectrum
alter vip acmag=0
alter iz1 acmag=1
alter iz1b acmag=1
ac dec 20 100k 10g
wrdata sense_nz_zd.txt mag(v(xdut.d1) - v(xdut.d2))
alter iz1 acmag=0
alter iz1b acmag=0
alter iz2 acmag=1
alter iz2b acmag=1
ac dec 20 100k 10g
wrdata sense_nz_za.txt mag(v(xdut.xcmp.a1) - v(xdut.xcmp.a2))
alter iz2 acmag=0
alter iz2b acmag=0
alter iz3 acmag=1
alter iz3b acmag=1
ac dec 20 1g 20g
wrdata sense_nz_zh.txt mag(v(xdut.h1p) - v(xdut.h1n))
alter iz3 acmag=0
alter iz3b acmag=0
alter iz4 acmag=1
ac dec 20 100k 1g
wrdata sense_nz_zb.txt mag(v(xdut.xa1.bp))
.endc
.end
