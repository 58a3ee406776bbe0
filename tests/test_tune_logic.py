"""The logic bench's case writer (benches/tune_logic.py): its tables and error patterns are
what the architecture asks for ("Tune mode", logic), and the same on every run."""

import importlib.util
import os
import random

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SPEC = importlib.util.spec_from_file_location("tune_logic", os.path.join(ROOT, "benches", "tune_logic.py"))
tune_logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(tune_logic)


def parse(line, n):
    words = line.split()
    nc = 1 << n
    numbers = [float(x) for x in words[5:]]
    assert len(numbers) == 2 * nc
    return words[0], int(words[1]), numbers[:nc], numbers[nc:]


def test_steps_are_unequal_and_within_bounds():
    rng = random.Random(1)
    for n in (3, 4):
        for name, steps in tune_logic.step_shapes((1 << n) - 1, rng).items():
            assert all(0.25 - 1e-9 <= s <= 0.45 + 1e-9 for s in steps), name
        assert len(set(round(s, 6) for s in tune_logic.step_shapes(15, rng)["rand"])) > 1


def test_every_crossing_point_is_written():
    for n in (3, 4):
        nc = 1 << n
        seen = set()
        for line in tune_logic.cases(n):
            name, kind, gains, errs = parse(line, n)
            assert all(abs(e) <= tune_logic.ERR + 1e-9 for e in errs), name
            if kind != tune_logic.KIND["search"]:
                continue
            assert all(b > a for a, b in zip(gains, gains[1:])), name
            seen.add(sum(g < tune_logic.THETA for g in gains))
        assert seen == set(range(nc + 1))


def test_corner_tables_and_error_patterns_are_there():
    names = [line.split()[0] for line in tune_logic.cases(3)]
    for corner in ("ss", "tt", "ff"):
        for pattern in ("e0", "ep", "em", "ealt", "ealt2", "erand"):
            assert f"n3_arch_{corner}_{pattern}" in names
            assert f"n3_signoff_{corner}_{pattern}" in names
    for kind in ("nopilot", "reset", "restart", "auto"):
        assert any(f"_{kind}_" in name for name in names), kind


def test_architecture_tables_put_0_db_where_it_says():
    gains = tune_logic.tables(3, random.Random(0))
    for corner, code in (("ss", 1), ("tt", 4), ("ff", 7)):
        table = gains[f"arch_{corner}"]
        assert min(range(8), key=lambda c: abs(table[c])) == code


def test_cases_are_the_same_on_every_run():
    assert tune_logic.cases(3) == tune_logic.cases(3)
    assert tune_logic.cases(4) == tune_logic.cases(4)
