"""kp_buf: the drawn output buffer of kunpass (architecture, "Beyond the specification", part 1).

Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/kp_buf.py OUT.gds

Draws spice/kp_buf.spice device for device: R_T, the bleeds RBP/RBN, the stoppers RGP/RGN, the
followers MFP/MFN (12 fingers of 11 um), the cascodes MCP/MCN (30 fingers of 21.33 um), the
bottom sinks MBP/MBN (1280 fingers of 1 um, L = 1 um, kp_mirror's unit) and the DC blocks
CBP/CBN (cmim 55 um). Mirror-symmetric about the vertical axis: one half (the n side) is drawn
as the cell kp_buf_half and placed twice, mirrored for the p side; R_T, which crosses the axis,
and the port labels are in the top cell. Floorplan of a half, top to bottom:
  inn pad (TopMetal1, top edge); R_T's end, the bleed (rotated, to vdd) and the stopper below
  vdd    TopMetal1 bus, fed down the followers' drain strips (Metal1 stacked to TopMetal1)
  vss    TopMetal1 bus, over the whole width; the sink arrays rise to it on Metal4
  vbn    Metal3 line;  vbc Metal2 line;  cp Metal2 bus (4 um: 3.2 mA)
  block  follower and cascode interleaved, pieces of two fingers, D CC F CC F C | C F CC C F C |
         C F CC F CC D (D a dummy on cp, | a substrate tie), all aligned at the bottom; every
         piece has sp on its inner strip (the smaller diffusion) going down, its gate bar
         above; the gn line (Metal2) crosses the block above the followers, fed by a Metal4
         descent from the stopper between the axis and the block
  sp     Metal2 bus right under the block, stacked to TopMetal1 at two points onto the
  CBN    DC block: top plate (TopMetal1) sp, bottom plate (Metal5) outn, on a Metal5 strip
         to the bottom edge
and beside block and DC block, on the outer side, the bottom sink array: 32 rows of 40
fingers (ng=40 PCells) with a dummy finger at each row end (every terminal on vss), rows
mirrored in pairs about a shared drain strap (cp), sources on Metal1 rails with substrate ties
between the pairs, the rails collected by Metal2+Metal3 columns at both ends (vss), four
Metal2+Metal3 cp columns and two Metal2 vbn columns through the rows.
sp's own wiring is kept off vdd, gp, vbc and cp, so that the devices' strips are all that
lies between them (benches/buf_wiring.py relies on it).
Ports (top cell): inp inn on the top edge, outp outn on the bottom edge, vbn vbc on the left
edge, vdd and vss on the axis of their buses (each side's current then runs the same length).
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
if HERE not in sys.path:
    sys.path.insert(0, HERE)

from kp_core import g, box, Core  # noqa: E402  (importing it loads the kit's PCells)
import klayout.db as db  # noqa: E402

POLY, CONT = (5, 0), (6, 0)

# ---- devices (spice/kp_buf.spice) -------------------------------------------------------
CB_SIDE = "55u"                      # CBP/CBN, cmim 55 um x 55 um
RT = ("2u", "7.78u")                 # R_T w, l
RB = ("0.5u", "19.6u")               # bleeds
RG = ("6u", "0.9u")                  # stoppers
F_PIECE = ("22u", "0.13u", "2")      # follower piece: 2 fingers of 11 um
C_PIECE = ("42.66u", "0.5u", "2")    # cascode piece: 2 fingers of 21.33 um
B_PIECE = ("40u", "1u", "40")        # bottom sink piece: 40 fingers of 1 um
B_DUMMY = ("1u", "1u", "1")          # dummy finger at each row end
B_ROWS = 32                          # 32 x 40 = 1280 fingers a side

# ---- geometry (um) ----------------------------------------------------------------------
FW, FH = 1.32, 11.0                  # follower piece: active width, finger width
CW, CH = 2.06, 21.33                 # cascode piece
F_STRIPS = (0.15, 0.66, 1.17)        # strip centres in a piece (outer, inner, outer)
C_STRIPS = (0.15, 1.03, 1.91)
F_FINGERS = ((0.34, 0.47), (0.85, 0.98))
C_FINGERS = ((0.34, 0.84), (1.22, 1.72))
PIECE_GAP = 0.4
BLOCK = "DCCFCCFC|CFCCCFC|CFCCFCCD"  # inner end first: D dummy, C cascode, F follower, | tie
TIE_GAP = 1.6                        # room for a substrate tie between two pieces (LU.b)
X_BLOCK = 3.2                        # block's inner end from the axis
X_CB = 4.0                           # MIM's inner edge from the axis: the two top plates 8 um
                                     # apart (sp-sn coupling ~1 fF, Magic's TopMetal1 sidewall)
CB_RIM = 0.6
X_GN = (1.9, 2.4)                    # gn's Metal4 descent, between the axis and the block
                                     # (3.8 um from gp's: gp-gn ~0.5 fF by Magic's sidewall rule)

BP, BL, BW = 1.38, 1.0, 1.0           # sink finger pitch, length, width
PAIR = 5.6                           # pitch of a mirrored row pair
Y_ARR = 1.5                          # active bottom of the first row
COL_W = 2.0                          # vss columns
CP_COLS = (5, 15, 25, 35)            # drain strips that carry a cp column
VBN_COLS = (10, 30)                  # source strips over which vbn's pads sit

# vertical plan: the cascodes' actives span Yb..Yt, the followers' Yb..Yb+FH
BAR = (0.30, 0.62)                   # poly bars above each piece's active
GP = (1.1, 1.5)                      # gn line (Metal2) across the block, above the followers
WIDE = 1.7                           # the followers' drain strips merge above this (from Yb+FH)
SPB = (-1.3, -0.5)                   # sp bus (Metal2) under the block, from Yb
CPB = (1.2, 5.2)                     # cp bus (Metal2), from Yt, as the lines that follow
VBC = (5.7, 6.2)                     # vbc line (Metal2)
VBN = (6.7, 7.7)                     # vbn line (Metal3)
VSS = (8.5, 14.5)                    # vss bus (TopMetal1)
VDD = (16.5, 22.5)                   # vdd bus (TopMetal1) and the drains' Metal1 band


class Pen(Core):
    """kp_core's drawing helpers, plus poly, contacts and PCell placement by origin."""

    def poly(self, b):
        self.top.shapes(self.ly.layer(*POLY)).insert(b)

    def cont(self, x, y):
        self.top.shapes(self.ly.layer(*CONT)).insert(box(x - 0.08, y - 0.08, x + 0.08, y + 0.08))

    def put(self, cell, x, y, rot=0):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rot, False, g(x), g(y))))

    def gate_pad(self, x, y):
        """Contact on a poly bar at (x, y) under a Metal1 pad of 0.34 um."""
        self.cont(x, y)
        self.rect(1, box(x - 0.17, y - 0.17, x + 0.17, y + 0.17))


