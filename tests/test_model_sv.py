import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
FAST = os.path.join(CASES, "params_fast.txt")
F0 = 2.45e9
STEP = 1 / (32 * F0)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = str(tmp_path_factory.mktemp("model") / "model_tb.vvp")
    sources = [os.path.join(ROOT, "model", "mekra_lna.sv"), os.path.join(ROOT, "model", "model_tb.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", path] + sources,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return path


def run(binary, folder, params, **settings):
    dump = os.path.join(str(folder), "dump.dat")
    arguments = ["vvp", "-n", binary, f"+dump={dump}"]
    if params is not None:
        arguments.append(f"+mekra_params={params}")
    arguments += [f"+{key}={value!r}" for key, value in settings.items()]
    result = subprocess.run(arguments, capture_output=True, text=True)
    return result, dump


def record(binary, folder, **settings):
    result, dump = run(binary, folder, FAST, **settings)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure.read_columns(dump)


# PARAMETER FILE

@pytest.mark.parametrize("name", [
    "params_missing.txt", "params_garbled.txt", "params_repeated.txt", "params_out_of_range.txt",
    "params_unknown.txt", "params_table_falls.txt", "params_no_value.txt", "no_such_file.txt"])
def test_bad_parameter_file_stops_the_model(binary, tmp_path, name):
    result, _ = run(binary, tmp_path, os.path.join(CASES, name), stop=1e-9)
    assert result.returncode != 0
    assert "FATAL" in (result.stdout + result.stderr).upper()


def test_no_parameter_file_stops_the_model(binary, tmp_path):
    result, _ = run(binary, tmp_path, None, stop=1e-9)
    assert result.returncode != 0


# SIGNAL PATH

def test_small_signal_gain_is_a1(binary, tmp_path):
    params = fit.read_params(FAST)
    start = 64 * STEP * 32
    columns = record(binary, tmp_path, tone_v=0.003, step=STEP, start=start, stop=start + 400 / F0 + 2 * STEP)
    gain = measure.gain_db(columns["time"], columns["rfin"], columns["rfout"], F0, start, 400 / F0)
    # a3 compresses the tone by 0.01 dB at -40 dBm, the noise moves it by about as much
    assert gain == pytest.approx(20 * math.log10(params["a1"]), abs=0.03)


def test_two_tone_iip3_meets_the_formula(binary, tmp_path):
    params = fit.read_params(FAST)
    f1, f2 = F0 - 10e6, F0 + 10e6
    start = 64 * STEP * 32
    columns = record(binary, tmp_path, tone_v=0.01, f1=f1, f2=f2, step=STEP, start=start,
                     stop=start + 200e-9 + 2 * STEP)
    result = measure.two_tone(columns["time"], columns["rfin"], columns["rfout"], f1, f2, start, 200e-9)
    assert result["a3"] == pytest.approx(params["a3"], rel=0.05)
    # the tones' own compression (9/4 a3 A^2, 3%) lowers the measured intercept by 0.13 dB
    assert result["iip3_dbm"] == pytest.approx(measure.iip3_from_coefficients(params["a1"], params["a3"]), abs=0.3)


def test_noise_gives_back_the_noise_figure(binary, tmp_path):
    params = fit.read_params(FAST)
    step = 2e-11
    start = 2500 * step
    columns = record(binary, tmp_path, tone_v=0.0, step=step, start=start, stop=start + 1e-6 + 2 * step)
    density = measure.noise_density(columns["time"], columns["rfout"], F0, start, 2e-9, 500)
    assert measure.noise_figure_db(density, params["a1"]) == pytest.approx(params["nf_db"], abs=0.4)


# TAPS AND DETECTOR

def settled(binary, folder, **settings):
    """TLINE and idd after 0.6 us, 17 time constants of the detector with the meter."""
    columns = record(binary, folder, step=STEP, start=0.6e-6, stop=0.6e-6 + 2 * STEP, **settings)
    return columns["tline"][0], columns["idd"][0]


def expected_step(params, amplitude):
    table = [(0.0, 0.0)] + [(params[f"det_amp_{k}"], params[f"det_step_{k}"]) for k in range(1, fit.TABLE + 1)]
    for (a0, s0), (a1, s1) in zip(table, table[1:]):
        if amplitude <= a1:
            return s0 + (s1 - s0) * (amplitude ** 2 - a0 ** 2) / (a1 ** 2 - a0 ** 2)
    return table[-1][1]


def test_output_read(binary, tmp_path):
    params = fit.read_params(FAST)
    tone = 0.01
    out = params["a1"] * tone * (1 + 0.75 * params["a3"] / params["a1"] * tone ** 2)
    gate = params["att_out"] * params["tap_out_gain"] * out
    tline, idd = settled(binary, tmp_path, tone_v=tone, det_en=1, sel_out=1)
    assert tline - params["det_base_v"] == pytest.approx(expected_step(params, gate), rel=0.02)
    assert idd == pytest.approx(params["idd_mission_a"] + params["idd_test_a"], rel=1e-6)


def test_input_read(binary, tmp_path):
    params = fit.read_params(FAST)
    tone = 0.01
    gate = params["att_in"] * params["match"] * params["tap_in_gain"] * tone
    tline, _ = settled(binary, tmp_path, tone_v=tone, det_en=1, sel_in=1)
    assert tline - params["det_base_v"] == pytest.approx(expected_step(params, gate), rel=0.02)


def test_strong_tone_leaves_the_square_law(binary, tmp_path):
    """-10 dBm: the cubic holds at its turning point, and the detector reads the mean square of
    the clipped output through its table, far below the square law's 1.6 V."""
    params = fit.read_params(FAST)
    a1, a3 = params["a1"], params["a3"]
    x_sat = math.sqrt(a1 / (3 * -a3))
    points = 4096
    square = 0.0
    for k in range(points):
        x = min(max(0.1 * math.cos(2 * math.pi * k / points), -x_sat), x_sat)
        square += (a1 * x + a3 * x ** 3) ** 2 / points
    gate = params["att_out"] * params["tap_out_gain"] * math.sqrt(2 * square)
    tline, _ = settled(binary, tmp_path, tone_v=0.1, det_en=1, sel_out=1)
    step = tline - params["det_base_v"]
    assert step == pytest.approx(expected_step(params, gate), rel=0.02)
    assert step < 0.5 * params["det_step_1"] / params["det_amp_1"] ** 2 * gate ** 2


def test_baseline_with_no_tap_on(binary, tmp_path):
    params = fit.read_params(FAST)
    tline, _ = settled(binary, tmp_path, tone_v=0.01, det_en=1)
    assert tline == pytest.approx(params["det_base_v"], abs=1e-6)


def test_tline_at_vss_in_mission_mode(binary, tmp_path):
    params = fit.read_params(FAST)
    tline, idd = settled(binary, tmp_path, tone_v=0.01, sel_out=1)
    assert tline == 0.0
    assert idd == pytest.approx(params["idd_mission_a"], rel=1e-6)


# ENABLE AND SUPPLY

def test_enable_dead_time_and_time_constant(binary, tmp_path):
    good = os.path.join(CASES, "params_good.txt")
    params = fit.read_params(good)
    dead, tau = params["en_delay_s"], params["en_tau_s"]
    for moment, share in ((0.5 * dead, 0.0), (dead + tau, 1 - math.exp(-1)), (dead + 3 * tau, 1 - math.exp(-3))):
        result, dump = run(binary, tmp_path, good, step=STEP, start=moment, stop=moment + 2 * STEP)
        assert result.returncode == 0, result.stdout
        idd = measure.read_columns(dump)["idd"][0]
        assert idd == pytest.approx(share * params["idd_mission_a"], abs=0.02 * params["idd_mission_a"])
