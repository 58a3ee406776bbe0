"""kp_bias: the bit switches of kp_dac and the vbc generator of kp_mirror, for kunpass.

Draws, for IHP SG13G2, the cell "kp_bias": per bit i the inverter XMIPi/XMINi, the
transmission gate XMTNi/XMTPi and the pull-down XMPDi (spice/kp_dac.spice), and kp_mirror's
XR0, XMP1, XMP2 and XMV (spice/kp_mirror.spice). The matched sinks (the reference, XMS and
every DAC unit) are in the sink array above this cell; kp_mirror's vbd link (XRI1, XRI2) and
compensation (XCD) are drawn by layout/kp_core.py beside this cell. The switches pass vbd, the
DAC's own bias line, to g0 g1 g2 (design review E2); XMTN is 4 um in four 1 um fingers, its
outer strips on gi.

Floorplan (origin at the lower-left corner), bottom to top:
    bottom pins (b0 b1 b2 vdd vss, Metal3) over the ptap rail (vss)
    channel A: Metal3 tracks for the NMOS drains and sources
    NMOS row: one slice per bit (MIN, MPD, MTN in 4 fingers), then MV;  R0 upright at the right end
    channel B: Metal3 tracks for every gate
    PMOS row (one NWell): one slice per bit (MIP, MTP), then MP1, MP2 side by side
    channel C: Metal3 tracks for the PMOS drains and sources
    ntap rail (vdd), and the top pins (g0 g1 g2 vbd vbc ps iref, Metal3) over it
Every transistor terminal meets its track through a short Metal2 stub; supply strips run
straight in Metal1 to their rail. Each net crosses the channels on its own Metal4 spine,
which also ends on its pin, so no two nets share a track or a spine anywhere. The three
bit slices are one drawing repeated, so the bits' switches are alike.
"""
import os
import sys

import klayout.db as db

CONT, POLY, NWELL, PSD = (6, 0), (5, 0), (31, 0), (14, 0)
M1, M2, M3, M4 = (8, 0), (10, 0), (30, 0), (50, 0)
V1, V2, V3 = (19, 0), (29, 0), (49, 0)
PIN_TEXT = {M1: (8, 25), M2: (10, 25), M3: (30, 25)}

N_BOT = 3.6             # NMOS row (active bottom); channel A below it, 4 tracks
P_BOT = N_BOT + 4.6     # PMOS row; channel B between, 4 tracks
TOP = P_BOT + 6.6       # top edge, above channel C (5 tracks) and the ntap rail
SLICE = 5.8             # pitch of the bit slices (MTN's four fingers end 4.94 into a slice)
X_SLICE = 1.8           # first slice
SHIFT = 3 * (SLICE - 4.0)   # what the wider slices add (first cut: 4 um slices, 0.5 um MTN)
X_MIR = 14.0 + SHIFT    # MV (NMOS row) and MP1 (PMOS row)
X_MP2 = X_MIR + 8.2     # MP2 beside MP1, 1 um apart, same orientation (a mirror pair)
X_R0 = 30.5 + SHIFT     # R0's body
WIDTH = 32.0 + SHIFT
NTG = 4                 # fingers of XMTN (1 um each)
HW = 0.145              # half width of pads, stubs, tracks and spines (0.29: a 0.19 via
                        # with 0.05 all round)

# track order in each channel (index 0 nearest the devices)
A_ROWS = ("bib", "gi", "vbd", "vbc")
B_ROWS = ("bi", "bib", "vbc", "ps")
C_ROWS = ("bib", "gi", "vbd", "ps", "vbc")


