* kp_tap: the sensing chain's coupling taps, where the designed ratio -1.12 dB lives (design review T1; design notes: docs/sense-chain.md)
* C(w, l) = 1.5 w l + 0.08 (w + l) fF (the kit's MIM, area and perimeter); both path nodes
* carry C_T = 20.00 fF, so the ratio of the paths is Cc_in / Cc_out = 0.87902 whatever the
* switches and gain stages add (the same on both paths)
.subckt kp_tap inp inn outp outn ip in op on vss
* in path: Cc_in = C(3.5985, 3.1568) = 17.580 fF, Csh = C(1.2178, 1.2178) = 2.419 fF = C_T - Cc_in
XCIP inp ip cap_cmim w=3.5985u l=3.1568u mm_ok=1
XCIN inn in cap_cmim w=3.5985u l=3.1568u mm_ok=1
XCSP ip vss cap_cmim w=1.2178u l=1.2178u mm_ok=1
XCSN in vss cap_cmim w=1.2178u l=1.2178u mm_ok=1
* out path: Cc_out = C_T = C(3.5985, 3.5985) = 20.00 fF, no shunt
XCOP outp op cap_cmim w=3.5985u l=3.5985u mm_ok=1
XCON outn on cap_cmim w=3.5985u l=3.5985u mm_ok=1
* each path node's DC at vss (~100 kohm: omega R C ~90), so the RF switches get the whole vdd
XRBIP ip vss vss rhigh w=0.5u l=30u b=0
XRBIN in vss vss rhigh w=0.5u l=30u b=0
XRBOP op vss vss rhigh w=0.5u l=30u b=0
XRBON on vss vss rhigh w=0.5u l=30u b=0
.ends kp_tap
