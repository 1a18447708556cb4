import cmath
import math
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# S-PARAMETERS

# S11 0.5, S21 2, S12 0.1, S22 0.5 everywhere but: at one edge of the sweep S21 4, S12 0.2
# (K = 0.8025 / 1.6, delta 0.55); one band edge has S11 -0.3; 5 GHz has S11 0.9j, outside the band.
K_UNSTABLE = 0.8025 / 1.6


@pytest.mark.parametrize("name", ["sparam_lowk_first.dat", "sparam_lowk_last.dat"])
def test_sparam_picks_worst_in_either_order(name):
    columns = figures.read_wrdata(case(name))
    s = [figures.pick(columns, n, name) for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    result = figures.sparam_figures(columns["scale"], *s)
    assert result["k_min"] == pytest.approx(K_UNSTABLE, abs=1e-9)
    assert result["delta_max"] == pytest.approx(0.55, abs=1e-9)
    assert result["s11_db"] == pytest.approx(20 * math.log10(0.5), abs=1e-9)
    assert result["s21_db"] == pytest.approx(20 * math.log10(2.0), abs=1e-9)


def test_rollett_known_values():
    k, delta = figures.rollett(0.5, 2.0, 0.1, 0.5)
    assert k == pytest.approx(0.5025 / 0.4, abs=1e-12)
    assert delta == pytest.approx(0.05, abs=1e-12)
    # a phase on S21 S12 changes delta, and K with it
    k, delta = figures.rollett(0.5, 2.0j, 0.1j, 0.5)
    assert delta == pytest.approx(0.45, abs=1e-12)
    assert k == pytest.approx((0.5 + 0.45 ** 2) / 0.4, abs=1e-12)


@pytest.mark.parametrize("name", ["sparam_nan.dat", "sparam_short_row.dat", "no_such_file.dat"])
def test_sparam_bad_input_fails(name):
    with pytest.raises(figures.FigureError):
        figures.read_wrdata(case(name))


def test_sparam_narrow_sweep_fails():
    columns = figures.read_wrdata(case("sparam_narrow_sweep.dat"))
    s = [figures.pick(columns, n, "case") for n in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    with pytest.raises(figures.FigureError):
        figures.sparam_figures(columns["scale"], *s)


# NOISE

def test_noise_figure_known():
    # total 5 nV/rtHz from 3 (source) and 4 (two devices, 0.8 and 0.2 of the power): F = 25 / 9
    nf, shares = figures.noise_figures(figures.read_printed(case("noise_known.txt")))
    assert nf == pytest.approx(10 * math.log10(25 / 9), abs=1e-9)
    assert shares[0][0] == pytest.approx(0.64 * 0.8, abs=1e-9)
    assert [name for _, name in shares] == ["onoise_n.x1.xm1.nsg13_lv_nmos", "onoise_rs", "onoise_n.x1.xr1.nr1"]


@pytest.mark.parametrize("name", ["noise_no_source.txt", "noise_garbled.txt", "noise_missing.txt"])
def test_noise_bad_input_fails(name):
    with pytest.raises(figures.FigureError):
        figures.noise_figures(figures.read_printed(case(name)))


def test_poly_resistor_noise_found_by_name():
    # one poly resistor at 1.79 nV/rtHz of 5: a 12.8 % share; its thermal part is not a second device
    values = figures.read_printed(case("noise_known.txt"))
    poly = figures.poly_resistor_noise(values)
    assert poly == {"onoise_n.x1.xr1.nr1": pytest.approx(1.788854382e-09, rel=1e-9)}
    assert (poly["onoise_n.x1.xr1.nr1"] / 5e-9) ** 2 == pytest.approx(0.128, abs=1e-6)


def test_bench_noise_prints_poly_share(tmp_path):
    # the known case with its poly resistor under the bias's instance, where the bench needs one
    shutil.copy(case("noise_known_bias.txt"), tmp_path / "noise_all.txt")
    result = figures.bench_noise(str(tmp_path))
    assert result["nf_db"] == pytest.approx(10 * math.log10(25 / 9), abs=1e-9)
    assert result["poly_count"] == 1
    assert result["poly_share_pct"] == pytest.approx(12.8, abs=1e-4)


def test_bias_poly_noise_found_by_instance_path():
    poly = figures.poly_resistor_noise(figures.read_printed(case("noise_known_bias.txt")))
    assert figures.bias_poly_noise(poly) == {"onoise_n.xdut.xbias.xrep.xrf.nr1": pytest.approx(1.788854382e-09, rel=1e-9)}


@pytest.mark.parametrize("name", ["noise_known.txt", "noise_silent_bias.txt"])
def test_bias_poly_noise_missing_or_silent_fails(name, tmp_path):
    # noise_known.txt has a noisy poly resistor, but none under the bias; in noise_silent_bias.txt
    # the one under the bias is silent while another makes noise
    poly = figures.poly_resistor_noise(figures.read_printed(case(name)))
    with pytest.raises(figures.FigureError):
        figures.bias_poly_noise(poly)
    shutil.copy(case(name), tmp_path / "noise_all.txt")
    with pytest.raises(figures.FigureError):
        figures.bench_noise(str(tmp_path))


def test_bias_poly_noise_prefix_is_a_whole_instance():
    poly = {"onoise_n.xdut.xbias2.xr.nr1": 1e-9, "onoise_n.xdut.xbiasx.nr1": 1e-9}
    with pytest.raises(figures.FigureError):
        figures.bias_poly_noise(poly)


@pytest.mark.parametrize("name", ["noise_no_poly.txt", "noise_zero_poly.txt"])
def test_poly_resistor_noise_missing_or_zero_fails(name, tmp_path):
    values = figures.read_printed(case(name))
    with pytest.raises(figures.FigureError):
        figures.poly_resistor_noise(values)
    shutil.copy(case(name), tmp_path / "noise_all.txt")
    with pytest.raises(figures.FigureError):
        figures.bench_noise(str(tmp_path))


# TEST-CIRCUIT CURRENT

PARTS = {"test_supply_na": 0.75, "drive_na": 4.0}


def test_test_circuit_current_adds_every_part():
    assert figures.test_circuit_current(PARTS) == pytest.approx(4.75, abs=1e-12)


def test_test_circuit_current_missing_part_fails():
    values = dict(PARTS)
    del values["test_supply_na"]
    with pytest.raises(figures.FigureError):
        figures.test_circuit_current(values)


def test_test_circuit_current_returned_current_fails():
    # a supply current read with the wrong sign comes out negative
    values = dict(PARTS, drive_na=-4.0)
    with pytest.raises(figures.FigureError):
        figures.test_circuit_current(values)


def test_test_circuit_current_returned_supply_current_fails():
    values = dict(PARTS, test_supply_na=-0.75)
    with pytest.raises(figures.FigureError):
        figures.test_circuit_current(values)


# SETTLING

def ramp_record(tau, t0, final, start, end=2e-6, steps=4000):
    time = [end * i / steps for i in range(steps + 1)]
    value = [start if t < t0 else final + (start - final) * math.exp(-(t - t0) / tau) for t in time]
    return time, value


@pytest.mark.parametrize("start,final", [(0.0, 0.83e-3), (1.2e-3, 0.83e-3), (0.0, -0.83e-3)])
def test_settle_exponential(start, final):
    tau, t0 = 50e-9, 10e-9
    time, value = ramp_record(tau, t0, final, start)
    band = 0.02 * abs(final)
    expected = tau * math.log(abs(start - final) / band)
    settle, measured_final = figures.settle_time(time, value, t0)
    assert settle == pytest.approx(expected, rel=0.01)
    assert measured_final == pytest.approx(final, rel=1e-6)


def test_settle_counts_late_excursion():
    # settled early, then a glitch at 1.2 us: the last leaving of the band counts
    time, value = ramp_record(20e-9, 10e-9, 1.0, 0.0)
    value = [v + (0.1 if 1.2e-6 <= t <= 1.25e-6 else 0.0) for t, v in zip(time, value)]
    settle, _ = figures.settle_time(time, value, 10e-9)
    assert settle == pytest.approx(1.25e-6 - 10e-9, abs=2e-9)


def test_settle_unsettled_record_fails():
    time, value = ramp_record(5e-6, 10e-9, 1.0, 0.0)
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, value, 10e-9)


def test_settle_edge_outside_record_fails():
    time, value = ramp_record(20e-9, 10e-9, 1.0, 0.0)
    with pytest.raises(figures.FigureError):
        figures.settle_time(time, value, 3e-6)


# LOOP GAIN

def two_pole(a0, f1, f2, sign=1.0):
    freq = [10 ** (3 + 7 * i / 700) for i in range(701)]
    gain = [sign * a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) for f in freq]
    return freq, gain