def pcell(ly, name, **p):
    return ly.create_cell(name, "SG13_dev", p)


def plan():
    """Block piece positions and the vertical plan shared by the half and the top cell."""
    xs, ties, x = [], [], X_BLOCK
    for kind in BLOCK:
        if kind == "|":
            x += TIE_GAP - PIECE_GAP
            ties.append(x - TIE_GAP / 2 - 0.39)
            continue
        xs.append((kind, x))
        x += (FW if kind == "F" else CW) + PIECE_GAP
    x_block_end = x - PIECE_GAP
    x_arr = X_CB + float(CB_SIDE[:-1]) + CB_RIM + 2.0          # inner vss column
    rail_top = Y_ARR - 0.8 + PAIR * (B_ROWS // 2)
    yt = rail_top + 0.25 + 1.9 - CPB[0]                       # cp bus clears the array's vbn vias
    return xs, ties, x_block_end, x_arr, rail_top, yt


def draw_block(h, ly, xs, yt):
    """Followers and cascodes with their strips, gate bars and jogs; returns the x of the
    follower pieces and the sp bus's y."""
    yb = yt - CH
    fcell = pcell(ly, "nmos", w=F_PIECE[0], l=F_PIECE[1], ng=F_PIECE[2])
    ccell = pcell(ly, "nmos", w=C_PIECE[0], l=C_PIECE[1], ng=C_PIECE[2])
    y_sp = (yb + SPB[0], yb + SPB[1])
    fx = []
    for kind, x in xs:
        f = kind == "F"
        strips = F_STRIPS if f else C_STRIPS
        fingers = F_FINGERS if f else C_FINGERS
        ytop = yb + FH if f else yt               # every piece's active starts at yb
        h.put(fcell if f else ccell, x, yb)
        # gate bar above the active, fingers joined to it
        for (a, b) in fingers:
            h.poly(box(x + a, ytop, x + b, ytop + BAR[1]))
        h.poly(box(x + fingers[0][0], ytop + BAR[0], x + fingers[1][1], ytop + BAR[1]))
        xi = x + strips[1]
        yg = ytop + sum(BAR) / 2
        h.gate_pad(xi, yg)
        outer = [x + strips[0], x + strips[2]]
        if kind == "D":
            # dummy: gate, both outer strips and the inner strip all on cp (dropped by lvs)
            for xo in outer + [xi]:
                h.rect(1, box(xo - 0.08, yt - 0.5, xo + 0.08, yt + CPB[0] + 1.1))
                h.rect(1, box(xo - 0.15, yt + CPB[0] + 0.1, xo + 0.15, yt + CPB[0] + 1.1))
                h.vias(1, box(xo - 0.15, yt + CPB[0] + 0.1, xo + 0.15, yt + CPB[0] + 1.1))
            h.rect(1, box(xi - 0.08, yg, xi + 0.08, yt))
            continue
        # sp: the inner strip down to the sp bus just under the block
        h.rect(1, box(xi - 0.08, y_sp[0], xi + 0.08, yb + 0.5))
        h.rect(1, box(xi - 0.15, y_sp[0], xi + 0.15, y_sp[1]))
        h.vias(1, box(xi - 0.15, y_sp[0], xi + 0.15, y_sp[1]))
        if f:
            fx.append(x)
            # gate jog up to the gn line; drains up, merged into one strip, to the vdd band
            h.rect(1, box(xi - 0.15, yg, xi + 0.15, ytop + GP[1]))
            h.vias(1, box(xi - 0.15, ytop + GP[0], xi + 0.15, ytop + GP[1]))
            for xo in outer:
                h.rect(1, box(xo - 0.08, ytop - 0.5, xo + 0.08, ytop + WIDE + 0.1))
            h.rect(1, box(x + 0.07, ytop + WIDE, x + FW - 0.07, yt + VDD[1]))
        else:
            # gate jog up to the vbc line; sources (cp) up to the cp bus
            h.rect(1, box(xi - 0.15, yg, xi + 0.15, yt + VBC[1]))
            h.vias(1, box(xi - 0.15, yt + VBC[0], xi + 0.15, yt + VBC[1]))
            for xo in outer:
                h.rect(1, box(xo - 0.08, yt - 0.5, xo + 0.08, yt + CPB[0] + 1.1))
                h.rect(1, box(xo - 0.15, yt + CPB[0] + 0.1, xo + 0.15, yt + CPB[0] + 1.1))
                h.vias(1, box(xo - 0.15, yt + CPB[0] + 0.1, xo + 0.15, yt + CPB[0] + 1.1))
    return fx, y_sp


def draw_array(h, ly, x0, rail_top):
    """The bottom sinks of one side: returns the x of the cp columns, vbn columns and vss
    columns (inner, outer)."""
    main = pcell(ly, "nmos", w=B_PIECE[0], l=B_PIECE[1], ng=B_PIECE[2])
    dummy = pcell(ly, "nmos", w=B_DUMMY[0], l=B_DUMMY[1], ng=B_DUMMY[2])
    nf = int(B_PIECE[2])
    ww = nf * BP + 0.3                              # main piece width
    wd = BP + 0.3                                   # dummy width
    xd1 = x0 + COL_W + 0.8
    xp = xd1 + wd + 0.5
    xd2 = xp + ww + 0.5
    x1 = xd2 + wd + 0.8                             # outer vss column
    strip = [xp + 0.15 + BP * i for i in range(nf + 1)]
    tap = pcell(ly, "ptap1", w="%gu" % round(ww - 1.0, 3), l="0.78u")
    npair = B_ROWS // 2
    rails = [Y_ARR - 0.8 + PAIR * k for k in range(npair + 1)]
    for yr in rails:                                # source rails, ties between the pairs
        h.rect(1, box(x0, yr - 0.25, x1 + COL_W, yr + 0.25))
        h.put(tap, xp + 0.5, yr - 0.39)
        for xc in (x0, x1):
            h.vias(1, box(xc, yr - 0.25, xc + COL_W, yr + 0.25))
    for k in range(npair):
        ya = Y_ARR + PAIR * k                       # row A: sources down, drains up
        yb = ya + 3.0                               # row B: its mirror image above the strap
        ys = ya + 2.0                               # shared drain strap (cp)
        for y0, down in ((ya, True), (yb, False)):
            h.put(main, xp, y0)
            rail = y0 - 0.8 if down else y0 + 1.8
            for i, s in enumerate(strip):
                if i % 2 == 0:                       # source to the rail
                    h.rect(1, box(s - 0.08, rail, s + 0.08, y0 + 0.5))
                else:                                # drain to the strap
                    h.rect(1, box(s - 0.08, y0 + 0.5, s + 0.08, ys))
            bar = (y0 + 1.30, y0 + 1.62) if down else (y0 - 0.62, y0 - 0.30)
            for j in range(nf):
                xa = xp + 0.34 + BP * j
                h.poly(box(xa, y0 + BW if down else bar[0], xa + BL, bar[1] if down else y0))
            h.poly(box(xp + 0.34, bar[0], xp + 0.34 + BP * (nf - 1) + BL, bar[1]))
            for i in VBN_COLS:
                h.gate_pad(strip[i], sum(bar) / 2)
                h.vias(1, box(strip[i] - 0.17, sum(bar) / 2 - 0.17, strip[i] + 0.17, sum(bar) / 2 + 0.17))
            for xd in (xd1, xd2):                    # dummies: every terminal on the rail
                h.put(dummy, xd, y0)
                for s in (xd + 0.15, xd + 0.15 + BP):
                    h.rect(1, box(s - 0.08, rail, s + 0.08, y0 + 0.5))
                h.poly(box(xd + 0.34, rail - 0.25, xd + 0.34 + BL, y0) if down else
                       box(xd + 0.34, y0 + BW, xd + 0.34 + BL, rail + 0.25))
                h.cont(xd + 0.34 + BL / 2, rail)
        h.rect(1, box(strip[1] - 0.08, ys - 0.15, strip[nf - 1] + 0.08, ys + 0.15))
        for i in CP_COLS:
            h.vias(1, box(strip[i] - 0.15, ys - 0.15, strip[i] + 0.15, ys + 0.15))
    # columns: vss at both ends (Metal2 + Metal3), cp (Metal2 + Metal3), vbn (Metal2)
    ylo, yhi = rails[0] - 0.25, rails[-1] + 0.25
    for xc in (x0, x1):
        h.stack(box(xc, ylo, xc + COL_W, yhi), 2, 3)
    y_strap0 = Y_ARR + 2.0
    for i in CP_COLS:
        h.stack(box(strip[i] - 0.4, y_strap0 - 0.4, strip[i] + 0.4, yhi), 2, 3)
    for i in VBN_COLS:
        h.rect(2, box(strip[i] - 0.25, Y_ARR + 1.2, strip[i] + 0.25, yhi + 1.2))
    return [strip[i] for i in CP_COLS], [strip[i] for i in VBN_COLS], (x0, x1), yhi


def draw_half(ly):
    half = ly.create_cell("kp_buf_half")
    h = Pen(ly, half)
    xs, ties, xbe, x_arr, rail_top, yt = plan()
    yb = yt - CH

    # ---- follower/cascode block and the sp bus ------------------------------------------
    fx, y_sp = draw_block(h, ly, xs, yt)
    h.rect(2, box(X_BLOCK, y_sp[0], xbe, y_sp[1]))

    # ---- DC block right under the sp bus; its bottom plate (outn) down to the bottom edge
    s = float(CB_SIDE[:-1])
    y_stack = y_sp[0] - 1.3                         # sp's stacks to TopMetal1
    y_mim = y_stack - 1.5 - CB_RIM - s              # M5 rim 1.5 um under the stacks' Metal5
    h.put(pcell(ly, "cmim", w=CB_SIDE, l=CB_SIDE), X_CB, y_mim)
    xc = X_CB + s / 2
    h.rect(5, box(xc - 5.0, 0, xc + 5.0, y_mim - CB_RIM + 1.0))
    for xs_ in (X_BLOCK + (xbe - X_BLOCK) / 4, X_BLOCK + 3 * (xbe - X_BLOCK) / 4):
        h.stack(box(xs_ - 0.65, y_stack, xs_ + 0.65, y_sp[1]), 2, 5)
        h.vias(5, box(xs_ - 0.65, y_stack, xs_ + 0.65, y_sp[1]))
        h.rect(6, box(xs_ - 0.85, y_mim + s - 2.0, xs_ + 0.85, y_sp[1]))

    # substrate ties in the block (LU.b: 20 um), to the array's inner vss column on Metal3
    tie = pcell(ly, "ptap1", w="0.78u", l="%gu" % CH)
    for tx in ties:
        h.put(tie, tx, yb)
        h.stack(box(tx + 0.16, yb + 1.0, tx + 0.62, yb + 2.0), 1, 3)
    h.rect(3, box(ties[0], yb + 1.0, x_arr + COL_W, yb + 2.0))

    # ---- the sink array beside, and the lines above the block --------------------------
    cp_cols, vbn_cols, vss_cols, yhi = draw_array(h, ly, x_arr, rail_top)
    for xc in cp_cols:                              # cp columns up into the cp bus
        h.rect(2, box(xc - 0.4, yhi, xc + 0.4, yt + CPB[0] + 1.0))
    x_end = vss_cols[1] + COL_W
    yf = yb + FH                                                               # followers' top
    h.rect(2, box(X_GN[0], yf + GP[0], fx[-1] + FW, yf + GP[1]))             # gn
    h.rect(2, box(X_BLOCK, yt + CPB[0], cp_cols[-1] + 0.4, yt + CPB[1]))     # cp
    h.rect(2, box(0, yt + VBC[0], x_end, yt + VBC[1]))                         # vbc
    h.rect(3, box(0, yt + VBN[0], x_end, yt + VBN[1]))                         # vbn
    h.rect(6, box(0, yt + VSS[0], x_end, yt + VSS[1]))                         # vss
    h.rect(6, box(0, yt + VDD[0], xbe, yt + VDD[1]))                           # vdd
    h.rect(1, box(X_BLOCK, yt + VDD[0], xbe, yt + VDD[1]))                     # drains' band
    for x in fx:
        h.stack(box(x - 0.3, yt + VDD[0] + 0.5, x + FW + 0.3, yt + VDD[1] - 0.5), 1, 6)
    # the array's columns up to their lines: vbn on Metal3, vss on Metal4
    for xv in vbn_cols:
        h.stack(box(xv - 0.25, yhi + 0.6, xv + 0.25, yhi + 1.2), 2, 3)
        h.rect(3, box(xv - 0.25, yhi + 0.6, xv + 0.25, yt + VBN[1]))
    for xc in vss_cols:
        h.vias(3, box(xc, yhi - 1.5, xc + COL_W, yhi))
        h.rect(4, box(xc, yhi - 1.5, xc + COL_W, yt + VSS[1]))
        h.stack(box(xc, yt + VSS[0], xc + COL_W, yt + VSS[1]), 4, 6)

    # ---- input node, stopper, bleed -----------------------------------------------------
    ys = yt + 24.5                                  # stopper body bottom
    yr = yt + 27.0                                  # R_T body bottom (R_T is in the top cell)
    h.put(pcell(ly, "rppd", w=RG[0], l=RG[1], b="0"), 4.5, ys)
    xb = 5.6                                        # bleed body, rotated, from xb outward
    lb = float(RB[1][:-1])
    h.put(pcell(ly, "rppd", w=RB[0], l=RB[1], b="0"), xb + lb, yr + 0.75, rot=1)
    # node: R_T's end (4.02..4.32), the bleed's inner head, the stopper's top head, the pad
    h.rect(1, box(4.02, yr + 0.77, xb - 0.13, yr + 1.23))
    h.rect(1, box(4.02, ys + 1.03, 4.8, yr + 1.23))
    h.rect(1, box(4.02, yr + 1.0, 4.6, yr + 2.8))
    h.stack(box(3.5, yr + 2.6, 5.3, yr + 4.4), 1, 6)
    # bleed's outer head to vdd: a stack, TopMetal1 down to the vdd bus
    xo = xb + lb + 0.13
    h.rect(1, box(xo, yr + 0.77, xo + 1.9, yr + 1.23))
    h.stack(box(xo + 0.3, yr + 0.0, xo + 2.3, yr + 2.0), 1, 6)
    h.rect(6, box(xo + 0.3, yt + VDD[1] - 1.0, xo + 2.3, yr + 2.0))
    # stopper's bottom head (gn): in to the descent, Metal4 down to the gn line
    h.rect(1, box(X_GN[0], ys - 0.43, 4.8, ys - 0.13))
    h.stack(box(X_GN[0], ys - 1.13, X_GN[1], ys - 0.13), 1, 4)
    h.rect(4, box(X_GN[0], yf + GP[0], X_GN[1], ys - 0.13))
    h.stack(box(X_GN[0], yf + GP[0], X_GN[1], yf + GP[1]), 2, 4)
    return half, dict(yt=yt, yr=yr, top=yr + 4.4, x_end=x_end, xbe=xbe)


def draw_buf(ly):
    top = ly.create_cell("kp_buf")
    t = Pen(ly, top)
    half, p = draw_half(ly)
    X0 = p["x_end"]                                  # the axis; lower-left corner at (0, 0)
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(0, False, g(X0), 0)))
    top.insert(db.CellInstArray(half.cell_index(), db.Trans(db.Trans.M90, g(X0), 0)))
    # R_T across the axis, between the two input nodes
    l = float(RT[1][:-1])
    t.put(pcell(ly, "rppd", w=RT[0], l=RT[1], b="0"), X0 + l / 2, p["yr"], rot=1)
    yt, top_y = p["yt"], p["top"]
    s = float(CB_SIDE[:-1])
    # ports, in the schematic's order, each on a small piece of its metal in this cell
    ports = [("inp", 6, X0 - 4.4, top_y - 0.5), ("inn", 6, X0 + 4.4, top_y - 0.5),
             ("outp", 5, X0 - X_CB - s / 2, 0.3), ("outn", 5, X0 + X_CB + s / 2, 0.3),
             ("vbn", 3, 0.5, yt + sum(VBN) / 2), ("vbc", 2, 0.5, yt + sum(VBC) / 2),
             ("vdd", 6, X0, yt + sum(VDD) / 2), ("vss", 6, X0, yt + sum(VSS) / 2)]
    for name, lv, x, y in ports:
        t.rect(lv, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        t.label(lv, name, x, y)
    return top


def main(out):
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    top = draw_buf(ly)
    ly.write(out)
    bb = top.dbbox()
    print("kp_buf: %.2f x %.2f um -> %s" % (bb.width(), bb.height(), out))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/kp_buf.gds")
