kunpass block bench: kp_buf output buffer (gain, Zout, S22, input admittance, bias, compression)
.include $ROOT/spice/kp_buf.spice
*
* Three copies of the buffer, each biased by its own kp_mirror from 50 uA:
*   A  forward: driven from an r2-like source, 50 ohm loads; gain, input
*      admittance with R_T, supply current, sink headroom, one-tone transient
*   B  reverse: r2-like source at the inputs, differential current into the
*      outputs; Zout and S22
*   C  R_T probe: inp driven by an ideal source, inn held at AC ground; the
*      current leaving inn is R_T's alone (inn's follower and bleed see no
*      voltage), so C gives R_T's admittance to de-embed from A
*
* Single-ended equivalent per side: under pure differential drive (V at inp,
* -V at inn) the admittance of a side is Y = I(inp pin) / V(inp), V and I
* taken against AC ground (vdd); R_T then counts as 2/R_T a side. "Without
* R_T" is Y - 2*Y_RT: the stopper, follower, sink, DC block and bleed of one
* side. Referred impedances are per side against 50 ohm, which is the
* differential mode against 100 ohm.
*
* r2 stand-in, per side to vdd: slope b = w0*C = 20 mS with the buffer on,
* so C = 0.55 pF less the buffer's ~83 fF; L resonates 0.55 pF at 5.8 GHz;
* G = b/Q = 2 mS (Q 10).

.param fo=5.8e9
.param ia=0

vdd vdd 0 {vdd}

*---- A: forward ------------------------------------------------------------
* bias: kp_mirror from 50 uA, as in the filter
ibA   vdd irefA dc 50u
xmirA irefA vbnA vbdA vbcA vdd 0 kp_mirror
* r2 stand-in
l2pA  inpA vdd 1.369n
c2pA  inpA vdd 0.467p
r2pA  inpA vdd 500
l2nA  innA vdd 1.369n
c2nA  innA vdd 0.467p
r2nA  innA vdd 500
* differential Norton drive into r2: AC 1 mA a side, and the one-tone
ipA   vdd inpA dc 0 ac 1m sin(0 {ia} {fo} 0 0 0)
inA   vdd innA dc 0 ac 1m 180 sin(0 {ia} {fo} 0 0 180)
* ammeters into the buffer's input pins and its supply pin
vmpA  inpA bipA 0
vmnA  innA binA 0
vmdA  vdd bvdA 0
xA    bipA binA outpA outnA vbnA vbcA bvdA 0 kp_buf
rlpA  outpA 0 50
rlnA  outnA 0 50
* replicas of the p side's bottom sink, a cascode finger and a follower finger, for their
* operating points: once kp_buf is drawn its devices are the extraction's (renamed, so no @
* probe reaches them), so each replica, the same device as in spice/kp_buf.spice
* (tests/test_blk_buf.py keeps them equal), sits at the extracted nodes' voltages through E
* sources; it draws its current from them and loads nothing of copy A. VDSAT is a finger's;
* the followers' gm is twelve fingers'.
erbd  rbd 0 xa.cp 0 1
xrbot rbd vbnA 0 0 sg13_lv_nmos w=1280u l=1u ng=1280
ercd  rcd 0 xa.sp 0 1
ercs  rcs 0 xa.cp 0 1
xrcas rcd vbcA rcs 0 sg13_lv_nmos w=21.33u l=0.5u ng=1
erfg  rfg 0 xa.gp 0 1
erfs  rfs 0 xa.sp 0 1
xrfol vdd rfg rfs 0 sg13_lv_nmos w=11u l=0.13u ng=1

*---- B: reverse ------------------------------------------------------------
ibB   vdd irefB dc 50u
xmirB irefB vbnB vbdB vbcB vdd 0 kp_mirror
l2pB  inpB vdd 1.369n
c2pB  inpB vdd 0.467p
r2pB  inpB vdd 500
l2nB  innB vdd 1.369n
c2nB  innB vdd 0.467p
r2nB  innB vdd 500
xB    inpB innB outpB outnB vbnB vbcB vdd 0 kp_buf
rlpB  outpB 0 50
rlnB  outnB 0 50
iopB  0 outpB dc 0 ac 1m
ionB  0 outnB dc 0 ac 1m 180

