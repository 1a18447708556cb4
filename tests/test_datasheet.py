import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc", "plots"))
import datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
LIMITS = os.path.join(CASES, "limits.toml")


def case(name):
    return os.path.join(CASES, name)


def table_lines(values_file, run="run"):
    limits = datasheet.read_limits(LIMITS)
    values = datasheet.read_values(values_file)
    sources = datasheet.bench_sources(os.path.join(case(run), "spec"), ["ac", "noise", "model"])
    table = datasheet.results_table(limits, values, sources, "the test run")
    return {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in table.splitlines()
            if line.startswith("| ") and not line.startswith("| row ")}


# KNOWN TABLE

def test_typical_range_and_worst():
    rows = table_lines(case("run/spec/values.csv"))
    gain = rows[datasheet.LABELS["gain"]]
    assert gain[1:9] == ["dB", "at least 12", "16.50", "15.00 to 17.25", "15.00 (ss_hot)",
                         "15.50 to 16.25", "15.50 (sample 2)",
                         "extracted lna_rf, schematic bias and test circuits |"]
    noise = rows[datasheet.LABELS["noise_figure"]]
    assert noise[3:6] == ["3.00", "2.50 to 3.50", "3.50 (ss_hot)"]
    typical = rows[datasheet.LABELS["noise_figure_typical"]]
    assert typical[2:5] == ["at most 4", "3.00", "tt only"]
    model = rows[datasheet.LABELS["model_gain"]]
    assert model[3] == "not measured"
    assert model[-1] == "model |"


@pytest.mark.parametrize("name", ["values_samples_low_first.csv", "values_samples_low_last.csv"])
def test_worst_sample_in_either_order(name):
    gain = table_lines(case(name))[datasheet.LABELS["gain"]]
    assert gain[6:8] == ["15.75 to 16.75", "15.75 (sample 1)" if "first" in name else "15.75 (sample 2)"]


@pytest.mark.parametrize("entries", [[("a", 1.0), ("b", 2.0)], [("b", 2.0), ("a", 1.0)]])
def test_worst_follows_the_bound(entries):
    low = {"min": 0.0, "max": None}
    high = {"min": None, "max": 3.0}
    assert datasheet.worst(entries, low) == ("a", 1.0)
    assert datasheet.worst(entries, high) == ("b", 2.0)


def test_splice_keeps_the_text_around_the_markers():
    with open(case("datasheet.md")) as handle:
        text = handle.read()
    result = datasheet.splice(text, "| new |\n")
    assert "old table" not in result
    assert result.startswith("# Mekra datasheet\n\nIntroduction.\n\n" + datasheet.BEGIN + "\n| new |\n")
    assert result.endswith(datasheet.END + "\n\nThe rest.\n")
    assert datasheet.splice(result, "| new |\n") == result


# BAD INPUTS

@pytest.mark.parametrize("name, words", [
    ("values_not_number.csv", "not a number"),
    ("values_bad_header.csv", "header"),
    ("values_short_line.csv", "fields"),
    ("values_nan.csv", "nan"),
    ("values_no_rows.csv", "no values"),
    ("values_empty.csv", "empty"),
    ("no_such_values.csv", "no such file"),
])
def test_garbled_or_missing_values_fail(name, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        datasheet.read_values(case(name))


@pytest.mark.parametrize("name, words", [
    ("values_unknown_row.csv", "not in the specification"),
    ("values_two_values.csv", "two values"),
    ("values_wrong_unit.csv", "not 'dB'"),
])
def test_inconsistent_values_fail(name, words):
    with pytest.raises(datasheet.DatasheetError, match=words):
        table_lines(case(name))


def test_mixed_extraction_fails():
    with pytest.raises(datasheet.DatasheetError, match="extracted in some corners"):
        datasheet.bench_sources(os.path.join(case("mixed"), "spec"), ["ac"])


def test_missing_markers_fail():
    with open(case("datasheet_no_markers.md")) as handle:
        with pytest.raises(datasheet.DatasheetError, match="markers"):
            datasheet.splice(handle.read(), "| new |\n")


def test_main_writes_table_and_leaves_file_on_failure(tmp_path):
    target = tmp_path / "datasheet.md"
    shutil.copy(case("datasheet.md"), target)
    arguments = ["datasheet.py", "--limits", LIMITS, "--datasheet", str(target), "--table-only",
                 "--run-name", "the test run"]
    assert datasheet.main(arguments + ["--run", str(tmp_path / "no_run")]) == 1
    assert "old table" in target.read_text()
    assert datasheet.main(arguments + ["--run", case("run")]) == 0
    text = target.read_text()
    assert "old table" not in text
    assert "from spec/values.csv of the test run" in text


# SELF-TEST STEPS

def test_step_edges_from_the_sequencer_outputs():
    time = [i * 1e-9 for i in range(100)]
    det_en = [1.2 if 10 <= i < 90 else 0 for i in range(100)]
    tdo = [1.2 if 20 <= i < 30 or 45 <= i < 50 else 0 for i in range(100)]
    sel_in = [1.2 if 50 <= i < 70 else 0 for i in range(100)]
    sel_out = [1.2 if 70 <= i < 90 else 0 for i in range(100)]
    edges = datasheet.step_edges(time, det_en, tdo, sel_in, sel_out, 0.6)
    assert edges == {"warm-up": pytest.approx(10e-9), "baseline": pytest.approx(30e-9),
                     "input": pytest.approx(50e-9), "output": pytest.approx(70e-9)}


def test_step_edges_fail_without_the_output_step():
    time = [i * 1e-9 for i in range(100)]
    det_en = [1.2 if 10 <= i else 0 for i in range(100)]
    tdo = [1.2 if 20 <= i < 30 else 0 for i in range(100)]
    sel_in = [1.2 if 50 <= i else 0 for i in range(100)]
    with pytest.raises(datasheet.DatasheetError, match="never reached"):
        datasheet.step_edges(time, det_en, tdo, sel_in, [0] * 100, 0.6)


# ROWS FROM SEVERAL FILES

def test_rows_of_the_project_follow_the_specification():
    rows = datasheet.read_rows([LIMITS, case("project.toml"), case("project_no_rows.toml")])
    names = [row["name"] for row in rows]
    assert names[:len(datasheet.read_limits(LIMITS))] == [row["name"] for row in datasheet.read_limits(LIMITS)]
    assert names[-1] == "gain_margin"


def test_row_given_twice_fails():
    with pytest.raises(datasheet.DatasheetError, match="given twice"):
        datasheet.read_rows([LIMITS, LIMITS])


def test_no_rows_anywhere_fails():
    with pytest.raises(datasheet.DatasheetError, match="no"):
        datasheet.read_rows([case("project_no_rows.toml")])
