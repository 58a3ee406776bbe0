#!/usr/bin/env python3
"""Post script of the sp bench: kunpass's mixed-mode S-parameters, per loss code.

The deck benches/sp.sp drives four 50 ohm single-ended ports (1 inp, 2 inn, 3 outp, 4 outn)
and writes, for each code c = 0..7, sp_code{c}.data in $SIGNOFF_DIR (else the current
folder): ngspice wrdata of S_1_1 .. S_4_4 with wr_singlescale, wr_vecnames and numdgt=15.
Its layout is one header line

    frequency S_1_1 S_1_1 S_1_2 S_1_2 ... S_4_4 S_4_4

then one row a frequency: the frequency, then each vector's real and imaginary part.

Differential port 1 is (1, 2), differential port 2 is (3, 4), referred to 100 ohm:
Sdd11 = (S11 - S12 - S21 + S22) / 2, Sdd21 = (S31 - S32 - S41 + S42) / 2, and Scc21 with
plus signs. Per code the script finds the -3 dB band of |Sdd21| around its maximum, its
geometric centre f0, the gain there, the rejection at 4.6 and 7.0 GHz, and the reflection
peaks of Sdd11 and Sdd22 over the whole sweep (design review, finding L4: from the port
impedance, so that |S| near 1 is not judged by rounding) and above 1 GHz, with their frequency
(finding E3: the AC-coupled ports put the whole sweep's peak at 10 MHz; the peak above 1 GHz
is sought beyond their roll-off, from the first point where |S| stops falling), and the largest mode
conversion Sdc21 and Scd21 over 4.5 to 7.5 GHz (finding E4; a perfectly symmetric netlist
prints the floor, -240 dB). It prints "name = number" lines for sign-off, and nothing on
stdout when anything is missing or unreadable (exit status 1).

    python3 benches/sp_post.py [--dir DIR] [--table FILE]
"""

import argparse
import math
import os
import sys

import numpy as np

CODES = range(8)
R0 = 100.0  # differential reference, 50 ohm a side
BAND_DB = 3.0  # "-3 dB band" as the limits file defines f0
F_START, F_STOP = 10e6, 20e9  # the sweep the sp row asks for
STEP_MAX, STEP_ABOVE = 10e6, 1e9  # steps <= 10 MHz above 1 GHz (L4)
F_REJ = {"rej4g6": 4.6e9, "rej7g0": 7.0e9}
F_PILOT = 5.80e9  # the tune mode's pilot (architecture, "Beyond the specification", part 2)
F_HF = 1e9  # design review E3: the reflection peaks where the pairs are strong, above 1 GHz
F_CONV = (4.5e9, 7.5e9)  # design review E4: mode conversion judged around the band
CONV_FLOOR_DB = -240.0  # a perfectly symmetric netlist converts nothing: printed as this floor
PORTS = 4
NAMES = [f"S_{i}_{j}" for i in range(1, PORTS + 1) for j in range(1, PORTS + 1)]


class DataError(Exception):
    """Something the script cannot read or judge: it must fail, never print a figure."""


# ---- reading ------------------------------------------------------------


def data_file(folder, code):
    return os.path.join(folder, f"sp_code{code}.data")


