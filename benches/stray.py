#!/usr/bin/env python3
"""stray bench: the r1-r2 wiring coupling of the drawn core, from its extraction.

A command bench of signoff/kp_core.toml: reads the netlist that signoff extracted from the
layout ($SIGNOFF_NETLIST) and sums, inside subcircuit kp_core, the wiring capacitors (C
elements; the MIM capacitors C12p/C12n are cap_cmim instances and are not counted) between
resonator 1's and resonator 2's nodes, in two parts (architecture, "Layout of the core";
design review D6):
  same side  r1p-r2p and r1n-r2n: adds to C12 (about -0.03 dB of 7.0 GHz rejection a fF, run C1)
  cross      r1p-r2n and r1n-r2p: subtracts from C12 (narrows the band)
Prints stray_same_ff and stray_cross_ff (the larger of each pair) and each pair alone, and
each resonator node's total wiring capacitance. Exits non-zero if the netlist is missing,
holds no kp_core, names none of the four resonator ports, or has a line it can't read.
"""

import os
import re
import sys

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3, "g": 1e9, "t": 1e12}


def value(text):
    """A SPICE number with its scale suffix ('0.74f', '7.4e-16', '1.2fF'), in farads."""
    m = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(meg|[a-zA-Z]*)", text)
    if not m:
        raise ValueError(text)
    num, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return num * 1e6
    return num * SCALE.get(suffix[:1], 1.0) if suffix else num


def main():
    path = os.environ.get("SIGNOFF_NETLIST", "")
    if not path or not os.path.isfile(path):
        sys.exit(f"stray: no extracted netlist at SIGNOFF_NETLIST='{path}'")
    lines, inside, ports = [], False, []
    for raw in open(path):
        line = raw.strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
            continue
        lines.append(line)
    cap = {}
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            inside = len(words) > 1 and words[1] == "kp_core"
            if inside:
                ports = words[2:]
            continue
        if key == ".ends":
            inside = False
            continue
        if inside and key.startswith("c"):
            if len(words) < 4:
                sys.exit(f"stray: can't read capacitor line: {line}")
            a, b = sorted(words[1:3])
            try:
                c = value(words[3])
            except ValueError:
                sys.exit(f"stray: can't read the value of: {line}")
            cap[(a, b)] = cap.get((a, b), 0.0) + c
    need = ["r1p", "r1n", "r2p", "r2n"]
    if not ports or any(n not in ports for n in need):
        sys.exit(f"stray: subcircuit kp_core with ports {need} not found in {path}")
    if not cap:
        sys.exit(f"stray: no wiring capacitor inside kp_core in {path}: is it a capacitance extraction?")

    def between(a, b):
        return 1e15 * cap.get(tuple(sorted((a, b))), 0.0)

    same = {"r1p_r2p": between("r1p", "r2p"), "r1n_r2n": between("r1n", "r2n")}
    cross = {"r1p_r2n": between("r1p", "r2n"), "r1n_r2p": between("r1n", "r2p")}
    for name, ff in list(same.items()) + list(cross.items()):
        print(f"stray_{name}_ff = {ff:.4f}")
    for node in need:
        total = sum(c for (a, b), c in cap.items() if node in (a, b)) * 1e15
        print(f"wiring_{node}_ff = {total:.3f}")
    print(f"stray_same_ff = {max(same.values()):.4f}")
    print(f"stray_cross_ff = {max(cross.values()):.4f}")


if __name__ == "__main__":
    main()
