#!/usr/bin/env python3
"""buf_wiring bench: the drawn buffer's wiring capacitance on sp, sn, outp and outn.

A command bench of signoff/kp_buf.toml: reads the netlist that signoff extracted from the
layout ($SIGNOFF_NETLIST, subcircuit kp_buf) and sums Magic's capacitors (C elements) on each
node (architecture, "Beyond the specification", part 1: wiring on sp/sn and outp/outn
<= 30 fF a side). What is not wiring is taken out, each part printed beside the figure:
  sp, sn      the capacitance to the other terminals of the MOS devices that sit on the node
              (drain, gate and source nets other than the node, read from the netlist's MOS
              instances: vdd, gp, vbc, cp on sp). In this layout only the devices' own
              diffusion strips and gates lie beside those nets: Magic's Metal1 strip-to-strip
              and strip-to-gate coupling across each finger, which the kit's MOS model leaves
              to the extraction. The gn line's crossings over the cascodes' sp strips (a few
              tenths of a fF) fall in that part too. Everything else stays in the figure,
              the DC block's top plate (its fringe to substrate and to the bottom plate)
              included.
  outp, outn  the DC block's bottom plate to substrate: a Metal5 square 0.6 um beyond the
              MIM (the cmim PCell's rim, rule MIM.c), by Magic's own area and perimeter
              coefficients for metal5 in the kit's extraction rules (nominal variant); the
              MIM's w and l are read from the netlist's cap_cmim instance on the node.
Prints, per node, NODE_total_ff, NODE_strips_ff or NODE_plate_ff, and wiring_NODE_ff; and the
rows' figures wiring_sp_side_ff (the larger of sp and sn) and wiring_out_side_ff (outp, outn).
Exits non-zero if the netlist, a node, its devices or the kit's coefficients are missing, or
a line can't be read.
"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "model"))
import kunpass  # noqa: E402

RIM = 0.6
TECH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "magic",
                    "ihp-sg13g2-extract.tech")


def fail(msg):
    sys.exit(f"buf_wiring: {msg}")


def metal5_coefficients():
    """(area aF/um2, perimeter aF/um) of metal5 to substrate in the nominal variant."""
    if not os.path.isfile(TECH):
        fail(f"the kit's Magic extraction rules are missing: {TECH}")
    area = perim = None
    nominal = False
    for line in open(TECH):
        words = line.split()
        if words[:1] == ["variants"]:
            nominal = words[1:] == ["()"]
            continue
        if nominal and words[1:3] == ["allm5", "metal5"]:
            if words[0] == "defaultareacap" and area is None:
                area = float(words[3])
            elif words[0] == "defaultperimeter" and perim is None:
                perim = float(words[3])
    if area is None or perim is None:
        fail(f"no nominal metal5 area or perimeter capacitance in {TECH}")
    return area, perim


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        fail(f"no extracted netlist at SIGNOFF_NETLIST='{path}'")
    cells = kunpass.subckts(path)   # the model's netlist reader: continuations joined, comments dropped
    if "kp_buf" not in cells:
        fail(f"no subcircuit kp_buf in {path}")
    cap, mos, mims = {}, [], []
    for line in cells["kp_buf"][2]:
        words = line.split()
        key = words[0].lower()
        if key.startswith("c"):
            if len(words) < 4:
                fail(f"can't read capacitor line: {line}")
            try:
                c = kunpass.spice_number(words[3])
            except ValueError:
                fail(f"can't read the value of: {line}")
            pair = tuple(sorted(words[1:3]))
            cap[pair] = cap.get(pair, 0.0) + c
        elif key.startswith("x") and len(words) > 5 and words[5] in ("sg13_lv_nmos", "sg13_lv_pmos"):
            mos.append(words[1:4])
        elif key.startswith("x") and len(words) > 3 and words[3] == "cap_cmim":
            p = dict(w.split("=", 1) for w in words[4:] if "=" in w)
            try:
                mims.append((words[1], words[2], kunpass.spice_number(p["w"]) * 1e6, kunpass.spice_number(p["l"]) * 1e6))
            except (KeyError, ValueError):
                fail(f"can't read the MIM's sizes: {line}")
    if not cap:
        fail(f"no wiring capacitor inside kp_buf in {path}: is it a capacitance extraction?")

    def on(node):
        return {(b if a == node else a): c for (a, b), c in cap.items() if node in (a, b)}

    area_c, perim_c = metal5_coefficients()
    figures = {}
    for node in ("sp", "sn"):
        near = on(node)
        terminals = {n for dgs in mos if node in (dgs[0], dgs[2]) for n in dgs if n != node}
        if not near or not terminals:
            fail(f"node {node} or its MOS devices not found in {path}")
        total = 1e15 * sum(near.values())
        strips = 1e15 * sum(c for n, c in near.items() if n in terminals)
        print(f"{node}_total_ff = {total:.3f}")
        print(f"{node}_strips_ff = {strips:.3f}")
        print(f"buf_wiring: {node}: device terminals {' '.join(sorted(terminals))}", file=sys.stderr)
        figures[node] = total - strips
        print(f"wiring_{node}_ff = {figures[node]:.3f}")
    for node in ("outp", "outn"):
        near = on(node)
        plates = [m for m in mims if node in m[:2]]
        if not near or len(plates) != 1:
            fail(f"node {node} or its one DC block not found in {path}")
        _, _, w, l = plates[0]
        a, b = w + 2 * RIM, l + 2 * RIM
        plate = (a * b * area_c + 2 * (a + b) * perim_c) * 1e-3
        total = 1e15 * sum(near.values())
        print(f"{node}_total_ff = {total:.3f}")
        print(f"{node}_plate_ff = {plate:.3f}")
        figures[node] = total - plate
        print(f"wiring_{node}_ff = {figures[node]:.3f}")
    print(f"wiring_sp_side_ff = {max(figures['sp'], figures['sn']):.3f}")
    print(f"wiring_out_side_ff = {max(figures['outp'], figures['outn']):.3f}")


if __name__ == "__main__":
    main()
