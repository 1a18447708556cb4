import cmath
import math
import random

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import measure  # noqa: E402

F0 = 2.45e9


def grid(step, count):
    return [k * step for k in range(count)]


# TONES

def test_phasor_amplitude_and_phase():
    time = grid(1 / (32 * F0), 32 * 50)
    value = [0.3 + 0.02 * math.cos(2 * math.pi * F0 * t + 0.7) for t in time]
    result = measure.phasor(time, value, F0, 0.0, 40 / F0)
    assert abs(result) == pytest.approx(0.02, rel=1e-6)
    assert cmath.phase(result) == pytest.approx(0.7, abs=1e-6)


def test_phasor_needs_whole_periods():
    time = grid(1 / (32 * F0), 32 * 50)
    value = [math.cos(2 * math.pi * F0 * t) for t in time]
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, value, F0, 0.0, 40.5 / F0)


def test_window_outside_record_fails():
    time = grid(1 / (32 * F0), 32 * 10)
    value = [0.0] * len(time)
    with pytest.raises(measure.MeasureError):
        measure.phasor(time, value, F0, 0.0, 20 / F0)


def test_uneven_step_fails():
    time = grid(1e-12, 100)
    time[50] += 0.5e-12
    with pytest.raises(measure.MeasureError):
        measure.uniform_step(time)


def test_gain_db_known_and_sign():
    time = grid(1 / (32 * F0), 32 * 50)
    vin = [0.01 * math.cos(2 * math.pi * F0 * t) for t in time]
    vout = [0.05 * math.cos(2 * math.pi * F0 * t - 1.0) for t in time]
    assert measure.gain_db(time, vin, vout, F0, 0.0, 40 / F0) == pytest.approx(20 * math.log10(5), abs=1e-6)
    assert measure.gain_db(time, vout, vin, F0, 0.0, 40 / F0) == pytest.approx(-20 * math.log10(5), abs=1e-6)


