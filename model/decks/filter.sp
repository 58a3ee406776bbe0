kunpass model, transistor side: the whole filter, AC at every code and .noise at the 0 dB code
* kp_top with the extracted core (the netlist sign-off simulates), the ladders
* and the buffer, as benches/sp.sp and benches/noise.sp build it: a
* differential source of 1 V through 50 ohm a side, noiseless 50 ohm loads
* a side (VCCS), Sdd21 = 2 (v(outp) - v(outn)). benches/zero_db_code.inc finds
* each code's f0 and the 0 dB code; per code the deck writes Sdd21 from 4.5 to
* 7.5 GHz (2 MHz steps) to filter_ac_<c>.data. Then noise.sp's method at the
* 0 dB code's f0: the output noise with the source resistors noisy, then
* noiseless (VCCS), F = N_total / (N_total - N_quiet), referred to 290 K.
.include model_env.spice
.param code=0 rs=50 gs=0
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
vsp src_p 0 dc 0 ac 0.5
esn src_n 0 src_p 0 -1
rsp src_p inp {rs}
rsn src_n inn {rs}
gsp src_p inp src_p inp {gs}
gsn src_n inn src_n inn {gs}
btemp tsense 0 v=temper
glp outp 0 outp 0 20m
gln outn 0 outn 0 20m
.include zero_db_code.inc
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
  ac lin 1501 4.5g 7.5g
  let s21 = 2*(v(outp) - v(outn))
  wrdata filter_ac_{$cc}.data s21
  let code = code + 1
end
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
let nq = onoise_spectrum^2
let ntot = $ntots
let fsim = ntot/(ntot - nq)
let f290 = 1 + (fsim - 1)*$tks/290
let nf = 10*log10(f290)
echo "filter_zcode = $zcode"
echo "filter_zf0 = $zf0"
echo "filter_temp_k = $tks"
echo "filter_nf_db = $&nf"
.endc
.end