def _row_y(channel, kind):
    if channel == "A":
        return N_BOT - 0.35 - 0.5 * (A_ROWS.index(kind) + 1)
    if channel == "B":
        return N_BOT + 2.4 + 0.5 * B_ROWS.index(kind)
    return P_BOT + 2.85 + 0.5 * C_ROWS.index(kind)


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
    def __init__(self, layout, cell):
        self.ly, self.cell, self.pcells = layout, cell, {}

    def box(self, lay, x1, y1, x2, y2):
        b = db.Box(_d(min(x1, x2)), _d(min(y1, y2)), _d(max(x1, x2)), _d(max(y1, y2)))
        self.cell.shapes(self.ly.layer(*lay)).insert(b)
        return b

    def sq(self, lay, xc, yc, h):
        return self.box(lay, xc - h, yc - h, xc + h, yc + h)

    def inst(self, name, params, x, y):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.ly.create_cell(name, "SG13_dev", params)
        self.cell.insert(db.CellInstArray(self.pcells[key].cell_index(),
                                          db.Trans(_d(x), _d(y))))


class _Router:
    """Tracks (Metal3, one per net and channel), stubs (Metal2) and spines (Metal4)."""

    def __init__(self, pen):
        self.pen, self.taps = pen, {}

    def tap(self, channel, kind, net, x, via):
        self.taps.setdefault((_row_y(channel, kind), net), []).append((x, via))

    def stub(self, channel, kind, net, x, y_pad):
        """Metal2 from a via1 pad at (x, y_pad) to the net's track; via2 on the track."""
        y = _row_y(channel, kind)
        self.pen.box(M2, x - HW, min(y, y_pad) - HW, x + HW, max(y, y_pad) + HW)
        self.tap(channel, kind, net, x, V2)

    def spine(self, net, x, y1, y2, rows=()):
        """Metal4 from y1 to y2 at x, with a via3 on each (channel, kind) track listed."""
        self.pen.box(M4, x - HW, y1 - HW, x + HW, y2 + HW)
        for channel, kind in rows:
            self.tap(channel, kind, net, x, V3)

    def draw(self):
        for (y, net), taps in self.taps.items():
            xs = [x for x, _ in taps]
            x1, x2 = min(xs), max(xs)
            if x2 - x1 < 0.32:          # Metal3 minimum area
                x2 = x1 + 0.32
            self.pen.box(M3, x1 - HW, y - HW, x2 + HW, y + HW)
            for x, via in taps:
                self.pen.sq(via, x, y, 0.095)


def _pad(pen, x, y_end, y_pad):
    """Metal1 from a strip's end to a via1 pad at (x, y_pad)."""
    pen.box(M1, x - 0.08, y_end, x + 0.08, y_pad)
    pen.sq(M1, x, y_pad, HW)
    pen.sq(V1, x, y_pad, 0.095)


def _gate_contact(pen, xg, y_edge, up):
    """Poly pad, contact, Metal1 and via1 beyond a gate's end; returns the via's y.
    The Metal1 pad keeps 0.18 from the source/drain strips, which end at the active edge."""
    s = 1 if up else -1
    yc = y_edge + s * 0.325
    pen.box(POLY, xg - 0.15, y_edge + s * 0.15, xg + 0.15, y_edge + s * 0.475)
    pen.sq(CONT, xg, yc, 0.08)
    pen.box(M1, xg - HW, yc - s * HW, xg + HW, yc + s * (HW + 0.04))   # 0.09 um2 (M1.d)
    pen.sq(V1, xg, yc, 0.095)
    return yc


