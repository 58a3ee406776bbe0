"""The gain stages' noise sources of benches/sense_noise.py (kp_rfamp): the outputs' RF noise
as I and Q records on the pilot's carrier (one B source a node, its records seeded PWL
voltages), the bases' noise as currents, all seeded and starting at zero."""

import math
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import sense_noise  # noqa: E402


def block(text, name):
    start = text.index(name + " ")
    end = text.find("\n", text.index(")", start))
    return text[start:end]


def values_of(text, name):
    tokens = block(text, name).replace("+", " ").replace("(", " ").replace(")", " ").split()[4:]
    return np.array(tokens[0::2], float), np.array(tokens[1::2], float)


def test_rf_sources_ride_the_pilot_and_are_seeded():
    freqs = np.fft.rfftfreq(sense_noise.RECORD, sense_noise.DT)
    psd = np.full_like(freqs, 1e-22)
    iq = psd * (freqs < sense_noise.F_BB)
    one, again, other = (sense_noise.sources(s, freqs, psd, psd, psd, iq) for s in (2, 2, 3))
    assert one == again and one != other
    omega = f"{2 * math.pi * sense_noise.F_PILOT:.8e}"
    for k, node in enumerate(sense_noise.NODES_H):
        assert f"bnzh{k} 0 {node} i = v(nzhi{k}) * cos({omega} * time) - v(nzhq{k}) * sin({omega} * time)" in one
        for part in ("i", "q"):
            assert f"vnzh{part}{k} nzh{part}{k} 0 pwl(" in one
            times, values = values_of(one, f"vnzh{part}{k}")
            assert times.size == sense_noise.KEEP and values[0] == 0 and np.any(values != 0)
    for k, node in enumerate(sense_noise.NODES_B):
        assert f"inzb{k} 0 {node} pwl(" in one


def test_iq_record_holds_only_its_band():
    freqs = np.fft.rfftfreq(sense_noise.RECORD, sense_noise.DT)
    iq = np.full_like(freqs, 1e-22) * (freqs < sense_noise.F_BB)
    rng = np.random.default_rng(5)
    record = sense_noise.realisation(rng, freqs, iq, keep=sense_noise.RECORD)
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    assert spectrum[freqs > 1.1 * sense_noise.F_BB].sum() < 1e-12 * spectrum.sum()
    assert abs(np.var(record) / (1e-22 * sense_noise.F_BB) - 1) < 0.05
