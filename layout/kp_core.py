"""kp_core: the drawn core of kunpass (architecture, "Layout of the core").

Usage: KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout $PYTHON_EXE layout/kp_core.py OUT.gds

Floorplan, mirror-symmetric about the vertical axis (p side left, n side right),
signal from top to bottom:
  inp inn (top edge, TopMetal1)
  C01p C01n      cmim 10.96 um: top plate on inp/inn, bottom plate (Metal5) on r1p/r1n
  cell 1         kp_pair on r1p r1n tail1; r1p / r1n ports on the left / right edge
  C12p C12n      cmim 6.01 um: top plate on r1p/r1n, bottom plate on r2p/r2n
  cell 2         kp_pair on r2p r2n tail2; r2p / r2n ports lower on the edges
  kp_sinks       the common-centroid sink array; tail1, tail2 rise from its top edge
  channel        Metal4 tracks joining the array's bias pins to kp_bias
  kp_bias        bit switches and the mirror's rest; b0 b1 b2 iref vbn vbc vdd vss
                 on the bottom edge
  beside it      kp_mirror's vbd parts (design review E2): CD, a cmim from vbd to vss, and
                 the rhigh link RI1 + RI2 from vbd to vbn, joined to the channel by
                 Metal3 columns
Resonator wires are Metal5 and TopMetal1 only. r1 (drains of cell 1, C01 bottom
plates, C12 top plates) stays above the C12 plates and r2 below them, so the two
never run side by side; the only r1-r2 overlap is C12 itself (the stray bench of
signoff/kp_core.toml prints the same-side and cross coupling from the extraction, each
against 2 fF).
tail1 crosses cell 2 on the axis in Metal4: the axis is the pair's plane of
symmetry, so whatever it couples to cell 2 is common mode. tail2 takes a detour
below cell 2 to the same length.
One vss: kp_bias's pin, the array's bottom pins, CD's bottom plate and the pairs'
substrate rings meet on the channel's vss track, the rings through Metal3 straps up both
sides of the array.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
_KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
for p in (HERE, _KIT, os.path.join(_KIT, "pycell4klayout-api", "source", "python")):
    if p not in sys.path:
        sys.path.insert(0, p)

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)
from kp_pair import draw_pair  # noqa: E402
from kp_sinks import draw_sinks  # noqa: E402
from kp_bias import draw_bias  # noqa: E402

# ---- layers: metal n = 1..5 is Metal1..Metal5, 6 is TopMetal1 ----------------------
MET = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
PIN = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
LEVEL = {v: k for k, v in MET.items()}
# via between metal n and n+1: layer, size, space, lower and upper enclosure (um)
VIA = {1: ((19, 0), 0.19, 0.29, 0.05, 0.05),    # V1.a, V1.b1, V1.c1, M2.c1
       2: ((29, 0), 0.19, 0.29, 0.05, 0.05),    # Vn.*, Mn.c1
       3: ((49, 0), 0.19, 0.29, 0.05, 0.05),
       4: ((66, 0), 0.19, 0.29, 0.05, 0.05),
       5: ((125, 0), 0.42, 0.42, 0.10, 0.42)}   # TV1.a, TV1.b, TV1.c, TV1.d

C01_SIDE = "10.96u"   # kp_jinv: 182 fF
C12_SIDE = "6.01u"    # kp_jinv: 55 fF
CD_W, CD_L = 22.0, 14.7   # kp_mirror's XCD, 0.5 pF on vbd (w along x, l along y)
RI_L = 20.0           # kp_mirror's XRI1, XRI2: rhigh 0.5 x 20 um each
CMIM_RIM = 0.6        # the cmim PCell's Metal5 plate beyond the MIM

TM1_W = 2.0           # resonator wires on TopMetal1 (TM1.a 1.64), 18 mohm/sq
M5_W = 2.0            # Metal5 strips from the cmim bottom plates to the pins, 88 mohm/sq
# The r ports' stubs run about 75 um to the edges (the sink array sets the width) and carry
# the core's capacitive current (C01 + C12 + pair, ~0.27 pF a side): a series R there acts
# as about (w C)^2 R = 0.1 mS of loss an ohm across the resonator. On TopMetal1 4 um wide
# a stub is 0.35 ohm (2 um of Metal5: 3.4 ohm), for 1.3 to 1.7 fF more than 1.64 um of
# TopMetal1 (extracted).
PORT_W = 4.0
TAIL_W = 2.0          # tails carry up to 0.3 mA
TRACK_W = 1.0         # channel tracks (bias nets, no current but vss)
TRACK_GAP = 0.8
GAP = 2.0             # between blocks
VSS_W = 2.0           # vss straps

U = 1000              # dbu per um


def g(x):
    """um -> dbu on the 5 nm grid."""
    return int(round(x * 200)) * 5


def box(x1, y1, x2, y2):
    return db.Box(g(min(x1, x2)), g(min(y1, y2)), g(max(x1, x2)), g(max(y1, y2)))


def um(b):
    return b.left / U, b.bottom / U, b.right / U, b.top / U


class Core:
    """The top cell being drawn: boxes, vias and labels in um, placed sub-cells."""

    def __init__(self, ly, top):
        self.ly, self.top = ly, top

    def rect(self, level, b):
        if b.width() > 0 and b.height() > 0:
            self.top.shapes(self.ly.layer(*MET[level])).insert(b)

    def label(self, level, name, x, y):
        self.top.shapes(self.ly.layer(*PIN[level])).insert(db.Text(name, db.Trans(g(x), g(y))))

    def vias(self, n, b):
        """Fill box b (where metal n and n+1 both lie) with via n; at least one."""
        (lay, size, space, enc_lo, enc_hi) = VIA[n]
        enc = max(enc_lo, enc_hi)
        x1, y1, x2, y2 = um(b)
        nx = int((x2 - x1 - 2 * enc + space) // (size + space) + 1e-9)
        ny = int((y2 - y1 - 2 * enc + space) // (size + space) + 1e-9)
        if nx < 1 or ny < 1:
            raise ValueError("no room for via%d in %s" % (n, b))
        px = x1 + (x2 - x1 - (nx * size + (nx - 1) * space)) / 2
        py = y1 + (y2 - y1 - (ny * size + (ny - 1) * space)) / 2
        li = self.ly.layer(*lay)
        for i in range(nx):
            for j in range(ny):
                xa, ya = px + i * (size + space), py + j * (size + space)
                self.top.shapes(li).insert(db.Box(g(xa), g(ya), g(xa) + g(size), g(ya) + g(size)))

    def stack(self, b, lo, hi):
        """Metal lo..hi on box b, with vias between each level."""
        for lv in range(lo, hi + 1):
            self.rect(lv, b)
        for n in range(lo, hi):
            self.vias(n, b)

    def place(self, cell, pins, x, y):
        """Place cell with its bbox's lower-left at (x, y) um; return its pins moved."""
        bb = cell.bbox()
        t = db.Trans(g(x) - bb.left, g(y) - bb.bottom)
        self.top.insert(db.CellInstArray(cell.cell_index(), t))
        return {n: [(LEVEL[(l, d)], b.transformed(t)) for (l, d, b) in lst] for n, lst in pins.items()}


