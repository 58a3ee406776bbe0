"""tools/opcheck.py, the project's own check that no operating point came from ngspice's
transient fallback (design review T9), on run folders that the test writes."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOOL = os.path.join(ROOT, "tools", "opcheck.py")


def run(*folders):
    return subprocess.run([sys.executable, TOOL, *map(str, folders)], capture_output=True, text=True)


def test_names_the_deck_whose_op_came_from_the_fallback(tmp_path):
    good = tmp_path / "spec" / "sp" / "ss_sample_1"
    bad = tmp_path / "spec" / "kick" / "ss"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "run.log").write_text("Doing analysis at TEMP = -40\nNo. of Data Rows : 2001\n")
    (good / "run.sp").write_text("deck\n")
    (bad / "kick_code7.log").write_text("Note: Starting dynamic gmin stepping\nTransient op finished successfully\n")
    (bad / "kick_code7.sp").write_text("deck\n")
    out = run(tmp_path)
    assert out.returncode == 1
    assert "kick_code7.sp" in out.stdout and "run.sp" not in out.stdout
    assert "2 logs read, 1 with" in out.stdout


def test_clean_folders_pass(tmp_path):
    (tmp_path / "run.log").write_text("Doing analysis\n")
    out = run(tmp_path)
    assert out.returncode == 0 and "1 logs read, 0 with" in out.stdout


def test_a_missing_or_empty_folder_fails(tmp_path):
    assert run(tmp_path / "nothing").returncode != 0
    assert run(tmp_path).returncode != 0   # no log at all: the check could not run
    assert run().returncode != 0
