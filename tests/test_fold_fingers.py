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
    run = subprocess.run([sys.executable, SCRIPT, case(name), str(out), "--rfmode"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "fold_fingers.py" in run.stderr
    assert not out.exists()


def test_command_writes_the_fold(tmp_path):
    out = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, SCRIPT, case("fold_known.spice"), str(out), "--rfmode"],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    text = out.read_text()
    assert text.startswith("* folded by layout/fold_fingers.py")
    assert "7 MOS fingers into 4 instances" in text.splitlines()[0]
    assert instances(text)["X0"][2]["ng"] == 4


# DRAWN GATE RESISTANCE
# A layout drawn here: NMOS A, three 2 um by 0.2 um fingers at x = 1, 2, 3 um with a shorted dummy
# at x = 0 (its gate contact and both its diffusion strips on one Metal1), each finger fed from its
# top end through a 0.1 um neck of 0.2 um poly and a 0.4 um head to one contact 0.12 um in; PMOS B
# in an N-well, two 1 um by 0.13 um fingers at x = 10, 11 um, fed from both ends through a 0.07 um
# neck: at the top a 0.6 um head with two contacts 0.07 um in, at the bottom a 0.3 um head with one.

RSH, RC = 7.0, 15.0
A_EXPECTED = (RSH * (0.1 / 0.2 + 0.12 / 0.4) + RC + RSH * 2 / (3 * 0.2)) / 3
B_TOP = RSH * (0.07 / 0.13 + 0.07 / 0.6) + RC / 2
B_BOTTOM = RSH * (0.07 / 0.13 + 0.07 / 0.3) + RC
B_EXPECTED = (1 / (1 / B_TOP + 1 / B_BOTTOM) + RSH * 1 / (12 * 0.13)) / 2


def draw(path, b_contacts=True, second_b=False):
    db = fold_fingers.db
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("blk")

    def rect(name, x1, y1, x2, y2):
        ld = fold_fingers.LAYER[name] if name in fold_fingers.LAYER else fold_fingers.STACK[0]
        top.shapes(layout.layer(*ld)).insert(db.DBox(x1, y1, x2, y2))

    # NMOS A
    rect("activ", -0.5, 0.0, 3.5, 2.0)
    for x in (0.0, 1.0, 2.0, 3.0):
        rect("gatpoly", x - 0.1, -0.18, x + 0.1, 2.1)
        rect("gatpoly", x - 0.2, 2.1, x + 0.2, 2.5)
        rect("cont", x - 0.08, 2.22, x + 0.08, 2.38)
    for x in (-0.3, 0.5, 1.5, 2.5, 3.3):
        rect("cont", x - 0.08, 0.9, x + 0.08, 1.06)
    rect("metal1", -0.4, 0.85, 0.6, 2.45)
    rect("metal1", 0.8, 2.15, 3.2, 2.45)

    # PMOS B, and a copy fed from its top only
    for dx, bottom in ((0.0, True), (20.0, False)) if second_b else ((0.0, True),):
        rect("nwell", 9.0 + dx, -1.0, 13.0 + dx, 3.0)
        rect("activ", 9.5 + dx, 0.5, 11.5 + dx, 1.5)
        for x in (10.0 + dx, 11.0 + dx):
            rect("gatpoly", x - 0.065, 0.43, x + 0.065, 1.57)
            rect("gatpoly", x - 0.3, 1.57, x + 0.3, 1.87)
            rect("gatpoly", x - 0.15, 0.13, x + 0.15, 0.43)
            if b_contacts:
                rect("cont", x - 0.25, 1.64, x - 0.09, 1.80)
                rect("cont", x + 0.09, 1.64, x + 0.25, 1.80)
                if bottom:
                    rect("cont", x - 0.08, 0.20, x + 0.08, 0.36)
        rect("metal1", 9.7 + dx, 1.6, 11.3 + dx, 1.84)
    layout.write(str(path))
    return str(path)


def resistors(text):
    """instance -> (gate node, resistor value, gate net)"""
    found = {}
    for line in text.splitlines():
        if line.startswith("R") and line.split()[0].endswith("_gate"):
            name, inner, net, value = line.split()
            found[inner[:-len("_gate")]] = (inner, float(value), net)
    return found


def test_known_gate_resistance(tmp_path):
    gates = fold_fingers.DrawnGates(draw(tmp_path / "blk.gds"))
    # the drawn dummy, its gate on both its sides, is no device
    assert sorted((d[0], d[3]) for d in gates.devices) == [("sg13_lv_nmos", 3), ("sg13_lv_pmos", 2)]
    folded, _, written = fold_fingers.fold(read("fold_gates.spice"), gates)
    assert written == 3
    found = resistors(folded)
    assert set(found) == {"X1", "X4"}
    assert found["X1"][1] == pytest.approx(A_EXPECTED, rel=0.01)
    assert found["X4"][1] == pytest.approx(B_EXPECTED, rel=0.01)
    # the device's gate moves to the internal node; the resistor meets the extracted gate net
    mos = instances(folded)
    assert mos["X1"][0][1] == "X1_gate" and found["X1"][2] == "ga"
    assert mos["X4"][0][1] == "X4_gate" and found["X4"][2] == "gb"
    # the shorted dummy keeps its gate and gets no resistor
    assert mos["X0"][0] == ["vss", "vss", "vss", "vss"]


def test_hand_values_are_apart():
    # one end against both ends: the case would catch a factor of 2 or 4 in the formula
    assert A_EXPECTED == pytest.approx(14.64, abs=0.01)
    assert B_EXPECTED == pytest.approx(6.04, abs=0.01)


def test_untraced_device_fails(tmp_path):
    gates = fold_fingers.DrawnGates(draw(tmp_path / "blk.gds"))
    with pytest.raises(fold_fingers.FoldError, match="cannot trace the gate of X1"):
        fold_fingers.fold(read("fold_gates_untraced.spice"), gates)


def test_gate_without_contact_fails(tmp_path):
    gates = fold_fingers.DrawnGates(draw(tmp_path / "blk.gds", b_contacts=False))
    with pytest.raises(fold_fingers.FoldError, match="cannot trace the gate of X4"):
        fold_fingers.fold(read("fold_gates.spice"), gates)


def test_two_differing_drawn_devices_fail(tmp_path):
    gates = fold_fingers.DrawnGates(draw(tmp_path / "blk.gds", second_b=True))
    with pytest.raises(fold_fingers.FoldError, match="differ in gate resistance"):
        fold_fingers.fold(read("fold_gates.spice"), gates)


def test_rfmode_on_every_mos_and_no_resistor():
    folded, _, _ = fold_fingers.fold(read("fold_gates.spice"), rfmode=True)
    mos = instances(folded)
    assert set(mos) == {"X0", "X1", "X4"}
    assert all(p["rfmode"] == 1 for _, _, p in mos.values())
    assert not resistors(folded)
    assert mos["X1"][0][1] == "ga"


def test_command_with_gds(tmp_path):
    out = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, SCRIPT, case("fold_gates.spice"), str(out),
                          "--gds", draw(tmp_path / "blk.gds")], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert resistors(out.read_text())["X1"][1] == pytest.approx(A_EXPECTED, rel=0.01)


@pytest.mark.parametrize("extra", [["--gds", "no_such_layout.gds"], []])
def test_missing_gds_fails(extra, tmp_path):
    out = tmp_path / "folded.spice"
    run = subprocess.run([sys.executable, SCRIPT, case("fold_gates.spice"), str(out)] + extra,
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "fold_fingers.py" in run.stderr
    assert not out.exists()