def exact_margin(a0, f1, f2):
    low, high = f1, 1e12
    for _ in range(200):
        mid = math.sqrt(low * high)
        if a0 / math.hypot(1, mid / f1) / math.hypot(1, mid / f2) > 1:
            low = mid
        else:
            high = mid
    return 180 - math.degrees(math.atan(low / f1) + math.atan(low / f2)), low


@pytest.mark.parametrize("f2", [3e6, 30e6, 300e6])
def test_phase_margin_two_pole(f2):
    a0, f1 = 1000.0, 1e4
    freq, gain = two_pole(a0, f1, f2)
    pm, ugf = figures.phase_margin(freq, gain)
    expected_pm, expected_ugf = exact_margin(a0, f1, f2)
    assert pm == pytest.approx(expected_pm, abs=0.5)
    assert ugf == pytest.approx(expected_ugf, rel=0.02)


def test_phase_margin_positive_feedback_fails():
    freq, gain = two_pole(1000.0, 1e4, 3e6, sign=-1.0)
    with pytest.raises(figures.FigureError):
        figures.phase_margin(freq, gain)


def test_phase_margin_never_crossing_fails():
    freq, gain = two_pole(1e9, 1e1, 1e12)
    with pytest.raises(figures.FigureError):
        figures.phase_margin(freq, gain)


