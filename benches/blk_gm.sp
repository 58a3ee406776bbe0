blk_gm: kp_gm negative conductance and capacitance against tail current, 5.8 GHz
* Definitions (single-ended equivalent, a side):
*   An AC current I enters rp and leaves rn; Y_diff = I / (V(rp) - V(rn)).
*   For the odd mode the cell is two equal halves in series about a virtual ground,
*   so each side is Y_side = 2 Y_diff:  G_neg = -2 Re(Y_diff)  (positive = negative
*   conductance offered to the resonator), C = 2 Im(Y_diff) / w.
*   gm/ID: the device's own gm (PSP operating point, its four fingers summed) over ID = I_tail / 2; the ratio
*   G_neg/ID is printed beside it (G_neg = gm - gds - losses).
* rp and rn are held at vdd in DC by 1 H ideal inductors (open at RF), as the resonator's
* midpoint holds them in the filter.
* Cell A: its base sink off (vbn at vss), an ideal tail source stepped over the codes'
*   nominal currents I_0 + code I_u (2.5 uA a sink finger: N0 = 48 fingers in kp_gm's
*   base sink, NU = 11 in a kp_dac unit; 120 + 27.5 code uA) and over 100 to 600 uA.
* Cell B: its own base sink (I_0) biased by kp_mirror from 50 uA.
* Each operating point is checked by KCL (the supply carries the tail current).

.param ibias=250u n0=48 nu=11
.csparam n0c={n0}
.csparam nuc={nu}
vdda vdda 0 {vdd}
la1 vdda rpa 1
la2 vdda rna 1
xa rpa rna ta vbna vbca 0 kp_gm
vbna vbna 0 0
vbca vbca 0 0.6
ita ta 0 dc {ibias}
iina rna rpa dc 0 ac 1

vddb vddb 0 {vdd}
lb1 vddb rpb 1
lb2 vddb rnb 1
xb rpb rnb tb vbn vbc 0 kp_gm
iref vddb iref dc 50u
xm iref vbn vbd vbc vddb 0 kp_mirror
iinb rnb rpb dc 0 ac 0

.control
set num_threads=1
let w0 = 2*pi*5.8e9
set okall = 1
* --- cell A, the codes' nominal currents: I_0 + code I_u = 2.5 uA (N0 + code NU) ---
foreach c 0 1 2 3 4 5 6 7
  set tag = code{$c}
  let ival = 2.5e-6*(n0c + $c*nuc)
  alter ita dc = $&ival
  op
  let vt = v(ta)
  let idev = (@n.xa.xm1a.nsg13_lv_nmos[ids] + @n.xa.xm1b.nsg13_lv_nmos[ids] + @n.xa.xm1c.nsg13_lv_nmos[ids] + @n.xa.xm1d.nsg13_lv_nmos[ids])
  let gmd = (@n.xa.xm1a.nsg13_lv_nmos[gm] + @n.xa.xm1b.nsg13_lv_nmos[gm] + @n.xa.xm1c.nsg13_lv_nmos[gm] + @n.xa.xm1d.nsg13_lv_nmos[gm])
  let kcl = abs(-i(vdda) - ival - @n.xa.xmb0.nsg13_lv_nmos[ids])/ival
  if kcl > 1e-3
    set okall = 0
  end
  ac lin 1 5.8e9 5.8e9
  let y = 1/(v(rpa)-v(rna))
  let gneg = -2*real(y)*1e3
  let cff = 2*imag(y)/w0*1e15
  let vtl = op1.vt
  let gmid = op1.gmd/op1.idev
  let gnid = gneg*1e-3/(ival/2)
  let gmms = op1.gmd*1e3
  let iua = ival*1e6
  echo "gm_itail_{$tag}_ua = $&iua"
  echo "gm_gneg_{$tag}_ms = $&gneg"
  echo "gm_c_{$tag}_ff = $&cff"
  echo "gm_vtail_{$tag}_v = $&vtl"
  echo "gm_gmdev_{$tag}_ms = $&gmms"
  echo "gm_gmid_{$tag} = $&gmid"
  echo "gm_gnegid_{$tag} = $&gnid"
  destroy all
