import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tester"))
import figures  # noqa: E402
import procedure  # noqa: E402
import readnoise  # noqa: E402
import system  # noqa: E402

FREQ = np.logspace(-4, 9, 131)
WHITE = 1e-12  # V^2/Hz, one-sided
FLICKER = 1e-8  # V^2, the density is FLICKER / f
DB = 10 / math.log(10)


def white():
    return np.full_like(FREQ, math.sqrt(WHITE))


def flicker():
    return np.sqrt(FLICKER / FREQ)


# KNOWN READOUTS

@pytest.mark.parametrize("gap", [0.0, 4.0])
def test_white_difference_of_two_readings(gap):
    # two independent means over a: each S/(2a), the difference S/a
    aperture = 1e-4
    variance = readnoise.readout_variance(FREQ, white(), [(0.0, -1.0), ((1 + gap) * aperture, 1.0)], aperture)
    assert variance == pytest.approx(WHITE / aperture, rel=5e-3)


@pytest.mark.parametrize("aperture", [1e-4, 1e-2])
def test_flicker_difference_of_adjacent_readings(aperture):
    # twice the Allan variance of flicker noise, 2 ln 2 h, whatever the aperture
    variance = readnoise.readout_variance(FREQ, flicker(), [(0.0, -1.0), (aperture, 1.0)], aperture)
    assert variance == pytest.approx(4 * math.log(2) * FLICKER, rel=5e-3)


def test_white_averaged_over_sequences():
    # the difference of two means of 16 independent readings each: S/(16 a)
    aperture = 1e-4
    windows = []
    for k in range(16):
        windows += [(3 * k * aperture, -1 / 16), ((3 * k + 1.5) * aperture, 1 / 16)]
    variance = readnoise.readout_variance(FREQ, white(), windows, aperture)
    assert variance == pytest.approx(WHITE / (16 * aperture), rel=5e-3)


def test_flicker_averaged_over_sequences_falls():
    # chopped flicker noise falls about as one over the count of sequences
    aperture = 1e-4
    single = readnoise.readout_variance(FREQ, flicker(), [(0.0, -1.0), (2 * aperture, 1.0)], aperture)
    windows = []
    for k in range(16):
        windows += [(4 * k * aperture, -1 / 16), ((4 * k + 2) * aperture, 1 / 16)]
    averaged = readnoise.readout_variance(FREQ, flicker(), windows, aperture)
    assert 1 / 32 < averaged / single < 2 / 16


def test_estimate_sigma_white_known():
    # independent readings, each S/(2a): the three weights of 10 log10((o - b) / (i - b))
    aperture = 1e-4
    schedule = [("base", 0.0), ("input", 2e-4), ("output", 4e-4)]
    input_step, output_step = 2e-3, 100e-3
    sigma = readnoise.estimate_sigma_db(FREQ, white(), schedule, aperture, input_step, output_step)
    weights = [1 / output_step, 1 / input_step, 1 / input_step - 1 / output_step]
    expected = DB * math.sqrt(WHITE / (2 * aperture) * sum(w * w for w in weights))
    assert sigma == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("order", [("base", "input", "output"), ("output", "input", "base")])
def test_estimate_sigma_either_order_of_states(order):
    aperture = 1e-4
    schedule = [(state, 2e-4 * k) for k, state in enumerate(order)]
    sigma = readnoise.estimate_sigma_db(FREQ, white(), schedule, aperture, 2e-3, 100e-3)
    weights = [1 / 100e-3, 1 / 2e-3, 1 / 2e-3 - 1 / 100e-3]
    assert sigma == pytest.approx(DB * math.sqrt(WHITE / (2 * aperture) * sum(w * w for w in weights)), rel=5e-3)


def test_estimate_weights_signs_and_means():
    schedule = [("base", 0.0), ("input", 1.0), ("output", 2.0), ("base", 3.0), ("input", 4.0), ("output", 5.0)]
    weights = dict(readnoise.estimate_weights(schedule, 2e-3, 100e-3))
    assert weights[0.0] == pytest.approx(DB * (1 / 2e-3 - 1 / 100e-3) / 2)
    assert weights[1.0] == pytest.approx(-DB / 2e-3 / 2)
    assert weights[2.0] == pytest.approx(DB / 100e-3 / 2)
    assert sum(weights.values()) == pytest.approx(0.0, abs=1e-9)


def test_density_interpolated_on_log_axes():
    assert readnoise.density_at([1.0, 100.0], [1e-3, 1e-4], [10.0])[0] == pytest.approx(10 ** -3.5)


# BAD INPUT

def windows_pair(aperture=1e-4):
    return [(0.0, -1.0), (2 * aperture, 1.0)]


@pytest.mark.parametrize("freq, density", [
    ([1.0, 10.0, 5.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 10.0, 100.0], [1e-6, float("nan"), 1e-6]),
    ([1.0, 10.0, 100.0], [1e-6, -1e-6, 1e-6]),
    ([0.0, 10.0, 100.0], [1e-6, 1e-6, 1e-6]),
    ([1.0, 10.0], [1e-6]),
    ([1.0], [1e-6]),
])
def test_garbled_density_fails(freq, density):
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(freq, density, windows_pair(), 1e-4)


def test_weights_that_do_not_cancel_fail():
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(FREQ, flicker(), [(0.0, -1.0), (2e-4, 0.9)], 1e-4)


def test_overlapping_readings_fail():
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(FREQ, flicker(), [(0.0, -1.0), (0.5e-4, 1.0)], 1e-4)


