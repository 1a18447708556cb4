"""Read noise of the self-test estimate: TLINE's noise density from .noise, read the way the tester does.

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the
readings is an estimate: the density of v(tline) from .noise in the read states, taken as stationary
and filtered by the tester's readout. A reading is TLINE's mean over the meter's aperture; the
estimate combines the readings linearly for small noise, so its variance is the density weighted by
the squared magnitude of that combination's transfer function.
"""

import math

import numpy as np


class ReadNoiseError(Exception):
    pass


DB_PER_NEPER_POWER = 10 / math.log(10)  # d(10 log10 x) = DB_PER_NEPER_POWER dx / x

# Grid of the numerical integral: points a decade on the logarithmic part, and points a cycle of
# the readout's longest span on the linear part. Above CUT_APERTURES / aperture the window's
# sinc is replaced by its mean over a lobe, where the lobes are far narrower than the density's
# slope.
LOG_POINTS_A_DECADE = 200
LINEAR_POINTS_A_CYCLE = 32
CUT_APERTURES = 20
# Share of the variance that the density's ends may leave out before the sweep counts as too narrow
END_SHARE = 1e-3


def check_density(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 2:
        raise ReadNoiseError("noise density: frequency and density must be two equal columns of two points or more")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(density)):
        raise ReadNoiseError("noise density: nan or inf")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ReadNoiseError("noise density: frequencies must be positive and increasing")
    if np.any(density <= 0):
        raise ReadNoiseError("noise density: a density is not positive")
    return freq, density


def density_at(freq, density, points):
    """The density (V/sqrt(Hz)) at points inside the sweep, interpolated on log-log axes."""
    return np.exp(np.interp(np.log(points), np.log(freq), np.log(density)))


def readout_variance(freq, density, windows, aperture):
    """Variance (V^2) of sum_j w_j * mean(v over [t_j, t_j + aperture]) for a stationary noise v.

    freq, density: a one-sided density in V/sqrt(Hz), as .noise prints it. windows: (t_j, w_j)
    pairs, t in seconds. The weights must cancel at DC, as a difference of readings does, or
    1/f noise would have no bound. The sweep must reach low and high enough that its ends hold
    under END_SHARE of the variance, or the result is undecided and raises.
    """
    freq, density = check_density(freq, density)
    if not aperture > 0:
        raise ReadNoiseError("readout: the aperture must be positive")
    if not windows:
        raise ReadNoiseError("readout: no reading")
    starts = np.array([t for t, _ in windows], dtype=float)
    weights = np.array([w for _, w in windows], dtype=float)
    if not np.all(np.isfinite(starts)) or not np.all(np.isfinite(weights)):
        raise ReadNoiseError("readout: a time or weight is not finite")
    if abs(weights.sum()) > 1e-9 * np.abs(weights).sum():
        raise ReadNoiseError("readout: the weights do not cancel at DC")
    ordered = np.sort(starts)
    if np.any(np.diff(ordered) < aperture * (1 - 1e-9)):
        raise ReadNoiseError("readout: two readings overlap")
    span = ordered[-1] - ordered[0] + aperture
    cut = CUT_APERTURES / aperture
    if cut <= freq[0] or freq[-1] < 10 * cut:
        raise ReadNoiseError(f"noise density: the sweep {freq[0]:g} to {freq[-1]:g} Hz does not span the "
                             f"readout's {cut:g} Hz by a decade above")

    # LOW PART: exact transfer function
    decades = math.log10(cut / freq[0])
    grid = np.logspace(math.log10(freq[0]), math.log10(cut), max(2, int(decades * LOG_POINTS_A_DECADE) + 1))
    step = 1 / (LINEAR_POINTS_A_CYCLE * span)
    grid = np.union1d(grid, np.arange(step, cut, step))
    grid = grid[(grid >= freq[0]) & (grid <= cut)]
    x = math.pi * grid * aperture
    window = (np.sin(x) / x) ** 2
    low = np.empty_like(grid)
    chunk = 4096
    for first in range(0, len(grid), chunk):
        part = grid[first:first + chunk]
        phases = np.exp(-2j * math.pi * np.outer(part, starts))
        low[first:first + chunk] = np.abs(phases @ weights) ** 2
    integrand = density_at(freq, density, grid) ** 2 * window * low
    variance_low = np.trapezoid(integrand, grid)

    # HIGH PART: the sinc's mean over its lobes, no cross terms
    decades = math.log10(freq[-1] / cut)
    high_grid = np.logspace(math.log10(cut), math.log10(freq[-1]), max(2, int(decades * LOG_POINTS_A_DECADE) + 1))
    high = density_at(freq, density, high_grid) ** 2 * np.sum(weights ** 2) / (2 * (math.pi * high_grid * aperture) ** 2)
    variance = variance_low + np.trapezoid(high, high_grid)

    if not variance > 0:
        raise ReadNoiseError("readout: the variance is not positive")

    # ENDS OF THE SWEEP
    # Below it the density is taken to rise no faster than 1/f, and the readout's gain is at most
    # 2 pi f B, B the weights' moment about the readings' centre, since the weights cancel at DC:
    # the part left out is under S(f0) f0 (2 pi B)^2 f0^2 / 2. Above it the density is taken as
    # flat at its last value, under the sinc's mean.
    centre = (ordered[0] + ordered[-1] + aperture) / 2
    moment = np.sum(np.abs(weights) * np.abs(starts + aperture / 2 - centre))
    below = density[0] ** 2 * freq[0] * (2 * math.pi * moment) ** 2 * freq[0] ** 2 / 2
    above = density[-1] ** 2 * np.sum(weights ** 2) / (2 * math.pi ** 2 * aperture ** 2 * freq[-1])
    if below > END_SHARE * variance:
        raise ReadNoiseError(f"noise density: the sweep starts too high at {freq[0]:g} Hz for a readout "
                             f"{span:g} s long")
    if above > END_SHARE * variance:
        raise ReadNoiseError(f"noise density: the sweep ends too low at {freq[-1]:g} Hz")
    return float(variance)


def estimate_weights(schedule, input_step, output_step):
    """Weights of each reading in the estimate's error, dB per volt, to first order.

    The estimate is 10 log10((mean output - mean base) / (mean input - mean base)), each mean over
    the schedule's readings of that state; schedule is (state, start) pairs, state one of base,
    input, output.
    """
    if not input_step > 0 or not output_step > 0:
        raise ReadNoiseError("estimate: the steps must be positive")
    counts = {state: sum(1 for name, _ in schedule if name == state) for state in ("base", "input", "output")}
    if any(count == 0 for count in counts.values()):
        raise ReadNoiseError(f"estimate: the schedule lacks a state: {counts}")
    if len(schedule) != sum(counts.values()):
        raise ReadNoiseError("estimate: the schedule holds an unknown state")
    per_state = {
        "output": DB_PER_NEPER_POWER / output_step,
        "input": -DB_PER_NEPER_POWER / input_step,
        "base": DB_PER_NEPER_POWER * (1 / input_step - 1 / output_step),
    }
    return [(start, per_state[state] / counts[state]) for state, start in schedule]


def estimate_sigma_db(freq, density, schedule, aperture, input_step, output_step):
    """Standard deviation (dB) of the estimate from TLINE's noise, read on the schedule."""
    windows = estimate_weights(schedule, input_step, output_step)
    return math.sqrt(readout_variance(freq, density, windows, aperture))
