# kp_dac: 3-bit tail-current DAC of kunpass, one binary-weighted set of sinks per tail

The design note of `spice/kp_dac.spice` (moved from the netlist's header; the sizes' short reasons stay beside the devices).

Code = 4 b2 + 2 b1 + b0; each tail carries I_0 (kp_gm's base sink) + code x I_u.
Unit sink (one instance pair per unit, never m): the kp_mirror convention,
  bottom  sg13_lv_nmos l=1u, NU fingers of 1 um, gate = its bit's gate node g0/g1/g2
  cascode sg13_lv_nmos l=0.5u, NU fingers of 2 um, gate vbc, drain on the tail
  NU = 11: I_u = 11 x 2.5 uA = 27.5 uA. With I_0 = 120 uA (kp_gm) code 7 gives 312.5 uA a
  cell. The top code is set between two corners that pull apart (design review D8): at ss
  (cold, most gm) r1's own net conductance at code 7 must stay positive from 10 MHz to
  20 GHz in every mismatch sample (row r1_passive; r1's bare ladder is least lossy near
  8 GHz, where the gate resistors of kp_gm have already cut G_neg), and at ff (hot, least
  gm) gain_top must keep 0.5 dB to spare above -1 dB. The sweep of NU, the gate resistor
  and the pair width that chose 11 is in docs/review.md (D8). The pair's VGS at ss,
  code 7 (row pair_headroom) caps the tail: 13 fingers took the tail to 0.345 V with the
  7 um pair, under the 0.36 V the sinks need.
  An off unit leaks ~60 nA at ff, 85 C (gate at vss, l=1u lv device).
  To change I_u: set ng=NU and w=NU um on every XMB*, ng=NU and w=2*NU um on every XMC*
  (14 units), with as/ad/ps/pd by the kit's rule (see kp_gm); the layout script
  (layout/kp_sinks.py) has NU.
Bits 1, 2 have 2 and 4 units; units of one bit share its gate node, each tail has its own
units (t1_*, t2_*), so the two cells match unit for unit.

Switching: nothing in series with the tail current (headroom, B1). A bit at vdd connects
its gate node to vbd, the DAC's own bias line (kp_mirror: the fast line, apart from the vbn
of the base and buffer sinks; design review E2), through a transmission gate (XMTN/XMTP);
at 0 the gate node is pulled to vss (XMPD) and the units carry nothing. The cascodes stay
at vbc. A local inverter per bit makes the complement.
The switch must finish charging the units' gates (22 to 88 um x 1 um a bit, both tails)
quickly, and near its end it passes vbd with VGS = vdd - vbd and its source vbd above
the bulk: at ss (1.08 V, -40 C, vbd 0.45 V) the NMOS is barely on and the PMOS (VSG =
vbd) is off. With the first cut's 0.5 um NMOS the bit-2 gates crept up their last 10 mV
with a time constant of some 30 ns: code_step at ss (schematic) settled in 74 ns with
kp_mirror's two bias lines, 59 ns with a wide switch on the shared vbn, 16 ns with both.
NMOS of 1.4 / 2 / 4 um gave 28 / 22 / 16 ns there. XMTN is 4 um in four 1 um fingers
(drain, on g, the outer strips); the PMOS keeps its 0.5 um. The switches carry no
DC current; XMTN's channel charge (~0.5 fC) is nothing against the units' gates.

Junctions by the kit's rule (z1=0.34u, z2=0.38u; see kp_gm).
