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


def call(path):
    result = subprocess.run([sys.executable, SCRIPT, str(path)], capture_output=True, text=True, timeout=30)
    return result.returncode, result.stdout.strip()


def run(name, folder, repeats=procedure.REPEATS):
    """The procedure on a case file that holds one sequence's readings, written as repeats sequences.

    Lines other than base, input and output (vdd, comments, garbled lines) are written once, ahead
    of the sequences; a case file that does not exist is passed on as it is.
    """
    source = os.path.join(CASES, name)
    if not os.path.isfile(source):
        return call(source)
    head, sequence = [], []
    with open(source) as handle:
        for line in handle:
            name_part = line.split("=", 1)[0].strip()
            (sequence if name_part in procedure.STATES else head).append(line.rstrip("\n"))
    path = folder / name
    path.write_text("\n".join(head + sequence * repeats) + "\n")
    return call(path)


# KNOWN ANSWER

def test_known_answer():
    verdict = procedure.judge(0.300, 0.303, 0.4005, 1.2)
    assert verdict.passed
    assert verdict.estimate_db == pytest.approx(10 * math.log10(100.5 / 3.0), abs=1e-9)


def test_known_answer_from_file(tmp_path):
    code, out = run("known.txt", tmp_path)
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
def test_failing_files_exit_one(name, words, tmp_path):
    code, out = run(name, tmp_path)
    assert code == 1
    assert out.startswith("fail: ")
    assert words in out
    assert "estimate_db" not in out


# BAD READINGS

@pytest.mark.parametrize("name, words", [
    ("missing_input.txt", "no input reading"),
    ("repeated_input.txt", f"input read {2 * procedure.REPEATS} times"),
    ("garbled_unit.txt", "not a `name = V` line"),
    ("garbled_comma.txt", "not a number"),
    ("garbled_nan.txt", "not a finite number"),
    ("unknown_name.txt", "unknown reading gain"),
    ("empty.txt", "no vdd and no base and no input and no output reading"),
    ("missing_vdd.txt", "no vdd reading"),
    ("no_such_file.txt", "cannot read"),
])
def test_bad_readings_exit_two(name, words, tmp_path):
    code, out = run(name, tmp_path)
    assert code == 2
    assert out.startswith("error: ")
    assert words in out


# READ-CHAIN HEADROOM

def test_headroom_edge_by_vdd():
    # the read-headroom level VDD - 0.42 V: an output reading at that level passes, 1 mV over it fails
    for vdd in (1.08, 1.2, 1.32):
        top = vdd - procedure.READ_DROP_V
        assert procedure.judge(top - 0.1, top - 0.097, top, vdd).passed
        verdict = procedure.judge(top - 0.099, top - 0.096, top + 0.001, vdd)
        assert not verdict.passed and verdict.estimate_db is None
        assert "no read headroom" in verdict.reason


def test_headroom_follows_vdd_both_ways(tmp_path):
    # the same readings pass at 1.32 V and fail at 1.08 V
    assert run("headroom_high_vdd.txt", tmp_path)[0] == 0
    code, out = run("no_headroom_low_vdd.txt", tmp_path)
    assert code == 1 and "no read headroom" in out and "estimate_db" not in out


def test_headroom_reason_names_levels():
    verdict = procedure.judge(0.730, 0.733, 0.8305, 1.2)
    assert not verdict.passed and verdict.estimate_db is None
    assert "830.5 mV is over 780 mV" in verdict.reason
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
    assert "39 mV is under the 40 mV floor" in verdict.reason


def test_baseline_floor_before_steps():
    # a cut-off read with a good-looking step is refused for its baseline, not judged on its steps
    verdict = procedure.judge(0.002, 0.0025, 0.3)
    assert not verdict.passed and verdict.estimate_db is None
    assert "no read current" in verdict.reason


# AVERAGED SEQUENCES

def test_readings_averaged_over_sequences(tmp_path):
    # base alternates 299 and 301 mV, input 301 and 305 mV: the means 300 and 303 mV give the
    # known answer, where the first sequence alone would give 10 log10(100.5 / 2)
    lines = ["vdd = 1.2"]
    for k in range(procedure.REPEATS):
        lines += [f"base = {0.299 if k % 2 == 0 else 0.301}", f"input = {0.301 if k % 2 == 0 else 0.305}",
                  "output = 0.4005"]
    path = tmp_path / "noisy.txt"
    path.write_text("\n".join(lines) + "\n")
    code, out = call(path)
    assert code == 0
    assert float(out.split(" = ")[1]) == pytest.approx(10 * math.log10(100.5 / 3.0), abs=1e-6)


@pytest.mark.parametrize("counts, words", [
    ({"base": -1, "input": 0, "output": 0}, f"base read {procedure.REPEATS - 1} times"),
    ({"base": 0, "input": 1, "output": 0}, f"input read {procedure.REPEATS + 1} times"),
    ({"base": 0, "input": 0, "output": -procedure.REPEATS + 1}, "output read 1 times"),
])
def test_sequence_count_other_than_stated_exits_two(tmp_path, counts, words):
    lines = ["vdd = 1.2"]
    for state, value in (("base", 0.300), ("input", 0.303), ("output", 0.4005)):
        lines += [f"{state} = {value}"] * (procedure.REPEATS + counts[state])
    path = tmp_path / "count.txt"
    path.write_text("\n".join(lines) + "\n")
    code, out = call(path)
    assert code == 2
    assert out.startswith("error: ") and words in out


def test_vdd_read_twice_exits_two(tmp_path):
    code, out = run("known.txt", tmp_path)
    assert code == 0
    text = (tmp_path / "known.txt").read_text()
    (tmp_path / "known.txt").write_text("vdd = 1.2\n" + text)
    code, out = call(tmp_path / "known.txt")
    assert code == 2 and "vdd read twice" in out
