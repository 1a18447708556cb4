import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tester"))
import procedure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "tester")
SCRIPT = os.path.join(ROOT, "tester", "procedure.py")


def run(name):
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, name)],
                            capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout.strip()


# KNOWN ANSWER

def test_known_answer():
    verdict = procedure.judge(0.300, 0.303, 0.4005, 1.2)
    assert verdict.passed
    assert verdict.estimate_db == pytest.approx(10 * math.log10(100.5 / 3.0), abs=1e-9)


def test_known_answer_from_file():
    code, out = run("known.txt")
    assert code == 0
    name, value = out.split(" = ")
    assert name == "estimate_db"
    assert float(value) == pytest.approx(15.250448, abs=1e-6)


def test_estimate_has_no_constant():
    # the output step 100 times the input step is 20 dB of voltage gain
    assert procedure.judge(0.3, 0.302, 0.5).estimate_db == pytest.approx(20.0, abs=1e-9)


# LIMITS

def test_floor_and_ceiling_edges_pass():
    assert procedure.judge(0.300, 0.301, 0.400).passed
    assert procedure.judge(0.080, 0.090, 0.580, 1.2).passed
    assert procedure.judge(0.100, 0.100 + 0.5 / 10 ** 1.2, 0.600, 1.2).passed


@pytest.mark.parametrize("readings, words", [
    ((0.300, 0.30099, 0.400), "tone missing"),
    ((0.300, 0.300, 0.300), "tone missing"),
    ((0.580, 0.590, 1.0801), "tone too strong"),
    ((0.780, 0.820, 1.180), "tone too strong: input step"),
    ((0.300, 0.2995, 0.400), "input reading below the baseline"),
    ((0.300, 0.303, 0.290), "output reading below the baseline"),
    ((0.300, 0.4005, 0.303), "under 0 dB"),
    ((0.300, 0.303, 1.50), "outside TLINE's range"),
    ((-0.1, 0.303, 0.400), "outside TLINE's range"),
    ((0.300, float("nan"), 0.400), "not a finite number"),
])
def test_failing_readings_give_no_gain(readings, words):
    verdict = procedure.judge(*readings)
    assert not verdict.passed
    assert verdict.estimate_db is None
    assert words in verdict.reason


@pytest.mark.parametrize("name, words", [
    ("tone_missing.txt", "tone missing"),
    ("tone_strong.txt", "tone too strong"),
    ("tone_strong_clipped.txt", "tone too strong: input step"),
    ("input_below_base.txt", "input reading below the baseline"),
    ("output_below_base.txt", "output reading below the baseline"),
    ("taps_swapped.txt", "under 0 dB"),
    ("no_headroom.txt", "no read headroom"),
    ("no_headroom_low_vdd.txt", "no read headroom"),
    ("no_read_current.txt", "no read current"),
    ("vdd_out_of_range.txt", "outside the supply range"),
])
def test_failing_files_exit_one(name, words):
    code, out = run(name)
    assert code == 1
    assert out.startswith("fail: ")
    assert words in out
    assert "estimate_db" not in out


# BAD READINGS

@pytest.mark.parametrize("name, words", [
    ("missing_input.txt", "no input reading"),
    ("repeated_input.txt", "input read twice"),
    ("garbled_unit.txt", "not a `name = V` line"),
    ("garbled_comma.txt", "not a number"),
    ("garbled_nan.txt", "not a finite number"),
    ("unknown_name.txt", "unknown reading gain"),
    ("empty.txt", "no vdd and no base and no input and no output reading"),
    ("missing_vdd.txt", "no vdd reading"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_readings_exit_two(name, words):
    code, out = run(name)
    assert code == 2
    assert out.startswith("error: ")
    assert words in out


# READ-CHAIN HEADROOM

def test_headroom_edge_by_vdd():
    # compression at VDD - 0.6 V: an output reading at that level passes, 1 mV over it fails
    for vdd in (1.08, 1.2, 1.32):
        top = vdd - procedure.READ_DROP_V
        assert procedure.judge(top - 0.1, top - 0.097, top, vdd).passed
        verdict = procedure.judge(top - 0.099, top - 0.096, top + 0.001, vdd)
        assert not verdict.passed and verdict.estimate_db is None
        assert "no read headroom" in verdict.reason


def test_headroom_follows_vdd_both_ways():
    # the same readings pass at 1.32 V and fail at 1.08 V
    assert run("headroom_high_vdd.txt")[0] == 0
    code, out = run("no_headroom_low_vdd.txt")
    assert code == 1 and "no read headroom" in out and "estimate_db" not in out


def test_headroom_reason_names_levels():
    verdict = procedure.judge(0.550, 0.553, 0.6505, 1.2)
    assert not verdict.passed and verdict.estimate_db is None
    assert "650.5 mV is over 600 mV" in verdict.reason
    assert "leaves 50 mV" in verdict.reason


@pytest.mark.parametrize("vdd", [1.0, 1.33, float("nan"), True])
def test_vdd_outside_range_gives_no_gain(vdd):
    verdict = procedure.judge(0.300, 0.303, 0.4005, vdd)
    assert not verdict.passed and verdict.estimate_db is None


# BASELINE FLOOR

def test_baseline_floor_edge():
    # a baseline at the floor passes, 1 mV under it fails with no gain
    floor = procedure.BASELINE_FLOOR_V
    assert procedure.judge(floor, floor + 0.003, floor + 0.1005).passed
    verdict = procedure.judge(floor - 0.001, floor + 0.002, floor + 0.0995)
    assert not verdict.passed and verdict.estimate_db is None
    assert "no read current" in verdict.reason
    assert "49 mV is under the 50 mV floor" in verdict.reason


def test_baseline_floor_before_steps():
    # a cut-off read with a good-looking step is refused for its baseline, not judged on its steps
    verdict = procedure.judge(0.002, 0.0025, 0.3)
    assert not verdict.passed and verdict.estimate_db is None
    assert "no read current" in verdict.reason
