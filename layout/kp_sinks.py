# kp_sinks: the current-sink array of kunpass's core (IHP SG13G2), one klayout.db script.
#
# Every sink of kp_core in one common-centroid array (architecture, "Layout of the core", Sinks):
# the base sinks of both tails (kp_gm), the DAC units of both tails (kp_dac) and the mirror's
# reference and vbc-generator sink (kp_mirror). All sg13_lv_nmos, bulk vss.
#
# Rows, bottom to top:
#   gate buses g0 g1 g2 vbd vbn (Metal3), above the pins on the bottom edge
#   R1 R2 R3  bottom devices, l=1u, 1 um fingers (the mirror's convention); sources on a vss rail
#   tie zone  one Metal3 track per middle node (each unit keeps its own) and ps
#   C1 C2 C3  cascodes, l=0.5u, 2 um fingers; C_i's piece sits over R_i's piece of the same device
#   vbc bus, iref, tail2 and tail1 buses (Metal4), tail pins on the top edge
# Each device is drawn as pieces (parallel PCell instances, nets equal, netgen adds W). A slot holds
# P fingers; slot n sits at x = centre + n * pitch. A unit is three pieces, one a row, at slots
# a1 + a2 + a3 = 0; its other tail's unit takes -a1, -a2, -a3: both centred, matched unit for
# unit. Each base sink takes signs over the free slot pairs so that its slots sum to zero too,
# with as many pieces in R1 as in R3. The reference (R1, R3) and the vbc-generator sink (R2) fill
# the centre column. A dummy (gate, source, drain on vss) closes every row end and any empty slot.
# Two bottom-gate lines (kp_mirror, design review E2): the reference's gate is vbd, the DAC's own
# line, which kp_bias's switches pass to g0 g1 g2; the base sinks and the vbc generator's sink
# are on vbn, the slow line that kp_mirror feeds from vbd through its rhigh link. vbd's bus lies
# between g2's and vbn's: beside g2 (25 fF along the array) vbn took a share of every bit edge
# and kept it for microseconds behind its link (+0.4 mV at code 7, extracted, ss).
#
# Metal: M1 device straps and the vss rails (ptap1 along every rail); M2 vertical jogs inside each
# slot (gates down, middles up, drains up); M3 horizontal buses and tracks; M4 tail buses and the
# risers to the bottom pins. The cascode gates of a row share one poly bar (vbc, no DC current).

import math
import os
import sys

import klayout.db as db

N0 = 48          # fingers of a base sink (kp_gm: ng of XMB0; its cascode has the same ng, 2 um)
NU = 11          # fingers of a DAC unit (kp_dac)
NREF = 20        # fingers of kp_mirror's reference XMB0/XMC0
NMS = 10         # fingers of kp_mirror's XMS

UNITS = [("b0a", "g0"), ("b1a", "g1"), ("b1b", "g1"),
         ("b2a", "g2"), ("b2b", "g2"), ("b2c", "g2"), ("b2d", "g2")]

# geometry of the kit's nmos PCell (um): finger pitch l + 0.38, strips 0.16 wide at 0.15 + i*pitch
LB, WB, PB = 1.0, 1.0, 1.38      # bottom: l, finger width, pitch
LC, WC, PC = 0.5, 2.0, 0.88      # cascode
GAP = 0.5                        # between slots
VSSW = 2.0                       # vss column (Metal2) at each end

L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3, L_V3, L_M4 = \
    (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)

# jog x inside a slot, from the piece's left edge
X_G = (0.15, 0.75, 2.10)     # gate pads of R1 R2 R3 (between the drain strips of the bottom)
X_M = (1.35, 2.70, 3.30)     # middle jogs of R1 R2 R3 (up to C1 C2 C3)
X_D = (0.15, 0.75, 1.35)     # drain jogs of C1 C2 C3
# vertical layout of a row, from the row's origin (bottom of its active)
R_RAIL, R_BAR, R_STRAP = -0.8, (1.30, 1.62), (1.85, 2.15)
C_RAIL, C_MID, C_BAR, C_STRAP = -1.4, (-0.65, -0.35), (2.40, 2.72), (2.95, 3.25)
RAIL_H = 0.5


