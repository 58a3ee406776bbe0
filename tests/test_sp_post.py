"""The sp bench's post script on a passive network with known narrow reflection peaks (design
review, finding L4).

ngspice runs tests/cases/sp_passive.sp (the sp bench's ports, analysis and files); the post
script reads its eight files. The same network is evaluated here from the deck's .param values
as a cascade of ABCD matrices of its differential (and common-mode) half circuit, and the
printed figures are compared with that evaluation.
"""

import math
import os
import re
import shutil
import subprocess
import sys
from fractions import Fraction
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sp_passive.sp"
POST = ROOT / "benches" / "sp_post.py"
sys.path.insert(0, str(ROOT / "benches"))
import sp_post  # noqa: E402

CODES = range(8)
STEP = 10e6  # the deck's grid: lin 2000 points, 10 MHz to 20 GHz
HALF_STEP = STEP / 2
Z0 = 50.0  # each half circuit's port, i.e. 100 ohm differential and 25 ohm common mode


def environment(**extra):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    env.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", **extra)
    return env


def post(folder, *args, cwd=None, env=None):
    return subprocess.run([sys.executable, str(POST), *args], cwd=cwd or ROOT, capture_output=True, text=True,
                          env=env or environment(SIGNOFF_DIR=str(folder)), timeout=60)


def figures(stdout):
    """{name: value} of the printed lines; every line must be "name = number", each name once."""
    values = {}
    for line in stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unparsed output line {line!r}"
        assert match[1] not in values, f"{match[1]} printed twice"
        values[match[1]] = float(match[2])
    return values


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """The deck's eight files and the post script's figures and table. No ngspice, no pass."""
    folder = tmp_path_factory.mktemp("sp_passive")
    done = subprocess.run(["ngspice", "-b", str(DECK)], cwd=folder, capture_output=True, text=True,
                          env=environment(), timeout=120)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    for code in CODES:
        assert (folder / f"sp_code{code}.data").is_file(), f"ngspice wrote no sp_code{code}.data"
    result = post(folder, "--table", str(folder / "table.txt"))
    assert result.returncode == 0, result.stderr
    return folder, figures(result.stdout), (folder / "table.txt").read_text()


# ---- the network, evaluated from the deck's values ----------------------


def deck_values():
    text = DECK.read_text()
    return {name: float(value) for name, value in re.findall(r"(?m)^\.param\s+(\w+)\s*=\s*(\S+)\s*$", text)}


P = deck_values()


def network(f, code, mode="dm"):
    """(S11, S21, S22) of the half circuit: 'dm' is Sdd at 100 ohm, 'cm' is Scc at 25 ohm.

    An element across the pair becomes, in the differential half circuit, one to ground with
    half its impedance; in the common-mode one it carries no current. The centre-tapped
    inductors and the series elements are the same in both."""
    s = 2j * np.pi * np.asarray(f, float)
    one, zero = np.ones_like(s), np.zeros_like(s)
    abcd = [one, zero, zero, one]

    def series(z):
        a, b, c, d = abcd
        abcd[:] = [a, a * z + b, c, c * z + d]

    def shunt(y):
        a, b, c, d = abcd
        abcd[:] = [a + b * y, b, c + d * y, d]

    def trap(r, l, f_trap):
        c = 1 / ((P["twopi"] * f_trap) ** 2 * l)
        return 1 / (r / 2 + s * l / 2 + 1 / (2 * s * c))

    dm = mode == "dm"
    across = 1.0 if dm else 0.0
    cr, rr = P["cr"] + code * P["cr_step"], P["rr0"] + code * P["rr_step"]
    resonator = 1 / (s * P["lh"]) + across * (2 * s * cr + 2 / rr)
    if dm:
        shunt(trap(P["rt1"], P["lt1"], P["ft1"]))
    shunt(across * 2 / P["rp"] * one)
    series(P["rs"] * one)
    shunt(across * 2 / P["rp"] * one)
    series(1 / (s * P["c01"]))
    shunt(resonator)
    series(1 / (s * P["c12"]))
    shunt(resonator)
    series(1 / (s * P["c01"]))
    shunt(across * 2 / P["rp"] * one)
    series(P["rs"] * one)
    shunt(across * 2 / P["rp"] * one)
    if dm:
        shunt(trap(P["rt2"], P["lt2"], P["ft2"]))
    a, b, c, d = abcd
    den = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / den, 2 / den, (-a + b / Z0 - c * Z0 + d) / den


def db21(f, code, mode="dm"):
    return 20 * np.log10(np.abs(network(f, code, mode)[1]))


def bisect(g, low, high):
    """A root of g between low and high (a sign change), to 1 Hz."""
    g_low = g(low)
    while high - low > 1.0:
        mid = (low + high) / 2
        if (g(mid) > 0) == (g_low > 0):
            low, g_low = mid, g(mid)
        else:
            high = mid
    return (low + high) / 2