# TONE AND SELF-TEST

F0 = 2.45e9
WINDOW = 10 / F0


def tone_record(amplitude, phase=0.3, offset=0.35, steps=1700):
    # uneven steps, a DC offset and a third harmonic, none of which may move the fundamental
    time = [WINDOW * (i / steps) ** 1.05 for i in range(steps + 1)]
    value = [offset + amplitude * math.sin(2 * math.pi * F0 * t + phase)
             + 0.3 * amplitude * math.sin(6 * math.pi * F0 * t) for t in time]
    return time, value


def test_tone_amplitude_known():
    time, value = tone_record(0.063)
    assert figures.tone_amplitude(time, value, F0, 0.0, WINDOW) == pytest.approx(0.063, rel=2e-3)


def test_tone_window_not_whole_periods_fails():
    time, value = tone_record(0.063)
    with pytest.raises(figures.FigureError):
        figures.tone_amplitude(time, value, F0, 0.0, 0.95 * WINDOW)


def test_selftest_estimate_known_and_order():
    assert figures.selftest_estimate(0.1, 0.2, 1.1) == pytest.approx(10.0, abs=1e-9)
    # input and output swapped: the sign turns, the size stays
    assert figures.selftest_estimate(0.1, 1.1, 0.2) == pytest.approx(-10.0, abs=1e-9)


@pytest.mark.parametrize("vbase,vin,vout", [(0.1, 0.1, 1.0), (0.1, 0.05, 1.0), (0.1, 0.2, 0.1)])
def test_selftest_bad_steps_fail(vbase, vin, vout):
    with pytest.raises(figures.FigureError):
        figures.selftest_estimate(vbase, vin, vout)


REF = (0.0, 10 / F0)
TONE = (20 / F0, 30 / F0)


def write_tone(folder, ref_gain, tone_gain, rfin_share=0.55):
    # reference window at 2 mV EMF, a silent gap, then the test window at 20 mV EMF
    rows = []
    steps = 1200
    for i in range(3 * steps + 1):
        t = TONE[1] * (i / (3 * steps)) ** 1.02
        in_ref, in_tone = t <= REF[1] + 1e-15, t >= TONE[0] - 1e-15
        emf_peak = 2e-3 if in_ref else 20e-3 if in_tone else 0.0
        gain = ref_gain if in_ref else tone_gain
        phase = 2 * math.pi * F0 * t
        emf = emf_peak * math.sin(phase)
        rfin = rfin_share * emf_peak * math.sin(phase - 0.2)
        rfout = 0.35 + gain * emf_peak / 2 * math.sin(phase + 1.1)
        rows.append((t, rfout, rfin, emf))
    with open(os.path.join(folder, "tone.dat"), "w") as handle:
        handle.write(" time rfout_window rfin_window emf_window\n")
        for row in rows:
            handle.write(" ".join(f"{v:.12e}" for v in row) + "\n")


