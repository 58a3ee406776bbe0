* kp_det: one envelope detector of the sensing chain (two instances; the swap hands each
*   to each path in turn, design review T1)
*
* Full wave: XMDP and XMDN (sources at vss, gates gp and gn: the p and n side of a path's
*   pair) share the drain node out; each gate sits at vb through its own resistor. Near
*   weak inversion the drain current is I0 exp(v / n UT), and a tone of amplitude A a side
*   raises its average by I0 (A / n UT)^2 / 4 per device: the detection. The load travels
*   with the core: XMH (head switch) and RL to vdd, CF to vss; the swap then cancels every
*   static term of the pair (its threshold and load mismatch: phase A minus phase B is
*   [f1 + f2](in) - [f1 + f2](out)).
*
* Sizes and the noise budget (design review T2). At the flip the gates see A ~17 to 19 mV a
*   side (28 mV at the pins x 0.9016 x C_T / (C_T + Cp)). Per dB of ratio the decision
*   moves by 0.46 x the detection; what it must beat, each sampled once in each phase:
*   - the devices' own shot noise, 2 q I: sigma_dB ~ 8.7 (n UT / A)^2 sqrt(q / (I tau));
*   - the gate resistors' 4 k T R at low frequency, through gm (not cancelled: the swap
*     moves at 160 ns, the noise is white up to the detector's band): sigma_dB ~
*     sqrt(2 k T R / tau) x 2 n UT / (0.23 A^2), the same in any inversion level;
*   - RL's 4 k T / RL (~15 % of the shot noise at 0.35 V of drop).
*   XMD: 32 um / 0.13 um (eight 4 um fingers) at ~50 uA: gm/ID ~22 (n UT ~36 mV at tt) with
*     only ~5 fF of gate (cgg at 40 uA: 3.9 fF); minimum length, since at a given current and
*     inversion level the gate charge grows as L^2 and every fF of Cp costs gate amplitude.
*   RG (rhigh 0.5 x 1.75 um, ~6 kohm; in parallel with kp_tap's path resistor, ~3 kohm):
*     small for a bias resistor, on purpose (its noise above); with ~52 fF on the path node
*     it costs ~1 % of the amplitude. The detectors' own threshold mismatch (sigma ~2 mV,
*     about 2 dB of ratio in a single phase) is what the swap, not the size, takes out.
*   RL (rppd 1 x 13 um, ~3.5 kohm) and CF (MIM 54 x 54 um, 4.4 pF): 0.35 V of drop at
*     100 uA; tau = RL (CF + kp_cmp's input capacitor while az=1) ~20 ns in phase A and
*     ~15 ns in phase B, so 160 ns of a phase settle to ~e^-8: the loop's 8-clock wait.
*   XMTS/XMTK: the pilot-check threshold I_th (~0.6 uA, an l=1u sink of 0.6 um on vbn, the
*     1 uA-per-um rail of kp_sbias), switched onto out by th: a detection ~10 dB below the
*     nominal pilot's (~6 uA at 25 mV a side). Drawn on both detectors, so the junction it
*     adds to out is the same on each.
* ten low: XMH off, vb at vss (kp_sbias): no current but leakage.
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
*
.subckt kp_det gp gn out th ten vb vbn vdd vss
XMTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMH hd tenb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRL hd out vss rhigh w=0.5u l=12.25u b=0
XCF out vss cap_cmim w=12.9u l=12.9u
XMDP out gp vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMDN out gn vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XRGP gp vb vss rhigh w=0.5u l=3u b=0
XRGN gn vb vss rhigh w=0.5u l=3u b=0
XMTS out th tk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTK tk vbn vss vss sg13_lv_nmos w=0.3u l=13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kp_det
