import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "readchain"))
import window  # noqa: E402
from figures import FigureError  # noqa: E402

GAIN = 173e3  # V/A
NOMINAL = 1.6e-6  # read current at no offset
STEPS = (2.8e-3, 134e-3)
CURRENT = [k * 1e-9 for k in range(-3000, 5001)]


def clipped(floor_v, top_v):
    """A linear chain with a leakage floor under the read diode's cut-off and a hard clip at the top."""
    return [min(top_v, floor_v + GAIN * max(NOMINAL + i, 0.0)) for i in CURRENT]


# KNOWN WINDOWS

def test_clipped_chain_windows():
    floor, top = window.windows(CURRENT, clipped(0.020, 0.900), *STEPS, 1.0, 0.3)
    assert floor == pytest.approx(0.020, abs=0.5e-3)
    assert top == pytest.approx(0.900, abs=0.5e-3)


def test_compressing_chain_top_against_bisection():
    # TLINE = g I - k I^2 in the read current I: solve the error's -0.3 dB by bisection
    k = 2.0e10
    tline = [0.02 + GAIN * (NOMINAL + i) - k * (NOMINAL + i) ** 2 if NOMINAL + i > 0 else 0.02 for i in CURRENT]
    gain = GAIN - 2 * k * NOMINAL
    d_in, d_out = STEPS[0] / gain, STEPS[1] / gain

    def rise(current, delta):
        return GAIN * delta - k * (2 * current * delta + delta ** 2)

    def error(offset):
        ratio = rise(NOMINAL + offset, d_out) / rise(NOMINAL + offset, d_in)
        return 10 * math.log10(ratio / (rise(NOMINAL, d_out) / rise(NOMINAL, d_in)))

    low, high = 0.0, 4e-6
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if error(middle) > -0.3 else (low, middle)
    at = NOMINAL + low + d_out
    expected = 0.02 + GAIN * at - k * at ** 2
    _, top = window.windows(CURRENT, tline, *STEPS, 1.0, 0.3)
    assert top == pytest.approx(expected, abs=1e-3)


def test_budgets_move_the_windows_their_way():
    # a wider budget lowers the floor and raises the top, never the other way
    k = 2.0e10
    tline = [0.02 + GAIN * max(NOMINAL + i, 0.0) - k * max(NOMINAL + i, 0.0) ** 2 for i in CURRENT]
    tline = [max(value, 0.02 + 0.5 * GAIN * max(NOMINAL + i, 0.0)) for value, i in zip(tline, CURRENT)]
    narrow = window.windows(CURRENT, tline, *STEPS, 0.5, 0.1)
    wide = window.windows(CURRENT, tline, *STEPS, 1.5, 0.5)
    assert wide[0] <= narrow[0]
    assert wide[1] > narrow[1]


def test_floor_is_the_nearest_crossing():
    # a dead band well under the nominal baseline, and a second one further down: the floor stops
    # at the nearer one, whichever order the sweep meets them in from the bottom
    def banded(near, far):
        tline = []
        for i in CURRENT:
            current = NOMINAL + i
            value = 0.02 + GAIN * max(current, 0.0)
            for edge in (near, far):
                if edge < current < edge + 0.05e-6:
                    value = 0.02 + GAIN * edge
            tline.append(min(value, 0.9))
        return tline
    for near, far in ((0.8e-6, 0.3e-6), (0.3e-6, 0.8e-6)):
        floor, _ = window.windows(CURRENT, banded(near, far), *STEPS, 1.0, 0.3)
        assert floor == pytest.approx(0.02 + GAIN * (max(near, far) + 0.05e-6), abs=2e-3)


# BAD INPUT

def test_sweep_that_never_leaves_the_budget_fails():
    straight = [GAIN * (NOMINAL + 3e-6 + i) for i in CURRENT]
    with pytest.raises(FigureError):
        window.windows(CURRENT, straight, *STEPS, 1.0, 0.3)


@pytest.mark.parametrize("change", ["decreasing", "nan", "no_nominal", "short"])
def test_garbled_sweep_fails(change):
    current, tline = list(CURRENT), clipped(0.02, 0.9)
    if change == "decreasing":
        current[100], current[101] = current[101], current[100]
    elif change == "nan":
        tline[200] = float("nan")
    elif change == "no_nominal":
        current = [abs(i) + 1e-9 for i in range(len(current))]
    else:
        current, tline = current[:2], tline[:2]
    with pytest.raises(FigureError):
        window.windows(current, tline, *STEPS, 1.0, 0.3)


@pytest.mark.parametrize("steps", [(134e-3, 2.8e-3), (0.0, 134e-3), (2.8e-3, -0.1)])
def test_bad_steps_fail(steps):
    with pytest.raises(FigureError):
        window.windows(CURRENT, clipped(0.02, 0.9), *steps, 1.0, 0.3)


def test_flat_chain_fails():
    with pytest.raises(FigureError):
        window.windows(CURRENT, [0.3] * len(CURRENT), *STEPS, 1.0, 0.3)