def system_log(folder, drop=None, knee=0.25, decay=0.5, gain=1):
    with open(case("system_run.log")) as handle:
        text = handle.read()
    text = text.replace("REF_T2", f"{REF[1]:.12e}").replace("TONE_T1", f"{TONE[0]:.12e}")
    text = text.replace("TONE_T2", f"{TONE[1]:.12e}")
    if drop:
        text = "".join(line for line in text.splitlines(True) if not line.startswith(drop))
    (folder / "run.log").write_text(text)
    write_sweep(folder / "tline.dat", knee, decay, gain)


# READ-CHAIN SWEEP
# IREF ramps from 9.4 to 13.4 uA between 1 and 3.4 us (the case log's sweep lines); TLINE starts at
# 20 mV and rises at 100 kohm times IREF's rate, with a gain that drifts by `tilt` per volt (the
# bias) and, over the knee, falls by `decay` per volt more (the read chain). Against the drift the
# 0.1 dB point lies (1 - 10^-0.005) / decay over the knee. The baseline read is at 100 mV.
SWEEP = (1e-6, 3.4e-6, 9.4e-6, 13.4e-6)
SWEEP_GAIN = 100e3
BASE = 0.1


def compression_level(knee, decay):
    return knee + (1 - 10 ** (-0.1 / 20)) / decay


def sweep_trace(knee, decay, gain=1, tilt=0.0, step=2e-9):
    t1, t2, lo, hi = SWEEP
    rate = (hi - lo) / (t2 - t1)
    time, tline = [], []
    t, v = 0.0, 0.02
    while t <= t2 + 50e-9:
        time.append(t)
        tline.append(gain * v)
        if t1 <= t < t2:
            slope = SWEEP_GAIN * (1 - tilt * v) * (1 - decay * max(0.0, v - knee))
            v += slope * rate * step
        t += step
    return time, tline


def write_sweep(path, knee, decay, gain=1):
    time, tline = sweep_trace(knee, decay, gain)
    with open(path, "w") as handle:
        handle.write(" time_trace tline_trace det_en_trace\n")
        for t, v in zip(time, tline):
            handle.write(f"{t:.12e} {v:.12e} 1.2\n")


@pytest.mark.parametrize("knee,decay", [(0.2, 0.5), (0.25, 2.0), (0.3, 1.0)])
def test_compression_known_level(knee, decay):
    time, tline = sweep_trace(knee, decay)
    level, gain = figures.read_chain_compression(time, tline, *SWEEP, BASE)
    assert level == pytest.approx(compression_level(knee, decay), abs=3e-3)
    assert gain == pytest.approx(SWEEP_GAIN, rel=1e-3)


def test_compression_bias_drift_reads_low():
    # a gain that falls by 2% per 100 mV from the start (the bias at ss_cold) reads as compression
    # near where the drift alone reaches 0.1 dB under the low-level median: the figure errs low
    time, tline = sweep_trace(5.0, 0.5, tilt=0.2)
    level, _ = figures.read_chain_compression(time, tline, *SWEEP, BASE)
    assert 0.1 < level < 0.2


def test_compression_level_scales_with_tline():
    # TLINE twice as large: the same chain read through a divider of 2 compresses at half the level
    time, tline = sweep_trace(0.25, 0.5, gain=2)
    level, gain = figures.read_chain_compression(time, tline, *SWEEP, 2 * BASE)
    assert level == pytest.approx(2 * compression_level(0.25, 0.5), abs=6e-3)
    assert gain == pytest.approx(2 * SWEEP_GAIN, rel=1e-3)


def folding_trace(peak_ua, step=2e-9):
    # TLINE rises at SWEEP_GAIN times IREF from 20 mV up to IREF = peak_ua, then falls as fast:
    # a read current that folds back, as when the cancel's feed leaves saturation
    t1, t2, lo, hi = SWEEP
    rate = (hi - lo) / (t2 - t1)
    time, tline = [], []
    t = 0.0
    while t <= t2 + 50e-9:
        iref = lo + rate * min(max(t - t1, 0.0), t2 - t1)
        rise = min(iref, peak_ua * 1e-6) - lo
        fall = max(0.0, iref - peak_ua * 1e-6)
        time.append(t)
        tline.append(0.02 + SWEEP_GAIN * (rise - fall))
        t += step
    return time, tline


def test_compression_folding_tline_found_at_the_fold():
    # peak at 11.0 uA: TLINE 0.18 V there, and back to 0.02 V by 12.6 uA; the windows that fall
    # under the baseline again are not taken for the low-level gain
    time, tline = folding_trace(11.0)
    level, gain = figures.read_chain_compression(time, tline, *SWEEP, BASE)
    assert gain == pytest.approx(SWEEP_GAIN, rel=1e-3)
    assert 0.15 < level <= 0.18


