blk_mirror: kp_mirror accuracy over vdd 1.08 to 1.32 V
* iref 50 uA from vdd into kp_mirror. Two copies are measured against their ideal ratio
* to iref (20 um reference, 2.5 uA per um of bottom W):
*   I_0 sink: kp_gm's base sink (40 um, ideal 100 uA) under its own pair, rp/rn held at
*     vdd by 1 H ideal inductors, so its drain sits at the real tail voltage;
*   unit sink: kp_dac at code 1 (one 6 um unit a tail, ideal 15 uA), both tails held at
*     the gm cell's tail voltage by a VCVS (current read through a 0 V source).
* Error in percent = I / (ratio x 50 uA) - 1. Overhead = the mirror's own vdd current
* beyond iref. The unit's figure includes the leakage of the six units that are off at
* code 1 (gate at vss; ~0.35 uA at ff, 85 C), as the DAC's tail current does.
* Failed operating points: the gm cell's supply must carry its base sink's current.

vdg vdg 0 {vdd}
vdm vdm 0 {vdd}
vdb vdb 0 {vdd}
iref vdm iref dc 50u
xm iref vbn vbd vbc vdm 0 kp_mirror
lg1 vdg rp 1
lg2 vdg rn 1
xg rp rn tailg vbn vbc 0 kp_gm
* kp_dac's supply and bit 0 from vdb (code 1); its tails copy the gm tail
xd t1 t2 vdb 0 0 vbd vbc vdb 0 kp_dac
vm1 t1 e1 0
e1 e1 0 tailg 0 1
vm2 t2 e2 0
e2 e2 0 tailg 0 1

.control
set num_threads=1
set okall = 1
set emax = 0
foreach t 108 114 120 126 132
  let vv = $t/100
  alter vdg dc = $&vv
  alter vdm dc = $&vv
  alter vdb dc = $&vv
  op
  let i0 = -i(vdg)
  let iu1 = -i(vm1)
  let iu2 = -i(vm2)
  let kcl = abs(i0 - @n.xg.xmc0.nsg13_lv_nmos[ids])/i0
  if kcl > 1e-3
    set okall = 0
  end
  let e0 = (i0/100e-6 - 1)*100
  let eu1 = (iu1/15e-6 - 1)*100
  let eu2 = (iu2/15e-6 - 1)*100
  let ovh = (-i(vdm) - 50e-6)*1e6
  let vbnv = v(vbn)
  let vbcv = v(vbc)
  let vtl = v(tailg)
  echo "mir_i0_err_v{$t}_pct = $&e0"
  echo "mir_iu1_err_v{$t}_pct = $&eu1"
  echo "mir_iu2_err_v{$t}_pct = $&eu2"
  echo "mir_vbn_v{$t}_v = $&vbnv"
  echo "mir_vbc_v{$t}_v = $&vbcv"
  echo "mir_vtail_v{$t}_v = $&vtl"
  echo "mir_overhead_v{$t}_ua = $&ovh"
  let a = abs(e0)
  if a > $emax
    set emax = $&a
  end
  let a = abs(eu1)
  if a > $emax
    set emax = $&a
  end
  destroy all
end
echo "mir_err_max_pct = $emax"
echo "mir_op_ok = $okall"
.endc
.end