end
* --- cell A, a plain sweep of the tail current ---
foreach iu 100 150 200 300 400 500 600
  set tag = t{$iu}u
  let ival = $iu*1e-6
  alter ita dc = $&ival
  op
  let vt = v(ta)
  let idev = (@n.xa.xm1a.nsg13_lv_nmos[ids] + @n.xa.xm1b.nsg13_lv_nmos[ids] + @n.xa.xm1c.nsg13_lv_nmos[ids] + @n.xa.xm1d.nsg13_lv_nmos[ids])
  let gmd = (@n.xa.xm1a.nsg13_lv_nmos[gm] + @n.xa.xm1b.nsg13_lv_nmos[gm] + @n.xa.xm1c.nsg13_lv_nmos[gm] + @n.xa.xm1d.nsg13_lv_nmos[gm])
  let kcl = abs(-i(vdda) - ival - @n.xa.xmb0.nsg13_lv_nmos[ids])/ival
  if kcl > 1e-3
    set okall = 0
  end
  ac lin 1 5.8e9 5.8e9
  let y = 1/(v(rpa)-v(rna))
  let gneg = -2*real(y)*1e3
  let cff = 2*imag(y)/w0*1e15
  let vtl = op1.vt
  let gmid = op1.gmd/op1.idev
  let gnid = gneg*1e-3/(ival/2)
  let gmms = op1.gmd*1e3
  let iua = ival*1e6
  echo "gm_itail_{$tag}_ua = $&iua"
  echo "gm_gneg_{$tag}_ms = $&gneg"
  echo "gm_c_{$tag}_ff = $&cff"
  echo "gm_vtail_{$tag}_v = $&vtl"
  echo "gm_gmdev_{$tag}_ms = $&gmms"
  echo "gm_gmid_{$tag} = $&gmid"
  echo "gm_gnegid_{$tag} = $&gnid"
  destroy all
end
* --- roll-off towards 3 f0 at the code-7 current ---
let ival = 2.5e-6*(n0c + 7*nuc)
alter ita dc = $&ival
ac lin 1 15e9 15e9
let y = 1/(v(rpa)-v(rna))
let g15 = -2*real(y)*1e3
let c15 = 2*imag(y)/(2*pi*15e9)*1e15
ac lin 1 20e9 20e9
let y = 1/(v(rpa)-v(rna))
let g20 = -2*real(y)*1e3
let c20 = 2*imag(y)/(2*pi*20e9)*1e15
echo "gm_gneg_15g_code7_ms = $&ac1.g15"
echo "gm_c_15g_code7_ff = $&ac1.c15"
echo "gm_gneg_20g_code7_ms = $&g20"
echo "gm_c_20g_code7_ff = $&c20"
destroy all
* --- cell B: its own base sink from kp_mirror ---
alter @iina[acmag] = 0
alter @iinb[acmag] = 1
op
let vt = v(tb)
let i0 = @n.xb.xmb0.nsg13_lv_nmos[ids]
let idev = (@n.xb.xm1a.nsg13_lv_nmos[ids] + @n.xb.xm1b.nsg13_lv_nmos[ids] + @n.xb.xm1c.nsg13_lv_nmos[ids] + @n.xb.xm1d.nsg13_lv_nmos[ids])
let gmd = (@n.xb.xm1a.nsg13_lv_nmos[gm] + @n.xb.xm1b.nsg13_lv_nmos[gm] + @n.xb.xm1c.nsg13_lv_nmos[gm] + @n.xb.xm1d.nsg13_lv_nmos[gm])
let vbnv = v(vbn)
let vbcv = v(vbc)
let kcl = abs(2*idev - i0)/i0
if kcl > 1e-3
  set okall = 0
end
ac lin 1 5.8e9 5.8e9
let y = 1/(v(rpb)-v(rnb))
let gneg = -2*real(y)*1e3
let cff = 2*imag(y)/w0*1e15
let vtl = op1.vt
let i0ua = op1.i0*1e6
let gmid = op1.gmd/op1.idev
let vbnp = op1.vbnv
let vbcp = op1.vbcv
echo "gm_own_i0_ua = $&i0ua"
echo "gm_own_gneg_ms = $&gneg"
echo "gm_own_c_ff = $&cff"
echo "gm_own_vtail_v = $&vtl"
echo "gm_own_gmid = $&gmid"
echo "gm_own_vbn_v = $&vbnp"
echo "gm_own_vbc_v = $&vbcp"
echo "gm_op_ok = $okall"
.endc
.end
