"""Model bench: block runs at one corner, the fit, and the real-number model against the whole circuit."""

import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import measure  # noqa: E402
import spicedeck  # noqa: E402
from spicedeck import DeckError as BenchError, compose, read_values, subckt_names  # noqa: E402,F401


# DECKS

def run_deck(name, folder, header, netlist, provided):
    deck = os.path.join(ROOT, "model", name + ".sp")
    return spicedeck.run_deck(deck, name, folder, header, netlist, provided)


# MODEL RUNS (Icarus)

SOURCES = [os.path.join(ROOT, "model", "mekra_lna.sv"), os.path.join(ROOT, "model", "model_tb.sv")]


def compile_model(folder):
    binary = os.path.join(folder, "model_tb.vvp")
    result = subprocess.run(["iverilog", "-g2012", "-s", "model_tb", "-o", binary] + SOURCES,
                            capture_output=True, text=True)
    if result.returncode != 0 or not os.path.isfile(binary):
        raise BenchError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_model(binary, folder, params_path, name, **settings):
    """One Icarus run of model_tb; the record runs two steps past stop, so that a window
    ending at stop is whole whatever the rounding of the step count."""
    settings["stop"] += 2 * settings["step"]
    dump = os.path.join(folder, name + ".dat")
    arguments = ["vvp", "-n", binary, f"+mekra_params={params_path}", f"+dump={dump}"]
    arguments += [f"+{key}={value!r}" if isinstance(value, float) else f"+{key}={value}"
                  for key, value in settings.items()]
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "FATAL" in text.upper() or "ERROR" in text.upper():
        raise BenchError(f"model run {name} failed ({result.returncode}): see {log}")
    return measure.read_columns(dump)


# CORNER

F0 = 2.45e9
BLOCKS = ("lna_rf", "lna_det", "tsw", "bias_replica", "bias_ea", "sg13g2_buf_1")


class Corner:
    """The run folder, the corner's header and the configured netlist, as signoff hands them to
    a command bench."""

    def __init__(self):
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "PDK_ROOT"):
            if not os.environ.get(key):
                raise BenchError(f"{key} is not set")
        self.folder = os.environ["SIGNOFF_DIR"]
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.name = os.environ["SIGNOFF_CORNER"]
        for tool in ("ngspice", "iverilog", "vvp"):
            if shutil.which(tool) is None:
                raise BenchError(f"no {tool} on the path")

        spicedeck.write_spiceinit(self.folder, os.environ["PDK_ROOT"])
        self.provided = subckt_names(self.netlist)
        for block in BLOCKS:
            if block not in self.provided:
                raise BenchError(f"{self.netlist}: no subcircuit {block}")

    def deck(self, name):
        return run_deck(name, self.folder, self.header, self.netlist, self.provided)

    def record(self, name):
        return measure.read_columns(os.path.join(self.folder, name))


def fit_corner(corner):
    """Block runs at the corner and the fit; writes params.txt in the run folder."""
    rf = corner.deck("model_rf")
    taps = corner.deck("model_taps")
    twotone = corner.deck("model_twotone")
    det = corner.deck("model_det")
    enable = corner.deck("model_enable")

    params = fit.small_signal(rf)
    tap_params, (off_in, off_out) = fit.taps(rf, taps)
    params.update(tap_params)
    circuit = fit.linearity(corner.record("twotone.dat"), twotone)
    params["a2"] = circuit["a2"]
    params["a3"] = circuit["a3"]
    params = fit.load_pins(params, off_in, off_out)
    params.update(fit.detector(corner.record("det.dat"), det))
    timing, settle = fit.enable(corner.record("enable.dat"), enable)
    params.update(timing)
    path = os.path.join(corner.folder, "params.txt")
    fit.write_params(path, params, [
        f"Mekra real-number model parameters at {corner.name}, SI units, fitted by model/model.py",
        "from block runs of lna_rf (configured netlist), lna_bias, lna_det and tsw",
    ])
    fit.read_params(path)
    return path, params, {"circuit": circuit, "settle": settle}


