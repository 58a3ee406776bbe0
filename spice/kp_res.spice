* kp_res: one half-wave resonator of kunpass, as the lumped LC ladder of its
* odd mode. Never drawn: it stands outside the core (specification,
* "Circuit"). Each half (rp to mid, rn to mid) is a shorted quarter-wave
* stub of three pi sections: C/2 at the end, then L, C, L, C, L into mid.
* mid is the odd mode's virtual ground and goes to vdd; it feeds the pair's
* drain current, so rp and rn sit at vdd in DC and the ladder shorts them
* together at low frequency (architecture, decision 3).
*
* Losses: a series R on each L and a shunt G on each C, both fixed with
* frequency, so the ladder is conductor-limited like a real line: series R
* carries 80 % of the loss and shunt G 20 % at 5.8 GHz (ql = qc / 4, the
* blend 1/Q = 0.8/Q + 0.2/Q). The ladder itself, bare, without end loads,
* has Q = 10 at 5.80 GHz, Q = (w0/2)(dB/dw) / G at its end (second review of
* the plan, cases 1 and 2). Since the bare ladder is off its own resonance
* there, ql and qc are scaled together (about x1.16 from 12.5 and 50) until
* its Q is 10; blk_res prints it.
*
* Parameters: ls, cs: the section's L and C; ql, qc: the elements' Q at
* 5.80 GHz.
.subckt kp_res rp rn mid ls=460p cs=250f ql=14.7 qc=58.8
.param w0 = {2*3.14159265358979*5.8e9}
.param rs = {w0*ls/ql}
.param rg = {qc/(w0*cs)}
* positive half
Cpe  rp  mid {cs/2}
Rpe  rp  mid {2*rg}
Lp1  rp  p1s {ls}
Rp1  p1s p1  {rs}
Cp1  p1  mid {cs}
Rgp1 p1  mid {rg}
Lp2  p1  p2s {ls}
Rp2  p2s p2  {rs}
Cp2  p2  mid {cs}
Rgp2 p2  mid {rg}
Lp3  p2  p3s {ls}
Rp3  p3s mid {rs}
* negative half, the mirror image
Cne  rn  mid {cs/2}
Rne  rn  mid {2*rg}
Ln1  rn  n1s {ls}
Rn1  n1s n1  {rs}
Cn1  n1  mid {cs}
Rgn1 n1  mid {rg}
Ln2  n1  n2s {ls}
Rn2  n2s n2  {rs}
Cn2  n2  mid {cs}
Rgn2 n2  mid {rg}
Ln3  n2  n3s {ls}
Rn3  n3s mid {rs}
.ends kp_res

* The two resonators, sized apart since their end loads differ (design
* review B3). Each: b = 20 mS a side at its end with its loads, at 5.73 GHz
* alone, which puts the coupled filter's f0 (geometric centre of the -3 dB
* band) at 5.80 GHz at tt; the capacitive J-inverters (J = w C) tilt the
* passband up by about 70 MHz. Loss: series R 80 %, shunt G 20 %, scaled so
* the bare ladder's Q at 5.80 GHz is 10.
* Loads assumed for the sizing (per side, odd mode): the pair ~24 fF, the
* buffer ~66 fF (with R_T and stoppers), C12 53 fF; r1 sees C01 = 178 fF in
* series with the 50 ohm port. The resonator bench prints what they give.
*
* r1: ladder end load ~0.24 pF -> section impedance sqrt(ls/cs) = 42.3 ohm.
.subckt kp_res1 rp rn mid
xr rp rn mid kp_res ls=472.0p cs=263.4f ql=14.46 qc=57.83
.ends kp_res1
* r2: end load ~0.14 pF -> 40.4 ohm (a lighter end load needs a lower section
* impedance for the same b; design review O4).
.subckt kp_res2 rp rn mid
xr rp rn mid kp_res ls=492.5p cs=281.3f ql=14.04 qc=56.15
.ends kp_res2
