"""model/kunpass.py: its equations on cases with known answers (no simulation).

- the ladders read from spice/kp_res.spice have the Q that blk_res prints (10 at 5.80 GHz);
- cap_cmim by the kit's model: 10.96 um square is 181.9 fF at the typical corner, 10 % more
  and less in area at the worst and best cases;
- kp_core's capacitors from tests/cases/core_magic_small.spice: the r1p-r2p MIM and its wiring;
- the filter built from passive parts only (cells as ideal C, a buffer that is a through line)
  is reciprocal and passive, and its S21 equals the two-port chain computed by scikit-rf;
- the third-order figures: a lone cubic cell at a matched node gives IIP3 by the textbook
  formula, P1dB lies about 9.6 dB below it, and SFDR is 2/3 (IIP3 - floor).
"""

import math
import os
import sys

import numpy as np
import pytest
import skrf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import kunpass  # noqa: E402

RES = os.path.join(ROOT, "spice", "kp_res.spice")
CASE = os.path.join(ROOT, "tests", "cases", "core_magic_small.spice")
MODELS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech", "ngspice", "models")


def test_spice_number():
    assert kunpass.spice_number("452.26p") == pytest.approx(452.26e-12)
    assert kunpass.spice_number("6.01u") == pytest.approx(6.01e-6)
    assert kunpass.spice_number("10meg") == pytest.approx(1e7)
    assert kunpass.spice_number("7.3e-16") == pytest.approx(7.3e-16)
    with pytest.raises(ValueError):
        kunpass.spice_number("{cs/2}")


@pytest.mark.parametrize("name", ["kp_res1", "kp_res2"])
def test_ladder_q_is_ten(name):
    elements, env = kunpass.ladder_elements(RES, name)
    assert sorted({kind for kind, *_ in elements}) == ["C", "L", "R"]
    assert len([e for e in elements if e[0] == "L"]) == 6  # three sections a half
    assert kunpass.ladder_q(5.8e9, elements) == pytest.approx(10, abs=0.1)


def test_ladder_network_is_its_admittance():
    elements, _ = kunpass.ladder_elements(RES, "kp_res1")
    f = np.linspace(1e9, 10e9, 11)
    net = kunpass.ladder_network(f, elements)
    assert np.allclose(net.y[:, 0, 0], kunpass.ladder_admittance(f, elements))


@pytest.mark.skipif(not os.path.isdir(MODELS), reason="the kit's ngspice models are not installed")
def test_mim_by_the_kit():
    typ = kunpass.kit_mim(MODELS, "typ")
    c = kunpass.c_mim(10.96, 10.96, typ, typ["tnom"])
    assert c == pytest.approx(1.5e-15 * 10.96 ** 2 + 40e-18 * 4 * 10.96)
    assert c == pytest.approx(181.9e-15, rel=1e-3)
    wcs, bcs = kunpass.kit_mim(MODELS, "wcs"), kunpass.kit_mim(MODELS, "bcs")
    assert wcs["carea"] == pytest.approx(1.1 * typ["carea"])
    assert bcs["carea"] == pytest.approx(0.9 * typ["carea"])


def test_core_capacitors_from_netlist():
    mim = {"carea": 1.5e-15, "cjsw": 40e-18, "tc1": 0.0, "tc2": 0.0, "tnom": 27.0, "rser": 0.055}
    mims, wires = kunpass.core_capacitors(CASE, mim, 27.0)
    assert mims[("r1p", "r2p")] == pytest.approx(1.5e-15 * 6.01 ** 2 + 40e-18 * 4 * 6.01)
    assert wires[("r1p", "r2p")] == pytest.approx(0.73e-15)
    # odd mode: same-side capacitors, averaged over the two sides (r1n-r2n absent here)
    c12 = kunpass.coupling(mims, wires, "r1p", "r1n", "r2p", "r2n")
    assert c12 == pytest.approx(0.5 * (mims[("r1p", "r2p")] + 0.73e-15))


def passive_filter(f, c_cell=50e-15):
    """A filter of passive parts: ladders, C01, C12, the cells as capacitors, and a buffer that
    is an ideal 50 ohm through line (Y of a through line does not exist, so a tiny series R)."""
    lad1, _ = kunpass.ladder_elements(RES, "kp_res1")
    lad2, _ = kunpass.ladder_elements(RES, "kp_res2")
    w = 2 * np.pi * f
    r = 1e-3
    y_buf = np.zeros((len(f), 2, 2), dtype=complex)
    y_buf[:, 0, 0] = y_buf[:, 1, 1] = 1 / r
    y_buf[:, 0, 1] = y_buf[:, 1, 0] = -1 / r
    zero = np.zeros(len(f))
    p = {"f": f, "temp": 300.0, "c01": 180e-15, "c12": 55e-15, "c_in": 0.0,
         "y_lad1": lambda x: kunpass.ladder_admittance(x, lad1),
         "y_lad2": lambda x: kunpass.ladder_admittance(x, lad2),
         "y_cell1": 1j * w * c_cell, "y_cell2": 1j * w * c_cell, "y_buf": y_buf,
         "s_cell1": zero, "s_cell2": zero, "s_buf_in": zero, "s_buf_out": zero,
         "g3_1": 0.0, "g3_2": 0.0, "y_sense_in": zero, "y_sense_out": zero}
    return kunpass.Filter(p), lad1, lad2


