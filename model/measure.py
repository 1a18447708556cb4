"""Spectral and settling figures of the model bench, from sampled records of ngspice and Icarus."""

import cmath
import math
import os

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 50.0


class MeasureError(Exception):
    pass


# RECORDS

def read_columns(path):
    """Columns of a whitespace table with a header line of names (ngspice wrdata with
    wr_singlescale and wr_vecnames, or the model bench's dump)."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header = lines[0]
    if len(set(header)) != len(header):
        raise MeasureError(f"{path}: repeated column name (complex data?)")
    columns = {name: [] for name in header}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field}")
            if math.isnan(value) or math.isinf(value):
                raise MeasureError(f"{path}:{number}: nan or inf")
            columns[name].append(value)
    return columns


def column(columns, name, where):
    if name not in columns:
        raise MeasureError(f"{where}: no column {name}")
    return columns[name]


def uniform_step(time):
    """The record's fixed step; a record that is not on a fixed step fails."""
    if len(time) < 3:
        raise MeasureError("record: too few points")
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0:
        raise MeasureError("record: time does not increase")
    for index in (1, len(time) // 2, len(time) - 1):
        if abs(time[index] - time[index - 1] - step) > 1e-3 * step:
            raise MeasureError("record: not on a fixed step")
    return step


def window(time, start, duration):
    """Index range of the samples in [start, start + duration): exactly duration / step samples."""
    step = uniform_step(time)
    count = int(round(duration / step))
    if abs(count * step - duration) > 1e-6 * duration:
        raise MeasureError(f"window: {duration:g} s is not a whole number of {step:g} s steps")
    first = int(math.ceil((start - time[0]) / step - 1e-6))
    if first < 0 or first + count > len(time):
        raise MeasureError(f"window: {start:g} s + {duration:g} s lies outside the record")
    return first, first + count, step


# TONES

def phasor(time, value, frequency, start, duration):
    """Complex amplitude (peak) of the component at frequency over a window that holds a whole
    number of its periods."""
    cycles = frequency * duration
    if abs(cycles - round(cycles)) > 1e-6 * max(1.0, cycles) or round(cycles) < 1:
        raise MeasureError(f"phasor: {duration:g} s holds no whole number of periods of {frequency:g} Hz")
    first, last, _ = window(time, start, duration)
    omega = 2 * math.pi * frequency
    total = 0j
    for index in range(first, last):
        total += value[index] * cmath.exp(-1j * omega * time[index])
    return 2 * total / (last - first)


def mean(time, value, start, duration):
    first, last, _ = window(time, start, duration)
    return sum(value[first:last]) / (last - first)


def gain_db(time, vin, vout, frequency, start, duration):
    """Gain of a tone from vin to vout, dB."""
    source = phasor(time, vin, frequency, start, duration)
    if abs(source) == 0:
        raise MeasureError("gain: no tone at the input")
    return 20 * math.log10(abs(phasor(time, vout, frequency, start, duration)) / abs(source))


def power_dbm(amplitude, ohm=SOURCE_OHM):
    """Available power of a source whose available voltage has this peak amplitude."""
    if amplitude <= 0:
        raise MeasureError("power: amplitude not positive")
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def two_tone(time, vin, vout, f1, f2, start, duration, available=1.0):
    """Tones, third-order products and the f1 + f2 product of a two-tone record.

    vin is scaled by available to give the available source voltage (0.5 for an EMF). Returns
    the per-tone input amplitude and power, the complex gains, the polynomial coefficients
    that the products give (a1 from the tones, a2 from f1 + f2, a3 from the third-order
    products with the sign of their part in phase with the tones), and IIP3.
    """
    if not 0 < f1 < f2:
        raise MeasureError("two-tone: need 0 < f1 < f2")
    low, high = 2 * f1 - f2, 2 * f2 - f1
    if low <= 0:
        raise MeasureError("two-tone: 2 f1 - f2 is not positive")
    scaled = [available * v for v in vin]
    x1 = phasor(time, scaled, f1, start, duration)
    x2 = phasor(time, scaled, f2, start, duration)
    amplitude = 0.5 * (abs(x1) + abs(x2))
    if amplitude <= 0 or abs(abs(x1) - abs(x2)) > 0.02 * amplitude:
        raise MeasureError("two-tone: the tones are missing or unequal")
    y1 = phasor(time, vout, f1, start, duration)
    y2 = phasor(time, vout, f2, start, duration)
    y_low = phasor(time, vout, low, start, duration)
    y_high = phasor(time, vout, high, start, duration)
    y_sum = phasor(time, vout, f1 + f2, start, duration)
    unit1, unit2 = x1 / abs(x1), x2 / abs(x2)

    # a1 x + a3 x^3 with x = A (cos w1 t + cos w2 t): each tone a1 A + 9/4 a3 A^3,
    # each third-order product 3/4 a3 A^3
    gain1, gain2 = y1 / x1, y2 / x2
    c3_low = y_low / (0.75 * amplitude ** 3 * unit1 ** 2 / unit2)
    c3_high = y_high / (0.75 * amplitude ** 3 * unit2 ** 2 / unit1)
    fundamental = 0.5 * (abs(y1) + abs(y2))
    product = math.sqrt(0.5 * (abs(y_low) ** 2 + abs(y_high) ** 2))
    if product < 1e-6 * fundamental:
        raise MeasureError("two-tone: no third-order product above -120 dBc")
    in_phase = (c3_low / gain1 + c3_high / gain2).real
    a3 = math.copysign(0.5 * (abs(c3_low) + abs(c3_high)), in_phase)
    a1 = 0.5 * (abs(gain1) + abs(gain2)) - 2.25 * a3 * amplitude ** 2
    pin = power_dbm(amplitude)
    return {
        "amplitude": amplitude,
        "pin_dbm": pin,
        "gain1": gain1,
        "gain2": gain2,
        "a1": a1,
        "a2": abs(y_sum) / amplitude ** 2,
        "a3": a3,
        "im3_dbc": 20 * math.log10(product / fundamental),
        "iip3_dbm": pin + 10 * math.log10(fundamental / product),
    }


def iip3_from_coefficients(a1, a3):
    """IIP3 of y = a1 x + a3 x^3 on the available source voltage, dBm: A^2 = 4/3 |a1 / a3|."""
    if a1 <= 0 or a3 == 0:
        raise MeasureError("iip3: need a1 > 0 and a3 != 0")
    return power_dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))


