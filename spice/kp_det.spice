* kp_det: one envelope detector of the sensing chain (two instances; the swap hands each
*   to each path in turn, design review T1)
*
* Full wave: XMDP and XMDN (sources at vss) share the drain node out; their gates xp, xn take
*   the p and n side of a path's pair through XCGP/XCGN and sit at vb through XRGP/XRGN. In
*   weak inversion the drain current is I0 exp(v / n UT), and a tone of amplitude A a side
*   raises its mean by I0 (A / n UT)^2 / 4 a device: the detection. The load travels with the
*   core: XMH (head switch) and RL to vdd, CF to vss; the swap then cancels every static term
*   of the pair (threshold and load mismatch: phase A minus phase B is [f1 + f2](in) -
*   [f1 + f2](out)).
*
* Sizes (design review T2). At the flip the gates see A ~12 mV a side at tt (28 mV at the
*   pins x 0.9016 x ~0.49 of tap, switch and coupling); per dB of ratio the decision moves by
*   0.46 x the detection. Each gate's capacitance loads the path node (kp_tap) and costs
*   amplitude and pin load, and the kit's lv NMOS has ~1 fF a um of overlap and fringe at
*   any current (32 um: 33 fF measured at the gate; the first cut's 32 um device at 50 uA
*   left 0.33 of the pin's amplitude on the gate). So the device is small and in weak
*   inversion, where both of its noise figures are best at a given width:
*   XMD: 4 um / 0.13 um (two 2 um fingers) at ~7 uA (tt): gm/ID ~22; sqrt(ID) / (d2I/dV2),
*     the shot-noise figure, is flat within 10 % from 4 to 10 uA and 40 % worse at 50 uA;
*     gm / (d2I/dV2), the gate-resistor figure, is 50 mV at 4 uA and 120 mV at 45 uA.
*   XCG (MIM 8.16 um square, ~100 fF): the gate's own DC at vb, the switches' at 0 V
*     (kp_rfsw); 100 fF against the gate's ~5 fF keeps 94 % of the amplitude, and the switch
*     side sees their series ~5 fF.
*   XRG (rhigh 0.5 x 0.83 um, ~3 kohm to vb): its 4 k T R at low frequency sits on the gate
*     and passes straight through gm; its share of the spread is sqrt(2 k T R / tau) x
*     2 gm/(d2I/dV2) / (0.23 A^2) ~0.1 dB (1 sigma) at 3 kohm, the devices' shot noise
*     sqrt(q / tau) x sqrt(ID)/(d2I/dV2) x 8.7 / A^2 ~0.2 dB; the bench sense_noise reads
*     0.23 / 0.46 dB (1 sigma) at tt / ff in all, against 0.017 dB that the architecture's
*     budget allows (T2 not met: the gate that the 10 fF pin budget allows holds ~4 uA of
*     weak inversion, where the plan assumed ~100 uA). Smaller costs amplitude
*     (omega R C ~11 at 106 fF: 0.4 %) and loads the pins while tuning (~0.1 mS a pin, a
*     0.03 dB gain step between tuning and idle); larger adds noise as sqrt(R).
*   XRS (rhigh 0.5 x 30 um, ~100 kohm): the input side's DC at vss when both switches are open.
*   RL (rhigh 0.5 x 12.25 um, ~40 kohm) and CF (MIM 12.9 um square, 0.25 pF): 0.55 V of drop
*     at ~14 uA (0.41 V at ss); tau = RL (CF + kp_cmp's 0.25 pF input capacitor while az=1)
*     ~20 ns in phase A and ~11 ns in phase B, so 160 ns of a phase settle to ~e^-8 (the
*     loop's 8-clock wait). The detection is ~4.5 mV at the pilot (tt).
*   XMTS/XMTK: the pilot-check threshold I_th, an l=26u sink of 0.3 um on vbn (1 uA per
*     square in kp_sbias: ~12 nA), switched onto out by th: ~0.3 mV, a detection ~12 dB below
*     the sense bench's pilot (~4.5 mV at 56 mV differential on the input pins), so ~10 dB
*     below a -20 dBm pilot's (44.7 mV at a matched input): the check passes a -23 dBm pilot
*     and stops at about -30 dBm. At l=13u (~23 nA, 9 dB below 56 mV's) a -23 dBm pilot read
*     as none in the tune bench (docs/failures.md). Drawn on both detectors, so the junction it
*     adds to out is the same on each.
* ten low: XMH off, vb at vss (kp_sbias): no current but leakage. XMOL holds out (and hd,
*   through RL) at vss: without it out had no DC path but the off devices' leakage, and the
*   filter's DC solve failed in mismatch (design review T9).
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
*
.subckt kp_det gp gn out th ten vb vbn vdd vss
XMTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH hd tenb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRL hd out vss rhigh w=0.5u l=12.25u b=0
XCF out vss cap_cmim w=18.2u l=18.2u
XMDP out xp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMDN out xn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCGP gp xp cap_cmim w=8.16u l=8.16u
XCGN gn xn cap_cmim w=8.16u l=8.16u
XRGP xp vb vss rhigh w=0.5u l=2.75u b=0
XRGN xn vb vss rhigh w=0.5u l=2.75u b=0
XMTS out th tk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTK tk vbn vss vss sg13_lv_nmos w=0.3u l=4u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* idle hold (T9): smallest device; off while tuning, its junction the same on both detectors
XMOL out tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kp_det