def settled_start(params, step):
    """First sample on the step after the enable settling and the output coupling have settled."""
    start = params["en_delay_s"] + 12 * params["en_tau_s"] + 10 / (2 * math.pi * params["low_edge_hz"])
    return math.ceil(start / step) * step


def model_gain_db(binary, folder, params_path, params, amplitude, name="model_tone"):
    step = 1 / (32 * F0)
    start = settled_start(params, step)
    record = 400 / F0
    tone = run_model(binary, folder, params_path, name, tone_v=amplitude, f1=F0, step=step,
                     start=start, stop=start + record)
    return measure.gain_db(tone["time"], tone["rfin"], tone["rfout"], F0, start, record)


def model_two_tone(binary, folder, params_path, params, amplitude, name="model_twotone"):
    step = 1 / (32 * F0)
    start = settled_start(params, step)
    f1, f2 = F0 - 10e6, F0 + 10e6
    two = run_model(binary, folder, params_path, name, tone_v=amplitude, f1=f1, f2=f2, step=step,
                    start=start, stop=start + 200e-9)
    return measure.two_tone(two["time"], two["rfin"], two["rfout"], f1, f2, start, 200e-9)


def main():
    corner = Corner()
    folder = corner.folder
    params_path, params, extra = fit_corner(corner)
    circuit = extra["circuit"]

    # WHOLE-CIRCUIT REFERENCE, NOT USED BY THE FIT
    reference = corner.deck("model_mekra")
    circuit_gain_db = fit.need(reference, "mekra_gain_2g45_db", "model_mekra")

    # MODEL RUNS
    # Gain at -40 dBm, IIP3 from two tones at -30 dBm each, NF from the output noise alone
    binary = compile_model(folder)
    gain_db = model_gain_db(binary, folder, params_path, params, math.sqrt(2 * 50 * 1e-7))
    model = model_two_tone(binary, folder, params_path, params, math.sqrt(2 * 50 * 1e-6))
    noise_step = 2e-11
    noise_start = settled_start(params, noise_step)
    noise = run_model(binary, folder, params_path, "model_noise", tone_v=0.0, step=noise_step,
                      start=noise_start, stop=noise_start + 2e-6)
    density = measure.noise_density(noise["time"], noise["rfout"], F0, noise_start, 1e-9, 2000)
    model_nf_db = measure.noise_figure_db(density, params["a1"])

    # REPORT
    figures = {
        "gain_error_db": abs(gain_db - circuit_gain_db),
        "iip3_dbm": model["iip3_dbm"],
        "model_gain_db": gain_db,
        "circuit_gain_db": circuit_gain_db,
        "fit_gain_db": 20 * math.log10(params["a1"]),
        "model_nf_db": model_nf_db,
        "fit_nf_db": params["nf_db"],
        "a1": params["a1"],
        "a2": params["a2"],
        "a3": params["a3"],
        "iip3_formula_dbm": measure.iip3_from_coefficients(params["a1"], params["a3"]),
        "circuit_iip3_dbm": circuit["iip3_dbm"],
        "circuit_tone_dbm": circuit["pin_dbm"],
        "delay_ps": params["delay_s"] * 1e12,
        "det_gain_v_per_v2": fit.conversion_gain(params),
        "det_base_v": params["det_base_v"],
        "det_top_v": params[f"det_step_{fit.TABLE}"],
        "tline_tau_ns": params["tline_tau_s"] * 1e9,
        "det_tau_ns": params["det_tau_s"] * 1e9,
        "settle_us": extra["settle"] * 1e6,
        "idd_mission_ma": params["idd_mission_a"] * 1e3,
        "idd_test_ma": params["idd_test_a"] * 1e3,
    }
    end = fit.law_end(params)
    if end is not None:
        figures["law_end_mv"] = end * 1e3
    report(figures)


def report(figures):
    for name, value in figures.items():
        if math.isnan(value) or math.isinf(value):
            raise BenchError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