def test_compression_falling_tline_fails():
    time, tline = sweep_trace(0.25, 0.5)
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression(time, [1.0 - v for v in tline], *SWEEP, 1.0)


def test_compression_never_reached_fails():
    time, tline = sweep_trace(5.0, 0.5)
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression(time, tline, *SWEEP, BASE)


def test_compression_baseline_under_the_sweep_fails():
    # a baseline under the sweep's start leaves no low-level span to fit
    time, tline = sweep_trace(0.25, 0.5)
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression(time, tline, *SWEEP, 0.03)


def test_compression_short_record_fails():
    time, tline = sweep_trace(0.25, 0.5)
    keep = [i for i, t in enumerate(time) if t < 2e-6]
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression([time[i] for i in keep], [tline[i] for i in keep], *SWEEP, BASE)


def test_compression_swapped_sweep_fails():
    time, tline = sweep_trace(0.25, 0.5)
    t1, t2, lo, hi = SWEEP
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression(time, tline, t2, t1, lo, hi, BASE)
    with pytest.raises(figures.FigureError):
        figures.read_chain_compression(time, tline, t1, t2, hi, lo, BASE)


def test_system_bench_figures(tmp_path):
    # 6.3 (16.0 dB) small-signal, 5.9 (15.4 dB) at the test tone; RFIN at 0.55 of the EMF
    system_log(tmp_path)
    write_tone(str(tmp_path), 6.3, 5.9)
    result = figures.bench_system(str(tmp_path))
    assert result["ref_gain_db"] == pytest.approx(20 * math.log10(6.3), abs=0.02)
    assert result["gain_db"] == pytest.approx(20 * math.log10(5.9), abs=0.02)
    assert result["tran_vs_ac_db"] == pytest.approx(20 * math.log10(5.9 / 6.3), abs=0.02)
    assert result["ref_gain_rf_db"] == pytest.approx(20 * math.log10(6.3 / 2 / 0.55), abs=0.02)
    assert result["estimate_db"] == pytest.approx(10 * math.log10(82 / 2), abs=1e-9)
    expected_signed = 10 * math.log10(41) - 20 * math.log10(6.3 / 2 / 0.55)
    assert expected_signed > 0.5
    assert result["selftest_signed_db"] == pytest.approx(expected_signed, abs=0.02)
    assert result["selftest_error_db"] == pytest.approx(expected_signed, abs=0.02)
    # output read at 182 mV
    assert result["readchain_top_mv"] == pytest.approx(1e3 * compression_level(0.25, 0.5), abs=3)
    assert result["readchain_headroom_mv"] == pytest.approx(1e3 * compression_level(0.25, 0.5) - 182, abs=3)


def test_system_bench_signed_error_negative(tmp_path):
    # RFIN at 0.2 of the EMF: the pin-to-pin gain is higher than the estimate, so the sign turns
    system_log(tmp_path)
    write_tone(str(tmp_path), 6.3, 5.9, rfin_share=0.2)
    result = figures.bench_system(str(tmp_path))
    expected_signed = 10 * math.log10(41) - 20 * math.log10(6.3 / 2 / 0.2)
    assert expected_signed < -0.5
    assert result["selftest_signed_db"] == pytest.approx(expected_signed, abs=0.02)
    assert result["selftest_error_db"] == pytest.approx(-expected_signed, abs=0.02)


def test_system_bench_headroom_negative(tmp_path):
    # the read chain compresses at 143 mV, under the 182 mV output read
    system_log(tmp_path, knee=0.12, decay=0.5)
    write_tone(str(tmp_path), 6.3, 5.9)
    result = figures.bench_system(str(tmp_path))
    assert result["readchain_headroom_mv"] == pytest.approx(1e3 * compression_level(0.12, 0.5) - 182, abs=3)
    assert result["readchain_headroom_mv"] < -30


def test_system_bench_garbled_sweep_fails(tmp_path):
    system_log(tmp_path)
    write_tone(str(tmp_path), 6.3, 5.9)
    with open(tmp_path / "tline.dat", "a") as handle:
        handle.write("3.5e-06 0.5x 1.2\n")
    with pytest.raises(figures.FigureError):
        figures.bench_system(str(tmp_path))


