# kp_mirror: wide-swing cascode bias of kunpass (vbn, vbd and vbc for every sink)

The design note of `spice/kp_mirror.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

iref: 50 uA from a bench source tied to vdd, into the iref pin.

Sink convention (kp_gm, kp_dac and the output buffer copy it):
  bottom  sg13_lv_nmos l=1u, fingers of w=1u, gate vbn (vbd in the DAC): 2.5 uA per um of W
  cascode sg13_lv_nmos l=0.5u, fingers of w=2u, gate vbc: 2 um of cascode W per um of bottom W
          (one 2 um cascode finger per 1 um bottom finger, same ng), drain = the sink's output
  A sink of N um carries N x 2.5 uA (the reference diode is 20 um / 1 um at 50 uA).
  The bottom's VDS is vbc - VGS(cascode), the same in every sink and in the reference, so the
  mirror holds whatever the output does. At ss, code 7 (tail 0.387 V) the tail sinks keep
  69 mV beyond VDSAT (blk_dac). With the first cut's larger tail (0.37 V at code 7) 100
  mismatch samples of blk_dac at ss (seed 1) kept >= 51 mV.
  Why these sizes: l=1u bottom for output resistance and matching, at 2.5 uA/um it sits in
  weak-to-moderate inversion (VDSAT ~0.13 V at ss); the 2:1 cascode at l=0.5u keeps its own
  VDSAT near its weak-inversion floor (~0.10 V at ss) with little area.

Reference (Sooch): iref -> MC0 (cascode, gate vbc) -> MB0 (bottom, gate vbd); vbd is the
  drain of MC0 through R0. R0 carries no DC current (vbd feeds only gates), so vbd = V(iref);
  it keeps iref and vbd distinct nets for LVS. At ff the reference cascode runs below its
  VDSAT (vbd ~0.295 V): its source sits lower than the sinks' and the copies run +2.4 to
  +3.3 % hot there; tt and ss are within 1 %.

Two bias lines (design review E2; architecture, "Mode changes"). A loss bit that turns on
  connects its units' gates (up to 154 um2 at code 0 -> 7) to the DAC's line, and they take
  their charge from it. On one shared vbn (~22 pF with the buffer's sinks) that charge was a
  9 mV step in every current, recovering with C/gm of MB0 (~21 ns): code_step settled in
  73 / 94 / 81 ns at tt / ss / ff. A bigger decap there lowers the step but lengthens the
  recovery, which set the time. Now:
  vbd, the fast line: MB0's own gate, the DAC's switches and CD, nothing else. The units'
    charge comes from iref through R0: vbd falls by 150 / 167 / 132 mV at the edge and is
    back within 1 mV after 15 to 17 ns (extracted, tt / ss / ff). Only the units that are
    switching see it; code_step settles in 17 / 21 / 17 ns.
  vbn, the slow line (the port): the base sinks, the buffer's sinks and MS (so vbc too),
    fed from vbd through RI1 + RI2. No DC current flows there, so vbn = vbd but for the
    gates' leakage through RI: 0.24 / 0.14 / 0.46 mV low at tt / ss / ff (at ff the base
    and buffer sinks run about 1.2 % low, gain_top -0.024 dB). Its ~20 pF behind ~110 kohm
    (2 us) give up little of the units' charge: vbn moves by under 1 mV during a code step
    (mostly vbc's dip through the buffer's sinks) and keeps 0.2 to 0.3 mV of it for
    microseconds, a few hundredths of a dB of gain.
  CD (MIM 22 x 14.7 um, 0.49 pF): the reference loop's compensation. Its unity gain is
    gm(MB0)/C(vbd), its second pole R0 with the iref node's ~40 fF. With MB0's gate alone
    at code 0, vbd's response to iref peaked 2.6 dB near 0.8 GHz at ss; with CD, 0.1 to
    0.2 dB (at code 7 it peaks 2.5 dB near 7.5 MHz through vbc and the units' cascodes,
    with or without CD; the shared vbn peaked 1.3 to 1.5 dB there). A larger CD lowers
    vbd's dip but slows its recovery (tau = C/gm) and lengthens the dip that RI passes on
    to vbn, so it is kept to what the loop needs.
  RI (rhigh, two 0.5 x 20 um bars, 82 to 136 kohm over the corners): large against
    1/gm(MB0) (~1.5 kohm), so vbn gives up little of the units' charge; small enough that
    the gates' leakage (a few nA at ff) costs under half a mV.

vbc generator: MS (a sink without cascode on the slow line vbn, so vbc = 0 is no stable
  state) pulls ~27 uA through the PMOS mirror MP1/MP2 into the diode MV. MV (w=1.4u
  l=1u, strong inversion) puts vbc ~0.22 V above the cascodes' VGS at ss, centring the
  bottoms' VDS - VDSAT and the cascodes' VDS - VDSAT (tail at 0.36 V) at ss, the corner
  with the least headroom.
  Overhead beyond iref: 56 to 62 uA (MS branch + MV branch), budget 300 uA.

Junctions by the kit's rule (z1=0.34u, z2=0.38u; see kp_gm).
