* A small netlist in the form Magic writes for kp_core (written for tests/test_core_netlist.py):
* three fingers of one sink in parallel, two of them with drain and source swapped, one pair
* finger on a resonator node, a switch, a MIM capacitor, wiring capacitors and a floating tie.
.subckt kp_core inp inn r1p r1n r2p r2n b0 b1 b2 iref vbn vbc vdd vss
X0 tail1 vbc xgm1_s0 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X1 xgm1_s0 vbc tail1 vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X2 tail1 vbc xgm1_s0 vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X3 r1p xgm1_g1 tail1 vss sg13_lv_nmos ad=0.4275p pd=2.63u as=0.4275p ps=2.63u w=2.25u l=0.13u pre_layout=0
X4 xdac_g0 xdac_b0b vbn vdd sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u pre_layout=0
X5 r1p r2p cap_cmim l=6.01u w=6.01u
Cw0 r1p r2p 7.3e-16
Cw1 r1p vss 1.2e-15
Cw2 net_1_2_3 r2p 5e-17
Rfloat0 net_1_2_3 0 1e15
.ends kp_core