class _Dev:
    """A kit transistor at (x, y) (active's lower-left), unrotated."""

    def __init__(self, pen, kind, x, y, w, l=0.13, ng=1):
        pen.inst(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": "%d" % ng}, x, y)
        self.x, self.y, self.l, self.top = x, y, l, y + w / ng

    def sx(self, k):         # centre of source/drain strip k
        return self.x + k * (self.l + 0.38) + 0.15

    def gx(self, j):         # centre of gate finger j
        return self.x + 0.34 + self.l / 2 + j * (self.l + 0.38)


def draw_bias(layout):
    """Draw the cell "kp_bias" into layout (sg13g2, dbu 0.001); return (cell, pins),
    pins: net -> list of (layer, datatype, Box in dbu)."""
    _load_kit()
    cell = layout.create_cell("kp_bias")
    pen = _Pen(layout, cell)
    rt = _Router(pen)
    pins = {}

    rail_n = (0.1, 0.88)                # ptap rail (vss) at the bottom
    rail_p = (P_BOT + 5.3, P_BOT + 6.3)  # ntap rail (vdd), 1 um wide (NBL.a)
    n_pad = N_BOT - 0.35                # NMOS source/drain pads, below the row

    def vss_line(x, y_end):             # an NMOS source strip straight down to the rail
        pen.box(M1, x - 0.08, rail_n[0] + 0.09, x + 0.08, y_end)

    def vdd_line(x, y_end):             # a PMOS source strip straight up to the rail
        pen.box(M1, x - 0.08, y_end, x + 0.08, rail_p[1] - 0.09)

    def bottom_pin(net, x, half=0.25):
        pins[net] = [M3 + (pen.box(M3, x - half, 0.0, x + half, 0.8),)]

    def top_pin(net, x):
        pins[net] = [M3 + (pen.box(M3, x - 0.25, TOP - 0.8, x + 0.25, TOP),)]
        pen.sq(V3, x, TOP - 0.4, 0.095)

    # --- bit slices: same drawing three times -------------------------------------
    for i in range(3):
        x0 = X_SLICE + i * SLICE
        b, bb, g = "b%d" % i, "b%db" % i, "g%d" % i
        # NMOS: MIN (d bib, s vss), MPD (s vss, d gi), MTN (strips gi, vbd, gi, vbd, gi):
        # the two vss strips face each other, the gi strips too, so the row needs no crossing
        mn = _Dev(pen, "nmos", x0, N_BOT, 0.3)
        mpd = _Dev(pen, "nmos", x0 + 1.3, N_BOT, 0.5)
        mtn = _Dev(pen, "nmos", x0 + 2.6, N_BOT, float(NTG), ng=NTG)
        # PMOS above: MIP over MIN (gate bi), MTP over MPD (gate bib), gates joined in Metal2
        mp = _Dev(pen, "pmos", x0, P_BOT, 0.6)
        mtp = _Dev(pen, "pmos", x0 + 1.3, P_BOT, 0.5)
        pen.box(PSD, x0 - 0.18, P_BOT - 0.3, x0 + 1.3 + 0.99, P_BOT + 0.9)  # one pSD (pSD.b)

        _pad(pen, mn.sx(0), N_BOT, n_pad)
        rt.stub("A", "bib", bb, mn.sx(0), n_pad)
        vss_line(mn.sx(1), N_BOT)
        vss_line(mpd.sx(0), N_BOT)
        _pad(pen, mpd.sx(1), N_BOT, n_pad)
        rt.stub("A", "gi", g, mpd.sx(1), n_pad)
        for k in range(NTG + 1):        # each strip straight down to its track
            _pad(pen, mtn.sx(k), N_BOT, n_pad)
            if k % 2:
                rt.stub("A", "vbd", "vbd", mtn.sx(k), n_pad)
            else:
                rt.stub("A", "gi", g, mtn.sx(k), n_pad)

        _pad(pen, mp.sx(0), mp.top, mp.top + 0.35)
        rt.stub("C", "bib", bb, mp.sx(0), mp.top + 0.35)
        vdd_line(mp.sx(1), mp.top)
        _pad(pen, mtp.sx(0), mtp.top, mtp.top + 0.35)
        rt.stub("C", "vbd", "vbd", mtp.sx(0), mtp.top + 0.35)
        _pad(pen, mtp.sx(1), mtp.top, mtp.top + 0.35)
        rt.stub("C", "gi", g, mtp.sx(1), mtp.top + 0.35)

        # gates: bi (MIN, MIP, MTN) and bib (MPD, MTP) on channel B's tracks
        ya = _gate_contact(pen, mn.gx(0), mn.top, True)
        yb = _gate_contact(pen, mp.gx(0), P_BOT, False)
        pen.box(M2, mn.gx(0) - HW, ya - HW, mn.gx(0) + HW, yb + HW)
        rt.tap("B", "bi", b, mn.gx(0), V2)
        ya = _gate_contact(pen, mpd.gx(0), mpd.top, True)
        yb = _gate_contact(pen, mtp.gx(0), P_BOT, False)
        pen.box(M2, mpd.gx(0) - HW, ya - HW, mpd.gx(0) + HW, yb + HW)
        rt.tap("B", "bib", bb, mpd.gx(0), V2)
        # MTN's fingers: one poly bar above the active (as MP1's below it), contacted at
        # each finger, one via to the bi track
        yb = mtn.top + 0.325
        pen.box(POLY, mtn.gx(0) - 0.15, mtn.top + 0.15, mtn.gx(NTG - 1) + 0.15, mtn.top + 0.475)
        for j in range(NTG):
            pen.sq(CONT, mtn.gx(j), yb, 0.08)
        pen.box(M1, mtn.gx(0) - 0.13, yb - HW, mtn.gx(NTG - 1) + 0.13, yb + HW + 0.04)
        pen.sq(V1, mtn.gx(1), yb, 0.095)
        rt.stub("B", "bi", b, mtn.gx(1), yb)

        # spines: bi from its bottom pin, bib between channels, gi up to its top pin
        rt.spine(b, x0 + 0.9, 0.4, _row_y("B", "bi"), [("B", "bi")])
        pen.sq(V3, x0 + 0.9, 0.4, 0.095)
        bottom_pin(b, x0 + 0.9)
        rt.spine(bb, x0 + 1.9, _row_y("A", "bib"), _row_y("C", "bib"),
                 [("A", "bib"), ("B", "bib"), ("C", "bib")])
        rt.spine(g, x0 + 2.9, _row_y("A", "gi"), TOP - 0.4, [("A", "gi"), ("C", "gi")])
        top_pin(g, x0 + 2.9)

    # --- vbc generator: MV (diode, d = g = vbc), MP1 (diode, ps), MP2 (vbc) ----------
    mv = _Dev(pen, "nmos", X_MIR, N_BOT, 1.4, l=1.0)
    _pad(pen, mv.sx(0), N_BOT, n_pad)
    rt.stub("A", "vbc", "vbc", mv.sx(0), n_pad)
    vss_line(mv.sx(1), N_BOT)
    rt.stub("B", "vbc", "vbc", mv.gx(0), _gate_contact(pen, mv.gx(0), mv.top, True))

    # MP1 and MP2: w=10u in 5 fingers of 2 um, l=1u; strips 0, 2, 4 are the sources
    # (vdd, straight up to the rail), 1, 3, 5 the drains; gates joined by a poly bar below
    for x, net in ((X_MIR, "ps"), (X_MP2, "vbc")):
        m = _Dev(pen, "pmos", x, P_BOT, 10.0, l=1.0, ng=5)
        m.top = P_BOT + 2.0
        for k in (0, 2, 4):
            vdd_line(m.sx(k), m.top)
        for k in (1, 3, 5):
            _pad(pen, m.sx(k), m.top, m.top + 0.35)
            rt.stub("C", net, net, m.sx(k), m.top + 0.35)
        pen.box(POLY, m.gx(0) - 0.5, P_BOT - 0.50, m.gx(4) + 0.5, P_BOT - 0.15)
        for j in range(5):
            pen.sq(CONT, m.gx(j), P_BOT - 0.33, 0.08)
        pen.box(M1, m.gx(0) - 0.13, P_BOT - 0.46, m.gx(4) + 0.13, P_BOT - 0.20)
        pen.sq(V1, m.gx(2), P_BOT - 0.33, 0.095)
        rt.stub("B", "ps", "ps", m.gx(2), P_BOT - 0.33)

    # --- R0 (rppd 0.5u x 4u, upright): bottom contact on channel A's vbd track ---------
    yr = _row_y("A", "vbd") + 0.28
    pen.inst("rppd", {"w": "0.5u", "l": "4u", "b": "0"}, X_R0, yr)
    xr = X_R0 + 0.25
    pen.sq(V1, xr, yr - 0.28, 0.095)
    pen.sq(M2, xr, yr - 0.28, 0.2)
    rt.tap("A", "vbd", "vbd", xr, V2)
    yt = yr + 4.28                      # top contact: iref, up to its pin on Metal4
    pen.sq(V1, xr, yt, 0.095)
    pen.sq(M2, xr, yt, 0.2)             # 0.4 um squares: M2.d, M3.d
    pen.sq(V2, xr, yt, 0.095)
    pen.sq(M3, xr, yt, 0.2)
    pen.sq(V3, xr, yt, 0.095)
    rt.spine("iref", xr, yt, TOP - 0.4)
    top_pin("iref", xr)

    # --- shared spines and their pins ----------------------------------------------
    rt.spine("vbd", 16.0 + SHIFT, _row_y("A", "vbd"), TOP - 0.4, [("A", "vbd"), ("C", "vbd")])
    top_pin("vbd", 16.0 + SHIFT)
    rt.spine("vbc", 17.0 + SHIFT, _row_y("A", "vbc"), TOP - 0.4,
             [("A", "vbc"), ("B", "vbc"), ("C", "vbc")])
    top_pin("vbc", 17.0 + SHIFT)
    rt.spine("ps", 18.0 + SHIFT, _row_y("B", "ps"), TOP - 0.4, [("B", "ps"), ("C", "ps")])
    top_pin("ps", 18.0 + SHIFT)
    rt.draw()

    # --- rails: ptap (vss) along the bottom, ntap (vdd) along the top of the NWell ----
    # the rail's pSD (0.03 beyond its active area) makes the cell's left and right edges
    pen.inst("ptap1", {"w": "%gu" % (WIDTH - 0.06), "l": "0.78u"}, 0.03, rail_n[0])
    rail_m1 = pen.box(M1, 0.03 + 0.09, rail_n[0] + 0.09, WIDTH - 0.03 - 0.09, rail_n[1] - 0.09)
    xs = WIDTH / 2 - 2.4                # vss pin: Metal1 -> Metal3, two cuts
    ym = sum(rail_n) / 2
    for x in (xs - 0.25, xs + 0.25):
        pen.sq(V1, x, ym, 0.095)
        pen.sq(V2, x, ym, 0.095)
    pen.box(M2, xs - 0.4, ym - HW, xs + 0.4, ym + HW)
    bottom_pin("vss", xs, half=0.5)
    pins["vss"].append(M1 + (rail_m1,))

    x_end = X_MP2 + 7.2 + 0.31           # the NWell: every PMOS, and the ntap rail
    pen.box(NWELL, 0.5, P_BOT - 0.31, x_end, rail_p[1] + 0.24)
    pen.inst("ntap1", {"w": "%gu" % round(x_end - 0.31 - 0.6, 3), "l": "1u"}, 0.6, rail_p[0])
    yv = sum(rail_p) / 2                # vdd: from the rail down to its bottom pin on Metal4
    pen.sq(V1, 1.0, yv, 0.095)
    pen.sq(M2, 1.0, yv, 0.2)
    pen.sq(V2, 1.0, yv, 0.095)
    pen.sq(M3, 1.0, yv, 0.2)
    pen.sq(V3, 1.0, yv, 0.095)
    rt.spine("vdd", 1.0, 0.4, yv)
    pen.sq(V3, 1.0, 0.4, 0.095)
    bottom_pin("vdd", 1.0)

    order = ("b0", "b1", "b2", "vdd", "vss", "g0", "g1", "g2", "vbd", "vbc", "iref", "ps")
    return cell, {net: pins[net] for net in order}


def label_pins(layout, cell, pins):
    """Pin text on the pin purpose of each pin's metal, at the centre of its first box."""
    for net, shapes in pins.items():
        lay, dt, b = shapes[0]
        cell.shapes(layout.layer(*PIN_TEXT[(lay, dt)])).insert(db.Text(net, db.Trans(b.center())))


if __name__ == "__main__":
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    c, p = draw_bias(ly)
    label_pins(ly, c, p)
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kp_bias.gds"
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    for net, shapes in p.items():
        print(net, [(l, d, str(b)) for l, d, b in shapes])
