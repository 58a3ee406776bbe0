"""A bad argument to `make sim` stops with a clear error before any simulation ("kunpass: developers", Rules).

Runs `make sim` with an unknown corner and with TEMP and VDD outside the specification, and
checks the message, the non-zero status and that no run folder of the sp bench appeared. The
good point is checked with `make check-args` only, which simulates nothing.
"""

import os
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RUNS = os.path.join(ROOT, "build", "signoff", "kunpass.sim.sp")


def make(*args):
    return subprocess.run(["make", "--no-print-directory", *args], cwd=ROOT, capture_output=True, text=True)


def assert_stops_before_simulation(target, runs, args, says):
    """`make TARGET ARGS` fails, says SAYS, and leaves the run folder RUNS as it was."""
    before = os.path.getmtime(runs) if os.path.exists(runs) else None
    done = make(target, *args)
    assert done.returncode != 0
    assert says in done.stdout + done.stderr
    after = os.path.getmtime(runs) if os.path.exists(runs) else None
    assert after == before, "a simulation ran"


@pytest.mark.parametrize("args, says", [
    (["CORNER=xx"], "unknown corner 'xx'"),
    (["CORNER=ss", "TEMP=100"], "TEMP=100 is outside the specification's -40 to 85 C"),
    (["CORNER=tt", "TEMP=-41"], "TEMP=-41 is outside"),
    (["CORNER=tt", "VDD=1.5"], "VDD=1.5 is outside the specification's 1.08 to 1.32 V"),
    (["CORNER=tt", "VDD=1.07"], "VDD=1.07 is outside"),
    (["CORNER=tt", "VDD=abc"], "VDD=abc is outside"),
])
def test_bad_argument_stops_before_simulation(args, says):
    assert_stops_before_simulation("sim", RUNS, args, says)


def test_good_point_passes_the_check():
    done = make("check-args", "CORNER=ss", "TEMP=-40", "VDD=1.08")
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("args, says", [
    (["CORNER=xx"], "unknown corner 'xx'"),
    (["CORNER=tt", "VDD=1.5"], "VDD=1.5 is outside the specification's 1.08 to 1.32 V"),
])
def test_bad_argument_stops_make_model(args, says):
    corner = args[0].split("=")[1]   # tools/model.py runs the bench into build/model_CORNER
    assert_stops_before_simulation("model", os.path.join(ROOT, "build", f"model_{corner}"), args, says)


@pytest.mark.parametrize("args, says", [
    (["CORNER=xx"], "unknown corner 'xx'"),
    (["CORNER=ff", "TEMP=90"], "TEMP=90 is outside the specification's -40 to 85 C"),
])
def test_bad_argument_stops_make_tune(args, says):
    corner = args[0].split("=")[1]   # tools/tune.py runs the bench into build/tune_CORNER
    assert_stops_before_simulation("tune", os.path.join(ROOT, "build", f"tune_{corner}"), args, says)
