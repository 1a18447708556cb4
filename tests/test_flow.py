import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import seqflow  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
KNOWN = os.path.join(CASES, "known")
ROUTE = os.path.join("reports", "ihp-sg13g2", "mekra_seq", "base", "5_route_drc.rpt")
ROUTE_LOG = os.path.join("logs", "ihp-sg13g2", "mekra_seq", "base", "5_2_route.log")
DRC = os.path.join("drc", "6_filled.lyrdb")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as handle:
        return handle.read()


@pytest.fixture
def run(tmp_path):
    """A copy of the known run folder that a test may change."""
    folder = tmp_path / "flow"
    shutil.copytree(KNOWN, folder)
    return folder


# KNOWN RUN (trimmed from the routed sequencer: hold at the fast corner is the worst check)

def test_known_run():
    values = seqflow.figures(KNOWN)
    assert values["setup_slow_ns"] == pytest.approx(13.0641)
    assert values["hold_slow_ns"] == pytest.approx(0.3921)
    assert values["setup_fast_ns"] == pytest.approx(13.9440)
    assert values["hold_fast_ns"] == pytest.approx(0.1006)
    assert values["worst_slack_ns"] == pytest.approx(0.1006)
    assert values["violations"] == 0
    assert values["drc_markers"] == 0
    assert values["density_markers"] == 0
    assert values["area_um2"] == pytest.approx(1954.0)
    assert values["cells"] == 113


def test_main_prints_figures(capsys):
    assert seqflow.main(["seqflow.py", KNOWN]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "worst_slack_ns = 0.1006" in lines
    assert "violations = 0" in lines


# WORST OF SETUP AND HOLD, IN BOTH ORDERS

def test_setup_worst(run):
    shutil.copy(case("setup_violated.rpt"), run / "sta" / "setup_slow.rpt")
    values = seqflow.figures(run)
    assert values["worst_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_fast_ns"] == pytest.approx(0.1006)


def test_hold_worst(run):
    shutil.copy(case("hold_violated.rpt"), run / "sta" / "hold_fast.rpt")
    values = seqflow.figures(run)
    assert values["worst_slack_ns"] == pytest.approx(-0.03)
    assert values["setup_slow_ns"] == pytest.approx(13.0641)


def test_worst_path_first_or_last_in_a_report():
    assert seqflow.report_slack(text("setup_violated.rpt"), "setup", "slow") == pytest.approx(-0.25)
    assert seqflow.report_slack(text("hold_violated.rpt"), "hold", "fast") == pytest.approx(-0.03)


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("name", ["garbled_slack.rpt", "no_closing.rpt", "closing_disagrees.rpt",
                                  "closing_other_corner.rpt", "no_paths.rpt"])
def test_bad_slack_report_fails(run, name):
    shutil.copy(case(name), run / "sta" / "hold_fast.rpt")
    with pytest.raises(seqflow.FlowError):
        seqflow.figures(run)


@pytest.mark.parametrize("path", [os.path.join("sta", "setup_fast.rpt"), os.path.join("sta", "area.rpt"),
                                  os.path.join("sta", "check_setup.rpt"), ROUTE, ROUTE_LOG, DRC])
def test_missing_report_fails(run, path):
    os.remove(run / path)
    with pytest.raises(seqflow.FlowError):
        seqflow.figures(run)
    assert seqflow.main(["seqflow.py", str(run)]) == 1


def test_empty_slack_report_fails(run):
    (run / "sta" / "setup_fast.rpt").write_text("")
    with pytest.raises(seqflow.FlowError):
        seqflow.figures(run)


def test_unconstrained_endpoint_fails(run):
    shutil.copy(case("check_setup_unconstrained.rpt"), run / "sta" / "check_setup.rpt")
    with pytest.raises(seqflow.FlowError):
        seqflow.figures(run)


# VIOLATIONS

def test_violations_add_up(run):
    shutil.copy(case("route_two.rpt"), run / ROUTE)
    shutil.copy(case("route_two.log"), run / ROUTE_LOG)
    shutil.copy(case("electrical_two.rpt"), run / "sta" / "electrical.rpt")
    shutil.copy(case("markers.lyrdb"), run / DRC)
    values = seqflow.figures(run)
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 4
    assert values["electrical_violations"] == 2
    assert values["drc_markers"] == 5
    assert values["density_markers"] == 2
    assert values["violations"] == 2 + 4 + 2 + 5


def test_markers_split():
    assert seqflow.drc_markers(case("markers.lyrdb")) == (2, 3)


def test_unfilled_layout_counts_its_density_markers(run):
    # the full deck on the routed layout before fill: 15 density rules fail, nothing else
    shutil.copy(case("unfilled.lyrdb"), run / DRC)
    values = seqflow.figures(run)
    assert values["density_markers"] == 15
    assert values["drc_markers"] == 15
    assert values["violations"] == 15


def test_deck_without_density_rules_fails(run):
    # the deck run with densityRules=false: no marker, but the density rules never ran
    shutil.copy(case("density_off.lyrdb"), run / DRC)
    with pytest.raises(seqflow.FlowError, match="density rules did not run"):
        seqflow.figures(run)


@pytest.mark.parametrize("name", ["garbled.lyrdb", "unknown_rule.lyrdb", "no_such.lyrdb"])
def test_bad_marker_database_fails(name):
    with pytest.raises(seqflow.FlowError):
        seqflow.drc_markers(case(name))


def test_route_count_must_agree():
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(text("route_two.rpt"), text("route_three.log"))
    with pytest.raises(seqflow.FlowError):
        seqflow.antenna_violations(text("route_three.log"))


def test_electrical_report_without_violator_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.electrical_violations(text("electrical_garbled.rpt"))