def test_sweep_that_starts_too_high_fails():
    # flicker dominates a readout a second long; a sweep from 100 Hz leaves it out
    freq = np.logspace(2, 9, 71)
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(freq, np.sqrt(FLICKER / freq), [(0.0, -1.0), (1.0, 1.0)], 1e-1)


def test_sweep_that_ends_too_low_fails():
    freq = np.logspace(-4, 4, 81)
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(freq, np.full_like(freq, 1e-6), windows_pair(), 1e-4)


def test_no_reading_or_aperture_fails():
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(FREQ, white(), [], 1e-4)
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.readout_variance(FREQ, white(), windows_pair(), 0.0)


@pytest.mark.parametrize("steps", [(0.0, 0.1), (2e-3, -0.1)])
def test_steps_not_positive_fail(steps):
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.estimate_weights([("base", 0.0), ("input", 1.0), ("output", 2.0)], *steps)


def test_schedule_missing_a_state_fails():
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.estimate_weights([("base", 0.0), ("input", 1.0)], 2e-3, 0.1)
    with pytest.raises(readnoise.ReadNoiseError):
        readnoise.estimate_weights([("base", 0.0), ("input", 1.0), ("output", 2.0), ("idle", 3.0)], 2e-3, 0.1)


# THE TESTER'S SCHEDULE

def test_schedule_times():
    schedule = procedure.read_schedule(repeats=2, aperture=1e-4, settle=1e-6, tck=1e-7)
    states = [state for state, _ in schedule]
    assert states == ["base", "input", "output"] * 2
    starts = [start for _, start in schedule]
    # START frame and warm-up (12 TCK), NEXT frame (4 TCK), settling
    assert starts[0] == pytest.approx(16e-7 + 1e-6)
    assert starts[1] - starts[0] == pytest.approx(1e-4 + 4e-7 + 1e-6)
    assert starts[3] - starts[2] == pytest.approx(1e-4 + 16e-7 + 1e-6)


# THE BENCH'S FILES

def write_density(folder, state, freq, density, name=None):
    lines = [f" frequency {name or state + '_density'}"]
    lines += [f" {f:.10e} {d:.10e}" for f, d in zip(freq, density)]
    (folder / f"readnoise_{state}.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("louder", ["base", "input", "output"])
def test_state_densities_take_the_largest(tmp_path, louder):
    freq = [0.1, 1.0, 10.0]
    for state in procedure.STATES:
        density = [3e-6, 2e-6, 1e-6] if state == louder else [1e-6, 1e-6, 1e-6]
        write_density(tmp_path, state, freq, density)
    got_freq, density = figures.read_state_densities(str(tmp_path))
    assert got_freq == freq
    assert density == pytest.approx([3e-6, 2e-6, 1e-6])


def test_state_densities_missing_state_fails(tmp_path):
    for state in ("base", "input"):
        write_density(tmp_path, state, [0.1, 1.0], [1e-6, 1e-6])
    with pytest.raises(figures.FigureError):
        figures.read_state_densities(str(tmp_path))


def test_state_densities_other_grid_fails(tmp_path):
    for state in procedure.STATES:
        write_density(tmp_path, state, [0.1, 1.0] if state != "output" else [0.1, 2.0], [1e-6, 1e-6])
    with pytest.raises(figures.FigureError):
        figures.read_state_densities(str(tmp_path))


def test_state_densities_garbled_fails(tmp_path):
    for state in procedure.STATES:
        write_density(tmp_path, state, [0.1, 1.0], [1e-6, 1e-6])
    (tmp_path / "readnoise_input.dat").write_text(" frequency input_density\n 0.1 1e-6\n 1.0 x\n")
    with pytest.raises(figures.FigureError):
        figures.read_state_densities(str(tmp_path))


def test_selftest_noise_adds_three_sigma():
    aperture = 1e-4
    schedule = [("base", 0.0), ("input", 2e-4), ("output", 4e-4)]
    result = figures.selftest_noise(FREQ, white(), 2e-3, 100e-3, 0.4, schedule, aperture)
    weights = [1 / 100e-3, 1 / 2e-3, 1 / 2e-3 - 1 / 100e-3]
    sigma = DB * math.sqrt(WHITE / (2 * aperture) * sum(w * w for w in weights))
    assert result["selftest_noise_sigma_db"] == pytest.approx(sigma, rel=5e-3)
    assert result["selftest_noise_error_db"] == pytest.approx(0.4 + 3 * sigma, rel=5e-3)
    assert result["input_step_noise_uv"] == pytest.approx(1e6 * math.sqrt(WHITE / aperture), rel=5e-3)
    assert result["tline_noise_1hz_uv"] == pytest.approx(1e6 * math.sqrt(WHITE), rel=1e-6)


def test_selftest_noise_bad_density_fails():
    density = white()
    density[5] = float("nan")
    with pytest.raises(figures.FigureError):
        figures.selftest_noise(FREQ, density, 2e-3, 100e-3, 0.4)


# ONE PART IN BOTH DECKS

@pytest.mark.parametrize("noise_base, ok", [(284.05, True), (283.95, True), (284.5, False), (283.5, False)])
def test_same_part(noise_base, ok):
    transient = {"vbase_mv": 284.0, "vin_mv": 286.9}
    if ok:
        system.same_part(transient, {"noise_vbase_mv": noise_base})
    else:
        with pytest.raises(figures.FigureError):
            system.same_part(transient, {"noise_vbase_mv": noise_base})


def test_same_part_missing_value_fails():
    with pytest.raises(figures.FigureError):
        system.same_part({"vbase_mv": 284.0, "vin_mv": 286.9}, {})

