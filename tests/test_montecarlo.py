import importlib.util
import math
import os
import shutil

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "montecarlo", "report.py")
# loaded under a name of its own: crossings/report.py is also a module named report
_SPEC = importlib.util.spec_from_file_location("montecarlo_report", SCRIPT)
montecarlo = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(montecarlo)

CASE = os.path.join("tests", "cases", "montecarlo")
SHORT = os.path.join(CASE, "short")
SYSTEM = os.path.join(CASE, "system")

# Case: four short draws (gain 11.5, 13, 14, 17.5 dB rising; core current 0.92 to 0.80 mA falling)
# and three system draws, the third of which quits with an ERROR line after printing a baseline of
# 655 mV. As signoff does for a row that a draw gave no value, the system's values.csv holds none of
# its draws: those figures come from the logs.


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    # configurations name their includes from the project's root, as signoff reads them
    monkeypatch.chdir(ROOT)


def run(tmp_path, config="case.toml", short=SHORT, system=SYSTEM):
    out = tmp_path / "montecarlo.md"
    code = montecarlo.main(["report.py", os.path.join(CASE, config), short, system, "7", str(out)])
    return code, (out.read_text() if out.exists() else None)


def row(text, name):
    return next(line for line in text.splitlines() if line.startswith(f"| {name} |")).split(" | ")


def copy_case(tmp_path):
    shutil.copytree(os.path.join(ROOT, SHORT), tmp_path / "short")
    shutil.copytree(os.path.join(ROOT, SYSTEM), tmp_path / "system")
    return str(tmp_path / "short"), str(tmp_path / "system")


# STATISTICS

def test_mean_and_sigma_known_answer():
    stats = montecarlo.statistics([0.80, 0.84, 0.88, 0.92])
    assert stats["mean"] == pytest.approx(0.86, abs=1e-12)
    # n - 1: sqrt(0.008 / 3) = 0.05164; over n it would be 0.04472
    assert stats["sigma"] == pytest.approx(math.sqrt(0.008 / 3), rel=1e-9)
    assert stats["n"] == 4


def test_minimum_and_maximum_in_both_orders():
    for values in ([1.0, 2.0, 7.0], [7.0, 2.0, 1.0], [2.0, 7.0, 1.0]):
        stats = montecarlo.statistics(values)
        assert (stats["min"], stats["max"]) == (1.0, 7.0)


def test_no_values_fails():
    with pytest.raises(montecarlo.ReportError):
        montecarlo.statistics([])


# DOCUMENT

