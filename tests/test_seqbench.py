import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import seqbench  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "seq")


def log(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# LOGS

def test_tester_log_known():
    values, readings = seqbench.parse_tester(log("tester_known.log"))
    assert values["model_gain_db"] == pytest.approx(16.51234)
    assert values["failures"] == 0
    assert readings["nominal"] == {"base": [0.30, 0.30], "input": [0.303, 0.303], "output": [0.4005, 0.4005]}
    assert readings["strong"]["output"] == pytest.approx([0.87, 0.87])


def test_tester_log_with_failures():
    values, _ = seqbench.parse_tester(log("tester_failed.log"))
    assert values["failures"] == 2


@pytest.mark.parametrize("name", ["tester_unfinished.log", "tester_no_reading.log", "tester_reading_twice.log",
                                  "tester_count_without_lines.log", "tester_lines_without_count.log",
                                  "tester_nan.log", "tester_unparsed.log", "tester_unknown_run.log",
                                  "tester_one_sequence.log"])
def test_bad_tester_log_fails(name):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_tester(log(name))


def test_sequences_agree():
    _, readings = seqbench.parse_tester(log("tester_known.log"))
    seqbench.sequences_agree(readings)


def test_sequences_that_differ_fail():
    # the nominal input reads 1 mV higher in the second sequence
    _, readings = seqbench.parse_tester(log("tester_sequences_differ.log"))
    with pytest.raises(seqbench.BenchError):
        seqbench.sequences_agree(readings)


def test_sequence_tolerance_follows_the_step():
    # 18 uV apart on a 305 mV step passes, 18 uV on a 3 mV step fails, either sequence first
    for first, second in ((0.589727, 0.589745), (0.589745, 0.589727)):
        seqbench.sequences_agree({"strong": {"base": [0.2844, 0.2844], "input": [first, second]}})
    for first, second in ((0.287553, 0.287571), (0.287571, 0.287553)):
        with pytest.raises(seqbench.BenchError):
            seqbench.sequences_agree({"nominal": {"base": [0.2844, 0.2844], "input": [first, second]}})


def test_readings_file_holds_the_stated_sequences(tmp_path):
    steps = {"base": [0.300, 0.301], "input": [0.303, 0.304], "output": [0.4005, 0.4006]}
    text = seqbench.readings_text(steps)
    lines = text.splitlines()
    assert lines[0] == "vdd = 1.2"
    assert len(lines) == 1 + 3 * seqbench.procedure.REPEATS
    assert lines[1:7] == ["base = 3.000000000e-01", "input = 3.030000000e-01", "output = 4.005000000e-01",
                          "base = 3.010000000e-01", "input = 3.040000000e-01", "output = 4.006000000e-01"]


def test_command_log():
    assert seqbench.parse_commands(log("commands_known.log"))["failures"] == 0
    assert seqbench.parse_commands(log("commands_failed.log"))["failures"] == 271


@pytest.mark.parametrize("name", ["commands_with_reading.log", "commands_no_check.log", "tester_unfinished.log"])
def test_bad_command_log_fails(name):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_commands(log(name))


def test_empty_log_fails():
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_tester("")
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_commands("")
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_reset("")


def test_reset_log():
    assert seqbench.parse_reset(log("reset_known.log"))["unknown_outputs"] == 0
    assert seqbench.parse_reset(log("reset_unknown.log"))["unknown_outputs"] == 1


@pytest.mark.parametrize("name", ["reset_no_count.log", "reset_fraction.log"])
def test_bad_reset_log_fails(name):
    with pytest.raises(seqbench.BenchError):
        seqbench.parse_reset(log(name))


# TESTER OUTCOMES

@pytest.mark.parametrize("run, status, output, wrong", [
    ("nominal", 0, "estimate_db = 15.250400\n", 0),
    ("nominal", 1, "fail: tone missing: input step 0.01 mV is under the 1 mV floor\n", 1),
    ("no_tone", 1, "fail: tone missing: input step 0.01 mV is under the 1 mV floor\n", 0),
    ("no_tone", 0, "estimate_db = 3.000000\n", 1),
    ("no_tone", 1, "fail: tone too strong: output step 0.57 V is over the 0.5 V ceiling\n", 1),
    ("strong", 1, "fail: tone too strong: output step 0.57 V is over the 0.5 V ceiling\n", 0),
    ("strong", 1, "fail: tone missing: input step 0.01 mV is under the 1 mV floor\n", 1),
    ("strong", 0, "estimate_db = 1.500000\n", 1),
])
def test_outcome(run, status, output, wrong):
    assert seqbench.judge_outcome(run, status, output)[0] == wrong


@pytest.mark.parametrize("status, output", [(2, "error: no input reading\n"), (0, "estimate = 3\n"),
                                            (0, ""), (1, "tone missing\n"), (3, "")])
def test_outcome_outside_interface_fails(status, output):
    with pytest.raises(seqbench.BenchError):
        seqbench.judge_outcome("nominal", status, output)


@pytest.mark.parametrize("estimate, gain, wrong", [(15.2, 16.6, 0), (15.0, 16.6, 1), (18.0, 16.6, 0),
                                                   (18.2, 16.6, 1), (None, 16.6, 0)])
def test_estimate_against_gain_in_both_directions(estimate, gain, wrong):
    assert seqbench.estimate_failures(estimate, gain)[0] == wrong


# READINGS THROUGH THE TESTER PROCEDURE

def test_known_readings_through_the_procedure(tmp_path):
    _, readings = seqbench.parse_tester(log("tester_known.log"))
    failures, estimate, error = seqbench.judge_runs(tmp_path, readings, 16.51234)
    assert failures == 0
    assert estimate == pytest.approx(10 * math.log10(100.5 / 3.0), abs=1e-5)
    assert error == pytest.approx(16.51234 - 10 * math.log10(100.5 / 3.0), abs=1e-5)


def test_wrong_outcomes_counted(tmp_path):
    _, readings = seqbench.parse_tester(log("tester_known.log"))
    swapped = {"nominal": readings["nominal"], "no_tone": readings["strong"], "strong": readings["no_tone"]}
    assert seqbench.judge_runs(tmp_path, swapped, 16.51234)[0] == 2
    # the nominal estimate 2.2 dB under the model's gain
    assert seqbench.judge_runs(tmp_path, readings, 17.45)[0] == 1


# MODEL PARAMETERS

def test_match_read():
    text = "# generated\na1 6.5\nmatch 1.0831  # pin over available\nnf_db 2.9\n"
    assert seqbench.model_match(text) == pytest.approx(1.0831)


@pytest.mark.parametrize("text", ["a1 6.5\n", "match 1.08\nmatch 1.09\n", "match one\n", "match 1.0 2.0\n",
                                  "match -1.0\n", "# match 1.0\n"])
def test_bad_match_fails(text):
    with pytest.raises(seqbench.BenchError):
        seqbench.model_match(text)
