"""tools/ci_minutes.py on a run folder that the test writes: a deck bench's points count their
wall time, a command bench's its decks' sum."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "ci_minutes.py")


def touch(path, text, when):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    os.utime(path, (when, when))


def test_core_minutes(tmp_path):
    for k in range(3):   # sp: three points of 60 s each
        d = tmp_path / "spec" / "sp" / f"ss_sample_{k + 1}"
        touch(d / "run.log.cmd", "ngspice -b run.sp", 1000.0)
        touch(d / "run.log", "done", 1060.0)
    d = tmp_path / "spec" / "tune" / "tt"
    touch(d / "command.log.cmd", "python3 benches/tune.py", 1000.0)
    touch(d / "command.log", "tune_code = 5", 2600.0)
    touch(d / "progress.log", "tune: tune_none.sp done in 420 s\ntune: tune_p20.sp done in 1500 s\n", 2600.0)
    out = subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    lines = {line.split()[1]: line for line in out.stdout.splitlines() if line.startswith("spec")}
    assert "3 points" in lines["sp"] and " 3.0 core-min" in lines["sp"]
    assert " 32.0 core-min" in lines["tune"] and "longest   25.0 min" in lines["tune"]
    assert "total 35.0 core-minutes" in out.stdout


def test_no_run_fails(tmp_path):
    assert subprocess.run([sys.executable, TOOL, str(tmp_path)], capture_output=True).returncode != 0