def _pdk_path():
    k = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
    for p in (k, os.path.join(k, "pycell4klayout-api/source/python")):
        if p not in sys.path:
            sys.path.insert(0, p)
    import sg13g2_pycell_lib  # noqa: F401  (registers SG13_dev)


def split(n, parts):
    """n fingers in `parts` pieces, sizes as equal as possible (largest first)."""
    q, r = divmod(n, parts)
    return [q + 1] * r + [q] * (parts - r)


def plan():
    """Slot plan: {row: {n: (device, fingers)}}, rows 0..2, slots n = +-m..+-S."""
    P = math.ceil(NU / 3)
    assert P >= 3, "a slot holds at least 3 fingers (jogs)"
    nb = math.ceil(N0 / P)
    r1 = round(nb / 3)
    r2 = nb - 2 * r1
    base_rows = [r1, r2, r1]
    per_side = len(UNITS) + max(base_rows)
    ws = P * PB + 0.3
    wc = NREF // 2 * PB + 0.3
    m = 1
    while (2 * m - 1) * ws + (2 * m - 2) * GAP < max(wc, NMS * PB + 0.3):
        m += 1
    for extra in range(4):           # widen by a slot pair until both searches succeed
        S = m + per_side - 1 + extra
        mags = list(range(m, S + 1))
        used = [set(), set(), set()]
        units = {}

        # units: a1 + a2 + a3 = 0, one magnitude per row, nearest the centre first
        def dfs(i):
            if i == len(UNITS):
                return True
            cands = []
            for a1 in mags:
                for a2 in mags:
                    for s1 in (1, -1):
                        for s2 in (1, -1):
                            a3 = -(s1 * a1 + s2 * a2)
                            if abs(a3) < m or abs(a3) > S:
                                continue
                            t = (s1 * a1, s2 * a2, a3)
                            if a1 in used[0] or a2 in used[1] or abs(a3) in used[2]:
                                continue
                            cands.append((max(abs(x) for x in t), sum(abs(x) for x in t), t))
            cands.sort()
            for _, _, t in cands[:40]:
                for r in range(3):
                    used[r].add(abs(t[r]))
                units[UNITS[i][0]] = t
                if dfs(i + 1):
                    return True
                for r in range(3):
                    used[r].discard(abs(t[r]))
            return False

        if not dfs(0):
            continue
        # base: signs over the free magnitudes, r_i pieces in row i, sum zero
        free = [[x for x in mags if x not in used[r]] for r in range(3)]
        best = None

        def bdfs(r, k, chosen, total):
            nonlocal best
            if best is not None:
                return
            if r == 3:
                if total == 0:
                    best = list(chosen)
                return
            if len([c for c in chosen if c[0] == r]) == base_rows[r]:
                return bdfs(r + 1, 0, chosen, total)
            if k >= len(free[r]):
                return
            if abs(total) > sum(sum(f) for f in free[r + 1:]) + sum(free[r][k:]):
                return
            x = free[r][k]
            for s in (1, -1):
                chosen.append((r, s * x))
                bdfs(r, k + 1, chosen, total + s * x)
                chosen.pop()
            bdfs(r, k + 1, chosen, total)   # leave this pair empty (dummy)

        bdfs(0, 0, [], 0)
        if best is not None:
            break
    assert best is not None, "no placement"
    rows = [dict(), dict(), dict()]
    usizes = split(NU, 3)
    for name, _ in UNITS:
        t = units[name]
        for r in range(3):
            rows[r][t[r]] = ("t1_" + name, usizes[r])
            rows[r][-t[r]] = ("t2_" + name, usizes[r])
    bsizes = split(N0, nb)
    for i, (r, x) in enumerate(best):
        rows[r][x] = ("base1", bsizes[i])
        rows[r][-x] = ("base2", bsizes[i])
    return P, m, S, rows


