* kp_buf, extracted by Magic: a small hand-written case in Magic's form, for the tests
.subckt kp_buf inp inn outp outn vbn vbc vdd vss
X0 vdd gp sp vss sg13_lv_nmos ad=3.74p pd=22.68u as=2.09p ps=11.38u w=11u l=0.13u pre_layout=0
X1 sp vbc cp vss sg13_lv_nmos ad=4.0527p pd=21.71u as=7.2522p ps=43.34u w=21.33u l=0.5u pre_layout=0
X2 cp vbn vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X3 vss vbn cp vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=1.68u w=1u l=1u pre_layout=0
X4 vdd gn sn vss sg13_lv_nmos ad=3.74p pd=22.68u as=2.09p ps=11.38u w=11u l=0.13u pre_layout=0
X5 sn vbc cn vss sg13_lv_nmos ad=4.0527p pd=21.71u as=7.2522p ps=43.34u w=21.33u l=0.5u pre_layout=0
X6 cn vbn vss vss sg13_lv_nmos ad=0.19p pd=1.38u as=0.19p ps=1.38u w=1u l=1u pre_layout=0
X7 sp outp cap_cmim l=55u w=55u
X8 sn outn cap_cmim l=55u w=55u
X9 inp inn vss rppd l=7.78u w=2u b=0
Cw0 cp sp 2e-15
Cw1 sp vss 5e-15
Cw2 sp vdd 1e-15
Cw3 outp vss 3.0e-14
Cw4 outp sp 3e-15
Cw5 cn sn 2e-15
Cw6 sn vss 6e-15
Cw7 gn sn 0.5f
Cw8 outn vss 2.9e-14
.ends kp_buf
