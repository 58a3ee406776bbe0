"""The sense benches drive the input pins at the pilot's true amplitude at the corner
(benches/pilot.py pin_mv; design review T12): the decks that sense_noise and sense_supply write."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pilot  # noqa: E402
import sense_run  # noqa: E402
import sense_supply  # noqa: E402


from test_sense import env  # noqa: E402,F401  (the sense benches' fixture: a run folder and a kit)


def test_supply_deck_takes_amplitude_and_ratio(env, tmp_path):
    name = env.deck("sense_supply.sp", "s.sp", {"ain": "0.021000", "rdb": "-0.9000"})
    text = (tmp_path / name).read_text()
    assert ".param ain=0.021000\n" in text and ".param rdb=-0.9000\n" in text
    assert ".param aout={ain*pow(10, rdb/20)}" in text


def test_sense_deck_takes_amplitude(env, tmp_path):
    name = env.deck("sense.sp", "n.sp", {"rdb": "-1.000000", "ord": 1, "ain": "0.023000"})
    assert ".param ain=0.023000\n" in (tmp_path / name).read_text()


def test_supply_bench_stops_on_unknown_corner(env, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_CORNER", "sf")
    with pytest.raises(sense_run.BenchError):
        sense_supply.main()


def test_pin_amplitudes():
    assert [pilot.pin_mv(c) for c in ("tt", "ss", "ff")] == [46.0, 50.0, 42.0]