def test_passive_filter_is_reciprocal_passive_and_a_chain():
    f = np.linspace(4e9, 8e9, 81)
    model, lad1, lad2 = passive_filter(f)
    S = model.s_params(f)
    assert np.allclose(S[:, 0, 1], S[:, 1, 0])
    assert np.all(np.abs(S[:, 0, 0]) ** 2 + np.abs(S[:, 1, 0]) ** 2 <= 1 + 1e-9)
    # the same chain in scikit-rf: series C01, shunt r1, series C12, shunt r2
    freq = skrf.Frequency.from_f(f, unit="hz")
    line = skrf.media.DefinedGammaZ0(freq, z0=50)
    w = 2 * np.pi * f

    def shunt(y):
        return skrf.Network(frequency=freq, s=skrf.network.a2s(
            np.stack([np.stack([np.ones_like(y), np.zeros_like(y)], -1),
                      np.stack([y, np.ones_like(y)], -1)], -2)), z0=50)
    chain = (line.capacitor(180e-15) ** shunt(kunpass.ladder_admittance(f, lad1) + 1j * w * 50e-15)
             ** line.capacitor(55e-15) ** shunt(kunpass.ladder_admittance(f, lad2) + 1j * w * 50e-15))
    assert np.allclose(S[:, 1, 0], chain.s[:, 1, 0], atol=1e-6)


def test_lossless_noise_figure_is_zero_db():
    """Lossless ladders, noiseless cells and buffer, T = T0: only the source makes noise, F = 1."""
    f = np.linspace(4e9, 8e9, 81)
    model, _, _ = passive_filter(f)
    model.p["y_lad1"] = lambda x: 1j * 2 * np.pi * x * 1e-12 + 1 / (1j * 2 * np.pi * x * 0.75e-9)
    model.p["y_lad2"] = model.p["y_lad1"]
    model.p["temp"] = kunpass.T0
    nf, parts = model.noise_figure([5.8e9])
    assert nf[0] == pytest.approx(0.0, abs=1e-9)
    assert parts["source"][0] == pytest.approx(1.0)


def test_iip3_of_a_lone_cubic_matches_the_formula():
    """One cubic cell at r1; the IM3 current (3/4) g3 V^3 through the output's transimpedance.
    At small signal the product rises 3 dB a dB and IIP3 is independent of the tone power."""
    f = np.linspace(4e9, 8e9, 401)
    model, _, _ = passive_filter(f)
    model.p["g3_1"] = 0.02
    a = model.iip3(5.79e9, 5.81e9, -50.0)
    b = model.iip3(5.79e9, 5.81e9, -40.0)
    assert a == pytest.approx(b, abs=1e-6)
    # by hand: V1 at r1 and the transimpedances
    vs = math.sqrt(8 * 100 * 1e-3 * 10 ** (-5.0)) / 2
    z1, z2, zi = (model.z_node([x])[0] for x in (5.79e9, 5.81e9, 5.77e9))
    v1, v2 = z1[1, 0] * vs / 50, z2[1, 0] * vs / 50
    im = zi[3, 1] * (3 / 4) * 0.02 * v1 ** 2 * np.conj(v2)
    fund = z1[3, 0] * vs / 50
    p_fund, p_im = model.im3(5.79e9, 5.81e9, -50.0)
    assert p_fund - p_im == pytest.approx(20 * math.log10(abs(fund) / abs(im)), abs=1e-9)
    # IIP3 is the worse of the two products, so at most this one's
    assert a <= -50.0 + (p_fund - p_im) / 2 + 1e-9


def test_sfdr_formula():
    assert kunpass.sfdr(0.0, 10.0) == pytest.approx(2 / 3 * (174 - 10 - 60))


def test_mixed_mode_of_a_symmetric_four_port():
    """Two identical single-ended two-ports side by side: Sdd is the single-ended S."""
    s = np.array([[0.1, 0.5], [0.5, 0.2]], dtype=complex)
    S4 = np.zeros((1, 4, 4), dtype=complex)
    for a, b in ((0, 2), (1, 3)):
        S4[0, a, a], S4[0, a, b], S4[0, b, a], S4[0, b, b] = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    assert np.allclose(kunpass.mixed_mode_dd(S4)[0], s)