def draw_sinks(layout):
    """Build cell "kp_sinks" (origin lower-left) in `layout`; return (cell, pins)."""
    _pdk_path()
    dbu = layout.dbu
    top = layout.create_cell("kp_sinks")
    li = {k: layout.layer(*k) for k in
          (L_ACT, L_POLY, L_CONT, L_M1, L_V1, L_M2, L_V2, L_M3, L_V3, L_M4)}

    def box(layer, x1, y1, x2, y2):
        top.shapes(li[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(layer, x, y):            # one cut, 0.19 (Via1..3) or 0.16 (Cont), centred
        h = 0.08 if layer == L_CONT else 0.095
        box(layer, x - h, y - h, x + h, y + h)

    def vstack(x, y, lo, hi):        # vias from metal `lo` to metal `hi` (1..4) with landing pads
        cut = {1: L_V1, 2: L_V2, 3: L_V3}
        met = {1: L_M1, 2: L_M2, 3: L_M3, 4: L_M4}
        for k in range(lo, hi):
            via(cut[k], x, y)
            if k > lo:
                box(met[k], x - 0.15, y - 0.25, x + 0.15, y + 0.25)

    pcells = {}

    def nmos(l, wf, ng, x, y):
        key = (l, wf, ng)
        if key not in pcells:
            pcells[key] = layout.create_cell("nmos", "SG13_dev", {
                "w": "%gu" % (wf * ng), "l": "%gu" % l, "ng": str(ng)})
        top.insert(db.DCellInstArray(pcells[key].cell_index(), db.DTrans(x, y)))

    ptap = layout.create_cell("ptap1", "SG13_dev", {})

    def tap(x, y):                   # ptap1 centred at (x, y)
        top.insert(db.DCellInstArray(ptap.cell_index(), db.DTrans(x - 0.39, y - 0.39)))

    P, m, S, rows = plan()
    assert all(n in rows[r] for r in range(3) for n in (-m, m)), "vbc risers need slots -m, +m"
    ws = P * PB + 0.3
    pitch = ws + GAP
    # x: vss column, tap, end dummy, slots -S..S (centre column = 2m-1 slots), dummy, tap, column
    wdum = 2 * PB + 0.3
    x_first = VSSW + 0.6 + 0.8 + 0.6 + wdum + GAP      # left edge of slot -S
    cx = x_first + ws / 2 + S * pitch                    # centre of the array
    width = 2 * cx

    def slot_x(n):                   # left edge of slot n
        return cx + n * pitch - ws / 2

    # ---- vertical plan ----
    Y_PIN = (0.0, 1.2)
    gnets = ["g0", "g1", "g2", "vbd", "vbn"]
    y_gbus = {g: 1.9 + 0.8 * i for i, g in enumerate(gnets)}      # Metal3, 0.4 tall
    yR = [y_gbus[gnets[-1]] + 0.6 + 1.4, 0, 0]
    yR[1] = yR[0] + 3.9
    yR[2] = yR[1] + 3.9
    mids = ["base1", "base2", "ref"] + ["t%d_%s" % (t, u) for u, _ in UNITS for t in (1, 2)] + ["ps"]
    y_track = {n: yR[2] + R_STRAP[1] + 0.7 + 0.6 * i for i, n in enumerate(mids)}
    yC = [max(y_track.values()) + 0.6 + 2.0, 0, 0]
    yC[1] = yC[0] + 5.5
    yC[2] = yC[1] + 5.5
    y_vbc = yC[2] + C_STRAP[1] + 0.7          # Metal3 bus bottom, 0.4 tall
    y_iref = y_vbc + 0.8                      # Metal3, from the reference's drains to its pin riser
    y_t2 = y_iref + 0.8                       # Metal4 bus bottom, 2 um tall
    y_t1 = y_t2 + 2.6
    height = y_t1 + 2.0 + 1.4

    # ---- devices ----
    jogs = []        # (net, x, y_from, y_to)
    spans = {}       # net -> [xmin, xmax] on its horizontal bus/track

    def span(net, x):
        s = spans.setdefault(net, [x, x])
        s[0], s[1] = min(s[0], x), max(s[1], x)

    def strips(k, p):
        return [0.15 + i * p for i in range(k + 1)]

    def bottom(x, y, k, row, gnet):
        """Bottom piece: sources to the rail, gate bar above with a pad, drains to a strap."""
        nmos(LB, WB, k, x, y)
        st = strips(k, PB)
        for i, s in enumerate(st):
            if i % 2 == 0:
                box(L_M1, x + s - 0.08, y + R_RAIL, x + s + 0.08, y)
            else:
                box(L_M1, x + s - 0.08, y + WB, x + s + 0.08, y + R_STRAP[1])
        for i in range(k):
            px = x + 0.34 + i * PB
            box(L_POLY, px, y + WB, px + LB, y + R_BAR[1])
        gx = x + X_G[row]
        box(L_POLY, x - 0.05, y + R_BAR[0], x + 0.34 + (k - 1) * PB + LB, y + R_BAR[1])
        yb = (R_BAR[0] + R_BAR[1]) / 2 + y
        via(L_CONT, gx, yb)
        box(L_M1, gx - 0.17, yb - 0.17, gx + 0.17, yb + 0.17)
        via(L_V1, gx, yb)
        jogs.append((gnet, gx, yb, y_gbus[gnet]))
        mx = x + X_M[row]
        drains = [x + s for i, s in enumerate(st) if i % 2]
        box(L_M1, min(drains + [mx]) - 0.17, y + R_STRAP[0], max(drains + [mx]) + 0.17, y + R_STRAP[1])
        ys = y + sum(R_STRAP) / 2
        via(L_V1, mx, ys)
        return mx, ys

    def cascode(x, y, k, row, dnet):
        """Cascode piece: sources down to its middle strap, drains up to a strap; gate = row bar."""
        nmos(LC, WC, k, x, y)
        st = strips(k, PC)
        for i, s in enumerate(st):
            if i % 2 == 0:
                box(L_M1, x + s - 0.08, y + C_MID[0], x + s + 0.08, y)
            else:
                box(L_M1, x + s - 0.08, y + WC, x + s + 0.08, y + C_STRAP[1])
        for i in range(k):
            px = x + 0.34 + i * PC
            box(L_POLY, px, y + WC, px + LC, y + C_BAR[1])
        mx = x + X_M[row]
        srcs = [x + s for i, s in enumerate(st) if i % 2 == 0]
        box(L_M1, min(srcs + [mx]) - 0.17, y + C_MID[0], max(srcs + [mx]) + 0.17, y + C_MID[1])
        ym = y + sum(C_MID) / 2
        via(L_V1, mx, ym)
        dx = x + X_D[row]
        drains = [x + s for i, s in enumerate(st) if i % 2]
        box(L_M1, min(drains + [dx]) - 0.17, y + C_STRAP[0], max(drains + [dx]) + 0.17, y + C_STRAP[1])
        yd = y + sum(C_STRAP) / 2
        via(L_V1, dx, yd)
        if dnet in ("tail1", "tail2"):
            jogs.append((dnet, dx, yd, (y_t1 if dnet == "tail1" else y_t2) + 0.3))
        else:
            jogs.append((dnet, dx, yd, y_iref + 0.2))
        return ym

    def dummy(x, y, k, l, wf, p, rail):
        """All terminals on the rail: strips and every finger (contact on the rail)."""
        nmos(l, wf, k, x, y)
        for s in strips(k, p):
            box(L_M1, x + s - 0.08, y + rail, x + s + 0.08, y + wf / 2)
        for i in range(k):
            px = x + 0.34 + i * p
            box(L_POLY, px, y + rail - 0.25, px + l, y)
            via(L_CONT, px + l / 2, y + rail)
        return (x, x + k * p + 0.3)

    def rail(y, rail, skip):
        yr = y + rail
        box(L_M1, 0, yr - RAIL_H / 2, width, yr + RAIL_H / 2)
        for xc in (VSSW / 2, width - VSSW / 2):         # to the vss columns
            for dx in (-0.5, 0, 0.5):
                via(L_V1, xc + dx, yr)
        xs = [VSSW + 0.6 + 0.4, width - VSSW - 0.6 - 0.4]
        xs += [cx + n * pitch for n in range(-S, S + 1) if abs(n) >= m]
        xs += [cx]
        for xt in xs:
            if not any(a - 0.6 < xt < b + 0.6 for a, b in skip):
                tap(xt, yr)

    dev_net = {}
    for name, g in UNITS:
        dev_net["t1_" + name] = ("tail1", g)
        dev_net["t2_" + name] = ("tail2", g)
    dev_net["base1"] = ("tail1", "vbn")
    dev_net["base2"] = ("tail2", "vbn")

    centre = {0: ("ref", NREF // 2), 1: ("ps", NMS), 2: ("ref", NREF // 2)}
    x_dl = VSSW + 0.6 + 0.8 + 0.6                # left end dummy
    x_dr = width - x_dl - wdum
    for r in range(3):
        yb, yc = yR[r], yC[r]
        dsk_b, dsk_c = [], []
        dsk_b.append(dummy(x_dl, yb, 2, LB, WB, PB, R_RAIL))
        dsk_b.append(dummy(x_dr, yb, 2, LB, WB, PB, R_RAIL))
        dsk_c.append(dummy(x_dl, yc, 2, LC, WC, PC, C_RAIL))
        dsk_c.append(dummy(x_dr, yc, 2, LC, WC, PC, C_RAIL))
        bar_cuts = [(x_dl - 1, x_dl + wdum + 0.3), (x_dr - 0.3, x_dr + wdum + 1)]
        for n in list(range(-S, -m + 1)) + list(range(m, S + 1)):
            x = slot_x(n)
            if n not in rows[r]:
                dsk_b.append(dummy(x, yb, P, LB, WB, PB, R_RAIL))
                dsk_c.append(dummy(x, yc, P, LC, WC, PC, C_RAIL))
                continue
            dev, k = rows[r][n]
            tail, g = dev_net[dev]
            mx, ys = bottom(x, yb, k, r, g)
            ym = cascode(x, yc, k, r, tail)
            jogs.append((dev, mx, ys, ym))
            span(dev, mx)
        # centre column
        dev, k = centre[r]
        wpc = k * PB + 0.3
        x = cx - wpc / 2
        mx, ys = bottom(x, yb, k, r, "vbd" if dev == "ref" else "vbn")
        if dev == "ref":
            ym = cascode(x, yc, k, r, "iref")
            jogs.append((dev, mx, ys, ym))
        else:
            jogs.append((dev, mx, ys, y_track["ps"]))
            dsk_c.append(dummy(x, yc, k, LC, WC, PC, C_RAIL))
        span(dev, mx)
        rail(yb, R_RAIL, dsk_b)
        rail(yc, C_RAIL, dsk_c)
        # the row's vbc poly bar, clear of the end dummies (over an inner dummy it passes 0.22 above
        # the dummy's poly ends); contacted at the risers of slots -m and +m
        edges = sorted(bar_cuts)
        x0 = edges[0][1]
        for a, b in edges[1:]:
            if a > x0:
                box(L_POLY, x0, yc + C_BAR[0], a, yc + C_BAR[1])
            x0 = max(x0, b)
        yv = yc + sum(C_BAR) / 2
        for n in (-m, m):
            vx = slot_x(n) + ws - 0.45
            via(L_CONT, vx, yv)
            box(L_M1, vx - 0.17, yv - 0.17, vx + 0.17, yv + 0.17)
            via(L_V1, vx, yv)
            if r == 0:
                jogs.append(("vbc", vx, yv, y_vbc + 0.2))
            span("vbc", vx)

    # ---- jogs (Metal2, 0.3 wide) with their vias at the far end ----
    for net, x, y0, y1 in jogs:
        lo, hi = min(y0, y1), max(y0, y1)
        box(L_M2, x - 0.15, lo - 0.17, x + 0.15, hi + 0.17)
        if net in y_track and net != "ps":
            via(L_V2, x, y_track[net])                 # middle ties on the way up
        if net in gnets:
            via(L_V2, x, y1)
            span(net, x)
        elif net == "ps":
            via(L_V2, x, y1)
        elif net in ("tail1", "tail2"):
            vstack(x, y1, 2, 4)
        elif net == "iref":
            via(L_V2, x, y1)
            span("iref", x)
        elif net == "vbc":
            via(L_V2, x, y1)

    # ---- pins on the bottom edge: Metal3 boxes, reached by Metal4 risers ----
    pins = {}
    order = ["g0", "g1", "g2", "vbd", "vbn", "iref", "ps", "vbc"]
    xl, xr = VSSW + 4.0, width - VSSW - 4.0
    for i, net in enumerate(order):
        xp = xl + (xr - xl) * (i + 0.5) / len(order)
        xp = round(xp / 0.005) * 0.005
        src = {"iref": y_iref + 0.2, "ps": y_track["ps"], "vbc": y_vbc + 0.2}.get(net)
        if src is None:
            src = y_gbus[net]
        span(net, xp)
        box(L_M4, xp - 0.25, Y_PIN[0] + 0.1, xp + 0.25, src + 0.25)
        via(L_V3, xp, src)
        for dy in (0.35, 0.85):
            via(L_V3, xp, dy)
        box(L_M3, xp - 0.5, Y_PIN[0], xp + 0.5, Y_PIN[1])
        pins[net] = [(L_M3[0], L_M3[1], db.DBox(xp - 0.5, Y_PIN[0], xp + 0.5, Y_PIN[1]))]

    # horizontal buses and tracks (Metal3)
    for net, (a, b) in spans.items():
        if net in gnets:
            yy, h = y_gbus[net], 0.2
        elif net == "vbc":
            yy, h = y_vbc + 0.2, 0.2
        elif net == "iref":
            yy, h = y_iref + 0.2, 0.2
        else:
            yy, h = y_track[net], 0.15
        box(L_M3, a - 0.3, yy - h, b + 0.3, yy + h)

    # tail buses (Metal4) and their pins (Metal3, 2.5 um wide, on the top edge)
    xa, xb = VSSW + 0.6, width - VSSW - 0.6
    box(L_M4, xa, y_t2, xb, y_t2 + 2.0)
    box(L_M4, xa, y_t1, xb, y_t1 + 2.0)
    for net, xp, yb in (("tail1", cx - 4.0, y_t1), ("tail2", cx + 4.0, y_t2)):
        box(L_M3, xp - 1.25, yb + 1.0, xp + 1.25, height)
        for vx in (-0.8, -0.32, 0.16, 0.64):
            for vy in (yb + 1.25, yb + 1.73):
                via(L_V3, xp + vx + 0.08, vy)
        pins[net] = [(L_M3[0], L_M3[1], db.DBox(xp - 1.25, height - 1.0, xp + 1.25, height))]

    # vss columns (Metal2) from the bottom edge to the top rail; pins at the bottom
    ytop = yC[2] + C_RAIL + RAIL_H / 2 + 0.1
    box(L_M2, 0, 0, VSSW, ytop)
    box(L_M2, width - VSSW, 0, width, ytop)
    pins["vss"] = [(L_M2[0], L_M2[1], db.DBox(0, 0, VSSW, 1.0)),
                   (L_M2[0], L_M2[1], db.DBox(width - VSSW, 0, width, 1.0))]
    # pins in dbu
    out = {}
    for net, lst in pins.items():
        out[net] = [(l, d, b.to_itype(dbu)) for l, d, b in lst]
    return top, out


if __name__ == "__main__":
    out = sys.argv[1] if len(sys.argv) > 1 else "build/layout/kp_sinks.gds"
    ly = db.Layout()
    ly.technology_name = "sg13g2"
    ly.dbu = 0.001
    cell, pins = draw_sinks(ly)
    for net, lst in pins.items():
        for l, d, b in lst:
            cell.shapes(ly.layer(l, 2)).insert(b)
            cell.shapes(ly.layer(l, 25)).insert(db.Text(net, db.Trans(b.center())))
    bb = cell.dbbox()
    print("kp_sinks %.2f x %.2f um, origin (%.2f, %.2f)" % (bb.width(), bb.height(), bb.left, bb.bottom))
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    ly.write(out)
