* kp_gm: cross-coupled negative-conductance cell of kunpass, with its base tail sink
*
* In the filter rp and rn sit at vdd in DC (ends of a resonator ladder whose midpoint is vdd),
* so each pair device has VGS = vdd - V(tail). Differentially the pair shows -gm/2 between rp
* and rn, i.e. G_neg = gm - gds of one device from each side to the virtual ground; common
* mode sees two diodes (positive conductance).
*
* Pair: sg13_lv_nmos, w=7u l=0.13u, 4 fingers of 1.75 um, (the kit's RF model:
*   gate resistance and NQS, so the roll-off towards 3 f0 is modelled).
*   - L at the minimum: the pair's C loads the resonator (~24 fF a side against ~550 fF);
*     gds at L=0.13u costs ~7 % of gm (gm/gds ~15 at code 7), which is acceptable.
*   - W=7u sets two budgets that pull apart: gm/ID ~10 at code 7, tt (a wider pair runs
*     in weaker inversion) and VGS <= 0.72 V at code 7, ss (a narrower pair needs more
*     VGS; 6u gave 0.724 V at ss with the first cut's 0.255 mA tail). 7u: VGS(ss, code 7)
*     0.693 V at the present 0.205 mA tail (blk_gm); gm/ID is then 10.8 at tt, above the
*     plan's 9 to 10, since the tail was cut for r1's passivity at ss (signoff/pending).
*   - Drains on the inner diffusions (ng even), the smaller drain area loads rp/rn.
*   - Two separate instances (no m): each gets its own mismatch draw; ABBA in layout.
*
* Base sink (I_0), wide-swing cascode, the convention of kp_mirror:
*   bottom  sg13_lv_nmos l=1u, fingers of 1 um, gate vbn: 2.5 uA per finger (per um of W)
*   cascode sg13_lv_nmos l=0.5u, fingers of 2 um (2 um of cascode W per um of bottom W), gate vbc
*   I_0 = 2.5 uA x N0 fingers; N0 = 40 -> I_0 = 100 uA (per device 50 uA: G_neg ~0.60 mS, tt;
*   code 0 then sits near -0.5 dB gain at tt and keeps 7.0 GHz rejection at ff, B4).
*   To change I_0: set ng=N0 and w=N0 um on XMB0, ng=N0 and w=2*N0 um on XMC0, and their
*   as/ad/ps/pd by the kit's rule below.
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; wf = w/ng):
*   ng odd : as=ad=wf*(z1+(ng-1)/2*z2)   ps=pd=2*(wf*((ng-1)/2+1)+z1+(ng-1)/2*z2)
*   ng even: as=wf*(2*z1+(ng-2)/2*z2)  ad=wf*z2/2*ng  ps=2*(wf*(2+(ng-2)/2)+2*z1+(ng-2)/2*z2)
*            pd=(wf+z2)*ng
*
.subckt kp_gm rp rn tail vbn vbc vss
* cross-coupled pair: M1 drives rp from rn, M2 drives rn from rp
XM1 rp g1 tail vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XM2 rn g2 tail vss sg13_lv_nmos w=7u l=0.13u ng=4 as=1.855p ad=1.33p ps=12.62u pd=8.52u
XRG1 rn g1 vss rppd w=1u l=2.06u b=0
XRG2 rp g2 vss rppd w=1u l=2.06u b=0
* base sink I_0 = 40 x 2.5 uA: cascode holds the bottom's drain at vbc - VGS, so the bottom
* sees the reference's VDS whatever the tail does (tail >= 0.36 V at ss)
XMC0 tail vbc s0 vss sg13_lv_nmos w=96u l=0.5u ng=48 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XMB0 s0 vbn vss vss sg13_lv_nmos w=48u l=1u ng=48 as=7.9p ad=7.6p ps=57.8u pd=55.2u
.ends kp_gm
