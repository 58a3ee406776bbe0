kunpass noise bench: noise figure at f0, 0 dB code, from .noise
* Source: differential, 50 ohm a side; output v(outp, outn) into a noiseless
* 50 ohm a side (VCCS loads: a load's noise belongs to the next stage).
* F = N_total / N_source, where N_source is the output noise that the two
* source resistors make: the run is made twice, the second time with the
* source resistors replaced by noiseless VCCS of the same conductance, so
* N_source = N_total - N_quiet. Whether the kit's rppd (R_T in the buffer,
* r3_cmc through OSDI) makes thermal noise in ngspice is checked here on a
* lone copy of R_T (w 2 um, l 7.78 um, 1040 ohm) fed by an AC current: its output
* noise over 4kTR is printed as rppd_noise_ratio (1 when it does). The
* ladders' R are ideal resistors and make thermal noise too. F is referred to T0 = 290 K:
* F = 1 + (N_total / N_source - 1) T / 290, T the simulation temperature.
* No KLU (it breaks .noise).
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
.param code=0 rs=50 gs=0
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
* the loss code's bits, from the one parameter code = 4 b2 + 2 b1 + b0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vsp src_p 0 dc 0 ac 0.5
esn src_n 0 src_p 0 -1
* noisy source resistors (rs = 50) or noiseless ones (rs huge, gs = 1/50)
rsp src_p inp {rs}
rsn src_n inn {rs}
gsp src_p inp src_p inp {gs}
gsn src_n inn src_n inn {gs}
* the simulation temperature, read by op (for F at T0)
btemp tsense 0 v=temper
* the rppd noise check, apart from the filter
xrchk rchk 0 0 rppd w=2u l=7.78u b=0
ichk 0 rchk dc 0 ac 1
glp outp 0 outp 0 20m
gln outn 0 outn 0 20m
.include $ROOT/benches/zero_db_code.inc
.control
set num_threads=1
let zc = $zcode
alterparam code = $&zc
reset
op
let tk = v(tsense) + 273.15
set tks = "$&tk"
noise v(outp, outn) vsp lin 1 $zf0 $zf0
let ntot = onoise_spectrum^2
set ntots = "$&ntot"
alterparam rs = 1e15
alterparam gs = 0.02
reset
noise v(outp, outn) vsp lin 1 $zf0 $zf0
* each analysis makes a new plot: carry the numbers over as variables
let nq = onoise_spectrum^2
let ntot = $ntots
let fsim = ntot/(ntot - nq)
let f290 = 1 + (fsim - 1)*$tks/290
let nf = 10*log10(f290)
echo "noise: code $zcode f0 $zf0 Hz, output noise $&ntot V2/Hz, without the source $&nq V2/Hz, T $tks K"
echo "nf_db = $&nf"
* rppd: R from AC (1 A in), its noise from .noise, at 1 GHz
ac lin 1 1e9 1e9
let rr = real(v(rchk))
set rrs = "$&rr"
noise v(rchk) ichk lin 1 1e9 1e9
let nr = onoise_spectrum^2
let ratio = nr/(4*1.380649e-23*$tks*$rrs)
echo "noise: lone rppd $rrs ohm, output noise $&nr V2/Hz"
echo "rppd_noise_ratio = $&ratio"
.endc
.end
