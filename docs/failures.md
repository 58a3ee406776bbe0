# Design failures

Each failure met while building kunpass: symptom, cause, fix. Newest last.

## sp test network: undefined `pi`
- Symptom: the passive test deck (tests/cases/sp_passive.sp) stopped with "Undefined parameter [pi]".
- Cause: ngspice's `.param` expressions have no `pi`.
- Fix: `.param twopi=6.283185307179586`.

## Per-code data files all written to one file
- Symptom: `wrdata sp_code$c.data ...` in a loop wrote one file named `sp_code` and no per-code files.
- Cause: ngspice expands `$c.data` as one variable name.
- Fix: braces, `sp_code{$c}.data` (benches/sp.sp, tests/cases/sp_passive.sp).
