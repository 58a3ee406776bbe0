"""kunpass: the filter as equations, numpy and scikit-rf.

The filter is fully differential and symmetric, so it is computed as its odd-mode half
circuit, one side against the virtual ground, at 50 ohm a side (the differential mode
referred to 100 ohm: Sdd of the filter is S of the half circuit). Per side, four nodes:

    0 inp   the port, 50 ohm source, C_in of the core's wiring to AC ground
    1 r1    resonator 1: ladder 1 + cell 1, C01 to inp, C12 to r2
    2 r2    resonator 2: ladder 2 + cell 2, the buffer's input port (R_T inside)
    3 out   the buffer's output port, 50 ohm load

    Y_node V = I                                  (nodal equations, one a frequency)
    Y_lad(f)            from kp_res's netlist elements (series R on each L, G on each C)
    C01, C12            cap_cmim from the extracted netlist's w and l, by the kit's model
    Y_cell(f, code)     = -G(f, code) + j w C(f, code)         (block bench, per code)
    i_cell              = Y_cell v + g3 v^3                    (g3 from an RF amplitude sweep)
    Y_buf(f)            the buffer with R_T as a two-port      (block bench, design review O2)

Noise: each element's current noise at its node, summed at the output through Z = Y_node^-1:
the source 4kT/50, each ladder 4kT Re(Y_lad) (Nyquist), each cell and the buffer their .noise
currents. Per-side densities are the physical ones of one side: a differential noise current
density S_d (A^2/Hz, from a 1 A differential drive) is 2 S_d a side.

Linearity: the third-order current of each cell, (3/4) g3 V1^2 conj(V2), drives the network
at 2 f1 - f2 (small-signal, Volterra to third order); g3 comes from the cell driven at f0 with
growing amplitude, so the tail's response at 2 f0 and near DC is in it (a close two-tone
sees the same). P1dB from the cells' describing function, the same sweep:
Y V + Delta Y(|V|) V = I, solved by Newton's method. The buffer is linear in the model.
SFDR in B = 1 MHz: 2/3 (IIP3 - (-174 dBm + NF + 10 log10 B)).
"""

import math
import os
import re

import numpy as np
import skrf

K_B = 1.380649e-23
T0 = 290.0
R0 = 50.0  # a side: the differential 100 ohm
NOISE_FLOOR_DBM_HZ = -174.0

# ---- SPICE text -------------------------------------------------------------------------

SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number with its scale suffix ('452.26p', '6.01u', '1e-15', '10meg')."""
    m = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    num, suffix = float(m.group(1)), m.group(2).lower()
    if suffix.startswith("meg"):
        return num * 1e6
    return num * SCALE.get(suffix[:1], 1.0) if suffix else num


def spice_lines(path):
    """The file's lines with continuations joined and comments dropped."""
    lines = []
    with open(path) as handle:
        for raw in handle:
            line = raw.strip()
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            elif line and not line.startswith("*"):
                lines.append(line)
    return lines


