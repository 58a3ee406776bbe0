* kp_cmp: the sensing chain's comparator, offset storage around a three-stage preamp and a clocked StrongARM latch
* design note: docs/design/kp_cmp.md
.subckt kp_cmp d1 d2 az lclk cmp ten vcm vcl vbn vdd vss
* tenb = not ten, which keeps the storage switches closed while ten is low
XTI1 tenb ten vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XTI2 tenb ten vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* azb = nor(az, tenb), azi = not azb: the storage switches close on az, and stay closed while
* ten is low, so every stage's gate keeps vcm (vcl), pulled to vss in idle (design review T9)
XAI1 azn az vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAI3 azb tenb azn vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAI2 azb az vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAI4 azb tenb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XAJ1 azi azb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAJ2 azi azb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* input storage
XCI1 d1 a1 cap_cmim w=12.9u l=12.9u
XCI2 d2 a2 cap_cmim w=12.9u l=12.9u
XSA1N a1 azi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA1P a1 azb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSA2N a2 azi vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSA2P a2 azb vcm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* preamp stage 1
XMA1 o1 a1 pt1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMA2 o2 a2 pt1 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT1 pt1 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRD1 vdd o1 vss rhigh w=0.5u l=24.6u b=0
XRD2 vdd o2 vss rhigh w=0.5u l=24.6u b=0
* interstage storage, crossed (o1 -> b2): with two inverting stages l1 then rises when a1 falls
XCM1 o1 b2 cap_cmim w=14.14u l=14.14u
XCM2 o2 b1 cap_cmim w=14.14u l=14.14u
XSB1N b1 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB1P b1 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSB2N b2 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSB2P b2 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preamp stage 2
XMB1 p1 b1 pt2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMB2 p2 b2 pt2 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT2 pt2 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRE1 vdd p1 vss rhigh w=0.5u l=24.6u b=0
XRE2 vdd p2 vss rhigh w=0.5u l=24.6u b=0
* second interstage storage, straight (p1 -> c1): a third inverting stage makes three
* inversions, and the two crossings (o1 -> b2 here, r -> l below) keep l1 rising when a1 falls
XCN1 p1 c1 cap_cmim w=14.14u l=14.14u
XCN2 p2 c2 cap_cmim w=14.14u l=14.14u
XSC1N c1 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC1P c1 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSC2N c2 azi vcm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSC2P c2 azb vcm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* preamp stage 3
XMC1 r1 c1 pt3 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMC2 r2 c2 pt3 vss sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMT3 pt3 vbn vss vss sg13_lv_nmos w=10u l=1u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u
XRF1 vdd r1 vss rhigh w=0.5u l=24.6u b=0
XRF2 vdd r2 vss rhigh w=0.5u l=24.6u b=0
* output storage, crossed (r2 -> l1)
XCO1 r2 l1 cap_cmim w=14.14u l=14.14u
XCO2 r1 l2 cap_cmim w=14.14u l=14.14u
XSL1N l1 azi vcl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL1P l1 azb vcl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSL2N l2 azi vcl vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSL2P l2 azb vcl vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* StrongARM latch
XMCK tl lclk vss vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XML1 x1 l1 tl vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XML2 x2 l2 tl vss sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMN1 q1 q2 x1 vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMN2 q2 q1 x2 vss sg13_lv_nmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMQ1 q1 q2 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMQ2 q2 q1 vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMR1 q1 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR2 q2 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR3 x1 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMR4 x2 lclk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* q1, q2 each into an inverter of its own (i1, i2): while the latch resets both are low, so
* the two outputs see the same load in every decision, whatever the SR latch holds
XI11 i1 q1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI12 i1 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI21 i2 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI22 i2 q2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* SR latch (NOR2 pair): qq = nor(i2, qb), qb = nor(i1, qq); i1 high (q1 fell) sets qq
XS1 sa i2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 qq qb sa vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 qq i2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS4 qq qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS5 sb i1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6 qb qq sb vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7 qb i1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS8 qb qq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* output: cmp = not qb
XB1 cmp qb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB2 cmp qb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends kp_cmp
