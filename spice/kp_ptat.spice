* kp_ptat: the DAC units' reference current, iref x R_rsil / R_rppd: 1.46x from -40 to 85 C
* design note: docs/design/kp_ptat.md
.subckt kp_ptat iout vbn vbc vdd vss
* iref's copy, twice: a 40 um sink of the mirror's convention on vbn/vbc (100 uA), into PD;
* twice the reference's area for the copy's match (its error goes 1:1 into the output)
XSC pd vbc s1 vss sg13_lv_nmos w=80u l=0.5u ng=40 as=15.8p ad=15.2p ps=99.8u pd=95.2u
XSB s1 vbn vss vss sg13_lv_nmos w=40u l=1u ng=40 as=7.9p ad=7.6p ps=57.8u pd=55.2u
* PD/PI 1:1, 80 um / 2 um
XPD pd pd vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
XPI na pd vdd vdd sg13_lv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
* R1: rsil, 160 squares, ~1.1 kohm at 27 C: na 0.09 to 0.15 V
XR1 na vss vss rsil w=0.5u l=80u b=0
* the amplifier's tail, a quarter of PD (25 uA)
XPT tp pd vdd vdd sg13_lv_pmos w=20u l=2u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
* PMOS pair (inputs near vss), 80 um / 2 um: its offset on na ~0.1 V is the law's error
XM1 x1 na tp vdd sg13_lv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
XM2 x2 vb tp vdd sg13_lv_pmos w=80u l=2u ng=10 as=17.6p ad=15.2p ps=100.4u pd=83.8u
* load mirror, l=4u for its match; the output x2 drives NB
XN1 x1 x1 vss vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XN2 x2 x1 vss vss sg13_lv_nmos w=16u l=4u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* the loop's dominant pole at x2, 0.6 pF
XCC x2 vss cap_cmim w=20u l=20u
* NB: follower that carries I2 from PQ into R3 (the amplifier's systematic offset,
* -1.7 to -3.7 mV over the corners, is part of the law as centred)
XNB nq x2 vb vss sg13_lv_nmos w=40u l=1u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
* R3 (rppd, 13 squares, ~3.4 kohm at 27 C). Part of it in rhigh steepens the law but hands
* ff more current than ss at 85 C (rhigh +-25 %): ss at 85 C gets more without it
XR3 vb vss vss rppd w=2u l=26.1u b=0
* PQ and its two copies to the output: 2 x I2, 40 um / 2 um each
XPQ nq nq vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XPOa iout nq vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XPOb iout nq vdd vdd sg13_lv_pmos w=40u l=2u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
.ends kp_ptat