def exact_band(code):
    """f0, bw, gain, rejections and Scc21 of the network, with no grid: the maximum on a 10 kHz
    grid, the -3 dB crossings by bisection."""
    f = np.arange(3e9, 9e9, 1e6)
    d = db21(f, code)
    i = int(np.argmax(d))
    fine = np.arange(f[i] - 2e6, f[i] + 2e6, 1e4)
    level = db21(fine, code).max() - 3.0
    g = lambda x: float(db21(np.array([x]), code)[0]) - level  # noqa: E731
    below = np.nonzero(d < level)[0]
    j, k = below[below < i][-1], below[below > i][0]
    f_low, f_high = bisect(g, f[j], f[j + 1]), bisect(g, f[k - 1], f[k])
    f0 = math.sqrt(f_low * f_high)
    gain = float(db21(np.array([f0]), code)[0])
    return {"f0": f0, "bw": f_high - f_low, "gain": gain,
            "rej4g6": gain - float(db21(np.array([4.6e9]), code)[0]),
            "rej7g0": gain - float(db21(np.array([7.0e9]), code)[0]),
            "scc21": float(db21(np.array([f0]), code, "cm")[0])}


def exact_peak(code, port):
    """(frequency, dB) of the largest |Sdd11| (port 1) or |Sdd22| (port 2) over the sweep, and
    the curve in dB as a function: a 1 MHz grid over 10 MHz to 20 GHz, then 1 kHz around it."""
    index = 0 if port == 1 else 2
    curve = lambda x: 20 * np.log10(np.abs(network(np.atleast_1d(x), code)[index]))  # noqa: E731
    f = np.arange(10e6, 20e9 + 1, 1e6)
    f_max = f[int(np.argmax(curve(f)))]
    fine = np.arange(f_max - 1e6, f_max + 1e6, 1e3)
    level = curve(fine)
    i = int(np.argmax(level))
    return float(fine[i]), float(level[i]), curve


# ---- the tests ----------------------------------------------------------


def test_data_is_the_network(run):
    """The files, read by the header and turned to mixed mode, are the network (port order,
    real/imaginary columns, signs of the conversion)."""
    folder, _, _ = run
    for code in (0, 7):
        f, s = sp_post.read_data(str(folder / f"sp_code{code}.data"))
        assert len(f) == 2000 and f[0] == 10e6 and f[-1] == 20e9
        assert np.allclose(np.diff(f), STEP, rtol=1e-9)
        s11, s21, s22, c21 = sp_post.sdd(s)
        e11, e21, e22 = network(f, code)
        assert max(abs(s11 - e11).max(), abs(s21 - e21).max(), abs(s22 - e22).max()) < 1e-9
        assert abs(c21 - network(f, code, "cm")[1]).max() < 1e-9


def test_reflection_peaks(run):
    """(1) Peaks <= 0 dB, at the trap, within the grid's resolution of the exact peak.

    Tolerance: a 10 MHz grid puts a point within half a step (5 MHz) of any peak, so the
    frequency must be within 5 MHz; in level the nearest point can read as low as the exact
    curve 5 MHz off the peak, so the level must be within that drop of the exact peak (0.29 to
    0.68 dB here: the traps are 33 and 54 MHz wide). The parabola may land either side."""
    _, values, _ = run
    for code in CODES:
        for port, f_trap in ((1, P["ft1"]), (2, P["ft2"])):
            name = f"s{port}{port}pk_code{code}"
            f_peak, level, curve = exact_peak(code, port)
            assert abs(f_peak - f_trap) < 2e6, "the case's largest reflection is not its trap"
            drop = level - float(min(curve(f_peak - HALF_STEP)[0], curve(f_peak + HALF_STEP)[0]))
            assert values[name + "_db"] <= 0
            assert abs(values[name + "_ghz"] * 1e9 - f_peak) <= HALF_STEP, (name, values[name + "_ghz"], f_peak)
            assert abs(values[name + "_db"] - level) <= drop, (name, values[name + "_db"], level, drop)
    for port in (1, 2):
        per_code = [values[f"s{port}{port}pk_code{c}_db"] for c in CODES]
        assert values[f"s{port}{port}_peak_db"] == max(per_code) <= 0


def _bandpass(f, f0=5.8e9, q=7.0):
    """A single-ended transmission with a band around f0, so that the band figures exist."""
    return 0.5 / (1 + 1j * q * (f / f0 - f0 / f))


