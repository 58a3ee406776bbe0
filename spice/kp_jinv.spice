* kp_jinv: the J-inverters of kunpass, cap_cmim series capacitors.
* design note: docs/design/kp_jinv.md
.subckt kp_jinv inp inn r1p r1n r2p r2n
* C01: 10.96 um square -> 1.5*120.1 + 0.16*10.96 = 181.9 fF
XC01p inp r1p cap_cmim w=10.96u l=10.96u
XC01n inn r1n cap_cmim w=10.96u l=10.96u
* C12: 6.01 um square -> 1.5*36.1 + 0.16*6.01 = 55.1 fF
XC12p r1p r2p cap_cmim w=6.01u l=6.01u
XC12n r1n r2n cap_cmim w=6.01u l=6.01u
.ends kp_jinv