def subckts(path):
    """{name: (ports, params, body lines)} for each .subckt of a file."""
    found, current = {}, None
    for line in spice_lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            ports = [w for w in words[2:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
            current = words[1]
            found[current] = (ports, params, [])
        elif key == ".ends":
            current = None
        elif current is not None:
            found[current][2].append(line)
    return found


def evaluate(expr, env):
    """A .param expression ('{w0*ls/ql}', '452.26p') in the names known so far."""
    expr = expr.strip()
    if expr.startswith("{") and expr.endswith("}"):
        return float(eval(expr[1:-1], {"__builtins__": {}}, dict(env)))
    return spice_number(expr)


# ---- the ladders: kp_res from its elements ---------------------------------------------


def ladder_elements(res_path, name):
    """The R, L and C elements of ladder `name` (kp_res1 or kp_res2): [(kind, a, b, value)].

    kp_resN instantiates kp_res with ls, cs, ql, qc; kp_res's .param lines give w0, rs and rg,
    and its element lines the topology (per half: C/2 || 2 rg at the end, then L + rs, C || rg,
    L + rs, C || rg, L + rs into mid). Node names are kp_res's own; mid is the virtual ground.
    """
    cells = subckts(res_path)
    _, defaults, body = cells["kp_res"]
    _, _, top = cells[name]
    inst = [line.split() for line in top if line.lower().startswith("x")]
    if len(inst) != 1 or inst[0][4] != "kp_res":
        raise ValueError(f"{name}: expected one kp_res instance")
    env = {k: spice_number(v) for k, v in defaults.items()}
    env.update({w.split("=")[0]: spice_number(w.split("=")[1]) for w in inst[0][5:] if "=" in w})
    elements = []
    for line in body:
        words = line.split()
        if words[0].lower() == ".param":
            text = " ".join(words[1:])
            key, expr = [s.strip() for s in text.split("=", 1)]
            env[key] = evaluate(expr, env)
            continue
        kind = words[0][0].upper()
        if kind not in "RLC":
            raise ValueError(f"{name}: element {words[0]} is not R, L or C")
        elements.append((kind, words[1], words[2], evaluate(words[3], env)))
    return elements, env


def ladder_admittance(f, elements, port="rp", ground="mid"):
    """Y_lad(f) at `port`, a side: nodal analysis of the ladder's elements, mid grounded.

        Y_R = 1/R,  Y_C = j w C,  Y_L = 1/(j w L)
    """
    w = 2 * np.pi * np.asarray(f, dtype=float)
    nodes = sorted({n for _, a, b, _ in elements for n in (a, b)} - {ground})
    index = {n: i for i, n in enumerate(nodes)}
    Y = np.zeros((len(w), len(nodes), len(nodes)), dtype=complex)
    for kind, a, b, value in elements:
        y = {"R": 1 / value + 0 * w, "C": 1j * w * value, "L": 1 / (1j * w * value)}[kind]
        for n in (a, b):
            if n in index:
                Y[:, index[n], index[n]] += y
        if a in index and b in index:
            Y[:, index[a], index[b]] -= y
            Y[:, index[b], index[a]] -= y
    Z = np.linalg.inv(Y)
    return 1 / Z[:, index[port], index[port]]


def ladder_network(f, elements):
    """The ladder half as a scikit-rf one-port (z0 = 50 ohm)."""
    y = ladder_admittance(f, elements)
    s = (1 - R0 * y) / (1 + R0 * y)
    return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=s, z0=R0, name="ladder")


def ladder_q(f0, elements):
    """The bare ladder's Q at f0: (w0/2) dB/dw / G."""
    df = f0 * 1e-5
    y = ladder_admittance([f0 - df, f0, f0 + df], elements)
    slope = (f0 / 2) * (y[2].imag - y[0].imag) / (2 * df)
    return slope / y[1].real


# ---- the coupling capacitors: cap_cmim by the kit's model -------------------------------


def kit_mim(models_dir, cap_corner):
    """cap_cmim's constants for the corner: area and perimeter capacitance, TC1, TC2, TNOM.

    cornerCAP.lib's section cap_<corner> sets cap_carea; capacitors_mod.lib's cmim_core model
    gives CJSW and the temperature coefficients; the subcircuit adds a 55 mohm series R.
    """
    text = open(os.path.join(models_dir, "cornerCAP.lib")).read()
    m = re.search(rf"\.LIB\s+cap_{cap_corner}\s*\n(.*?)\.ENDL", text, re.S | re.I)
    if not m:
        raise ValueError(f"cornerCAP.lib: no section cap_{cap_corner}")
    expr = re.search(r"\.param\s+cap_carea\s*=\s*(\S+)", m.group(1), re.I).group(1)
    carea = float(eval(expr, {"__builtins__": {}}, {}))
    mod = open(os.path.join(models_dir, "capacitors_mod.lib")).read()
    core = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", mod, re.I).group(1)
    value = {k.upper(): v for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", core)}
    rser = spice_number(re.search(r"\.subckt\s+cap_cmim.*?\n\s*R1\s+\S+\s+\S+\s+r=(\S+)",
                                  mod, re.S | re.I).group(1))
    return {"carea": carea, "cjsw": float(value["CJSW"]), "tc1": float(value["TC1"]),
            "tc2": float(value["TC2"]), "tnom": float(value["TNOM"]), "rser": rser}


def c_mim(w_um, l_um, mim, temp):
    """C = (carea w l + cjsw 2 (w + l)) (1 + TC1 dT + TC2 dT^2), w and l in um."""
    dt = temp - mim["tnom"]
    return (mim["carea"] * w_um * l_um + mim["cjsw"] * 2 * (w_um + l_um)) * (1 + mim["tc1"] * dt + mim["tc2"] * dt * dt)


def core_capacitors(netlist_path, mim, temp):
    """kp_core's capacitors as signoff simulates it: the MIMs by w and l, the wiring C.

    Returns (mims, wires): mims {(a, b): C} of each cap_cmim by its nets (PLUS, MINUS),
    wires {(a, b) sorted: C} summed over the extraction's C elements.
    """
    cells = subckts(netlist_path)
    if "kp_core" not in cells:
        raise ValueError(f"{netlist_path}: no subcircuit kp_core")
    mims, wires = {}, {}
    for line in cells["kp_core"][2]:
        words = line.split()
        if words[0][0].upper() == "X" and "cap_cmim" in words:
            params = dict(w.split("=") for w in words if "=" in w)
            c = c_mim(spice_number(params["w"]) * 1e6, spice_number(params["l"]) * 1e6, mim, temp)
            key = (words[1], words[2])
            mims[key] = mims.get(key, 0.0) + c
        elif words[0][0].upper() == "C":
            key = tuple(sorted(words[1:3]))
            wires[key] = wires.get(key, 0.0) + spice_number(words[3])
    return mims, wires


def coupling(mims, wires, a_p, a_n, b_p, b_n):
    """Series C between two differential nodes a and b, a side, odd mode.

    Same-side capacitors (a_p-b_p) add; a cross capacitor (a_p-b_n) is, in the odd mode,
    -C in series and 2 C shunt at each end (its shunt part is in the cells' admittance).
    """
    def between(x, y):
        return mims.get((x, y), 0.0) + mims.get((y, x), 0.0) + wires.get(tuple(sorted((x, y))), 0.0)
    same = 0.5 * (between(a_p, b_p) + between(a_n, b_n))
    cross = 0.5 * (between(a_p, b_n) + between(a_n, b_p))
    return same - cross


def input_shunt(wires):
    """The input pin's wiring C to AC ground, a side: everything on inp but the r1 couplings
    (counted in C01); inp-inn and cross couplings count twice in the odd mode."""
    total = 0.0
    for (a, b), c in wires.items():
        if "inp" not in (a, b):
            continue
        other = b if a == "inp" else a
        if other == "r1p":
            continue
        total += 2 * c if other in ("inn", "r1n", "r2n") else c
    return total


# ---- the cells: Y(f, code) = -G + j w C, g3, noise ------------------------------------


def cell_admittance(y_node, f, c_series):
    """Y_cell = Y_node - j w sum(C_series): the node read with C01/C12 to AC ground, less them."""
    return y_node - 1j * 2 * np.pi * f * c_series


def fit_cubic(vd, i_odd, vmax=0.1):
    """i = a1 vd + a3 vd^3 + a5 vd^5 over |vd| <= vmax; a side (v = vd/2): g1 = 2 a1,
    g3 = 8 a3, g5 = 32 a5."""
    sel = np.abs(vd) <= vmax + 1e-12
    A = np.stack([vd[sel], vd[sel] ** 3, vd[sel] ** 5], axis=1)
    (a1, a3, a5), res, _, _ = np.linalg.lstsq(A, i_odd[sel], rcond=None)
    rms = math.sqrt(float(np.mean((A @ np.array([a1, a3, a5]) - i_odd[sel]) ** 2)))
    return {"g1": 2 * a1, "g3": 8 * a3, "g5": 32 * a5, "fit_rms": rms}


def large_signal_admittance(t, vd, i_odd, freq):
    """Y(A) a side from one run of the RF amplitude sweep: the fundamentals of the drive vd
    and of the cell's odd current over a window of whole periods; A = |vd|/2 a side,
    Y = I / (vd / 2)."""
    e = np.exp(-2j * np.pi * freq * t)
    v1 = 2 * np.mean(vd * e)
    i1 = 2 * np.mean(i_odd * e)
    return abs(v1) / 2, i1 / (v1 / 2)


def fit_compression(a, y, amax=0.1):
    """The cubic term from Y(A): Y(A) - Y(A_0) = (3/4) g3 (A^2 - A_0^2) + (5/8) g5 (A^4 - A_0^4)
    over A <= amax (complex g3, g5: the compression's phase included). Returns g3 and the
    table (A, Delta Y(A)) referred to A = 0, for the describing function."""
    a, y = np.asarray(a), np.asarray(y)
    sel = a <= amax + 1e-12
    x3 = (3 / 4) * (a[sel] ** 2 - a[0] ** 2)
    x5 = (5 / 8) * (a[sel] ** 4 - a[0] ** 4)
    A = np.stack([x3, x5], axis=1).astype(complex)
    (g3, g5), _, _, _ = np.linalg.lstsq(A, y[sel] - y[0], rcond=None)
    dy = y - y[0] + (3 / 4) * g3 * a[0] ** 2 + (5 / 8) * g5 * a[0] ** 4
    return g3, (np.concatenate([[0.0], a]), np.concatenate([[0j], dy]))


class BeyondSweep(ValueError):
    """A large-signal solution asks for a cell's swing beyond its amplitude sweep."""


# ---- the filter ---------------------------------------------------------------------------


class Filter:
    """The half circuit at one code: parameters in, Y_node(f) out.

    p holds: f (the block benches' grid), y_lad1/y_lad2 (callables of f), c01, c12, c_in,
    y_cell1/y_cell2, s_cell1/s_cell2 (on the grid), g3_k (complex) and dy_k (the table
    A, Delta Y(A) a side at f0) of each cell, y_buf (n, 2, 2), s_buf_in, s_buf_out (grid),
    y_sense_in, y_sense_out (grid: the idle sensing chain's shunt at the input and the output
    pins; its own noise, of a network with no current and a few fF, is left out), temp (K).
    """

    def __init__(self, p):
        self.p = p

    def at(self, name, f):
        """A gridded parameter interpolated at f (real and imaginary parts apart)."""
        grid, v = self.p["f"], self.p[name]
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if f.min() < grid[0] or f.max() > grid[-1]:
            raise ValueError(f"{name}: {f.min():.4g} to {f.max():.4g} Hz is outside the bench's grid")
        if np.iscomplexobj(v):
            shape = v.shape[1:]
            flat = v.reshape(len(grid), -1)
            out = np.stack([np.interp(f, grid, flat[:, k].real) + 1j * np.interp(f, grid, flat[:, k].imag)
                            for k in range(flat.shape[1])], axis=1)
            return out.reshape((len(f),) + shape)
        return np.interp(f, grid, v)

    def y_node(self, f):
        """The nodal matrix, per side, nodes inp, r1, r2, out, source and load included."""
        p = self.p
        f = np.atleast_1d(np.asarray(f, dtype=float))
        jw = 1j * 2 * np.pi * f
        yb = self.at("y_buf", f)
        Y = np.zeros((len(f), 4, 4), dtype=complex)
        Y[:, 0, 0] = 1 / R0 + jw * (p["c01"] + p["c_in"]) + self.at("y_sense_in", f)
        Y[:, 0, 1] = Y[:, 1, 0] = -jw * p["c01"]
        Y[:, 1, 1] = jw * (p["c01"] + p["c12"]) + p["y_lad1"](f) + self.at("y_cell1", f)
        Y[:, 1, 2] = Y[:, 2, 1] = -jw * p["c12"]
        Y[:, 2, 2] = jw * p["c12"] + p["y_lad2"](f) + self.at("y_cell2", f) + yb[:, 0, 0]
        Y[:, 2, 3] = yb[:, 0, 1]
        Y[:, 3, 2] = yb[:, 1, 0]
        Y[:, 3, 3] = yb[:, 1, 1] + 1 / R0 + self.at("y_sense_out", f)
        return Y

    def z_node(self, f):
        return np.linalg.inv(self.y_node(f))

    def s_params(self, f):
        """Sdd as the half circuit's S at 50 ohm: S21 = 2 Z30 / R0, S11 = 2 Z00 / R0 - 1, ..."""
        Z = self.z_node(f)
        S = np.empty((len(Z), 2, 2), dtype=complex)
        S[:, 0, 0] = 2 * Z[:, 0, 0] / R0 - 1
        S[:, 0, 1] = 2 * Z[:, 0, 3] / R0
        S[:, 1, 0] = 2 * Z[:, 3, 0] / R0
        S[:, 1, 1] = 2 * Z[:, 3, 3] / R0 - 1
        return S

    def network(self, f, name):
        """Sdd as a scikit-rf two-port, referred to 100 ohm differential."""
        return skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=self.s_params(f),
                            z0=2 * R0, name=name)

    def f0(self, lo=4.5e9, hi=7.5e9, n=3001):
        """f0: the geometric centre of the -3 dB band of |S21| around its maximum."""
        f = np.linspace(lo, hi, n)
        g = 20 * np.log10(np.abs(self.s_params(f)[:, 1, 0]))
        k = int(np.argmax(g))
        above = g >= g[k] - 3
        i, j = k, k
        while i > 0 and above[i - 1]:
            i -= 1
        while j < n - 1 and above[j + 1]:
            j += 1
        if i == 0 or j == n - 1:
            raise ValueError("the -3 dB band runs off the search range")
        fl = np.interp(g[k] - 3, [g[i - 1], g[i]], [f[i - 1], f[i]])
        fh = np.interp(g[k] - 3, [g[j + 1], g[j]], [f[j + 1], f[j]])
        return math.sqrt(fl * fh), fh - fl

    # -- noise
    def noise_figure(self, f):
        """F = 1 + (N_out / N_source - 1) T / T0, N_out = sum_k |Z_3k|^2 S_k."""
        p, T = self.p, self.p["temp"]
        f = np.atleast_1d(np.asarray(f, dtype=float))
        Z = self.z_node(f)
        s_src = 4 * K_B * T / R0
        n_src = np.abs(Z[:, 3, 0]) ** 2 * s_src
        parts = {
            "source": n_src,
            "ladder1": np.abs(Z[:, 3, 1]) ** 2 * 4 * K_B * T * p["y_lad1"](f).real,
            "ladder2": np.abs(Z[:, 3, 2]) ** 2 * 4 * K_B * T * p["y_lad2"](f).real,
            "cell1": np.abs(Z[:, 3, 1]) ** 2 * self.at("s_cell1", f),
            "cell2": np.abs(Z[:, 3, 2]) ** 2 * self.at("s_cell2", f),
            "buf_in": np.abs(Z[:, 3, 2]) ** 2 * self.at("s_buf_in", f),
            "buf_out": np.abs(Z[:, 3, 3]) ** 2 * self.at("s_buf_out", f),
        }
        n_out = sum(parts.values())
        F = 1 + (n_out / n_src - 1) * T / T0
        return 10 * np.log10(F), {k: v / n_out for k, v in parts.items()}

    # -- third order
    def im3(self, f1, f2, p_tone_dbm):
        """Output powers (dBm, differential) of the tone at f1 and of the product at 2 f1 - f2.

        Each side's source has peak Vs = Vpk/2, Vpk^2 / (8 * 100 ohm) the tone's available power.
        The cells draw (3/4) g3 V(f1)^2 conj(V(f2)) at 2 f1 - f2; its output follows Z_3k.
        """
        vs = math.sqrt(8 * 2 * R0 * 1e-3 * 10 ** (p_tone_dbm / 10)) / 2
        fim = 2 * f1 - f2
        Z1, Z2, Zim = self.z_node([f1])[0], self.z_node([f2])[0], self.z_node([fim])[0]
        V1, V2 = Z1[:, 0] * vs / R0, Z2[:, 0] * vs / R0
        v_out_im = 0j
        for k in (1, 2):
            i3 = -(3 / 4) * self.p[f"g3_{k}"] * V1[k] ** 2 * np.conj(V2[k])
            v_out_im += Zim[3, k] * i3
        def dbm(v):
            return 10 * math.log10(2 * abs(v) ** 2 / (2 * R0) / 1e-3)
        return dbm(V1[3]), dbm(v_out_im)

    def iip3(self, f1, f2, p_tone_dbm=-40.0):
        """IIP3 = P_in + (P_fund - P_im3) / 2, the worse of 2 f1 - f2 and 2 f2 - f1."""
        a = self.im3(f1, f2, p_tone_dbm)
        b = self.im3(f2, f1, p_tone_dbm)
        return min(p_tone_dbm + (a[0] - a[1]) / 2, p_tone_dbm + (b[0] - b[1]) / 2)

    def excess_admittance(self, k, amplitude):
        """Delta Y_k(A): cell k's admittance at peak amplitude A a side less its small-signal
        value, from the RF amplitude sweep (interpolated in A^2); (3/4) g3 A^2 for small A."""
        a, dy = self.p[f"dy_{k}"]
        if amplitude > a[-1]:
            raise BeyondSweep(f"cell {k}: amplitude {amplitude:.3f} V beyond the sweep's {a[-1]:.3f} V")
        x = amplitude ** 2
        return np.interp(x, a ** 2, dy.real) + 1j * np.interp(x, a ** 2, dy.imag)

    def solve_large(self, f, vs, V=None):
        """Node voltages at one tone: Y V + N(V) = I_s, N_k = Delta Y_k(|V_k|) V_k,
        by Newton's method on the real and imaginary parts (finite-difference Jacobian)."""
        Y = self.y_node([f])[0]
        I = np.zeros(4, dtype=complex)
        I[0] = vs / R0
        if V is None:
            V = np.linalg.solve(Y, I)
        def residual(x):
            Vx = x[:4] + 1j * x[4:]
            N = np.zeros(4, dtype=complex)
            for k in (1, 2):
                N[k] = self.excess_admittance(k, abs(Vx[k])) * Vx[k]
            r = Y @ Vx + N - I
            return np.concatenate([r.real, r.imag])

        x = np.concatenate([V.real, V.imag])
        scale = max(abs(vs), 1e-9)
        for _ in range(50):
            r = residual(x)
            if np.max(np.abs(r)) < 1e-12 * scale / R0:
                return x[:4] + 1j * x[4:]
            J = np.empty((8, 8))
            dx = 1e-7 * scale
            for m in range(8):
                xp = x.copy()
                xp[m] += dx
                J[:, m] = (residual(xp) - r) / dx
            x = x - np.linalg.solve(J, r)
        raise ValueError(f"large-signal solution did not converge at {f/1e9:.3f} GHz, Vs {vs:.3g} V")

    def p1db(self, f, start=-40.0, step=0.5, stop=10.0):
        """Input P1dB (dBm): the available power where the gain |2 V_out / V_s| is 1 dB below
        its small-signal value, each step started from the last solution. Returns (P1dB, ''),
        or (the last power solved, '>') when the cells' swing leaves their amplitude sweep first."""
        def vs_of(p_dbm):
            return math.sqrt(8 * 2 * R0 * 1e-3 * 10 ** (p_dbm / 10)) / 2
        vs = vs_of(start)
        V = self.solve_large(f, vs)
        g0 = 20 * math.log10(abs(2 * V[3] / vs))
        p, g_prev, p_prev = start, g0, start
        while p < stop:
            p += step
            vs_new = vs_of(p)
            try:
                V = self.solve_large(f, vs_new, V * vs_new / vs)
            except BeyondSweep:
                return p_prev, ">"
            vs = vs_new
            g = 20 * math.log10(abs(2 * V[3] / vs))
            if g0 - g >= 1:
                return p_prev + (p - p_prev) * (g0 - 1 - g_prev) / (g - g_prev), ""
            g_prev, p_prev = g, p
        return p_prev, ">"


def sfdr(iip3_dbm, nf_db, bandwidth_hz=1e6):
    """SFDR = 2/3 (IIP3 - (-174 dBm + NF + 10 log10 B))."""
    return 2 / 3 * (iip3_dbm - (NOISE_FLOOR_DBM_HZ + nf_db + 10 * math.log10(bandwidth_hz)))


def mixed_mode_dd(S):
    """Sdd of a four-port (1 inp, 2 inn, 3 outp, 4 outn): Sdd_ij = (S_pp - S_pn - S_np + S_nn)/2."""
    dd = np.empty((S.shape[0], 2, 2), dtype=complex)
    for a, (p1, n1) in enumerate(((0, 1), (2, 3))):
        for b, (p2, n2) in enumerate(((0, 1), (2, 3))):
            dd[:, a, b] = (S[:, p1, p2] - S[:, p1, n2] - S[:, n1, p2] + S[:, n1, n2]) / 2
    return dd


def buffer_y(f, S4):
    """The buffer's per-side Y parameters from its four-port S (z0 50 ohm), through Sdd."""
    net = skrf.Network(frequency=skrf.Frequency.from_f(f, unit="hz"), s=mixed_mode_dd(S4), z0=R0)
    return net.y