def test_power_dbm():
    # -30 dBm available is 10 mV peak of available voltage in 50 ohm
    assert measure.power_dbm(0.01) == pytest.approx(-30.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.power_dbm(0.0)


# TWO TONES ON A KNOWN POLYNOMIAL

def polynomial_record(a1, a2, a3, amplitude, delay=170e-12, emf=False):
    f1, f2 = F0 - 10e6, F0 + 10e6
    step = 1 / (32 * F0)
    time = grid(step, int(round(100e-9 / step)) + 1)
    source = [amplitude * (math.cos(2 * math.pi * f1 * t) + math.cos(2 * math.pi * f2 * t)) for t in time]
    delayed = [amplitude * (math.cos(2 * math.pi * f1 * (t - delay)) + math.cos(2 * math.pi * f2 * (t - delay)))
               for t in time]
    out = [a1 * x + a2 * x * x + a3 * x ** 3 for x in delayed]
    if emf:
        source = [2 * v for v in source]
    return time, source, out, f1, f2


@pytest.mark.parametrize("a3", [-923.0, -3000.0])
def test_two_tone_gives_back_a1_a3_and_iip3(a3):
    a1, a2, amplitude = 6.93, 36.8, 0.001
    time, vin, vout, f1, f2 = polynomial_record(a1, a2, a3, amplitude)
    result = measure.two_tone(time, vin, vout, f1, f2, 0.0, 100e-9)
    assert result["a1"] == pytest.approx(a1, rel=0.01)
    assert result["a3"] == pytest.approx(a3, rel=0.03)
    assert result["a2"] == pytest.approx(a2, rel=0.03)
    assert result["pin_dbm"] == pytest.approx(measure.power_dbm(amplitude), abs=1e-6)
    assert result["iip3_dbm"] == pytest.approx(measure.iip3_from_coefficients(a1, a3), abs=0.1)


def test_two_tone_expansive_cubic_keeps_its_sign():
    time, vin, vout, f1, f2 = polynomial_record(6.93, 0.0, 923.0, 0.001)
    result = measure.two_tone(time, vin, vout, f1, f2, 0.0, 100e-9)
    assert result["a3"] == pytest.approx(923.0, rel=0.03)


def test_two_tone_from_emf_halves_the_input():
    a1, a3, amplitude = 6.93, -923.0, 0.001
    time, vin, vout, f1, f2 = polynomial_record(a1, 0.0, a3, amplitude, emf=True)
    result = measure.two_tone(time, vin, vout, f1, f2, 0.0, 100e-9, available=0.5)
    assert result["amplitude"] == pytest.approx(amplitude, rel=1e-6)
    assert result["a1"] == pytest.approx(a1, rel=0.01)
    assert result["a3"] == pytest.approx(a3, rel=0.03)


def test_two_tone_without_product_fails():
    time, vin, vout, f1, f2 = polynomial_record(6.93, 0.0, 0.0, 0.001)
    with pytest.raises(measure.MeasureError):
        measure.two_tone(time, vin, vout, f1, f2, 0.0, 100e-9)


def test_two_tone_unequal_tones_fail():
    time, vin, vout, f1, f2 = polynomial_record(6.93, 0.0, -923.0, 0.001)
    vin = [v + 0.0005 * math.cos(2 * math.pi * f1 * t) for t, v in zip(time, vin)]
    with pytest.raises(measure.MeasureError):
        measure.two_tone(time, vin, vout, f1, f2, 0.0, 100e-9)


def test_iip3_formula():
    # A^2 = 4/3 * 6.93 / 923: 0.1000 V, -16.99 dBm... computed, and a factor of 2 in a3 moves it 3 dB
    amplitude = math.sqrt(4 / 3 * 6.93 / 923)
    assert measure.iip3_from_coefficients(6.93, -923) == pytest.approx(measure.power_dbm(amplitude), abs=1e-9)
    assert (measure.iip3_from_coefficients(6.93, -923) - measure.iip3_from_coefficients(6.93, -1846)
            == pytest.approx(10 * math.log10(2), abs=1e-9))
    with pytest.raises(measure.MeasureError):
        measure.iip3_from_coefficients(6.93, 0.0)


# NOISE

@pytest.mark.parametrize("nf_db", [2.0, 5.0])
def test_noise_source_sized_for_a_known_nf_gives_it_back(nf_db):
    gain, step = 6.93, 1e-11
    density = 10 ** (nf_db / 10) * measure.BOLTZMANN * measure.T0 * measure.SOURCE_OHM
    sigma = math.sqrt(density / (2 * step))
    generator = random.Random(7)
    count = 200000
    time = grid(step, count)
    value = [gain * sigma * generator.gauss(0.0, 1.0) for _ in time]
    out = measure.noise_density(time, value, F0, 0.0, 2e-9, 1000)
    assert measure.noise_figure_db(out, gain) == pytest.approx(nf_db, abs=0.3)


def test_noise_needs_enough_blocks():
    time = grid(1e-11, 10000)
    with pytest.raises(measure.MeasureError):
        measure.noise_density(time, [0.0] * len(time), F0, 0.0, 2e-9, 5)


# SETTLING

def test_settled_value_extrapolates_an_exponential():
    final, tau, width = 0.7, 20e-9, 8e-9

    def at(t):
        return final - 0.1 * math.exp(-t / tau)

    # window means of an exponential are themselves geometric
    means = [sum(at(start + (k + 0.5) * width / 100) for k in range(100)) / 100
             for start in (10e-9, 18e-9, 26e-9)]
    assert measure.settled_value(*means, tolerance=1e-7) == pytest.approx(final, abs=1e-6)


def test_settled_value_of_a_settled_level():
    assert measure.settled_value(0.5, 0.5, 0.5000001, tolerance=1e-6) == 0.5000001


def test_settled_value_rejects_a_growing_tail():
    with pytest.raises(measure.MeasureError):
        measure.settled_value(0.5, 0.51, 0.53, tolerance=1e-6)


# RECORDS

def test_read_columns_garbled_and_missing(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(rfout)\n0 1\n1e-12 x\n2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(path))
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(tmp_path / "none.dat"))
    short = tmp_path / "short.dat"
    short.write_text("time v(rfout)\n0 1\n1e-12 2 3\n2e-12 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(str(short))
