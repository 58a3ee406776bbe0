* kp_gm: cross-coupled negative-conductance cell of kunpass, with its base tail sink
* design note: docs/design/kp_gm.md
.subckt kp_gm rp rn tail vbn vbc vss
* cross-coupled pair: M1 drives rp from rn, M2 drives rn from rp
* M1 (drain rp, gate g1) and M2 (drain rn, gate g2), each as its four 2.25 um fingers
XM1a rp g1 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM1b rp g1 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM1c rp g1 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM1d rp g1 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM2a rn g2 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM2b rn g2 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM2c rn g2 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XM2d rn g2 tail vss sg13_lv_nmos w=2.25u l=0.13u ng=1 as=0.4275p ad=0.4275p ps=2.63u pd=2.63u
XRG1 rn g1 vss rppd w=1u l=2u b=0
XRG2 rp g2 vss rppd w=1u l=2u b=0
* base sink I_0 = 48 x 2.5 uA: cascode holds the bottom's drain at vbc - VGS, so the bottom
* sees the reference's VDS whatever the tail does (tail >= 0.36 V at ss)
XMC0 tail vbc s0 vss sg13_lv_nmos w=96u l=0.5u ng=48 as=18.84p ad=18.24p ps=118.84u pd=114.24u
XMB0 s0 vbn vss vss sg13_lv_nmos w=48u l=1u ng=48 as=9.42p ad=9.12p ps=68.84u pd=66.24u
.ends kp_gm