def one(pins, net):
    """The pin of net (its largest box if the cell gives several)."""
    return max(pins[net], key=lambda lb: lb[1].area())


def channel(core, top_pins, bot_pins, y_bot, y_top):
    """Join pins across a channel: Metal3 columns, one Metal4 track a net.

    top_pins, bot_pins: lists of (net, level, box) whose boxes touch y_top / y_bot
    (level 2 or 3). Columns from above end on their net's track, from below too;
    where a column from above and one from below share x, the upper's net takes
    the higher track (the vertical constraint), so no two columns cross.
    Returns the y of each net's track (centre)."""
    nets = []
    for (n, _, _) in top_pins + bot_pins:
        if n not in nets:
            nets.append(n)
    above = {n: set() for n in nets}   # above[a] = nets whose track must lie below a's
    for (na, _, ba) in top_pins:
        for (nb, _, bb) in bot_pins:
            if na != nb and ba.left - g(1.0) < bb.right and bb.left - g(1.0) < ba.right:
                above[na].add(nb)
    order = []   # topological, highest track first
    left = list(nets)
    while left:
        free = [n for n in left if not any(n in above[m] for m in left if m != n)]
        if not free:
            raise ValueError("channel: cyclic column constraints among %s" % left)
        n = free[0]
        order.append(n)
        left.remove(n)
    widths = {n: (2 * TRACK_W if n == "vss" else TRACK_W) for n in nets}
    need = sum(widths[n] + TRACK_GAP for n in nets) + TRACK_GAP
    if y_top - y_bot < need - 0.001:
        raise ValueError("channel: %.2f um high, needs %.2f" % (y_top - y_bot, need))
    ys, y = {}, y_top - TRACK_GAP
    for n in order:
        ys[n] = y - widths[n] / 2
        y -= widths[n] + TRACK_GAP
    for n in nets:
        cols = [(lv, b) for (m, lv, b) in top_pins + bot_pins if m == n]
        xs = [x for (lv, b) in cols for x in (b.left / U, b.right / U)]
        yc, hw = ys[n], widths[n] / 2
        core.rect(4, box(min(xs), yc - hw, max(xs), yc + hw))
    spans = {}
    for (n, lv, b) in top_pins + bot_pins:
        x1, y1, x2, y2 = um(b)
        yc, hw = ys[n], widths[n] / 2
        if (n, lv, b) in top_pins:
            col = box(x1, yc - hw, x2, y2)
        else:
            col = box(x1, y1, x2, yc + hw)
        if lv == 2:
            core.vias(2, b)
        elif lv != 3:
            raise ValueError("channel: %s pin on metal %d" % (n, lv))
        core.rect(3, col)
        spans.setdefault(n, []).append((x1, x2))
    for n, xs in spans.items():   # one via row per overlapping run of columns
        xs.sort()
        runs = [list(xs[0])]
        for (a, b) in xs[1:]:
            if a <= runs[-1][1]:
                runs[-1][1] = max(runs[-1][1], b)
            else:
                runs.append([a, b])
        yc, hw = ys[n], widths[n] / 2
        for (a, b) in runs:
            core.vias(3, box(a, yc - hw, b, yc + hw))
    return ys


