* kp_det: one envelope detector of the sensing chain, full wave, its load travelling with it (design notes: docs/sense-chain.md)
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
.subckt kp_det gp gn out th ten vb vbn vdd vss
XMTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* load: head switch, ~20 kohm (~0.28 V at the pair's ~14 uA, tt, ~0.41 V with the pilot)
XMH hd tenb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRL hd out vss rhigh w=0.5u l=6.05u b=0
* 1.25 pF: tau = RL (CF + kp_cmp's 0.25 pF) ~30 ns; 8 clocks leave ~0.5 % of the last phase
XCF out vss cap_cmim w=28.8u l=28.8u
* the pair: HBTs (Nx=1) at ~7 uA each (tt), exp(v / UT): 1.7x the detection of a weak-inversion
* MOS (n ~1.3) at the same current and shot noise. Self-heating off: ~6 uW a device
XQDP out xp vss vss npn13G2 Nx=1 selft=0
XQDN out xn vss vss npn13G2 Nx=1 selft=0
* coupling from the gain stage's collectors (100 fF against the base's ~4 fF)
XCGP gp xp cap_cmim w=8.16u l=8.16u
XCGN gn xn cap_cmim w=8.16u l=8.16u
* base bias from vb, ~9 kohm: 0.1 mS on the gain stage's output; its noise through gm is ~0.3 %
* of the devices' shot noise
XRGP xp vb vss rhigh w=0.5u l=2.75u b=0
XRGN xn vb vss rhigh w=0.5u l=2.75u b=0
* pilot-check threshold I_th (~0.13 uA on vbn), switched onto out by th: ~10 dB and more under a
* -20 dBm pilot's detection; drawn on both detectors, so each output carries its junction
XMTS out th tk vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTK tk vbn vss vss sg13_lv_nmos w=0.3u l=2.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* idle hold (T9): smallest device; off while tuning, its junction the same on both detectors
XMOL out tenb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
.ends kp_det
