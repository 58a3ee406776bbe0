"""The kick bench's per-code decks (benches/kick.py): benches/kick.sp with its five includes
replaced by the bench's netlist file and its code set, nothing else changed."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import kick  # noqa: E402


def test_deck_for_one_code():
    text = open(os.path.join(ROOT, "benches", "kick.sp")).read()
    deck = kick.deck_for(text, 5)
    assert deck.count(".include kick_env.spice\n") == 1 and "$ROOT" not in deck
    assert ".param code=5\n" in deck and ".param code=0" not in deck
    assert "tran 4p 120n 0 4p" in deck
    kept = [line for line in text.splitlines() if not line.startswith((".include", ".param code"))]
    assert kept == [line for line in deck.splitlines() if not line.startswith((".include", ".param code"))]


def test_deck_for_refuses_another_deck():
    with pytest.raises(kick.BenchError):
        kick.deck_for("a deck\n.param code=0\n.end\n", 0)
