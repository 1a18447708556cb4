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
    verdict = procedure.judge(0.580, 0.583, 0.6805)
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
    assert procedure.judge(0.5, 0.502, 0.7).estimate_db == pytest.approx(20.0, abs=1e-9)


# LIMITS

def test_floor_and_ceiling_edges_pass():
    assert procedure.judge(0.580, 0.581, 0.680).passed
    assert procedure.judge(0.580, 0.590, 1.080).passed
    assert procedure.judge(0.100, 0.100 + 0.5 / 10 ** 1.2, 0.600).passed


@pytest.mark.parametrize("readings, words", [
    ((0.580, 0.58099, 0.680), "tone missing"),
    ((0.580, 0.580, 0.580), "tone missing"),
    ((0.580, 0.590, 1.0801), "tone too strong"),
    ((0.780, 0.820, 1.180), "tone too strong: input step"),
    ((0.580, 0.5795, 0.680), "input reading below the baseline"),
    ((0.580, 0.583, 0.570), "output reading below the baseline"),
    ((0.580, 0.6805, 0.583), "under 0 dB"),
    ((0.580, 0.583, 1.50), "outside TLINE's range"),
    ((-0.1, 0.583, 0.680), "outside TLINE's range"),
    ((0.580, float("nan"), 0.680), "not a finite number"),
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
    ("empty.txt", "no base and no input and no output reading"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_readings_exit_two(name, words):
    code, out = run(name)
    assert code == 2
    assert out.startswith("error: ")
    assert words in out
