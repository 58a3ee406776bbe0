# kp_ptat: the DAC units' reference current, iref x R_rsil / R_rppd: 1.46x from -40 to 85 C

The design note of `spice/kp_ptat.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

Design note: docs/range-at-hot.md (design review T11). An amplifier (M1/M2 into N1/N2) holds
the top of R3 (vb) at the top of R1 (na), which carries twice iref: I2 = 2 iref R1 / R3.
R1 is silicided poly (tc1 +3100 ppm/K), R3 rppd (+170 ppm/K): the ratio sets the law, and
it moves the same way at both resistor corners (rsil +-14 %, rppd +-10 %), so the current
at 85 C is ~1 % higher at ss than at ff.
Output: 2 x I2 into kp_mirror's idac (the DAC's reference, 20 um, 2.5 uA/um at 50 uA).
Junctions by the kit's rule (z1=0.34u, z2=0.38u; see kp_gm).
