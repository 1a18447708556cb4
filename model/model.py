"""Model bench: block runs at one corner, the fit, and the real-number model against the whole circuit."""

import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import measure  # noqa: E402


class BenchError(Exception):
    pass


# DECKS

def subckt_names(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inline(path, provided, seen):
    """A project SPICE file with its includes resolved; a file whose every subcircuit the
    configured netlist already holds (lna_rf.sp over the extracted lna_rf) is left out."""
    path = os.path.realpath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise BenchError(f"{path}: no such file")
    names = subckt_names(path)
    if names and names <= provided:
        return [f"* {os.path.relpath(path, ROOT)}: taken from the configured netlist"]
    lines = []
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0].lower() == ".include":
                target = os.path.join(os.path.dirname(path), words[1].strip("'\""))
                lines.extend(inline(target, provided, seen))
            else:
                lines.append(line.rstrip("\n"))
    return lines


def compose(deck, header, netlist, provided):
    """The deck with the corner's header, the configured netlist and the project files inlined."""
    with open(deck) as handle:
        title = handle.readline().rstrip("\n")
        body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    seen = set()
    for line in body:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = os.path.join(os.path.dirname(deck), words[1].strip("'\""))
            lines.extend(inline(target, provided, seen))
        else:
            lines.append(line)
    return "\n".join(lines) + "\n"


VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def run_deck(name, folder, header, netlist, provided):
    deck = os.path.join(ROOT, "model", name + ".sp")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist, provided))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise BenchError(f"{name}: ngspice failed ({result.returncode}): "
                         + (errors[0].strip() if errors else f"see {log}"))
    return read_values(text)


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

        # The kit's Verilog-A devices; one thread a run
        osdi = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
        with open(os.path.join(self.folder, ".spiceinit"), "w") as handle:
            handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
            for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
                path = os.path.join(osdi, name + ".osdi")
                if not os.path.isfile(path):
                    raise BenchError(f"{path}: no such file")
                handle.write(f"osdi {path}\n")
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