*---- C: R_T probe ----------------------------------------------------------
ibC   vdd irefC dc 50u
xmirC irefC vbnC vbdC vbcC vdd 0 kp_mirror
vipC  inpC vdd dc 0 ac 1
vmnC  innC vdd dc 0
xC    inpC innC outpC outnC vbnC vbcC vdd 0 kp_buf
rlpC  outpC 0 50
rlnC  outnC 0 50

.control
set num_threads=1
* vectors kept across analyses live in the constants plot
let idd_op = 0
let ga = vector(10)
let va = vector(10)
let k = 0

*---- bias: operating point, checked against an idle transient ---------------
op
let const.idd_op = i(vmdA)
let vds_bot = v(xa.cp)
let vdsat_bot = @n.xrbot.nsg13_lv_nmos[vdss]
let vds_cas = v(xa.sp) - v(xa.cp)
let vdsat_cas = @n.xrcas.nsg13_lv_nmos[vdss]
let gm_gmb_ms = 12 * (@n.xrfol.nsg13_lv_nmos[gm] + @n.xrfol.nsg13_lv_nmos[gmb]) * 1e3
let sp_dc_v = v(xa.sp)
let vbn_v = v(vbnA)
let vbc_v = v(vbcA)
let sink_bot_margin_mv = (vds_bot - vdsat_bot) * 1e3
let sink_cas_margin_mv = (vds_cas - vdsat_cas) * 1e3
let sink_margin_mv = sink_bot_margin_mv
if sink_cas_margin_mv < sink_margin_mv
  let sink_margin_mv = sink_cas_margin_mv
end
echo "sp_dc_v = $&sp_dc_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "gm_gmb_ms = $&gm_gmb_ms"
echo "sink_bot_margin_mv = $&sink_bot_margin_mv"
echo "sink_cas_margin_mv = $&sink_cas_margin_mv"
echo "sink_margin_mv = $&sink_margin_mv"
* idle transient: the supply current, and the op trusted only if it agrees
tran 1p 2n 0 1p
let idd_tr = mean(i(vmdA))
let supply_ma = idd_tr * 1e3
let bias_op_vs_tran_pct = 100 * abs(idd_tr - const.idd_op) / idd_tr
echo "supply_ma = $&supply_ma"
echo "bias_op_vs_tran_pct = $&bias_op_vs_tran_pct"

*---- small signal at f0 -------------------------------------------------------
ac lin 1 5.8e9 5.8e9
let w = 2*pi*frequency
* gain inp -> outp, differential, into 50 ohm a side
let gain_db = db((v(outpA) - v(outnA)) / (v(inpA) - v(innA)))
* input admittance a side, with R_T (A) and without it (A less 2 Y_RT from C)
let yin_rt = i(vmpA) / v(inpA)
let yin = yin_rt - 2 * (i(vmnC) / v(inpC))
let gin_58_ms = real(yin) * 1e3
let cin_58_ff = imag(yin) / w * 1e15
let gin_rt_58_ms = real(yin_rt) * 1e3
let cin_rt_58_ff = imag(yin_rt) / w * 1e15
* output impedance a side (B), the bench's 50 ohm taken off; S22 against 50
let zo = 1 / (1 / (v(outpB) / 1m) - 1/50)
let zout_re_ohm = real(zo)
let zout_im_ohm = imag(zo)
let s22_58_db = db((zo - 50) / (zo + 50))
echo "gain_db = $&gain_db"
echo "zout_re_ohm = $&zout_re_ohm"
echo "zout_im_ohm = $&zout_im_ohm"
echo "s22_58_db = $&s22_58_db"
echo "gin_58_ms = $&gin_58_ms"
echo "cin_58_ff = $&cin_58_ff"
echo "gin_rt_58_ms = $&gin_rt_58_ms"
echo "cin_rt_58_ff = $&cin_rt_58_ff"