def test_peaks_above_1ghz(run):
    """(E3) The peaks above 1 GHz are the traps too (the case's ports reflect little at 10 MHz);
    each code's is printed with its frequency, and the row figure is the worst code's."""
    _, values, _ = run
    for port in (1, 2):
        for code in CODES:
            name = f"s{port}{port}pk"
            assert values[f"{name}hf_code{code}_db"] == values[f"{name}_code{code}_db"]
            assert values[f"{name}hf_code{code}_ghz"] == values[f"{name}_code{code}_ghz"]
        worst = max(CODES, key=lambda c: values[f"s{port}{port}pkhf_code{c}_db"])
        assert values[f"s{port}{port}_peak_hf_db"] == values[f"s{port}{port}pkhf_code{worst}_db"]
        assert values[f"s{port}{port}_peak_hf_code"] == worst
        assert values[f"s{port}{port}_peak_hf_ghz"] > 1


def test_peak_above_1ghz_skips_the_low_end():
    """(E3) A reflection at 10 MHz larger than any above 1 GHz is the whole sweep's peak but
    not the peak above 1 GHz."""
    f = np.arange(1, 2001) * 10e6
    s = np.full((len(f), 4, 4), 0.0j)
    s11 = np.where(f < 0.5e9, 0.999, 0.1) + np.where(abs(f - 9e9) < 5e6, 0.4, 0)
    s[:, 0, 0] = s[:, 1, 1] = s11  # Sdd11 = (S11 + S22) / 2 with S12 = S21 = 0
    s[:, 2, 2] = s[:, 3, 3] = 0.1
    s[:, 2, 0] = s[:, 3, 1] = _bandpass(f)
    x = sp_post.code_figures(f, s)
    assert x["s11pk_f"] < 1e9 and abs(x["s11pkhf_f"] - 9e9) < 5e6
    assert abs(x["s11pkhf"] - 20 * math.log10(0.5)) < 1e-9


def test_peak_above_1ghz_skips_the_roll_off():
    """(E3) |S| falling from 1 GHz (the AC-coupled ports' roll-off) to a dip, then a smaller
    local peak at 9 GHz: the peak above 1 GHz is the 9 GHz one, not the roll-off's tail."""
    f = np.arange(1, 2001) * 10e6
    s = np.full((len(f), 4, 4), 0.0j)
    s11 = 0.999 * np.exp(-f / 1e9) + 0.05 + np.where(abs(f - 9e9) < 5e6, 0.3, 0)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 2, 2] = s[:, 3, 3] = 0.1
    s[:, 2, 0] = s[:, 3, 1] = _bandpass(f)
    x = sp_post.code_figures(f, s)
    assert abs(x["s11pkhf_f"] - 9e9) < 5e6
    assert abs(x["s11pkhf"] - 20 * math.log10(0.999 * math.exp(-9) + 0.35)) < 1e-6


def test_mode_conversion():
    """(E4) A symmetric network converts nothing (the floor); one side's transmission 10 %
    larger gives Sdc21 = Scd21 = (1.1 t - t) / 2 over 4.5 to 7.5 GHz."""
    f = np.arange(1, 2001) * 10e6
    s = np.full((len(f), 4, 4), 0.0j)
    for i in range(4):
        s[:, i, i] = 0.1
    t = _bandpass(f)
    s[:, 2, 0], s[:, 3, 1] = t, t
    x = sp_post.code_figures(f, s)
    assert x["sdc21"] == x["scd21"] == sp_post.CONV_FLOOR_DB
    s[:, 2, 0] = 1.1 * t
    x = sp_post.code_figures(f, s)
    band = (f >= 4.5e9) & (f <= 7.5e9)
    expect = 20 * math.log10(0.05 * abs(t[band]).max())
    assert abs(x["sdc21"] - expect) < 1e-9 and abs(x["scd21"] - expect) < 1e-9
    assert 4.5e9 <= x["sdc21_f"] <= 7.5e9


def test_margin_precision():
    """(2) At |S| = 1 - 1e-9 the margin from Z is right to 1e-12 against the exact 1 - |S|^2 of
    the same doubles (fractions); 1 - |S|^2 by subtraction, and a plain complex division for Z,
    are not (~1e-7). At |S| = 1 + 1e-9 the sign and value survive, and the peak is above 0 dB."""
    phase = np.linspace(0, 2 * np.pi, 997, endpoint=False)
    for radius in (1 - 1e-9, 1 + 1e-9):
        s = radius * np.exp(1j * phase)
        exact = np.array([float(1 - Fraction(x) ** 2 - Fraction(y) ** 2) for x, y in zip(s.real, s.imag)])
        m = sp_post.margin(sp_post.port_impedance(s))
        assert np.all(np.abs(m / exact - 1) <= 1e-12)
        assert np.abs((1 - np.abs(s) ** 2) / exact - 1).max() > 1e-12
        z = 100 * (1 + s) / (1 - s)
        assert np.abs(4 * 100 * z.real / np.abs(z + 100) ** 2 / exact - 1).max() > 1e-12
    f = np.arange(1, 6) * 1e9
    s = np.array([0.5, 0.9, 1 + 1e-9, 0.9, 0.5]) * np.exp(0.3j)
    f_peak, peak_db, m_peak = sp_post.reflection_peak(f, s)
    assert peak_db > 0 and m_peak < 0 and f_peak == pytest.approx(3e9, abs=1e6)