def read_data(path):
    """(f in Hz, S of shape (n, 4, 4) complex) from one wrdata file, by its header's names."""
    try:
        with open(path) as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise DataError(f"cannot read {path}: {error.strerror}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise DataError(f"{path}: no data (a header and at least one row are needed)")
    header = lines[0].split()
    if not header or header[0].lower() != "frequency":
        raise DataError(f"{path}:1: the header does not start with 'frequency' (wr_vecnames set?)")
    if any(name.lower() == "frequency" for name in header[1:]):
        raise DataError(f"{path}:1: more than one frequency column (wr_singlescale not set?)")
    # Each complex vector is written as two columns under the same name: real, imaginary.
    columns, k = {}, 1
    while k < len(header):
        name = header[k].upper()
        if k + 1 >= len(header) or header[k + 1].upper() != name:
            raise DataError(f"{path}:1: column {k + 1} ({header[k]}) is not a real/imaginary pair")
        if name in columns:
            raise DataError(f"{path}:1: vector {header[k]} appears twice")
        columns[name] = k
        k += 2
    missing = [name for name in NAMES if name.upper() not in columns]
    if missing:
        raise DataError(f"{path}:1: missing column(s) {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise DataError(f"{path}:{number}: {len(words)} fields, the header has {len(header)} (truncated?)")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, row)):
            raise DataError(f"{path}:{number}: a NaN or infinite value")
        rows.append(row)
    table = np.array(rows)
    f = table[:, 0]
    s = np.empty((len(f), PORTS, PORTS), complex)
    for i in range(PORTS):
        for j in range(PORTS):
            k = columns[f"S_{i + 1}_{j + 1}"]
            s[:, i, j] = table[:, k] + 1j * table[:, k + 1]
    return f, s


def check_sweep(path, f):
    """The sweep must be the sp row's: increasing, 10 MHz to 20 GHz, <= 10 MHz steps above 1 GHz."""
    steps = np.diff(f)
    if len(f) < 3 or np.any(steps <= 0):
        raise DataError(f"{path}: the frequencies do not increase")
    if f[0] > F_START * (1 + 1e-9) or f[-1] < F_STOP * (1 - 1e-9):
        raise DataError(f"{path}: the sweep runs {f[0]:.6g} to {f[-1]:.6g} Hz, not {F_START:g} to {F_STOP:g} (truncated?)")
    coarse = steps[f[1:] > STEP_ABOVE]
    if coarse.size and coarse.max() > STEP_MAX * (1 + 1e-6):
        raise DataError(f"{path}: a {coarse.max() / 1e6:.4g} MHz step above 1 GHz; the sp row needs <= 10 MHz")


def read_codes(folder):
    """(f, {code: S}) for codes 0..7, all on one frequency grid."""
    f, found = None, {}
    for code in CODES:
        path = data_file(folder, code)
        fc, s = read_data(path)
        check_sweep(path, fc)
        if f is None:
            f = fc
        elif len(fc) != len(f) or not np.allclose(fc, f, rtol=1e-12, atol=0):
            raise DataError(f"{path}: its frequencies differ from code 0's")
        found[code] = s
    return f, found


# ---- mixed mode ---------------------------------------------------------

# Rows: differential port 1, differential port 2, common mode 1, common mode 2.
MIXED = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


def mixed_mode(s):
    """Mixed-mode S (..., 4, 4), port order d1 d2 c1 c2: Smm = M S M^T.

    Sdd11 = Smm[..., 0, 0] = (S11 - S12 - S21 + S22) / 2, Sdd21 = Smm[..., 1, 0],
    Sdd22 = Smm[..., 1, 1], Scc21 = Smm[..., 3, 2]."""
    return MIXED @ s @ MIXED.T


def sdd(s):
    """Sdd11, Sdd21, Sdd22, Scc21 from single-ended S (n, 4, 4)."""
    m = mixed_mode(s)
    return m[:, 0, 0], m[:, 1, 0], m[:, 1, 1], m[:, 3, 2]


def conversion(s):
    """Sdc21 (common mode in at port 1, differential out at port 2) and Scd21 (differential in,
    common mode out) from single-ended S (n, 4, 4)."""
    m = mixed_mode(s)
    return m[:, 1, 2], m[:, 3, 0]


# ---- band ---------------------------------------------------------------


def db20(x):
    return 20 * np.log10(np.abs(x))


def at(f, y, fx):
    """y linearly interpolated at fx; fx must lie inside the sweep."""
    if not f[0] <= fx <= f[-1]:
        raise DataError(f"{fx:.6g} Hz lies outside the sweep")
    return float(np.interp(fx, f, y))


def vertex(x, y, i):
    """Parabola through the points i-1, i, i+1: (x, y) of its vertex, or of point i where the
    grid does not allow (an end of the sweep, no curvature, or a vertex outside the three)."""
    if i <= 0 or i >= len(x) - 1:
        return float(x[i]), float(y[i])
    x0, x1, x2 = x[i - 1] - x[i], 0.0, x[i + 1] - x[i]
    y0, y1, y2 = y[i - 1], y[i], y[i + 1]
    # y = a u^2 + b u + c with u = x - x[i]; divided differences.
    d01, d12 = (y1 - y0) / (x1 - x0), (y2 - y1) / (x2 - x1)
    a = (d12 - d01) / (x2 - x0)
    b = d01 - a * (x0 + x1)
    if a == 0:
        return float(x[i]), float(y[i])
    u = -b / (2 * a)
    if not x0 <= u <= x2:
        return float(x[i]), float(y[i])
    return float(x[i] + u), float(y1 + b * u + a * u * u)


def band_edges(f, s21, drop=BAND_DB):
    """(fL, fH, top in dB) of the band where |S21| stays within `drop` dB of its maximum,
    the crossings interpolated linearly in dB between grid points."""
    d = db20(s21)
    i = int(np.argmax(d))
    _, top = vertex(f, -d, i)
    top, level = -top, -top - drop
    low = np.nonzero(d[:i] < level)[0]
    high = np.nonzero(d[i + 1:] < level)[0]
    if not low.size:
        raise DataError(f"the -{drop:g} dB band runs off the low end of the sweep")
    if not high.size:
        raise DataError(f"the -{drop:g} dB band runs off the high end of the sweep")
    j, k = low[-1], i + 1 + high[0]
    f_low = f[j] + (level - d[j]) * (f[j + 1] - f[j]) / (d[j + 1] - d[j])
    f_high = f[k - 1] + (level - d[k - 1]) * (f[k] - f[k - 1]) / (d[k] - d[k - 1])
    return float(f_low), float(f_high), float(top)


# ---- reflection (L4) ----------------------------------------------------


def _split(a):
    """Veltkamp: a = high + low, each with at most 26 significant bits, so their products are exact."""
    c = 134217729.0 * a  # 2^27 + 1
    high = c - (c - a)
    return high, a - high


def _square(a):
    """a^2 = p + e exactly (Dekker)."""
    p = a * a
    high, low = _split(a)
    return p, ((high * high - p) + 2 * high * low) + low * low


def _sum(a, b):
    """a + b = s + e exactly (Knuth)."""
    s = a + b
    v = s - a
    return s, (a - (s - v)) + (b - v)


def one_minus_abs2(s):
    """1 - |s|^2 to about one rounding of the result, however near |s| is to 1."""
    x2, ex = _square(np.real(s))
    y2, ey = _square(np.imag(s))
    t, et = _sum(1.0, -x2)
    u, eu = _sum(t, -y2)
    return u + (((et + eu) - ex) - ey)


def port_impedance(s, r0=R0):
    """Z = r0 (1 + s) / (1 - s). Its real part, r0 (1 - |s|^2) / |1 - s|^2, takes its numerator
    from one_minus_abs2: a plain complex division forms (1 + x)(1 - x) - y^2 there, two numbers
    near 1 subtracted, and keeps only ~1e-7 of a margin of 2e-9."""
    s = np.asarray(s, complex)
    x, y = np.real(s), np.imag(s)
    den = (1 - x) ** 2 + y * y
    with np.errstate(divide="ignore", invalid="ignore"):
        return r0 * (one_minus_abs2(s) + 2j * y) / den


def margin(z, r0=R0):
    """m = 4 r0 Re(Z) / |Z + r0|^2, equal to 1 - |S|^2: the power the port absorbs, a share of
    what is sent in. Negative where Re(Z) < 0, i.e. |S| > 1. No subtraction of near equals."""
    z = np.asarray(z, complex)
    return 4 * r0 * z.real / ((z.real + r0) ** 2 + z.imag ** 2)


def reflection_peak(f, s, r0=R0):
    """(frequency, peak in dB, margin there) of the largest |S| over the sweep: the minimum of
    the margin, refined by a parabola through the three points around it where the grid allows."""
    z = port_impedance(s, r0)
    m = np.where(np.isfinite(z), margin(z, r0), one_minus_abs2(np.asarray(s, complex)))
    i = int(np.argmin(m))
    f_peak, m_peak = vertex(f, m, i)
    if not m_peak < 1:
        raise DataError("the reflection is zero over the whole sweep, no peak to report")
    return f_peak, float(10 * math.log10(1 - m_peak)), m_peak


def high_band(f, s):
    """Index where the search for the reflection peak above 1 GHz starts (finding E3): the first
    point at or above 1 GHz where |S| stops falling. Below it lies the roll-off of the AC-coupled
    ports, which reflect all at 10 MHz and whose |S| at 1 GHz is still within 0.01 dB of 0 dB, so
    a plain maximum over 1 to 20 GHz would read that tail at 1 GHz."""
    a = np.abs(np.asarray(s))
    i = int(np.searchsorted(f, F_HF))
    while i < len(f) - 2 and a[i + 1] < a[i]:
        i += 1
    return i


# ---- figures ------------------------------------------------------------


def code_figures(f, s):
    """The figures of one code, keyed by the name's stem (f0 in Hz, levels in dB)."""
    s11, s21, s22, c21 = sdd(s)
    f_low, f_high, _ = band_edges(f, s21)
    f0 = math.sqrt(f_low * f_high)
    d21 = db20(s21)
    gain = at(f, d21, f0)
    out = {"f0": f0, "bw": f_high - f_low, "gain": gain, "scc21": at(f, db20(c21), f0)}
    # the tune mode's pilot (design review T7): the pins' voltage gain |Sdd21 / (1 + Sdd11)|,
    # which the loop holds, beside |Sdd21| and the input pins' |1 + Sdd11|, at 5.80 GHz
    s11p, s21p = (complex(at(f, x.real, F_PILOT), at(f, x.imag, F_PILOT)) for x in (s11, s21))
    out["s21p"], out["pinp"] = db20(s21p), db20(1 + s11p)
    out["vgainp"] = out["s21p"] - out["pinp"]
    for name, fx in F_REJ.items():
        out[name] = gain - at(f, d21, fx)
    for name, sx in (("s11pk", s11), ("s22pk", s22)):
        out[name + "_f"], out[name], _ = reflection_peak(f, sx)
        # E3: over the whole sweep the peak sits at 10 MHz, where the AC-coupled ports reflect
        # all; above their roll-off it is the margin that the pairs and the buffer leave
        hf = high_band(f, sx)
        out[name + "hf_f"], out[name + "hf"], _ = reflection_peak(f[hf:], sx[hf:])
    band = (f >= F_CONV[0]) & (f <= F_CONV[1])
    for name, sx in zip(("sdc21", "scd21"), conversion(s)):
        mag = np.maximum(np.abs(sx[band]), 10 ** (CONV_FLOOR_DB / 20))
        i = int(np.argmax(mag))
        out[name], out[name + "_f"] = float(20 * np.log10(mag[i])), float(f[band][i])
    return out


def row_figures(per_code):
    """The sp row's figures over the codes, and the 0 dB code."""
    codes = sorted(per_code)
    f0 = [per_code[c]["f0"] for c in codes]
    bw = [per_code[c]["bw"] for c in codes]
    worst11 = max(codes, key=lambda c: per_code[c]["s11pk"])
    worst22 = max(codes, key=lambda c: per_code[c]["s22pk"])
    worst11hf = max(codes, key=lambda c: per_code[c]["s11pkhf"])
    worst22hf = max(codes, key=lambda c: per_code[c]["s22pkhf"])
    return {
        "f0_shift_mhz": (max(f0) - min(f0)) / 1e6,
        "bw_min_ghz": min(bw) / 1e9,
        "bw_max_ghz": max(bw) / 1e9,
        "gain_top_db": per_code[codes[-1]]["gain"],
        "rej_4g6_db": min(per_code[c]["rej4g6"] for c in codes),
        "rej_7g0_db": min(per_code[c]["rej7g0"] for c in codes),
        "s11_peak_db": per_code[worst11]["s11pk"],
        "s11_peak_ghz": per_code[worst11]["s11pk_f"] / 1e9,
        "s22_peak_db": per_code[worst22]["s22pk"],
        "s22_peak_ghz": per_code[worst22]["s22pk_f"] / 1e9,
        "s11_peak_hf_db": per_code[worst11hf]["s11pkhf"],
        "s11_peak_hf_ghz": per_code[worst11hf]["s11pkhf_f"] / 1e9,
        "s11_peak_hf_code": worst11hf,
        "s22_peak_hf_db": per_code[worst22hf]["s22pkhf"],
        "s22_peak_hf_ghz": per_code[worst22hf]["s22pkhf_f"] / 1e9,
        "s22_peak_hf_code": worst22hf,
        "sdc21_max_db": max(per_code[c]["sdc21"] for c in codes),
        "scd21_max_db": max(per_code[c]["scd21"] for c in codes),
        "vgain_top_5g8_db": per_code[codes[-1]]["vgainp"],
        "f0_min_ghz": min(f0) / 1e9,
        "f0_max_ghz": max(f0) / 1e9,
        "zero_db_code": min(codes, key=lambda c: abs(per_code[c]["gain"])),
    }


def printed(per_code, row):
    """The "name = number" lines, each name once."""
    lines = []
    for c in sorted(per_code):
        x = per_code[c]
        lines += [
            f"f0_code{c}_ghz = {x['f0'] / 1e9:.9g}",
            f"bw_code{c}_ghz = {x['bw'] / 1e9:.9g}",
            f"gain_code{c}_db = {x['gain']:.9g}",
            f"rej4g6_code{c}_db = {x['rej4g6']:.9g}",
            f"rej7g0_code{c}_db = {x['rej7g0']:.9g}",
            f"s11pk_code{c}_db = {x['s11pk']:.9g}",
            f"s11pk_code{c}_ghz = {x['s11pk_f'] / 1e9:.9g}",
            f"s22pk_code{c}_db = {x['s22pk']:.9g}",
            f"s22pk_code{c}_ghz = {x['s22pk_f'] / 1e9:.9g}",
            f"scc21_code{c}_db = {x['scc21']:.9g}",
            f"s11pkhf_code{c}_db = {x['s11pkhf']:.9g}",
            f"s11pkhf_code{c}_ghz = {x['s11pkhf_f'] / 1e9:.9g}",
            f"s22pkhf_code{c}_db = {x['s22pkhf']:.9g}",
            f"s22pkhf_code{c}_ghz = {x['s22pkhf_f'] / 1e9:.9g}",
            f"sdc21_code{c}_db = {x['sdc21']:.9g}",
            f"scd21_code{c}_db = {x['scd21']:.9g}",
            f"s21_code{c}_5g8_db = {x['s21p']:.9g}",
            f"pin_code{c}_5g8_db = {x['pinp']:.9g}",
            f"vgain_code{c}_5g8_db = {x['vgainp']:.9g}",
        ]
    for name, value in row.items():
        lines.append(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.9g}")
    return lines


# ---- table for make sim -------------------------------------------------


def table_frequencies():
    """About 60 rows: every 500 MHz from 10 MHz to 20 GHz, and every 100 MHz from 4.5 to 7.5 GHz."""
    coarse = np.concatenate([[F_START], np.arange(1, 41) * 0.5e9])
    dense = np.arange(45, 76) * 0.1e9
    return np.unique(np.round(np.concatenate([coarse, dense]), 3))


def table(f, sets, per_code, row):
    codes = sorted(sets)
    rows = table_frequencies()
    heading = "f (GHz)  " + "".join(f"{'code' + str(c):>10}" for c in codes)
    out = ["kunpass sp bench: differential-mode S-parameters, 100 ohm, per loss code", ""]
    out += ["Per-code figures", "code   f0 (GHz)  BW (GHz)  gain (dB)  rej 4.6 (dB)  rej 7.0 (dB)"
            "  S11 pk (dB) at (GHz)  S22 pk (dB) at (GHz)  Scc21 (dB)"
            "  >1 GHz: S11 pk (dB) at (GHz)  S22 pk (dB) at (GHz)  4.5-7.5 GHz: Sdc21 (dB)  Scd21 (dB)"]
    for c in codes:
        x = per_code[c]
        out.append(f"{c:>4}  {x['f0'] / 1e9:9.4f} {x['bw'] / 1e9:9.4f} {x['gain']:10.3f} {x['rej4g6']:13.2f}"
                   f" {x['rej7g0']:13.2f} {x['s11pk']:12.4f} {x['s11pk_f'] / 1e9:9.4f} {x['s22pk']:12.4f}"
                   f" {x['s22pk_f'] / 1e9:9.4f} {x['scc21']:11.2f}"
                   f" {x['s11pkhf']:16.4f} {x['s11pkhf_f'] / 1e9:9.4f} {x['s22pkhf']:12.4f}"
                   f" {x['s22pkhf_f'] / 1e9:9.4f} {x['sdc21']:23.2f} {x['scd21']:11.2f}")
    out.append(f"0 dB code: {row['zero_db_code']}")
    for title, index in (("|Sdd21| (dB)", 1), ("|Sdd11| (dB)", 0), ("|Sdd22| (dB)", 2)):
        out += ["", title, heading]
        curves = {c: db20(sdd(sets[c])[index]) for c in codes}
        for fx in rows:
            out.append(f"{fx / 1e9:7.2f}  " + "".join(f"{at(f, curves[c], fx):10.3f}" for c in codes))
    return "\n".join(out) + "\n"


# ---- main ---------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR") or ".",
                        help="folder of sp_code{c}.data (default $SIGNOFF_DIR, else the current folder)")
    parser.add_argument("--table", metavar="FILE", help="also write a readable table of the curves")
    args = parser.parse_args(argv)
    try:
        f, sets = read_codes(args.dir)
        per_code = {}
        for code, s in sets.items():
            try:
                per_code[code] = code_figures(f, s)
            except DataError as error:
                raise DataError(f"code {code}: {error}") from None
        row = row_figures(per_code)
        lines = printed(per_code, row)
        text = table(f, sets, per_code, row) if args.table else None
    except DataError as error:
        print(f"sp_post: {error}", file=sys.stderr)
        return 1
    if text is not None:
        with open(args.table, "w") as handle:
            handle.write(text)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
