# kp_gm: cross-coupled negative-conductance cell of kunpass, with its base tail sink

The design note of `spice/kp_gm.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

In the filter rp and rn sit at vdd in DC (ends of a resonator ladder whose midpoint is vdd),
so each pair device has VGS = vdd - V(tail). Differentially the pair shows -gm/2 between rp
and rn, i.e. G_neg = gm - gds of one device from each side to the virtual ground; common
mode sees two diodes (positive conductance).

Pair: sg13_lv_nmos w=9u l=0.13u a device, 4 fingers of 2.25 um, the kit's plain MOS model
  (no rfmode), written finger by finger: the form that the extraction gives back (Magic
  writes one instance a finger). One ng=4 instance is not the same at 8 GHz: it read r1's
  own net conductance at ss 0.046 mS higher than its fingers (docs/failures.md), and its
  G_neg at code 7, tt 1.18 mS against the fingers' 1.01 mS (blk_gm). Junctions as drawn:
  each finger has half of a shared 0.38 um strip on each side (0.4275 pF).
  - L at the minimum: the pair's C loads the resonator (48 fF a side at code 7, tt, with its
    gate resistors, against ~550 fF);
    gds at L=0.13u costs ~7 % of gm, which is acceptable.
  - W=9u sets two budgets that pull apart: gm/ID >= 9 at code 7, tt (a wider pair runs
    in weaker inversion; 10.3 at 312.5 uA) and VGS <= 0.72 V at code 7, ss (a narrower
    pair needs more VGS: 7 um left the tail at 0.345 V with a 347 uA top code; 9 um keeps
    0.379 V at 312.5 uA; blk_gm prints both).
  - Separate instances (no m): each finger gets its own mismatch draw, as drawn; ABBA in
    layout (layout/kp_pair.py: two pieces of two fingers a device).
Gate resistors RG1/RG2, rppd 1u x 2u (~580 ohm), in series with each cross-coupled
  gate: with the pair's Cgs they roll G_neg off above f0, so the cell's negative
  conductance is spent near 5.8 GHz and not near 8 GHz, where r1's bare ladder is least
  lossy (about 1.2 mS, series R dominant) and sets r1's passivity at ss. The plain pair
  without them kept only 0.032 mS of r1's own net conductance at code 7, ss
  (docs/failures.md); with them the top code is raised to make up G_neg at f0 (kp_dac),
  and by 15 GHz the cell is a loss: G_neg -0.71 mS at code 7, tt (blk_gm). Poly, drawn
  beside the pair: no extra device junction on rp/rn.

Base sink (I_0), wide-swing cascode, the convention of kp_mirror:
  bottom  sg13_lv_nmos l=1u, fingers of 1 um, gate vbn: 2.5 uA per finger (per um of W)
  cascode sg13_lv_nmos l=0.5u, fingers of 2 um (2 um of cascode W per um of bottom W), gate vbc
  I_0 = 2.5 uA x N0 fingers; N0 = 48 -> I_0 = 120 uA, so that code 0 (G_neg against the
  gate resistors' roll-off) keeps its gain near -1.5 dB at tt and the 7.0 GHz rejection
  at ff (B4).
  To change I_0: set ng=N0 and w=N0 um on XMB0, ng=N0 and w=2*N0 um on XMC0, and their
  as/ad/ps/pd by the kit's rule below; the layout script (layout/kp_sinks.py) has N0.

Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; wf = w/ng):
  ng odd : as=ad=wf*(z1+(ng-1)/2*z2)   ps=pd=2*(wf*((ng-1)/2+1)+z1+(ng-1)/2*z2)
  ng even: as=wf*(2*z1+(ng-2)/2*z2)  ad=wf*z2/2*ng  ps=2*(wf*(2+(ng-2)/2)+2*z1+(ng-2)/2*z2)
           pd=(wf+z2)*ng
