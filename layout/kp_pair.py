"""kp_pair: the negative-gm cross-coupled pair of kunpass with its gate resistors.

Draws kp_gm's XM1, XM2, XRG1, XRG2 (the base sink is in the sink array) as the cell
"kp_pair" for IHP SG13G2; kp_core places it twice (r1p/r1n/tail1, r2p/r2n/tail2).

Floorplan (origin at the lower-left corner; the fingers run left to right):
    RG2 | rp column | B's gates | 10 fingers: dummy A B B A dummy | A's gates | rn column | RG1
with A = XM1 (drain rp, gate g1) and B = XM2 (drain rn, gate g2), each drawn as two pieces of
ng=2 (w=4.5u). The fingers are stacked bottom to top with shared source strips, so the two
devices form a common centroid about the cell's centre. A takes its drains out on the left
and its gate on the right; B the other way round. Every left-side net is rp or g2,
every right-side net rn or g1, so the pair is mirror-symmetric about the vertical axis and the
cross-coupling needs no crossing at all: rp -> RG2 -> g2 (B's gates) stays on the left,
rn -> RG1 -> g1 (A's gates) on the right. The drains rise to Metal5 next to the active area
(rp and rn are resonator nodes at 5.8 GHz); the sources (tail) are collected by one Metal2
spine over the centre of the fingers and leave at the bottom centre on Metal3.
"""
import os
import sys

import klayout.db as db

# layer, datatype of what this cell draws by hand
POLY, CONT = (5, 0), (6, 0)
M1, M2, M3, M4, M5 = (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)
V1, V2, V3, V4 = (19, 0), (29, 0), (49, 0), (66, 0)
PIN_TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25), M5: (67, 25)}

P = 0.51       # finger pitch of the kit's nmos (strip 0.30 + gate gap)
WF = 2.25      # finger width: w=9u in 4 fingers, as kp_gm
RG_L = 2.0     # gate resistor length, um (kp_gm: rppd 1u x 2u)
XR = 1.60      # clearance from the fingers to each resistor's body
RING = 0.78    # ptap1 ring width (the PCell's minimum)


