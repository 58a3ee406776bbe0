* kp_mirror: wide-swing cascode bias of kunpass (vbn, vbc for every sink)
*
* iref: 50 uA from a bench source tied to vdd, into the iref pin.
*
* Sink convention (kp_gm, kp_dac and the output buffer copy it):
*   bottom  sg13_lv_nmos l=1u, fingers of w=1u, gate vbn:   2.5 uA per um of W
*   cascode sg13_lv_nmos l=0.5u, fingers of w=2u, gate vbc: 2 um of cascode W per um of bottom W
*           (one 2 um cascode finger per 1 um bottom finger, same ng), drain = the sink's output
*   A sink of N um carries N x 2.5 uA (the reference diode is 20 um / 1 um at 50 uA).
*   The bottom's VDS is vbc - VGS(cascode), the same in every sink and in the reference, so the
*   mirror holds whatever the output does. At ss, code 7 (tail 0.387 V) the tail sinks keep
*   69 mV beyond VDSAT (blk_dac). With the first cut's larger tail (0.37 V at code 7) 100
*   mismatch samples of blk_dac at ss (seed 1) kept >= 51 mV.
*   Why these sizes: l=1u bottom for output resistance and matching, at 2.5 uA/um it sits in
*   weak-to-moderate inversion (VDSAT ~0.13 V at ss); the 2:1 cascode at l=0.5u keeps its own
*   VDSAT near its weak-inversion floor (~0.10 V at ss) with little area.
*
* Reference (Sooch): iref -> MC0 (cascode, gate vbc) -> MB0 (bottom, gate vbn); vbn is the
*   drain of MC0 through R0. R0 carries no DC current (vbn feeds only gates), so vbn = V(iref);
*   with the gate capacitance of all sinks it filters the reference, and it keeps iref and vbn
*   distinct nets for LVS. Loop: dominant pole gm(MB0)/C(vbn), second 1/(R0 C(iref)) > 1 GHz.
*   At ff the reference cascode runs below its VDSAT (vbn ~0.295 V): its source sits lower
*   than the sinks' and the copies run +2.4 to +3.3 % hot there; tt and ss are within 1 %.
*
* vbc generator: MS (a vbn sink without cascode, so vbc = 0 is no stable state) pulls ~27 uA
*   through the PMOS mirror MP1/MP2 into the diode MV. MV (w=1.4u l=1u, strong inversion)
*   puts vbc ~0.22 V above the cascodes' VGS at ss, centring the bottoms' VDS - VDSAT and the
*   cascodes' VDS - VDSAT (tail at 0.36 V) at ss, the corner with the least headroom.
*   Overhead beyond iref: 56 to 62 uA (MS branch + MV branch), budget 300 uA.
*
* Junctions by the kit's rule (z1=0.34u, z2=0.38u; see kp_gm).
*
.subckt kp_mirror iref vbn vbc vdd vss
* reference: one cascode finger per bottom finger, as in every sink
XMC0 iref vbc n1 vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMB0 n1 vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* link iref -> vbn: no DC current; ~2 kohm with the gates' pF gives a pole of some MHz
XR0 iref vbn vss rppd w=0.5u l=4u b=0
* vbc generator
XMS ps vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMP1 ps ps vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMP2 vbc ps vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMV vbc vbc vss vss sg13_lv_nmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
.ends kp_mirror