def test_vertex_is_exact_on_a_parabola():
    x = np.array([1.0, 2.0, 3.5, 4.0])
    y = 2 * (x - 2.7) ** 2 + 0.25
    assert sp_post.vertex(x, y, 1) == pytest.approx((2.7, 0.25), abs=1e-12)
    assert sp_post.vertex(x, y, 0) == (1.0, y[0])  # an end: no refinement


def test_band_figures(run):
    """(3) f0, bw within 1 MHz and gain, rejections, Scc21 within 0.05 dB of the exact network,
    per code and over the codes (f0_shift within 2 MHz, the difference of two f0)."""
    _, values, _ = run
    exact = {code: exact_band(code) for code in CODES}
    for code, x in exact.items():
        assert abs(values[f"f0_code{code}_ghz"] * 1e9 - x["f0"]) <= 1e6
        assert abs(values[f"bw_code{code}_ghz"] * 1e9 - x["bw"]) <= 1e6
        for name in ("gain", "rej4g6", "rej7g0", "scc21"):
            assert abs(values[f"{name}_code{code}_db"] - x[name]) <= 0.05, (code, name)
    f0 = [x["f0"] for x in exact.values()]
    bw = [x["bw"] for x in exact.values()]
    assert abs(values["f0_shift_mhz"] - (max(f0) - min(f0)) / 1e6) <= 2
    assert abs(values["f0_min_ghz"] * 1e9 - min(f0)) <= 1e6
    assert abs(values["f0_max_ghz"] * 1e9 - max(f0)) <= 1e6
    assert abs(values["bw_min_ghz"] * 1e9 - min(bw)) <= 1e6
    assert abs(values["bw_max_ghz"] * 1e9 - max(bw)) <= 1e6
    assert abs(values["gain_top_db"] - exact[7]["gain"]) <= 0.05
    assert abs(values["rej_4g6_db"] - min(x["rej4g6"] for x in exact.values())) <= 0.05
    assert abs(values["rej_7g0_db"] - min(x["rej7g0"] for x in exact.values())) <= 0.05
    assert values["zero_db_code"] == min(CODES, key=lambda c: abs(exact[c]["gain"]))


def test_table(run):
    _, _, text = run
    rows = len(sp_post.table_frequencies())
    assert 55 <= rows <= 70
    for title in ("|Sdd21| (dB)", "|Sdd11| (dB)", "|Sdd22| (dB)"):
        block = text.split(title + "\n", 1)[1].split("\n\n")[0].strip().splitlines()
        assert block[0].split()[-1] == "code7" and len(block) == rows + 1


def test_current_folder_without_signoff_dir(run):
    folder, values, _ = run
    result = post(folder, cwd=folder, env=environment())
    assert result.returncode == 0 and figures(result.stdout) == values


def _missing(folder):
    (folder / "sp_code3.data").unlink()


def _cut_mid_line(folder):
    path = folder / "sp_code5.data"
    path.write_bytes(path.read_bytes()[: path.stat().st_size // 2])


def _cut_at_line(folder):
    path = folder / "sp_code5.data"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:1200]))


def _nan(folder):
    path = folder / "sp_code2.data"
    lines = path.read_text().splitlines(keepends=True)
    words = lines[700].split()
    words[9] = "nan"
    lines[700] = " " + "  ".join(words) + "\n"
    path.write_text("".join(lines))


def _no_column(folder):
    path = folder / "sp_code0.data"
    lines = path.read_text().splitlines()
    k = lines[0].split().index("S_3_1")
    cut = [" ".join(line.split()[:k] + line.split()[k + 2:]) for line in lines]
    path.write_text("\n".join(cut) + "\n")


def _stray_line(folder):
    path = folder / "sp_code6.data"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:300] + ["Warning: something\n"] + lines[300:]))


@pytest.mark.parametrize("spoil, says", [
    (_missing, "sp_code3.data"), (_cut_mid_line, "fields"), (_cut_at_line, "sweep runs"),
    (_nan, "NaN"), (_no_column, "S_3_1"), (_stray_line, "sp_code6.data:301"),
])
def test_fails_loudly(run, tmp_path, spoil, says):
    """(4) Anything missing or unreadable: exit status non-zero, a message, no figure printed."""
    folder, _, _ = run
    for code in CODES:
        shutil.copy(folder / f"sp_code{code}.data", tmp_path)
    spoil(tmp_path)
    result = post(tmp_path)
    assert result.returncode != 0
    assert says in result.stderr, result.stderr
    assert result.stdout == ""
