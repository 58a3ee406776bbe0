* kp_sbias: the sensing chain's biases from local resistors, all off with ten low (design notes: docs/sense-chain.md)
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
.subckt kp_sbias ten vb vbn vcm vcl vq vdd vss
* enable: tenb = not ten
XMTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* head switch: 20 um PMOS, gate tenb (on with ten high), shared by every reference branch
XMEN vdd_en tenb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* vb: the detectors' base bias, a replica of a detector HBT fed by RB (~71 kohm, ~7 uA at tt);
* CVB (~1.4 pF) holds it against the bases' RF return; its noise is common to both detectors
XRB vdd_en vb vss rhigh w=0.5u l=21.8u b=0
XQVB vb vb vss vss npn13G2 Nx=1 selft=0
XCVB vb vss cap_cmim w=30u l=30u
XMPB vb tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbn: kp_cmp's tails and the pilot-check sinks, a 20 um / 1 um diode fed by RN (~35 kohm, ~20 uA
* at tt, 1 uA per um of an l=1u sink), from the preamp loads' kind of resistor
XRN vdd_en vbn vss rhigh w=0.5u l=10.6u b=0
XMRN vbn vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XCBN vbn vss cap_cmim w=10u l=10u
XMPN vbn tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vcl ~0.5 vdd_en (latch inputs) and vcm ~0.42 vdd_en (preamp inputs) while az=1; RC3 pulls
* them to vss with ten low; one node for both sides of each: their noise is common mode
XRC1 vdd_en vcl vss rhigh w=0.5u l=40u b=0
XRC2 vcl vcm vss rhigh w=0.5u l=6.3u b=0
XRC3 vcm vss vss rhigh w=0.5u l=33.6u b=0
XCCL vcl vss cap_cmim w=14u l=14u
XCCM vcm vss cap_cmim w=14u l=14u
* vq: the gain stages' base bias (kp_rfamp), a replica of half a pair (XQR, with two of the tail's
* resistors in series for a tail that carries two devices' current), fed by RQ (rppd, the
* loads' kind: the gain ~ Ic RL / UT keeps the resistor corner out), ~69 uA at tt
XRQ vdd_en vq vss rppd w=0.5u l=8.4u b=0
XQR vq vq eq vss npn13G2 Nx=1 selft=0
XRTR1 eq mq vss rppd w=1u l=3u b=0
XRTR2 mq vss vss rppd w=1u l=3u b=0
XCQ vq vss cap_cmim w=10u l=10u
XMPQ vq tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kp_sbias