def test_system_bench_missing_sweep_fails(tmp_path):
    system_log(tmp_path)
    write_tone(str(tmp_path), 6.3, 5.9)
    (tmp_path / "tline.dat").unlink()
    with pytest.raises(figures.FigureError):
        figures.bench_system(str(tmp_path))


@pytest.mark.parametrize("drop", ["vin_mv", "ref_t1", "tone_t2", "in_drift_uv", "sweep_t1", "sweep_iref_hi_ua"])
def test_system_bench_missing_value_fails(tmp_path, drop):
    system_log(tmp_path, drop)
    write_tone(str(tmp_path), 6.3, 5.9)
    with pytest.raises(figures.FigureError):
        figures.bench_system(str(tmp_path))


def test_system_bench_no_input_step_keeps_gain(tmp_path):
    # the input read below baseline: the gain is still printed, the self-test figures are not
    system_log(tmp_path)
    text = (tmp_path / "run.log").read_text().replace("vin_mv = 102.0", "vin_mv = 99.0")
    (tmp_path / "run.log").write_text(text)
    write_tone(str(tmp_path), 6.3, 5.9)
    result = figures.bench_system(str(tmp_path))
    assert result["gain_db"] == pytest.approx(20 * math.log10(5.9), abs=0.02)
    assert "selftest_error_db" not in result and "estimate_db" not in result


@pytest.mark.parametrize("name,drift", [("in_drift_uv", 50.0), ("out_drift_uv", -50.0), ("base_drift_uv", 41.0)])
def test_system_bench_unsettled_read_keeps_gain(tmp_path, name, drift):
    # a 2 mV input step allows 40 uV of drift in each read; past it the estimate is left out
    system_log(tmp_path)
    text = (tmp_path / "run.log").read_text()
    text = "".join(f"{name} = {drift}\n" if line.startswith(name) else line for line in text.splitlines(True))
    (tmp_path / "run.log").write_text(text)
    write_tone(str(tmp_path), 6.3, 5.9)
    result = figures.bench_system(str(tmp_path))
    assert result["gain_db"] == pytest.approx(20 * math.log10(5.9), abs=0.02)
    assert "selftest_error_db" not in result and "estimate_db" not in result


def test_reads_settled_limit():
    figures.reads_settled(2e-3, {"in_drift_uv": 39e-6, "out_drift_uv": -39e-6})
    with pytest.raises(figures.FigureError):
        figures.reads_settled(2e-3, {"in_drift_uv": 1e-6, "out_drift_uv": -41e-6})
    with pytest.raises(figures.FigureError):
        figures.reads_settled(-2e-3, {"in_drift_uv": 41e-6})


def test_system_bench_silent_reference_fails(tmp_path):
    system_log(tmp_path)
    write_tone(str(tmp_path), 0.0, 5.9)
    with pytest.raises(figures.FigureError):
        figures.bench_system(str(tmp_path))


def test_main_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert figures.main(["figures.py", "sparam"]) == 1
    assert figures.main(["figures.py", "nobench"]) == 2


# THE TESTER'S VERDICT

@pytest.mark.parametrize("readings, error_db, passed, refused", [
    ((1.2, 284.4, 287.2, 418.3, 0.41), 0.41, 1, 0),   # tt: an estimate
    ((1.2, 284.4, 287.2, 418.3, 1.60), 1.60, 1, 0),   # an estimate, whatever the row says
    ((1.2, 20.0, 22.8, 154.0, 0.41), 0.41, 0, 1),     # under the baseline floor, a good part
    ((1.2, 20.0, 22.8, 154.0, 1.60), 1.60, 0, 0),     # under the floor and over the row
    ((1.2, 284.4, 284.5, 418.3, 0.41), 0.41, 0, 1),   # no input step, the row met
])
def test_tester_verdict(readings, error_db, passed, refused):
    figures_, reason = figures.tester_verdict(*readings[:4], error_db)
    assert figures_["tester_passed"] == passed
    assert figures_["selftest_refused"] == refused
    assert ("tester_estimate_db" in figures_) == bool(passed)
    if passed:
        assert figures_["tester_estimate_db"] == pytest.approx(10 * math.log10((readings[3] - readings[1])
                                                                              / (readings[2] - readings[1])))
    else:
        assert reason


def test_tester_verdict_nan_reading_refused():
    figures_, reason = figures.tester_verdict(1.2, 284.4, float("nan"), 418.3, 0.41)
    assert figures_["selftest_refused"] == 1 and "not a finite number" in reason
