* kp_tap: the coupling taps of the sensing chain, where the designed ratio lives (design
* review T1)
*
* Per pin a MIM from the pin (bottom plate, Metal5) to a path node (top plate). Both paths'
* nodes carry the same total capacitance C_T, so that each node's voltage is
* V(pin) x Cc / (C_T + Cp): Cp (the switches, the detector gates, the bias resistors) is the
* same on both paths, since the swap hands each detector to each path in turn, and the
* ratio of the two paths is Cc_in / Cc_out whatever Cp is.
*   out path: Cc_out = C_T = 1.5 fF/um2 x 5.2 x 5.2 um = 40.6 fF, no shunt.
*   in path:  Cc_in = 0.9016 C_T (5.2 x 4.688 um, 36.6 fF) and Csh_in = C_T - Cc_in to vss
*             (1.632 um square, 4.0 fF; 5.2 x 5.2 - 5.2 x 4.688 um2): the decision flips at |V(out)| / |V(in)| = 0.9016,
*             -0.90 dB (the extracted filter's |1 + Sdd11| at 5.80 GHz, tt and ss, that
*             centres the chosen code's gain; architecture, part 2, "What it senses").
*   The ratio is one of areas (the model has no perimeter term worth a 0.01 dB: CJSW
*   40 aF/m); Cc_in and Cc_out share one side (5.2 um).
*   C_T: the largest that keeps the pin load <= 10 fF a side with Cp ~12 fF: the in pin sees
*   Cc_in in series with (Csh_in + Cp), ~9 fF; the out pin C_T in series with Cp. The MIMs'
*   mismatch is on (mm_ok=1): 1 %/sqrt(area in um2) a plate, ~0.2 % here, which moves the
*   flip by ~0.02 dB (1 sigma).
* RBI/RBO (rhigh 0.5 x 1.75 um, ~6 kohm): each path node's DC at vb. Small for a bias
*   resistor, on purpose: its thermal noise at low frequency sits on the detector gate (in
*   parallel with kp_det's own gate resistor when the switch is on) and passes straight
*   through the detector's gm; with the node's ~52 fF it still costs < 1 % of the 5.8 GHz
*   amplitude (omega R C ~ 4.5 with both resistors). See kp_det for the noise budget.
*
.subckt kp_tap inp inn outp outn ip in op on vb vss
XCIP inp ip cap_cmim w=3.8u l=3.4208u mm_ok=1
XCIN inn in cap_cmim w=3.8u l=3.4208u mm_ok=1
XCSP ip vss cap_cmim w=1.1567u l=1.1567u mm_ok=1
XCSN in vss cap_cmim w=1.1567u l=1.1567u mm_ok=1
XCOP outp op cap_cmim w=3.8u l=3.8u mm_ok=1
XCON outn on cap_cmim w=3.8u l=3.8u mm_ok=1
XRBIP ip vb vss rhigh w=0.5u l=3u b=0
XRBIN in vb vss rhigh w=0.5u l=3u b=0
XRBOP op vb vss rhigh w=0.5u l=3u b=0
XRBON on vb vss rhigh w=0.5u l=3u b=0
.ends kp_tap