*---- S22 over the band, 10 MHz steps ------------------------------------------
ac lin 101 5.3e9 6.3e9
let zo = 1 / (1 / (v(outpB) / 1m) - 1/50)
let s22_band_db = maximum(db((zo - 50) / (zo + 50)))
echo "s22_band_db = $&s22_band_db"

*---- input conductance 10 MHz to 20 GHz, 200 points a decade ----------------
ac dec 200 1e7 2e10
let yrt = i(vmnC) / v(inpC)
let gin = real(i(vmpA) / v(inpA) - 2 * yrt)
let gin_rt = real(i(vmpA) / v(inpA))
let rt_diff_ohm = 1 / real(yrt[0])
let gin_min_us = minimum(gin) * 1e6
let gin_rt_min_ms = minimum(gin_rt) * 1e3
* where the minimum lies
let n = length(gin)
let j = 0
let gin_min_ghz = 0
while j < n
  if gin[j] eq minimum(gin)
    let gin_min_ghz = real(frequency[j]) / 1e9
  end
  let j = j + 1
end
echo "rt_diff_ohm = $&rt_diff_ohm"
echo "gin_min_us = $&gin_min_us"
echo "gin_min_ghz = $&gin_min_ghz"
echo "gin_rt_min_ms = $&gin_rt_min_ms"

*---- one tone at 5.8 GHz: gain against input amplitude -----------------------
* trapezoidal, 1 ps step; 4 ns (r2 and the DC blocks settle in ~1.5 ns), the
* fundamental taken by a DFT over the last six periods; amplitudes are
* differential peak volts at the input pins
let const.k = 0
foreach iamp 0.1m 0.2m 0.4m 0.6m 0.8m 1.0m 1.3m 1.6m 2.0m 2.5m
  alter ipA sin = [ 0 $iamp 5.8e9 0 0 0 ]
  alter inA sin = [ 0 $iamp 5.8e9 0 0 180 ]
  tran 1p 4n 0 1p
  linearize v(outpA) v(outnA) v(inpA) v(innA)
  let win = time ge (4n - 6/5.8e9)
  let vo = v(outpA) - v(outnA)
  let vi = v(inpA) - v(innA)
  let ph = 2*pi*5.8e9*time
  let vos = mean(vo*sin(ph)*win) / mean(win)
  let voc = mean(vo*cos(ph)*win) / mean(win)
  let vis = mean(vi*sin(ph)*win) / mean(win)
  let vic = mean(vi*cos(ph)*win) / mean(win)
  let const.va[const.k] = 2*sqrt(vis^2 + vic^2)
  let const.ga[const.k] = 20*log10(sqrt(vos^2 + voc^2) / sqrt(vis^2 + vic^2))
  let const.k = const.k + 1
end
setplot const
let gain_tran_db = ga[0]
* compression against the smallest tone; first crossing of -1 dB and of 0.3 V
let comp = ga - ga[0]
let in1db_vpk = -1
let comp_0v3_db = 1
let j = 1
while j < 10
  let jm = j - 1
  if comp[j] le -1
    if in1db_vpk lt 0
      let in1db_vpk = va[jm] + (va[j] - va[jm]) * (-1 - comp[jm]) / (comp[j] - comp[jm])
    end
  end
  if va[j] ge 0.3
    if comp_0v3_db gt 0
      let comp_0v3_db = comp[jm] + (comp[j] - comp[jm]) * (0.3 - va[jm]) / (va[j] - va[jm])
    end
  end
  let j = j + 1
end
let gain_0v3_db = ga[0] + comp_0v3_db
let in_max_vpk = va[9]
let comp_max_db = comp[9]
echo "gain_tran_db = $&gain_tran_db"
echo "in_max_vpk = $&in_max_vpk"
echo "comp_max_db = $&comp_max_db"
echo "comp_0v3_db = $&comp_0v3_db"
echo "gain_0v3_db = $&gain_0v3_db"
echo "in1db_vpk = $&in1db_vpk"
.endc
.end
