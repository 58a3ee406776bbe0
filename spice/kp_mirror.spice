* kp_mirror: wide-swing cascode bias of kunpass (vbn, vbd and vbc for every sink)
* design note: docs/design/kp_mirror.md
.subckt kp_mirror iref vbn vbd vbc vdd vss
* reference: one cascode finger per bottom finger, as in every sink
XMC0 iref vbc n1 vss sg13_lv_nmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
XMB0 n1 vbd vss vss sg13_lv_nmos w=20u l=1u ng=20 as=4.1p ad=3.8p ps=30.2u pd=27.6u
* link iref -> vbd: no DC current; ~2 kohm, its second pole with the iref node above 1 GHz
XR0 iref vbd vss rppd w=0.5u l=4u b=0
* vbd's compensation, 0.49 pF (see above); top plate on vbd
XCD vbd vss cap_cmim w=22u l=14.7u
* vbd -> vbn: 2 x 40 squares of rhigh, ~110 kohm, no DC current
XRI1 vbd ri vss rhigh w=0.5u l=20u b=0
XRI2 ri vbn vss rhigh w=0.5u l=20u b=0
* vbc generator
XMS ps vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XMP1 ps ps vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMP2 vbc ps vdd vdd sg13_lv_pmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u
XMV vbc vbc vss vss sg13_lv_nmos w=1.4u l=1u ng=1 as=0.476p ad=0.476p ps=3.48u pd=3.48u
.ends kp_mirror
