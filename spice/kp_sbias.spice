* kp_sbias: the sensing chain's biases, enabled by ten (tune mode; architecture, "Beyond the
* specification", part 2)
*
* Local references from resistors, not from the filter's bias lines: the chain's wake-up and
* its currents never move vbn/vbc of the core. ten low: the head switch is off, every rail
* is pulled to vss, nothing carries current (the chain's idle row: <= 1 uA at ff).
*
*   vdd_en  vdd through XMEN (PMOS 20 um, gate tenb), shared by every reference branch.
*   vb      the detectors' gate bias: a diode-connected replica of a detector device
*           (kp_det: 4 um / 0.13 um, two 2 um fingers), fed from vdd_en by RB (rhigh 0.5 x
*           50.5 um, ~164 kohm): (vdd - vb) / RB ~5 uA at tt; the detector devices run a
*           little hotter (~7 uA) at their 0.6 V of VDS (DIBL). Same size and finger, so vb
*           tracks their threshold over the corners (0.42 V tt, 0.50 V ss). CVB (MIM 30 um
*           square, ~1.4 pF) holds vb against the gates' RF return and the switches' charge;
*           1/gm of the diode (~7 kohm) x CVB ~10 ns, inside the loop's 16 clocks of wake-up.
*           vb's own noise is common to both detectors and leaves V(d1) - V(d2).
*   vbn     the NMOS rail of kp_cmp's tails and kp_det's pilot-threshold sinks: a diode
*           XMRN (20 um / 1 um, twenty 1 um fingers) fed by RN (rhigh 0.5 x 10.6 um, ~35 kohm),
*           ~20 uA at tt (1 uA per um of an l=1u sink). A current from a resistor of the same
*           kind as the preamp's loads keeps their drop (and the gain) near the same at every
*           resistor corner.
*   vcl/vcm the comparator's references while az=1: vcl (latch inputs) ~0.5 vdd_en and vcm
*           (preamp inputs) ~0.42 vdd_en, from three rhigh bars (40, 6.3 and 33.6 um; ~4.6 uA),
*           each decoupled by a MIM (14 um square, 0.3 pF). One node for both sides of each:
*           their noise is common mode. vcm low enough that the pairs keep ~0.25 V of VDS at ss.
*
* Junctions by the kit's rule (z1=0.34u outer, z2=0.38u inner diffusion; see kp_gm).
*
.subckt kp_sbias ten vb vbn vcm vcl vq vdd vss
* enable: tenb = not ten
XMTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* head switch: 20 um PMOS, gate tenb (on with ten high)
XMEN vdd_en tenb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* vb: replica of a quarter detector device, diode-connected, fed by RB
XRB vdd_en vb vss rhigh w=0.5u l=50.5u b=0
XMVB vb vb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XCVB vb vss cap_cmim w=30u l=30u
XMPB vb tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vbn: 20 um / 1 um diode fed by RN
XRN vdd_en vbn vss rhigh w=0.5u l=10.6u b=0
XMRN vbn vbn vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
XCBN vbn vss cap_cmim w=10u l=10u
XMPN vbn tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* vcm: half of vdd_en; RC2 pulls it to vss when ten is low
XRC1 vdd_en vcl vss rhigh w=0.5u l=40u b=0
XRC2 vcl vcm vss rhigh w=0.5u l=6.3u b=0
XRC3 vcm vss vss rhigh w=0.5u l=33.6u b=0
XCCL vcl vss cap_cmim w=14u l=14u
XCCM vcm vss cap_cmim w=14u l=14u
* vq: the RF gain stages' base bias (kp_rfamp): a replica of half a pair (XQR, Nx=1, with two of
* the tail's resistors in series for the tail that carries two devices' current), fed by RQ
* (rppd, the loads' kind: gain ~ Ic RL / UT keeps the resistor corner out) ~65 uA at tt
XRQ vdd_en vq vss rppd w=0.5u l=8.4u b=0
XQR vq vq eq vss npn13G2 Nx=1 selft=0
XRTR1 eq mq vss rppd w=1u l=3u b=0
XRTR2 mq vss vss rppd w=1u l=3u b=0
XCQ vq vss cap_cmim w=10u l=10u
XMPQ vq tenb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kp_sbias
