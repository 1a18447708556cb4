import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "layout", "fold_fingers.py")
sys.path.insert(0, os.path.join(ROOT, "layout"))
import fold_fingers  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


def read(name):
    with open(case(name)) as handle:
        return handle.read()


def instances(text):
    """name -> (nodes, model, {param: value in SI})"""
    found = {}
    for line in text.splitlines():
        if line[:1] != "X":
            continue
        name, nodes, model, params = fold_fingers.parse_instance(line, "test")
        found[name] = (nodes, model, {k: fold_fingers.number(v, "test") if k != "pre_layout" else v
                                      for k, v in params})
    return found


def area_on(instance, net):
    """Junction area and perimeter that a folded MOS puts on one net (drain or source)."""
    nodes, _, p = instance
    if nodes[0] == net:
        return p["ad"], p["pd"]
    assert nodes[2] == net
    return p["as"], p["ps"]


# KNOWN FOLD
# Fingers X0 and X2 have drain on out, X1 and X3 on sn, with unequal areas on the two sides:
# on out 0.19 + 0.17 + 0.19 + 0.17 = 0.72 pm2 (perimeter 5.16 um), on sn 0.88 pm2 (6.2 um).

def test_known_fold():
    folded, fingers, written = fold_fingers.fold(read("fold_known.spice"))
    assert (fingers, written) == (7, 4)
    found = instances(folded)
    assert set(found) == {"X0", "X4", "X5", "X6", "X7", "X8"}
    nodes, model, p = found["X0"]
    assert model == "sg13_lv_nmos"
    assert nodes == ["out", "g1", "sn", "vss"]
    assert p["w"] == pytest.approx(4e-6)
    assert p["l"] == pytest.approx(0.13e-6)
    assert p["ng"] == 4
    assert p["ad"] == pytest.approx(0.72e-12)
    assert p["as"] == pytest.approx(0.88e-12)
    assert p["pd"] == pytest.approx(5.16e-6)
    assert p["ps"] == pytest.approx(6.2e-6)
    assert p["pre_layout"] == "0"


def test_lengths_and_dummies_kept_apart():
    folded, _, _ = fold_fingers.fold(read("fold_known.spice"))
    original = read("fold_known.spice").splitlines()
    lines = folded.splitlines()
    # the shorted dummy, the passives and the wiring stay as they were
    for name in ("X4 ", "X7 ", "X8 ", "Cw0 ", "Rfloat0 "):
        assert [l for l in original if l.startswith(name)] == [l for l in lines if l.startswith(name)]
    found = instances(folded)
    assert found["X5"][2]["l"] == pytest.approx(0.26e-6)
    assert found["X6"][2]["l"] == pytest.approx(0.13e-6)
    assert found["X5"][2]["ng"] == 1 and found["X6"][2]["ng"] == 1


@pytest.mark.parametrize("name", ["fold_known.spice", "fold_swapped.spice"])
def test_turned_fingers_in_either_order(name):
    folded, _, written = fold_fingers.fold(read(name))
    nmos = [i for i in instances(folded).values() if i[1] == "sg13_lv_nmos" and i[0][0] != i[0][2]]
    assert len(nmos) == 1
    assert area_on(nmos[0], "out") == pytest.approx((0.72e-12, 5.16e-6))
    assert area_on(nmos[0], "sn") == pytest.approx((0.88e-12, 6.2e-6))


# BAD INPUT

@pytest.mark.parametrize("name", ["fold_bad_number.spice", "fold_unknown_line.spice",
                                  "fold_three_nodes.spice", "fold_no_ends.spice",
                                  "fold_multi_finger.spice"])
def test_garbled_input_fails(name):
    with pytest.raises(fold_fingers.FoldError):
        fold_fingers.fold(read(name))


@pytest.mark.parametrize("name", ["fold_empty.spice", "no_such_file.spice"])
def test_missing_or_empty_file_fails(name, tmp_path):
    out = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, SCRIPT, case(name), str(out)], capture_output=True, text=True)
    assert run.returncode != 0
    assert "fold_fingers.py" in run.stderr
    assert not out.exists()


def test_command_writes_the_fold(tmp_path):
    out = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, SCRIPT, case("fold_known.spice"), str(out)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text.startswith("* folded by layout/fold_fingers.py")
    assert "7 MOS fingers into 4 instances" in text.splitlines()[0]
    assert instances(text)["X0"][2]["ng"] == 4
