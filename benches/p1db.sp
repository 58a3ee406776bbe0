kunpass p1db bench: input 1-dB compression, one-tone transients at f0
* The source is differential, 100 ohm (50 ohm a side); the output sees
* 50 ohm a side. Available input power P = Vpk^2 / (8 * 100 ohm) for a
* differential peak source voltage Vpk; output power (vod_pk)^2 / (2 * 100).
* For each code: AC finds f0 (zero_db_code.inc); then transients at f0 of
* 8 ns with a 4 ps step (43 points a period; run P4 of docs/review.md: every
* code's P1dB within 0.04 dB of the 2 ps run's at tt), the tone's amplitude at the
* output taken by a DFT over the last 24 periods (from 3.9 ns: the loaded
* filter's envelope settles with tau ~0.6 ns, 1 / (pi BW 0.71) for the
* two-pole response, so the window starts after more than 6 tau, 0.01 dB).
* The small-signal gain is the one at -30 dBm; the power then steps from
* -18 dBm by 3 dB until the gain has fallen by more than 1 dB from it, and
* P1dB is interpolated linearly between the last two steps (gain in dB
* against input power in dBm). Printed: p1db_code<c>_dbm per code and
* ip1db_dbm, the 0 dB code's.
* only = -1 runs every code (the row's run); only = c runs code c alone, so
* that `make sim` can run the codes as separate simulations on free cores
* (it then prints p1db_zcode, and ip1db_dbm only in the 0 dB code's run).
.include $ROOT/spice/kp_core.spice
.include $ROOT/spice/kp_top.spice
.include $ROOT/spice/kp_sense.spice
.include $ROOT/spice/kp_res.spice
.include $ROOT/spice/kp_buf.spice
.param code=0 vpk=0.01 ftone=5.8g only=-1
.csparam onlyc={only}
xdut inp inn outp outn b0 b1 b2 iref 0 0 0 0 0 0 cmp vdd 0 kp_top
vdd vdd 0 {vdd}
iref vdd iref 50u
* the loss code's bits, from the one parameter code = 4 b2 + 2 b1 + b0
vb0 b0 0 {vdd*(code - 2*floor(code/2))}
vb1 b1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vb2 b2 0 {vdd*floor(code/4)}
* differential source: AC for the search, a sine of peak vpk (differential)
vsp src_p 0 dc 0 ac 0.5 sin(0 {vpk/2} {ftone})
vsn src_n 0 dc 0 ac -0.5 sin(0 {-vpk/2} {ftone})
rsp src_p inp 50
rsn src_n inn 50
rlp outp 0 50
rln outn 0 50
.control
* the loop's state, made before any analysis so that it lives in the const
* plot and survives the analyses (each makes a new plot)
let pdbm = 0
let gref = 0
let gprev = 0
let pprev = 0
let p1 = 0
let found = 0
let ip1 = 0
let gain = 0
let cend = 8
let code = 0
.endc
.include $ROOT/benches/zero_db_code.inc
.control
set num_threads=1
let code = 0
let cend = 8
if onlyc >= 0
  let code = onlyc
  let cend = onlyc + 1
  echo "p1db_zcode = $zcode"
end
while code < cend
  set cc = "$&code"
  alterparam code = $&code
  let idx = code + 1
  set ii = "$&idx"
  set ff = $f0l[$ii]
  alterparam ftone = $ff
  let pdbm = -30
  let gref = 0
  let gprev = 0
  let pprev = 0
  let p1 = 0
  let found = 0
  while found = 0
    let vp = sqrt(8*100*1e-3*10^(pdbm/10))
    alterparam vpk = $&vp
    reset
    save v(outp) v(outn)
    tran 4p 8n 0 4p
    linearize v(outp) v(outn)
    let vod = v(outp) - v(outn)
    let n = length(time)
    let nper = floor(24/($ff*(time[1] - time[0])))
    let t0 = n - nper - 1
    let tw = time[t0,n-1]
    let vw = vod[t0,n-1]
    let re = 2*mean(vw*cos(2*pi*$ff*tw))
    let im = 2*mean(vw*sin(2*pi*$ff*tw))
    let vo = sqrt(re^2 + im^2)
    let pout = 10*log10(vo^2/(2*100)/1e-3)
    let gain = pout - pdbm
    if pdbm = -30
      let gref = gain
    end
    echo "p1db: code $cc pin $&pdbm dBm gain $&gain dB"
    if gain < gref - 1
      let p1 = pprev + (pdbm - pprev)*((gref - 1) - gprev)/(gain - gprev)
      let found = 1
    end
    let gprev = gain
    let pprev = pdbm
    if pdbm = -30
      let pdbm = -18
    else
      let pdbm = pdbm + 3
    end
    if pdbm > 6
      echo "p1db: code $cc did not compress by 1 dB up to +6 dBm: no figure"
      quit 1
    end
  end
  echo "p1db_code{$cc}_dbm = $&p1"
  if code = $zcode
    let ip1 = p1
  end
  if code = $zcode
    echo "ip1db_dbm = $&ip1"
  end
  let code = code + 1
end
.endc
.end
