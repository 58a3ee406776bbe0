* kp_res: one half-wave resonator of kunpass, the lumped LC ladder of its odd mode
* design note: docs/design/kp_res.md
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
* review B3). Each: b = 20 mS a side at its end with its loads. Both sit at
* one f0 in place, set by tools/recentre.py so that the filter's f0 range over
* the codes is centred on 5.80 GHz at tt; the capacitive J-inverters (J = w C)
* tilt the passband up by about 60 MHz from the resonators' own f0. Loss:
* series R 80 %, shunt G 20 %, scaled so the bare ladder's Q at 5.80 GHz is 10.
* Re-centring (architecture, "Layout of the core"): ls and cs scaled together
* (the section impedance stays), then ql and qc until Q is 10 again; the
* ladders follow the core's capacitance, never the core the ladders.
* Schematic core, tt (blk_res, run S2 in docs/review.md): r1 and r2 in place
* at 5.742 GHz, b 20.20 and 20.25 mS; filter f0 5.770 to 5.830 GHz.
* Loads (per side, odd mode): the pair ~40 fF at code 7 with its gate
* resistors, the buffer ~115 fF (with R_T and stoppers), C12 55 fF; r1 sees
* C01 = 182 fF in series with the 50 ohm port.
*
* r1: section impedance sqrt(ls/cs) = 42.3 ohm.
.subckt kp_res1 rp rn mid
xr rp rn mid kp_res ls=451.79p cs=252.13f ql=14.791 qc=59.162
.ends kp_res1
* r2: 41.8 ohm (its end loads differ; b, not the section impedance, is the
* budget; design review O4).
.subckt kp_res2 rp rn mid
xr rp rn mid kp_res ls=462.31p cs=264.07f ql=14.528 qc=58.107
.ends kp_res2