def vbd_parts(core, xa, y_chan):
    """kp_mirror's XCD and XRI1/XRI2 right of kp_bias, from x = xa; returns their channel
    pins [(net, 3, box)], Metal3 columns that end at y_chan.

    CD: cmim, top plate (TopMetal1) on vbd, bottom plate (Metal5) on vss. A Metal5 tab left of
    the plate carries vss down to Metal3; a TopMetal1 strap carries vbd right to a Metal5
    island, down to Metal3. RI1, RI2: rhigh bars turned to lie along x, RI1 above RI2 and
    2 um to its left; vbd enters RI1's left end on a Metal3 strip, RI1's right end joins
    RI2's left end on Metal2 (ri), and vbn leaves RI2's right end up a Metal3 column."""
    ly = core.ly
    y_m = 0.8                                   # the MIM's lower edge
    if y_m + CD_L + CMIM_RIM > y_chan - 0.5:
        raise ValueError("vbd parts: CD does not fit under the channel")
    cd = ly.create_cell("cmim", "SG13_dev", {"w": "%gu" % CD_W, "l": "%gu" % CD_L})
    bb = cd.bbox()
    if abs(bb.width() / U - CD_W - 2 * CMIM_RIM) > 0.01:
        raise ValueError("vbd parts: the cmim PCell's w is not along x")
    core.top.insert(db.CellInstArray(cd.cell_index(), db.Trans(g(xa + CMIM_RIM), g(y_m))))
    pins = []
    # vss: Metal5 tab on the plate's left edge, down to Metal3
    tab = box(xa - 2.5, y_m + 4.0, xa - 0.5, y_m + 6.0)
    core.rect(5, box(xa - 2.5, y_m + 4.0, xa + 0.1, y_m + 6.0))
    core.stack(tab, 3, 5)
    pins.append(("vss", 3, box(xa - 2.5, y_m + 4.0, xa - 0.5, y_chan)))
    # vbd: TopMetal1 from the top plate to a Metal5 island, TopVia1, down to Metal3
    xi = xa + CD_W + 2 * CMIM_RIM + 1.0
    yi = y_m + 6.0
    core.rect(6, box(xa + CD_W - 2.0, yi, xi + 2.0, yi + 2.0))
    island = box(xi, yi, xi + 2.0, yi + 2.0)
    core.rect(5, island)
    core.vias(5, island)
    core.stack(island, 3, 5)
    pins.append(("vbd", 3, box(xi, yi, xi + 2.0, y_chan)))

    # RI1, RI2: rhigh turned by 90 degrees; a bar placed at (tx, ty) lies from tx - l to tx
    # along x and from ty to ty + 0.5 along y, its Metal1 contacts 0.28 um beyond each end
    ri = ly.create_cell("rhigh", "SG13_dev", {"w": "0.5u", "l": "%gu" % RI_L, "b": "0"})
    tx1 = xi + 2.0 + 1.5 + RI_L + 0.28
    ty1, ty2 = y_m + 14.0, y_m + 11.0
    tx2 = tx1 + 2.0
    for tx, ty in ((tx1, ty1), (tx2, ty2)):
        core.top.insert(db.CellInstArray(ri.cell_index(), db.Trans(db.Trans.R90, g(tx), g(ty))))

    def contact(x, y, top):
        """Via1 (and via2 if top is 3) on a bar's contact at (x, y), with landing pads."""
        core.top.shapes(ly.layer(*VIA[1][0])).insert(box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
        core.rect(2, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
        if top == 3:
            core.top.shapes(ly.layer(*VIA[2][0])).insert(box(x - 0.095, y - 0.095, x + 0.095, y + 0.095))
            core.rect(3, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    yc1, yc2 = ty1 + 0.25, ty2 + 0.25
    xl1, xr1 = tx1 - RI_L - 0.28, tx1 + 0.28
    xl2, xr2 = tx2 - RI_L - 0.28, tx2 + 0.28
    # vbd into RI1's left end (Metal3 strip from the island's column)
    contact(xl1, yc1, 3)
    core.rect(3, box(xi + 1.0, yc1 - 0.2, xl1 + 0.2, yc1 + 0.2))
    # ri: RI1's right end to RI2's left end on Metal2, between the bars
    contact(xr1, yc1, 2)
    contact(xl2, yc2, 2)
    ym = (yc1 + yc2) / 2
    core.rect(2, box(xr1 - 0.2, ym - 0.2, xr1 + 0.2, yc1))
    core.rect(2, box(xl2 - 0.2, ym - 0.2, xr1 + 0.2, ym + 0.2))
    core.rect(2, box(xl2 - 0.2, yc2, xl2 + 0.2, ym + 0.2))
    # vbn out of RI2's right end, up a Metal3 column
    contact(xr2, yc2, 3)
    pins.append(("vbn", 3, box(xr2 - 0.5, yc2 - 0.2, xr2 + 0.5, y_chan)))
    return pins


def draw_core(ly):
    top = ly.create_cell("kp_core")
    core = Core(ly, top)

    pair_cell, pair_pins = draw_pair(ly)
    sinks_cell, sinks_pins = draw_sinks(ly)
    bias_cell, bias_pins = draw_bias(ly)

    def size(c):
        b = c.bbox()
        return b.width() / U, b.height() / U

    wp, hp = size(pair_cell)
    ws, hs = size(sinks_cell)
    wb, hb = size(bias_cell)
    s12 = float(C12_SIDE[:-1])

    def cmim(side):
        return ly.create_cell("cmim", "SG13_dev", {"w": side, "l": side})

    # ---- bottom up: bias, channel, sinks -------------------------------------------
    X0 = max(ws, wb) / 2 + GAP + VSS_W   # the axis; room for the vss straps
    y_bias = 5.0                         # under kp_bias: the vss bar
    bias = core.place(bias_cell, bias_pins, X0 - wb / 2, y_bias)
    bias_l, bias_r = X0 - wb / 2, X0 + wb / 2

    chan_nets_bot = [n for n in ("g0", "g1", "g2", "vbd", "vbc", "iref", "ps") if n in bias]
    sinks_bottom_nets = [n for n in sinks_pins if n not in ("tail1", "tail2")]
    # ports that leave through the channel: columns beside kp_bias, down to the edge
    side_ports = ["iref", "vbn", "vbc"]
    chan_nets = set(sinks_bottom_nets) | set(chan_nets_bot) | set(side_ports) | {"vss"}
    chan_h = sum((2 * TRACK_W if n == "vss" else TRACK_W) + TRACK_GAP for n in chan_nets) + TRACK_GAP
    y_chan = y_bias + hb
    y_sinks = y_chan + chan_h
    sinks = core.place(sinks_cell, sinks_pins, X0 - ws / 2, y_sinks)

    top_pins = [(n, lv, b) for n in sinks_bottom_nets for (lv, b) in sinks[n]
                if abs(b.bottom / U - y_sinks) < 0.01]
    bot_pins = [(n, lv, b) for n in chan_nets_bot for (lv, b) in bias[n]
                if abs(b.top / U - y_chan) < 0.01]
    # side columns: the bias ports on the side of their sink pin, vss on both sides
    col_pitch = 2.5
    nl = nr = 0
    side_cols = []
    for n in side_ports:
        xs = one(sinks, n)[1].center().x / U
        if xs < X0:
            x = bias_l - 2.0 - nl * col_pitch
            nl += 1
            side_cols.append((n, box(x - 1.0, 0, x, y_chan)))
        else:
            x = bias_r + 2.0 + nr * col_pitch
            nr += 1
            side_cols.append((n, box(x, 0, x + 1.0, y_chan)))
    xl = bias_l - 2.0 - nl * col_pitch
    xr = bias_r + 2.0 + nr * col_pitch
    vss_cols = [box(xl - 2.0, 2.0, xl, y_chan), box(xr, 2.0, xr + 2.0, y_chan)]
    bot_pins += [(n, 3, b) for (n, b) in side_cols] + [("vss", 3, b) for b in vss_cols]
    bot_pins += vbd_parts(core, xr + 2.0 + 4.0, y_chan)
    # vss straps (Metal3) up both sides of the array to the pairs' substrate rings
    xsl = X0 - ws / 2 - GAP - VSS_W
    xsr = X0 + ws / 2 + GAP
    straps = [box(xsl, y_sinks, xsl + VSS_W, y_sinks + 0.5), box(xsr, y_sinks, xsr + VSS_W, y_sinks + 0.5)]
    top_pins += [("vss", 3, b) for b in straps]
    ys = channel(core, top_pins, bot_pins, y_chan, y_sinks)

    # vss bar under kp_bias: joins its vss pin to the side columns (Metal4 crosses the
    # bias's other bottom pins, which are Metal2/Metal3)
    bar = box(xl - 2.0, 2.0, xr + 2.0, 4.0)
    core.rect(4, bar)
    for b in vss_cols:
        core.vias(3, box(b.left / U, 2.0, b.right / U, 4.0))
    bottom = []   # ports on the bottom edge: (x, level, net)
    for (n, (lv, b)) in [(n, pb) for n in ("b0", "b1", "b2", "vdd", "vss") for pb in bias[n]
                         if abs(pb[1].bottom / U - y_bias) < 0.01]:
        if lv not in (2, 3):
            raise ValueError("kp_bias bottom pin %s on metal %d" % (n, lv))
        x1, _, x2, _ = um(b)
        core.rect(lv, box(x1, 0, x2, y_bias + 0.1))
        if n == "vss":
            core.stack(box(x1, 2.0, x2, 4.0), lv, 4)
        bottom.append(((x1 + x2) / 2, lv, n))
    bottom += [((b.left + b.right) / 2 / U, 3, n) for (n, b) in side_cols]
    for i, (x, lv, n) in enumerate(sorted(bottom)):   # staggered, so that a plot can be read
        core.label(lv, n, x, 0.5 + 1.6 * (i % 3))

    # ---- tails, cell 2, C12, cell 1, C01 ----------------------------------------------
    y_st = y_sinks + hs                         # sinks' top edge
    y_c2 = y_st + 10.0                          # room for the tails' jogs
    cell2 = core.place(pair_cell, pair_pins, X0 - wp / 2, y_c2)
    y_c12 = y_c2 + hp + GAP + CMIM_RIM          # C12 MIM bottom
    y_c1 = y_c12 + s12 + CMIM_RIM + GAP         # cell 1 bottom
    cell1 = core.place(pair_cell, pair_pins, X0 - wp / 2, y_c1)
    y_c01 = y_c1 + hp + GAP + CMIM_RIM          # C01 MIM bottom

    # substrate rings of both pairs: their outer bars to the vss straps (Metal3), low on
    # the bar, away from the resonator ports at the pins' level
    y_vss_top = y_sinks
    for cell in (cell1, cell2):
        bars = [b for (lv, b) in cell["vss"] if lv == 1 and b.height() > b.width()]
        for bar, xs in ((min(bars, key=lambda b: b.left), xsl), (max(bars, key=lambda b: b.right), xsr + VSS_W)):
            x1, y1, x2, y2 = um(bar)
            ym = y1 + 1.0
            core.stack(box(x1, ym - 0.5, x2, ym + 0.5), 1, 3)
            core.rect(3, box(xs, ym - 0.5, x1 if xs < x1 else x2, ym + 0.5))
            y_vss_top = max(y_vss_top, ym + 0.5)
    core.rect(3, box(xsl, y_sinks, xsl + VSS_W, y_vss_top))
    core.rect(3, box(xsr, y_sinks, xsr + VSS_W, y_vss_top))

    # tails: tail1 on Metal4 up the axis (over cell 2) to cell 1; tail2 on Metal3 to
    # cell 2, with a detour to tail1's length (equal wiring on the two tails)
    t1 = one(sinks, "tail1")[1]
    t2 = one(sinks, "tail2")[1]
    pt2 = one(cell2, "tail")[1]
    pt1 = one(cell1, "tail")[1]
    hw = TAIL_W / 2
    x1c, x2c = t1.center().x / U, t2.center().x / U
    yj1 = y_st + 1.5                            # tail1's jog to the axis
    ya, yb = y_st + 4.0, y_st + 7.0             # tail2's detour out and back
    core.vias(3, box(x1c - hw, t1.bottom / U, x1c + hw, t1.top / U))
    core.rect(4, box(x1c - hw, t1.bottom / U, x1c + hw, yj1 + hw))
    core.rect(4, box(x1c - hw, yj1 - hw, X0 + hw, yj1 + hw))
    core.rect(4, box(X0 - hw, yj1 - hw, X0 + hw, pt1.top / U))
    core.vias(3, box(X0 - hw, pt1.bottom / U, X0 + hw, pt1.top / U))
    len1 = (yj1 - t1.top / U) + abs(X0 - x1c) + (pt1.bottom / U - yj1)
    len2 = (yb - t2.top / U) + abs(x2c - X0) + (pt2.bottom / U - yb)
    dx = max(0.0, (len1 - len2) / 2)            # the detour adds 2 dx
    xd = x2c + dx if x2c >= X0 else x2c - dx
    core.rect(3, box(x2c - hw, t2.bottom / U, x2c + hw, ya + hw))
    core.rect(3, box(x2c - hw, ya - hw, xd + hw, ya + hw))
    core.rect(3, box(xd - hw, ya - hw, xd + hw, yb + hw))
    core.rect(3, box(X0 - hw, yb - hw, xd + hw, yb + hw))
    core.rect(3, box(X0 - hw, yb - hw, X0 + hw, pt2.top / U))

    # capacitors and resonator wires, drawn for the p side and mirrored for the n side
    def side(sgn, rp, r1, r2, inx, c01_side, c12_side):
        """sgn -1: p side (left), +1: n side (right)."""
        c01, c12 = cmim(c01_side), cmim(c12_side)
        s01, s12 = float(c01_side[:-1]), float(c12_side[:-1])

        def X(d):           # distance d from the axis on this side
            return X0 + sgn * d

        p1 = one(cell1, rp)[1]
        p2 = one(cell2, rp)[1]
        d1 = abs(p1.center().x / U - X0)       # pin's distance from the axis
        # C01: plate over the pin when the two plates leave room, else further out
        h01 = s01 / 2 + CMIM_RIM
        dc01 = max(d1, h01 + GAP / 2)
        cx01 = X(dc01)
        core.top.insert(db.CellInstArray(c01.cell_index(), db.Trans(g(cx01 - s01 / 2), g(y_c01))))
        # C01 bottom plate down to cell 1's drain pin (Metal5)
        px1 = p1.center().x / U
        core.rect(5, box(px1 - M5_W / 2, p1.bottom / U, px1 + M5_W / 2, y_c01 - CMIM_RIM + M5_W))
        core.rect(5, box(px1, y_c01 - CMIM_RIM, cx01, y_c01 - CMIM_RIM + M5_W))
        # C01 top plate up to the input port (TopMetal1)
        y_top = y_c01 + s01 + CMIM_RIM + 3.0
        core.rect(6, box(cx01 - TM1_W / 2, y_c01 + s01 / 2, cx01 + TM1_W / 2, y_top))
        core.label(6, inx, cx01, y_top - 0.5)
        # Ports: TopVia1 on each cell's drain pin, a TopMetal1 stub from there to the edge
        # (PORT_W, see above); r1 also drops from its stub to C12's top plate, outside cell 1.
        x_edge = 0 if sgn < 0 else 2 * X0

        def port(pin, net):
            px = pin.center().x / U
            pad = box(px - 1.0, pin.bottom / U, px + 1.0, pin.top / U)
            core.rect(6, pad)
            core.vias(5, pad)
            stub = box(px, pin.top / U - PORT_W, x_edge, pin.top / U)
            core.rect(6, stub)
            core.label(6, net, x_edge - sgn * 0.5, pin.top / U - PORT_W / 2)
            return stub

        stub1 = port(p1, r1)
        port(p2, r2)
        xw = X(wp / 2 + 1.5)                   # the r1 wire, outside cell 1
        # C12 between the r1 wire (top plate) and cell 2's pin (bottom plate); its centre:
        # the r1 wire wholly on the top plate (0.425 um inside the MIM), the r2 strip
        # wholly on the bottom plate
        px2 = p2.center().x / U
        lo = max(xw - (s12 / 2 - 0.425 - TM1_W / 2), px2 - (s12 / 2 + CMIM_RIM - M5_W / 2))
        hi = min(xw + (s12 / 2 - 0.425 - TM1_W / 2), px2 + (s12 / 2 + CMIM_RIM - M5_W / 2))
        if lo > hi:
            raise ValueError("C12 cannot reach both the r1 wire and cell 2's pin")
        cx12 = (lo + hi) / 2
        core.top.insert(db.CellInstArray(c12.cell_index(), db.Trans(g(cx12 - s12 / 2), g(y_c12))))
        core.rect(6, box(xw - TM1_W / 2, y_c12 + s12 / 2, xw + TM1_W / 2, stub1.top / U))
        # C12 bottom plate down to cell 2's pin (Metal5)
        core.rect(5, box(px2 - M5_W / 2, p2.bottom / U, px2 + M5_W / 2, y_c12))

    side(-1, "rp", "r1p", "r2p", "inp", C01_SIDE, C12_SIDE)
    side(+1, "rn", "r1n", "r2n", "inn", C01_SIDE, C12_SIDE)
    return top


def main(out):
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    draw_core(ly)
    ly.write(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/kp_core.gds")
