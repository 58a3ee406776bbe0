* kp_tap: the coupling taps of the sensing chain, where the designed ratio lives (design
* review T1)
*
* Per pin a MIM from the pin (bottom plate, Metal5) to a path node (top plate). Both paths'
* nodes carry the same total capacitance C_T, so that each node's voltage is
* V(pin) x Cc / (C_T + Cp): Cp (the switches, the detectors' inputs, the bias resistor) is the
* same on both paths, since the swap hands each detector to each path in turn, and the ratio
* of the two paths is Cc_in / Cc_out whatever Cp is.
*   The kit's MIM is 1.5 fF/um2 of area and 40 aF/um of perimeter (both plates' edges, the
*   model's CJSW), so the three plates are sized on both: C(w, l) = 1.5 w l + 0.08 (w + l) fF.
*   out path: Cc_out = C_T = C(3.8, 3.8) = 22.27 fF, no shunt.
*   in path:  Cc_in = C(3.8, 3.381) = 19.846 fF = 0.89124 C_T, and Csh_in = C(1.2184, 1.2184)
*             = 2.422 fF = C_T - Cc_in to vss: the decision flips at |V(out)| / |V(in)| =
*             0.89124, -1.00 dB, the ratio sensed at a -20 dBm pilot: the designed voltage
*             gain -0.81 dB (the pins' |Sdd21 / (1 + Sdd11)| at 5.80 GHz that the loop holds,
*             midway between the codes at tt, ss and ff) less the filter's mean compression at
*             the pilot at the decision codes (0.16 dB) and the chain's load while tuning
*             (0.03 dB) (design review T7, T10; docs/sense-chain.md).
*             Sized on area alone (the first cut) the in path's node carried 0.16 fF more than
*             the out path's and the flip sat 0.03 dB low (bench sense, tt).
*   C_T: the pin load is Cc in series with what the path node sees (Cp ~15 fF with the
*   switch on and the detector behind it): 9.77 / 9.75 / 9.95 fF at tt / ss / ff while
*   tuning, the largest pin (bench sense_supply; <= 10 fF a side), 4.3 to 5.8 fF idle. A
*   larger C_T raises the detectors' amplitude (C_T / (C_T + Cp) ~0.6) and the pin load
*   with it.
*   The MIMs' mismatch is on (mm_ok=1): 1 % / sqrt(area in um2) a plate, ~0.27 % for Cc,
*   ~0.04 dB of flip (1 sigma) from Cc_in and Cc_out.
* RBI/RBO (rhigh 0.5 x 30 um, ~100 kohm): each path node's DC at vss. The path nodes and the
*   RF switches sit at 0 V, so the switches' gates get the whole vdd (at ss, with their
*   channels at the detectors' 0.5 V bias, they barely conducted and the decision inverted);
*   the detectors take their gate bias behind their own coupling capacitors (kp_det). Large,
*   since their noise stays on this side of those capacitors: they load the node with
*   omega R C ~ 90 and settle it within ~4 ns after a swap.
*
.subckt kp_tap inp inn outp outn ip in op on vss
XCIP inp ip cap_cmim w=3.5985u l=3.2015u mm_ok=1
XCIN inn in cap_cmim w=3.5985u l=3.2015u mm_ok=1
XCSP ip vss cap_cmim w=1.152u l=1.152u mm_ok=1
XCSN in vss cap_cmim w=1.152u l=1.152u mm_ok=1
XCOP outp op cap_cmim w=3.5985u l=3.5985u mm_ok=1
XCON outn on cap_cmim w=3.5985u l=3.5985u mm_ok=1
XRBIP ip vss vss rhigh w=0.5u l=30u b=0
XRBIN in vss vss rhigh w=0.5u l=30u b=0
XRBOP op vss vss rhigh w=0.5u l=30u b=0
XRBON on vss vss rhigh w=0.5u l=30u b=0
.ends kp_tap