def test_rows_from_the_case(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    core = row(text, "mc_core_current")
    assert core[8:12] == ["0.86", "0.05164", "0.8", "0.92 |"]
    gain = row(text, "mc_gain")
    # rising order: the least is the first draw, the greatest the last; 11.5 misses the bound
    assert gain[10:12] == ["11.5", "17.5 |"]
    assert gain[7] == "1"
    assert "lna_rf extracted, the rest schematic" in text
    assert "seed 7" in text
    assert "abc1234" in text and "2026-12-24" in text
    assert "- core current (startup.core_ma): sigma 0.05164 mA, mean 0.86 mA, 4 draws" in text
    assert "- least read-chain headroom (system.readchain_headroom_mv): 95 mV" in text


def test_failed_draw_is_listed_with_its_reason_and_counted(tmp_path):
    code, text = run(tmp_path)
    assert code == 0
    assert ("- system draw 70003 (mc_baseline, mc_selftest, mc_selftest_signed, mc_readchain_headroom): "
            "ERROR: a TLINE reading failed or is not above VSS (printed, void: vbase_mv = 655)") in text
    baseline = row(text, "mc_baseline")
    assert baseline[4:7] == ["3", "2", "1"]


def test_void_draw_gives_no_value(tmp_path):
    _, text = run(tmp_path)
    # 660 and 670 from the logs; the void draw's 655 would make the mean 661.7
    assert row(text, "mc_baseline")[8:12] == ["665", "7.071", "660", "670 |"]


def test_draw_without_run_folder_is_counted(tmp_path):
    short, system = copy_case(tmp_path)
    shutil.rmtree(os.path.join(system, "spec", "system", "tt_sample_70002"))
    code, text = run(tmp_path, short=short, system=system)
    assert code == 0
    assert row(text, "mc_baseline")[4:7] == ["3", "1", "2"]
    assert "- system draws (mc_baseline, mc_selftest, mc_selftest_signed, mc_readchain_headroom): 1 of 3 draws left no run folder" in text


def test_more_draw_folders_than_draws_fails(tmp_path):
    short, system = copy_case(tmp_path)
    shutil.copytree(os.path.join(system, "spec", "system", "tt_sample_70002"),
                    os.path.join(system, "spec", "system", "tt_sample_70004"))
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1 and text is None


def test_signed_error_from_the_logs_is_estimate_less_gain(tmp_path):
    _, text = run(tmp_path)
    # estimates 16.0 and 17.2 against 16.5: -0.5 and +0.7, mean +0.1 (swapped it would be -0.1)
    assert ("from the system draws' logs: mean 0.1 dB, sigma 0.8485 dB, minimum -0.5 dB, maximum 0.7 dB, "
            "2 draws") in text


def test_value_that_is_no_number_is_a_failed_draw(tmp_path):
    short, system = copy_case(tmp_path)
    path = os.path.join(short, "spec", "values.csv")
    with open(path) as handle:
        text = handle.read()
    with open(path, "w") as handle:
        handle.write(text.replace("mc_gain,tt sample 70002,13,", "mc_gain,tt sample 70002,nan,"))
    code, out = run(tmp_path, short=short, system=system)
    assert code == 0
    assert row(out, "mc_gain")[5:7] == ["3", "1"]
    assert "- ac draw 70002 (mc_gain): values.csv holds 'nan' for mc_gain" in out


def test_missing_figure_fails_plainly(tmp_path, capsys):
    code, text = run(tmp_path, config="absent.toml")
    assert code == 1
    assert "- system.sideband_mv (row mc_sideband): printed by none of the 3 system draws" in text
    assert "system.sideband_mv" in capsys.readouterr().err


def test_row_the_document_names_missing_from_the_config_fails(tmp_path):
    code, text = run(tmp_path, config="unnamed.toml")
    assert code == 1
    assert "row mc_follower_current is not in" in text


def test_bench_that_could_not_run_fails(tmp_path):
    short, system = copy_case(tmp_path)
    shutil.rmtree(os.path.join(system, "spec", "system"))
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1
    section = text.split("## Benches that could not run")[1]
    assert "system: no run folder" in section


def test_bench_whose_every_draw_failed_fails(tmp_path):
    short, system = copy_case(tmp_path)
    with open(os.path.join(short, "spec", "values.csv")) as handle:
        lines = [line for line in handle if not line.startswith("mc_gain,")]
    with open(os.path.join(short, "spec", "values.csv"), "w") as handle:
        handle.writelines(lines)
    for draw in range(70001, 70005):
        with open(os.path.join(short, "spec", "ac", f"tt_sample_{draw}", "run.log"), "w") as handle:
            handle.write("Error: no such file build/extracted/lna_rf_folded.spice\n")
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1
    assert "- ac: no draw of 4 gave a figure" in text
    assert "- ac draw 70004 (mc_gain): Error: no such file build/extracted/lna_rf_folded.spice" in text


# BROKEN INPUTS

def test_garbled_values_file_fails(tmp_path, capsys):
    short, system = copy_case(tmp_path)
    with open(os.path.join(short, "spec", "values.csv"), "w") as handle:
        handle.write("row,where,value\nmc_gain,tt sample 1\n")
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1 and text is None
    assert "values.csv" in capsys.readouterr().err


def test_short_line_in_values_file_fails(tmp_path):
    short, system = copy_case(tmp_path)
    with open(os.path.join(short, "spec", "values.csv"), "a") as handle:
        handle.write("mc_gain,tt sample 3\n")
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1 and text is None


def test_missing_folder_fails(tmp_path, capsys):
    code, text = run(tmp_path, system=str(tmp_path / "nowhere"))
    assert code == 1 and text is None
    assert "no such run folder" in capsys.readouterr().err


def test_missing_values_file_fails(tmp_path):
    short, system = copy_case(tmp_path)
    os.remove(os.path.join(system, "spec", "values.csv"))
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1 and text is None


def test_command_record_without_draw_count_fails(tmp_path):
    short, system = copy_case(tmp_path)
    with open(os.path.join(short, "command.txt"), "w") as handle:
        handle.write("signoff sim case.toml ac --corner tt\n2026-12-24\nabc1234\n0\n60\n")
    code, text = run(tmp_path, short=short, system=system)
    assert code == 1 and text is None