# NOISE

def noise_density(time, value, frequency, start, block, count):
    """One-sided power spectral density at frequency (V^2/Hz) from count consecutive blocks:
    each block's Fourier integral z gives 2 |z|^2 / block."""
    if count < 10:
        raise MeasureError("noise: fewer than 10 blocks")
    step = uniform_step(time)
    omega = 2 * math.pi * frequency
    total = 0.0
    for number in range(count):
        first, last, _ = window(time, start + number * block, block)
        z = 0j
        for index in range(first, last):
            z += value[index] * cmath.exp(-1j * omega * time[index])
        z *= step
        total += 2 * abs(z) ** 2 / block
    return total / count


def noise_figure_db(density, gain):
    """NF from the output density of a model whose input noise includes the source's own:
    F = S_out / (|a1|^2 k T0 R), with a1 referred to the available source voltage."""
    if density <= 0 or gain <= 0:
        raise MeasureError("noise figure: density and gain must be positive")
    return 10 * math.log10(density / (gain ** 2 * BOLTZMANN * T0 * SOURCE_OHM))


# SETTLING

def settled_value(v1, v2, v3, tolerance):
    """Final value of a quantity seen in three equal consecutive windows, by Aitken's
    extrapolation of one exponential tail. A last change within tolerance counts as settled;
    otherwise a tail that is not a decaying exponential fails."""
    d1, d2 = v2 - v1, v3 - v2
    if abs(d2) <= tolerance:
        return v3
    ratio = d2 / d1 if d1 != 0 else math.inf
    if not 0 < ratio < 0.9:
        raise MeasureError(f"settling: the tail is not a decaying exponential ({v1:g}, {v2:g}, {v3:g})")
    return v3 + d2 * ratio / (1 - ratio)
