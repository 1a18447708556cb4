import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "crossings"))
import report  # noqa: E402

CASE = os.path.join("tests", "cases", "crossings")


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # configurations name their includes from the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)


def run(short_corners="c_cold,c_hot", system_corners="c_hot"):
    return report.report(os.path.join(CASE, "mekra.toml"), os.path.join(CASE, "short"),
                         os.path.join(CASE, "system"), short_corners.split(","), system_corners.split(","))


def row(text, heading, corner):
    section = text.split(f"## {heading}")[1].split("\n## ")[0]
    return next(line for line in section.splitlines() if line.startswith(f"| {corner} |"))


def test_missed_limit_is_marked_and_met_is_plain():
    text, _ = run()
    assert "| 13.00 |" in row(text, "Short benches", "c_cold")
    assert "**11.50** (limit 12)" in row(text, "Short benches", "c_hot")
    assert "**1.70** (limit 1.5)" in row(text, "Whole-circuit system bench", "c_hot")
    assert "**0.80** (limit 1)" in row(text, "Whole-circuit system bench", "c_hot")
    assert "| -1.70 |" in row(text, "Whole-circuit system bench", "c_hot")
    assert "**-12** (limit 0)" in row(text, "Whole-circuit system bench", "c_hot")


def test_limit_of_one_corner_is_held_there_only():
    text, _ = run()
    assert "| 3.00 |" in row(text, "Short benches", "c_hot")
    assert "**22.9** (limit 10)" in row(text, "Test-circuit current", "c_hot")
    assert "| 1.2 |" in row(text, "Test-circuit current", "c_cold")


def test_failed_runs_are_written_with_their_reason():
    text, failures = run()
    assert "failed" in row(text, "Short benches", "c_hot")
    assert any("noise at c_hot: ERROR: rppd load makes no thermal noise" in f for f in failures)
    assert any("noise at c_cold: no run folder" in f for f in failures)
    assert "## Failed runs" in text and "None" not in text.split("## Failed runs")[1]


def test_main_writes_and_fails_on_failed_runs(tmp_path):
    out = tmp_path / "crossings.md"
    code = report.main(["report.py", os.path.join(CASE, "mekra.toml"), os.path.join(CASE, "short"),
                        os.path.join(CASE, "system"), "c_cold,c_hot", "c_hot", str(out)])
    assert code == 1
    assert out.read_text().startswith("# Crossings")


def test_unknown_corner_fails():
    with pytest.raises(report.ReportError):
        run(short_corners="c_cold,c_warm")


def test_missing_command_record_fails(tmp_path):
    with pytest.raises(report.ReportError):
        report.report(os.path.join(CASE, "mekra.toml"), str(tmp_path), os.path.join(CASE, "system"),
                      ["c_cold"], ["c_hot"])


def test_crossing_reason_comes_from_its_comment():
    text, _ = run(short_corners="c_cold,c_fast", system_corners="c_hot")
    assert row(text, "Corners", "c_fast").endswith("| hot and fast, the test's own crossing |")
    assert row(text, "Corners", "c_cold").endswith("| locked corner of the specification |")


def test_netlists_are_named_from_the_configuration():
    text, _ = run()
    assert "(c_drawn extracted, the rest schematic)" in text
    assert text.count("c_drawn extracted, the rest schematic.") == 2
    assert report.netlist_words([{"name": "a"}]) == "schematic"


def test_project_corner_reason_comes_through_the_include():
    text, _ = run(short_corners="c_extra", system_corners="c_hot")
    assert row(text, "Corners", "c_extra").endswith("| a corner of the project beside the locked ones |")


def test_follower_current_is_a_column():
    text, _ = run()
    head = next(line for line in text.split("## Short benches")[1].splitlines() if line.startswith("| corner |"))
    assert "| follower (uA) | follower (mW) |" in head
    assert "| 614 | 0.663 |" in row(text, "Short benches", "c_cold")


def test_garbled_follower_current_fails():
    text, failures = run()
    assert "| failed | 0.693 |" in row(text, "Short benches", "c_hot")
    assert any("startup at c_hot: no follower_ua printed" in f for f in failures)


def test_core_current_is_a_column():
    text, _ = run()
    head = next(line for line in text.split("## Short benches")[1].splitlines() if line.startswith("| corner |"))
    assert "| start-up (us) | core (mA) | power (mW) |" in head
    assert "| 0.30 | 0.842 | 2.00 |" in row(text, "Short benches", "c_cold")


def test_garbled_core_current_fails():
    text, failures = run()
    assert "| 0.25 | failed | 3.00 |" in row(text, "Short benches", "c_hot")
    assert any("startup at c_hot: no core_ma printed" in f for f in failures)
