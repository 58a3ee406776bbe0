# Datasheet test case (made up)

Written by the project for `tests/test_datasheet.py`; nothing in this folder was simulated.
`make_case.py` writes, from its formulas, `run/` (a sign-off run: report.json, spec/values.csv,
the nominal sp and p1db run folders with made-up S-parameter files of 15 points), `schem/` (a
schematic run) and `core/` (a kp_core run's report). `kunpass.toml`, `kunpass.limits.toml` and
`pending` are a small configuration of two corners and five rows in the form of the project's
own.
