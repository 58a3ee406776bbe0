blk_dac: the tail chain, kp_mirror + kp_dac + two kp_gm, current and headroom per code
* The whole tail chain as in the filter: iref 50 uA -> kp_mirror -> vbn/vbd/vbc; each kp_gm with
* rp/rn held at vdd by 1 H ideal inductors (its resonator's midpoint), so each tail settles
* where its pair puts it (VGS = vdd - V(tail)). Bits driven 0/vdd.
* Per code: each tail's current (from its own vdd source: the pair's drain current), the
* step per code, the tail voltage, and G_neg and C a side of cell 1 at 5.8 GHz (as blk_gm:
* G_neg = -2 Re(Y_diff), C = 2 Im(Y_diff)/w, Y_diff = I/(V(rp)-V(rn))).
* dac_monotonic = 1 if every step of both tails is positive.
* At codes 0 and 7: every conducting sink device's VDS - VDSAT (PSP's vdss at the operating
* point), in mV, and the least of them; units that are off (code 0) carry no current and
* are not judged. Each operating point is checked by KCL: the tail current equals the sum of
* its sinks' currents (dac_op_ok).

.csparam vddc={vdd}
vd1 vd1 0 {vdd}
vd2 vd2 0 {vdd}
vdl vdl 0 {vdd}
l11 vd1 r1p 1
l12 vd1 r1n 1
l21 vd2 r2p 1
l22 vd2 r2n 1
iref vdl iref dc 50u
xm iref vbn vbd vbc vdl 0 kp_mirror
xg1 r1p r1n tail1 vbn vbc 0 kp_gm
xg2 r2p r2n tail2 vbn vbc 0 kp_gm
xd tail1 tail2 b0 b1 b2 vbd vbc vdl 0 kp_dac
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
iin1 r1n r1p dc 0 ac 1

.control
set num_threads=1
let w0 = 2*pi*5.8e9
set okall = 1
set mono = 1
set ilast1 = 0
set ilast2 = 0
foreach c 0 1 2 3 4 5 6 7
  let b0v = vddc*($c - 2*floor($c/2))
  let b1v = vddc*(floor($c/2) - 2*floor($c/4))
  let b2v = vddc*floor($c/4)
  alter vb0 dc = $&b0v
  alter vb1 dc = $&b1v
  alter vb2 dc = $&b2v
  op
  let it1 = -i(vd1)
  let it2 = -i(vd2)
  let vt1 = v(tail1)
  let vt2 = v(tail2)
  let isum1 = @n.xg1.xmc0.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b0a.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b1a.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b1b.nsg13_lv_nmos[ids]
  let isum1 = isum1 + @n.xd.xmc_t1_b2a.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b2b.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b2c.nsg13_lv_nmos[ids] + @n.xd.xmc_t1_b2d.nsg13_lv_nmos[ids]
  let kcl1 = abs(it1 - isum1)/it1
  if kcl1 > 1e-3
    set okall = 0
  end
  let isum2 = @n.xg2.xmc0.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b0a.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b1a.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b1b.nsg13_lv_nmos[ids]
  let isum2 = isum2 + @n.xd.xmc_t2_b2a.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b2b.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b2c.nsg13_lv_nmos[ids] + @n.xd.xmc_t2_b2d.nsg13_lv_nmos[ids]
  let kcl2 = abs(it2 - isum2)/it2
  if kcl2 > 1e-3
    set okall = 0
  end
  if $c > 0
    if it1 <= $ilast1
      set mono = 0
    end
    if it2 <= $ilast2
      set mono = 0
    end
    let st1 = (it1 - $ilast1)*1e6
    let st2 = (it2 - $ilast2)*1e6
    echo "dac_step_t1_code{$c}_ua = $&st1"
    echo "dac_step_t2_code{$c}_ua = $&st2"
  end
  set ilast1 = $&it1
  set ilast2 = $&it2
  let it1u = it1*1e6
  let it2u = it2*1e6
  echo "dac_itail1_code{$c}_ua = $&it1u"
  echo "dac_itail2_code{$c}_ua = $&it2u"
  echo "dac_vtail1_code{$c}_v = $&vt1"
  echo "dac_vtail2_code{$c}_v = $&vt2"
  if ($c = 0) | ($c = 7)
    let mmin = 1e6
    let m = (@n.xg1.xmc0.nsg13_lv_nmos[vds] - @n.xg1.xmc0.nsg13_lv_nmos[vdss])*1e3
    echo "dac_margin_code{$c}_g1_casc0_mv = $&m"
    if m < mmin
      let mmin = m
    end
    let m = (@n.xg1.xmb0.nsg13_lv_nmos[vds] - @n.xg1.xmb0.nsg13_lv_nmos[vdss])*1e3
    echo "dac_margin_code{$c}_g1_bot0_mv = $&m"
    if m < mmin
      let mmin = m
    end
    let m = (@n.xg2.xmc0.nsg13_lv_nmos[vds] - @n.xg2.xmc0.nsg13_lv_nmos[vdss])*1e3
    echo "dac_margin_code{$c}_g2_casc0_mv = $&m"
    if m < mmin
      let mmin = m
    end
    let m = (@n.xg2.xmb0.nsg13_lv_nmos[vds] - @n.xg2.xmb0.nsg13_lv_nmos[vdss])*1e3
    echo "dac_margin_code{$c}_g2_bot0_mv = $&m"
    if m < mmin
      let mmin = m
    end
    if $c = 7
      let m = (@n.xd.xmc_t1_b0a.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b0a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b0a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b0a.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b0a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b0a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b1a.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b1a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b1a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b1a.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b1a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b1a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b1b.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b1b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b1b_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b1b.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b1b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b1b_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b2a.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b2a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b2a.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b2a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b2b.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b2b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2b_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b2b.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b2b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2b_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b2c.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b2c.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2c_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b2c.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b2c.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2c_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t1_b2d.nsg13_lv_nmos[vds] - @n.xd.xmc_t1_b2d.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2d_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t1_b2d.nsg13_lv_nmos[vds] - @n.xd.xmb_t1_b2d.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t1_b2d_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b0a.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b0a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b0a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b0a.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b0a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b0a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b1a.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b1a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b1a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b1a.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b1a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b1a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b1b.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b1b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b1b_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b1b.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b1b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b1b_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b2a.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b2a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2a_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b2a.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b2a.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2a_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b2b.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b2b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2b_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b2b.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b2b.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2b_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b2c.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b2c.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2c_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b2c.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b2c.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2c_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmc_t2_b2d.nsg13_lv_nmos[vds] - @n.xd.xmc_t2_b2d.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2d_casc_mv = $&m"
      if m < mmin
      let mmin = m
    end
      let m = (@n.xd.xmb_t2_b2d.nsg13_lv_nmos[vds] - @n.xd.xmb_t2_b2d.nsg13_lv_nmos[vdss])*1e3
      echo "dac_margin_code{$c}_t2_b2d_bot_mv = $&m"
      if m < mmin
      let mmin = m
    end
    end
    let mminv = mmin
    echo "dac_margin_min_code{$c}_mv = $&mminv"
  end
  ac lin 1 5.8e9 5.8e9
  let y = 1/(v(r1p)-v(r1n))
  let gneg = -2*real(y)*1e3
  let cff = 2*imag(y)/w0*1e15
  echo "dac_gneg_code{$c}_ms = $&gneg"
  echo "dac_c_code{$c}_ff = $&cff"
  destroy all
end
echo "dac_monotonic = $mono"
echo "dac_op_ok = $okall"
.endc
.end