def _load_kit():
    """Register the kit's PCell library SG13_dev (once)."""
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for p in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if p not in sys.path:
            sys.path.append(p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def _d(v):
    return int(round(v * 1000))


class _Pen:
    """Boxes in um, shifted so that the cell's lower-left corner is the origin."""

    def __init__(self, layout, cell, ox, oy):
        self.ly, self.cell, self.ox, self.oy = layout, cell, ox, oy

    def bx(self, x1, y1, x2, y2):
        return db.Box(_d(x1 + self.ox), _d(y1 + self.oy), _d(x2 + self.ox), _d(y2 + self.oy))

    def box(self, lay, x1, y1, x2, y2):
        b = self.bx(x1, y1, x2, y2)
        self.cell.shapes(self.ly.layer(*lay)).insert(b)
        return b

    def inst(self, pcell, x, y, rot=0):
        self.cell.insert(db.CellInstArray(pcell.cell_index(),
                                          db.Trans(rot, False, _d(x + self.ox), _d(y + self.oy))))

    def stack(self, x0, yc, top=5):
        """Via stack Metal1 -> Metal<top>: 0.70 x 0.29 pads, two cuts of 0.19 in each via
        layer, 0.05 enclosure all round."""
        metals = (M1, M2, M3, M4, M5)[:top]
        vias = (V1, V2, V3, V4)[:top - 1]
        for m in metals:
            self.box(m, x0, yc - 0.145, x0 + 0.70, yc + 0.145)
        for v in vias:
            for dx in (0.05, 0.46):
                self.box(v, x0 + dx, yc - 0.095, x0 + dx + 0.19, yc + 0.095)

    def via1(self, xc, yc):
        self.box(V1, xc - 0.095, yc - 0.095, xc + 0.095, yc + 0.095)

    def pcont(self, xc, yc):
        self.box(CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)


def draw_pair(layout):
    """Draw the cell "kp_pair" into layout (sg13g2, dbu 0.001); return (cell, pins),
    pins: net -> list of (layer, datatype, Box in dbu)."""
    _load_kit()
    cell = layout.create_cell("kp_pair")

    # Local frame: the active area spans x 0..WF, y 0..10 P + 0.30; everything else is
    # placed around it; the frame is shifted by the ring's lower-left corner at the end.
    xl, xr = -XR - 1.18 - 0.6 - RING, WF + XR + 1.18 + 0.6 + RING     # ring outer edges
    yb, yt = -0.70 - RING, 6.0 + RING
    # the ring's pSD reaches 0.03 beyond its active area: that is the cell's edge
    pen = _Pen(layout, cell, -xl + 0.03, -yb + 0.03)

    def strip_y(k):         # centre of source/drain strip k (0..10)
        return k * P + 0.15

    def gate_y(j):          # centre of gate finger j (0..9), between strips j and j+1
        return j * P + 0.405

    # --- devices: dummy(1) A(2) B(2) B(2) A(2) dummy(1) fingers, sources shared -------
    # Each piece is a kit nmos turned by 90 degrees; neighbours overlap on their outer
    # (source) strip, so the diffusion is one. Strips: s0 s1 tail, s2 rp, s3 tail, s4 rn,
    # s5 tail, s6 rn, s7 tail, s8 rp, s9 s10 tail. The dummies' two strips are both tail.
    half = layout.create_cell("nmos", "SG13_dev", {"w": "%gu" % (2 * WF), "l": "0.13u", "ng": "2"})
    dummy = layout.create_cell("nmos", "SG13_dev", {"w": "%gu" % WF, "l": "0.13u", "ng": "1"})
    for cellp, k in ((dummy, 0), (half, 1), (half, 3), (half, 5), (half, 7), (dummy, 9)):
        pen.inst(cellp, WF, k * P, rot=1)

    # --- tail: Metal2 spine over the fingers' centre, one Via1 on every source strip ----
    xc = WF / 2
    for k in (0, 1, 3, 5, 7, 9, 10):
        y = strip_y(k)
        pen.box(M1, xc - 0.145, y - 0.145, xc + 0.145, y + 0.145)
        pen.via1(xc, y)
    pen.box(M2, xc - 0.20, yb + 0.10, xc + 0.20, strip_y(10) + 0.145)
    # out at the bottom centre on Metal3, over the ptap ring
    tail_pin = pen.box(M3, xc - 1.0, yb - 0.03, xc + 1.0, yb + 1.0)
    for y in (yb + 0.28, yb + 0.69):
        pen.box(V2, xc - 0.095, y - 0.095, xc + 0.095, y + 0.095)

    # --- gates: a poly bar along the finger ends, one contact per finger -------------
    def gate_bar(x1, x2, j1, j2):
        pen.box(POLY, x1, gate_y(j1) - 0.15, x2, gate_y(j2) + 0.15)
        xm = (x1 + x2) / 2
        for j in range(j1, j2 + 1):
            pen.pcont(xm, gate_y(j))
        pen.box(M1, xm - 0.11, gate_y(j1) - 0.13, xm + 0.11, gate_y(j2) + 0.13)
        return xm

    # B (XM2, gate g2) on the left: fingers 3..6 in one bar
    gate_bar(-0.47, -0.12, 3, 6)
    # A (XM1, gate g1) on the right: fingers 1-2 and 7-8, joined by Metal2
    xg = gate_bar(WF + 0.12, WF + 0.47, 1, 2)
    gate_bar(WF + 0.12, WF + 0.47, 7, 8)
    for y in (strip_y(2), strip_y(8)):
        pen.via1(xg, y)
    pen.box(M2, xg - 0.10, strip_y(2) - 0.145, xg + 0.10, strip_y(8) + 0.145)
    # dummies' gates (fingers 0 and 9) on the left, in Metal1 to their own outer strip
    # (s0, s10): the dummies share the tail diffusion, so gate = source = drain = tail
    # (VGS = 0, off) and lvs drops them as shorted devices
    xd = gate_bar(-0.47, -0.12, 0, 0)
    pen.box(M1, xd - 0.11, strip_y(0) - 0.08, xd + 0.11, gate_y(0))
    pen.box(M1, xd - 0.11, strip_y(0) - 0.08, 0.0, strip_y(0) + 0.08)
    gate_bar(-0.47, -0.12, 9, 9)
    pen.box(M1, xd - 0.11, gate_y(9), xd + 0.11, strip_y(10) + 0.08)
    pen.box(M1, xd - 0.11, strip_y(10) - 0.08, 0.0, strip_y(10) + 0.08)

    # --- drains: A's (s2, s8) out to the left to the rp column, B's (s4, s6) to the right
    xp = -0.70 - 0.70                   # rp column: 0.70 wide, 0.70 from the fingers
    xn = WF + 0.70                      # rn column, its mirror image
    for k in (2, 8):
        pen.box(M1, xp, strip_y(k) - 0.08, 0.0, strip_y(k) + 0.08)
        pen.stack(xp, strip_y(k))
    for k in (4, 6):
        pen.box(M1, WF, strip_y(k) - 0.08, xn + 0.70, strip_y(k) + 0.08)
        pen.stack(xn, strip_y(k))

    # --- gate resistors (rppd, 1u x RG_L, no bends), mirror images of each other ------
    # Top contact on the drain side (at the level of s8), bottom contact on the gate side.
    res = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "%gu" % RG_L, "b": "0"})
    yr = strip_y(8) - 2.34              # body bottom: the top contact (RG_L + 0.2 to + 0.36 above it) meets s8
    xr2, xr1 = -XR - 1.0, WF + XR       # RG2 (left), RG1 (right) body left edges
    pen.inst(res, xr2, yr)
    pen.inst(res, xr1, yr)
    ybot = yr - 0.28                    # centre of each bottom contact
    # RG2: top = rp, through s8's drain wire extended; bottom = g2, Metal1 to B's gate bar
    pen.box(M1, xr2 + 0.02, strip_y(8) - 0.08, xp, strip_y(8) + 0.08)
    pen.box(M1, xr2 + 0.5, ybot - 0.11, -0.295 + 0.11, gate_y(3) - 0.13 + 0.02)
    # RG1: top = rn, through its own stack at the rn column; bottom = g1, Metal1 to A's bar
    pen.box(M1, xn, strip_y(8) - 0.08, xr1 + 0.98, strip_y(8) + 0.08)
    pen.stack(xn, strip_y(8))
    pen.box(M1, xg - 0.11, ybot - 0.11, xr1 + 0.5, gate_y(3) - 0.13 + 0.02)

    # --- Metal5: the rp and rn columns up to the pins at the upper corners -------------
    rp_pin = pen.box(M5, xl - 0.03, yt - 2.0, xp + 0.70, yt + 0.03)
    pen.box(M5, xp, strip_y(2) - 0.145, xp + 0.70, yt)
    rn_pin = pen.box(M5, xn, yt - 2.0, xr + 0.03, yt + 0.03)
    pen.box(M5, xn, strip_y(4) - 0.145, xn + 0.70, yt)

    # --- substrate ring (vss): four ptap1 bars, abutting at the corners ---------------
    w, h = xr - xl, yt - yb
    bar_h = layout.create_cell("ptap1", "SG13_dev", {"w": "%gu" % round(w, 3), "l": "%gu" % RING})
    bar_v = layout.create_cell("ptap1", "SG13_dev",
                               {"w": "%gu" % RING, "l": "%gu" % round(h - 2 * RING, 3)})
    pen.inst(bar_h, xl, yb)
    pen.inst(bar_h, xl, yt - RING)
    pen.inst(bar_v, xl, yb + RING)
    pen.inst(bar_v, xr - RING, yb + RING)
    e = 0.09                            # Metal1 ring inset, as the PCell's own Metal1
    vss = [pen.box(M1, xl + e, yb + e, xr - e, yb + RING - e),
           pen.box(M1, xl + e, yt - RING + e, xr - e, yt - e),
           pen.box(M1, xl + e, yb + e, xl + RING - e, yt - e),
           pen.box(M1, xr - RING + e, yb + e, xr - e, yt - e)]

    pins = {"rp": [M5 + (rp_pin,)], "rn": [M5 + (rn_pin,)], "tail": [M3 + (tail_pin,)],
            "vss": [M1 + (b,) for b in vss]}
    return cell, pins


def label_pins(layout, cell, pins):
    """Pin text on the pin purpose of each pin's metal, at the centre of its first box."""
    for net, shapes in pins.items():
        lay, dt, b = shapes[0]
        cell.shapes(layout.layer(*PIN_TEXT[(lay, dt)])).insert(db.Text(net, db.Trans(b.center())))


if __name__ == "__main__":
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    c, p = draw_pair(ly)
    label_pins(ly, c, p)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kp_pair.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    for net, shapes in p.items():
        print(net, [(l, d, str(b)) for l, d, b in shapes])
