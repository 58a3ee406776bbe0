# kp_jinv: the J-inverters of kunpass, cap_cmim series capacitors.

The design note of `spice/kp_jinv.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

C01 couples the 50 ohm a side input port to resonator 1, C12 couples
resonator 1 to resonator 2. Values from the Butterworth n = 2 synthesis
(architecture, "Budgets": synthesis row): design bandwidth 0.78 GHz at
5.80 GHz (FBW 0.134), resonator slope b = 20 mS a side:
  J01 = sqrt(G0 b FBW / g1) = 6.17 mS -> C01 = J01 / (w0 sqrt(1 - (J01/G0)^2)) = 178 fF
  J12 = b FBW / sqrt(g1 g2) = 1.90 mS -> C12 = J12 / w0 = 52 fF
As built the band is 2 % wider than this synthesis (design review D8: bw_low at ff),
so both capacitors are drawn larger: C01 182 fF, C12 55 fF.
cap_cmim: 1.5 fF/um2 area + 40 aF/um perimeter (kit model, typical), so a
square of side a gives 1.5 a^2 + 0.16 a fF (a in um).
PLUS is the top plate, MINUS the bottom plate (kit's note). The bottom
plate, which carries the larger stray capacitance to substrate, faces a
resonator node (r1 for C01, r2 for C12, the less loaded end), where it only
adds to the resonator capacitance; the input pins see the top plate.
