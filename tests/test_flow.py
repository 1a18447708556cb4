import os
import shutil
import sys
from xml.sax.saxutils import escape

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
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


# DRC MARKER DATABASES
# Written here in the layout of KLayout's report database, from the rules in drc_rules.txt.

def deck_rules():
    rules = {}
    for line in text("drc_rules.txt").splitlines():
        if line.strip() and not line.startswith("#"):
            name, description = (part.strip() for part in line.split("|"))
            rules[name] = description
    return rules


DENSITY_OFF = [rule for rule in deck_rules() if rule not in seqflow.DENSITY_RULES and rule != "LBE.i"]


def write_lyrdb(path, markers=(), rules=None):
    """A report database whose deck ran the rules given, with markers as (rule, multiplicity)."""
    described = deck_rules()
    names = list(described) if rules is None else rules
    categories = "".join(
        f"  <category><name>{escape(name)}</name><description>{escape(described.get(name, name))}"
        "</description></category>\n" for name in names)
    items = "".join(
        f"  <item><category>'{escape(rule)}'</category><cell>mekra_seq</cell>"
        f"<multiplicity>{count}</multiplicity></item>\n" for rule, count in markers)
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("<?xml version='1.0' encoding='utf-8'?>\n<report-database>\n"
                     f" <top-cell>mekra_seq</top-cell>\n <categories>\n{categories} </categories>\n"
                     f" <items>\n{items} </items>\n</report-database>\n")
    return path


# One marker in each of two density rules and three in a spacing rule
MARKERS = [("M1.b", 2), ("M1.b", 1), ("M2.j/k", 1), ("AFil.g2/g3", 1)]


@pytest.fixture
def run(tmp_path):
    """A copy of the known run folder, with a clean full-deck report, that a test may change."""
    folder = tmp_path / "flow"
    shutil.copytree(KNOWN, folder)
    write_lyrdb(folder / DRC)
    return folder


# KNOWN RUN (trimmed from the routed sequencer: hold at the fast corner is the worst check)

def test_known_run(run):
    values = seqflow.figures(run)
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


def test_main_prints_figures(run, capsys):
    assert seqflow.main(["seqflow.py", str(run)]) == 0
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
    write_lyrdb(run / DRC, MARKERS)
    values = seqflow.figures(run)
    assert values["route_violations"] == 2
    assert values["antenna_violations"] == 4
    assert values["electrical_violations"] == 2
    assert values["drc_markers"] == 5
    assert values["density_markers"] == 2
    assert values["violations"] == 2 + 4 + 2 + 5


def test_markers_split(tmp_path):
    assert seqflow.drc_markers(write_lyrdb(tmp_path / "markers.lyrdb", MARKERS)) == (2, 3)
    # the same markers in the other order
    assert seqflow.drc_markers(write_lyrdb(tmp_path / "reversed.lyrdb", MARKERS[::-1])) == (2, 3)


def test_unfilled_layout_counts_its_density_markers(run):
    # the full deck on the routed layout before fill: 15 density rules fail, nothing else
    write_lyrdb(run / DRC, [(rule, 1) for rule in seqflow.DENSITY_RULES])
    values = seqflow.figures(run)
    assert values["density_markers"] == 15
    assert values["drc_markers"] == 15
    assert values["violations"] == 15


def test_deck_without_density_rules_fails(run):
    # the deck run with densityRules=false: no marker, but the density rules never ran
    write_lyrdb(run / DRC, rules=DENSITY_OFF)
    with pytest.raises(seqflow.FlowError, match="density rules did not run"):
        seqflow.figures(run)


def test_bad_marker_database_fails(tmp_path):
    garbled = write_lyrdb(tmp_path / "garbled.lyrdb", MARKERS)
    with open(garbled) as handle:
        whole = handle.read()
    with open(garbled, "w") as handle:
        handle.write(whole[: len(whole) // 2])
    unknown = write_lyrdb(tmp_path / "unknown.lyrdb", MARKERS + [("M9.z", 1)])
    no_rules = write_lyrdb(tmp_path / "no_rules.lyrdb", rules=[])
    for path in (garbled, unknown, no_rules, tmp_path / "no_such.lyrdb"):
        with pytest.raises(seqflow.FlowError):
            seqflow.drc_markers(path)


def test_route_count_must_agree():
    with pytest.raises(seqflow.FlowError):
        seqflow.route_violations(text("route_two.rpt"), text("route_three.log"))
    with pytest.raises(seqflow.FlowError):
        seqflow.antenna_violations(text("route_three.log"))


def test_electrical_report_without_violator_fails():
    with pytest.raises(seqflow.FlowError):
        seqflow.electrical_violations(text("electrical_garbled.rpt"))
