"""Parameters of the real-number model from the model bench's block runs, and the parameter file."""

import math
import re

import measure

TABLE = 10

# Range of each parameter, SI units; model/mekra_lna.sv checks the same ranges.
RANGES = {
    "a1": (1.0, 30.0),
    "a2": (0.0, 1.0e3),
    "a3": (-1.0e5, -1.0),
    "delay_s": (0.0, 2.0e-9),
    "low_edge_hz": (1.0e5, 1.0e9),
    "match": (0.5, 2.0),
    "nf_db": (0.0, 20.0),
    "en_delay_s": (0.0, 1.0e-6),
    "en_tau_s": (1.0e-9, 1.0e-6),
    "idd_mission_a": (1.0e-4, 1.0e-2),
    "idd_test_a": (0.0, 1.0e-2),
    "tap_in_gain": (0.5, 1.5),
    "tap_out_gain": (0.5, 1.5),
    "att_in": (1.0e-9, 1.0),
    "att_out": (1.0e-9, 1.0),
    "det_base_v": (0.0, 1.5),
    "det_tau_s": (1.0e-10, 1.0e-6),
    "tline_tau_s": (1.0e-9, 1.0e-6),
}
for _k in range(1, TABLE + 1):
    RANGES[f"det_amp_{_k}"] = (1.0e-4, 1.0)
    RANGES[f"det_step_{_k}"] = (0.0, 1.5)


class FitError(Exception):
    pass


def need(values, name, where):
    if name not in values:
        raise FitError(f"{where}: no value for {name}")
    return values[name]


def complex_value(values, name, where):
    return complex(need(values, name + "_re", where), need(values, name + "_im", where))


# SMALL SIGNAL AND NOISE (model_rf)

def small_signal(values):
    """a1, match, group delay, low band edge and NF from the AC and noise runs of lna_rf."""
    gain = complex_value(values, "gain", "model_rf")
    return {
        "a1": abs(gain),
        "match": abs(complex_value(values, "match", "model_rf")),
        "delay_s": need(values, "delay_s", "model_rf"),
        "low_edge_hz": need(values, "low_edge_hz", "model_rf"),
        "nf_db": need(values, "nf_db", "model_rf"),
        "idd_mission_a": need(values, "idd_mission_a", "model_rf"),
    }


# TAPS (model_rf pin impedances, model_taps)

def pin_factor(rf_values, tap_values, pin, state):
    """Change of a pin's voltage when the tap's admittance Y hangs on it: 1 / (1 + Z Y), with Z
    the pin's source impedance from the lna_rf run."""
    z = complex_value(rf_values, f"z_{pin}", "model_rf")
    y = complex_value(tap_values, f"tap_{pin}_{state}_y", "model_taps")
    return abs(1 / (1 + z * y))


def taps(rf_values, tap_values):
    """Each tap's attenuation from its pin to the detector gate, the off taps' load on both pins
    in mission mode, and the change of a pin's voltage when its tap turns on."""
    off_in = pin_factor(rf_values, tap_values, "in", "off")
    off_out = pin_factor(rf_values, tap_values, "out", "off")
    return {
        "att_in": abs(complex_value(tap_values, "att_in", "model_taps")),
        "att_out": abs(complex_value(tap_values, "att_out", "model_taps")),
        "tap_in_gain": pin_factor(rf_values, tap_values, "in", "on") / off_in,
        "tap_out_gain": pin_factor(rf_values, tap_values, "out", "on") / off_out,
    }, (off_in, off_out)


def load_pins(params, off_in, off_out):
    """The polynomial and match of lna_rf alone with the off taps on its pins: the input load
    scales x and the RFIN pin voltage, the output load scales y."""
    params = dict(params)
    params["match"] *= off_in
    params["a1"] *= off_out * off_in
    params["a2"] *= off_out * off_in ** 2
    params["a3"] *= off_out * off_in ** 3
    return params


# LINEARITY (model_twotone)

def linearity(columns, values):
    """a2 and a3 from the two-tone record of lna_rf; the record's EMF is twice the available voltage."""
    time = measure.column(columns, "time", "twotone")
    result = measure.two_tone(
        time, measure.column(columns, "v(emf)", "twotone"), measure.column(columns, "v(rfout)", "twotone"),
        need(values, "twotone_f1", "model_twotone"), need(values, "twotone_f2", "model_twotone"),
        need(values, "twotone_settle", "model_twotone"), need(values, "twotone_record", "model_twotone"),
        available=0.5)
    return result


# DETECTOR (model_det)

SETTLED_V = 20e-6   # a last window change this small counts as settled
DROOP = 0.01        # largest fall of the DC transfer held flat, share of its top

def detector(columns, values):
    """Baseline, DC transfer table, settling and current of lna_det.

    Each level of the staircase is read in three windows of 20 periods at its end; the TLINE
    level is extrapolated from them, and the gate amplitude is read in the last one. The
    detector's own time constant comes from the tail of the lowest level, the slowest.
    """
    levels = int(need(values, "det_levels", "model_det"))
    if levels != TABLE:
        raise FitError(f"model_det: {levels} levels, the model takes {TABLE}")
    level = need(values, "det_level_s", "model_det")
    f0 = need(values, "det_f0", "model_det")
    base = need(values, "det_base_v", "model_det")
    time = measure.column(columns, "time", "det")
    tline = measure.column(columns, "v(tline)", "det")
    gate = measure.column(columns, "v(xdet.dg)", "det")
    width = 20 / f0
    params = {"det_base_v": base}
    tau = None
    for k in range(1, TABLE + 1):
        end = k * level
        v1, v2, v3 = (measure.mean(time, tline, end - (3 - i) * width, width) for i in range(3))
        final = measure.settled_value(v1, v2, v3, tolerance=SETTLED_V)
        params[f"det_amp_{k}"] = abs(measure.phasor(time, gate, f0, end - width, width))
        params[f"det_step_{k}"] = final - base
        if tau is None and abs(v3 - v2) > SETTLED_V:
            tau = -width / math.log((v3 - v2) / (v2 - v1))
    if tau is None:
        raise FitError("model_det: no level shows the detector's settling")

    # Past saturation the transfer droops by up to 0.8 mV (ss_cold); the model holds it flat.
    top = max(params[f"det_step_{k}"] for k in range(1, TABLE + 1))
    for k in range(2, TABLE + 1):
        fall = params[f"det_step_{k - 1}"] - params[f"det_step_{k}"]
        if fall > DROOP * top:
            raise FitError(f"model_det: the DC transfer falls {fall * 1e3:.2f} mV at level {k}")
        if fall > 0:
            params[f"det_step_{k}"] = params[f"det_step_{k - 1}"]
    params["det_tau_s"] = tau
    params["tline_tau_s"] = need(values, "tline_tau_s", "model_det")
    params["idd_test_a"] = need(values, "det_idd_a", "model_det")
    return params


def conversion_gain(params):
    """Detector's square-law gain at its first table point, V per V^2 of gate amplitude."""
    return params["det_step_1"] / params["det_amp_1"] ** 2


def law_end(params, share=0.1):
    """Gate amplitude where the DC transfer falls share below the square law of its first
    point (interpolated in the amplitude squared), or None if it never does within the table."""
    gain = conversion_gain(params)
    previous = None
    for k in range(1, TABLE + 1):
        amplitude, step = params[f"det_amp_{k}"], params[f"det_step_{k}"]
        shortfall = 1 - step / (gain * amplitude ** 2)
        if shortfall >= share:
            if previous is None:
                return amplitude
            a0, s0 = previous
            fraction = (share - s0) / (shortfall - s0)
            return math.sqrt(a0 ** 2 + fraction * (amplitude ** 2 - a0 ** 2))
        previous = (amplitude, shortfall)
    return None


# ENABLE (model_enable)

def crossing(time, value, level, after):
    """First time after `after` at which value reaches level, linearly interpolated."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if value[index - 1] < level <= value[index]:
            fraction = (level - value[index - 1]) / (value[index] - value[index - 1])
            return time[index - 1] + fraction * (time[index] - time[index - 1])
    raise FitError(f"enable: the core current never reaches {level:g}")


def enable(columns, values, tol=0.02):
    """Dead time and time constant of the core current after EN rises: the exponential that
    meets the record at 63% and at 98% of the final value. Also the 2% settling time."""
    t_en = need(values, "enable_time_s", "model_enable")
    time = measure.column(columns, "time", "enable")
    current = measure.column(columns, "icore", "enable")
    final = current[-1]
    if final <= 0:
        raise FitError("enable: no core current at the end of the record")
    tail = [abs(v / final - 1) for t, v in zip(time, current) if t >= time[-1] * 0.9]
    if max(tail) > tol / 10:
        raise FitError("enable: the record ends before the core current has settled")
    t63 = crossing(time, [v / final for v in current], 1 - math.exp(-1), t_en)
    t98 = crossing(time, [v / final for v in current], 1 - tol, t_en)
    tau = (t98 - t63) / (math.log(1 / tol) - 1)
    dead = t63 - tau - t_en
    if dead < 0:
        dead, tau = 0.0, (t98 - t_en) / math.log(1 / tol)
    settle = t_en
    for t, v in zip(time, current):
        if t > t_en and abs(v / final - 1) > tol:
            settle = t
    return {"en_delay_s": dead, "en_tau_s": tau}, settle - t_en


# PARAMETER FILE

def check(params):
    """Every parameter present, a number and within its range; the table rising."""
    for name, (low, high) in RANGES.items():
        if name not in params:
            raise FitError(f"parameters: no value for {name}")
        value = params[name]
        if not isinstance(value, (int, float)) or math.isnan(value) or not low <= value <= high:
            raise FitError(f"parameters: {name} = {value} lies outside {low:g} to {high:g}")
    extra = sorted(set(params) - set(RANGES))
    if extra:
        raise FitError(f"parameters: unknown {', '.join(extra)}")
    for k in range(2, TABLE + 1):
        if not params[f"det_amp_{k}"] > params[f"det_amp_{k - 1}"]:
            raise FitError(f"parameters: det_amp_{k} does not rise")
        if not params[f"det_step_{k}"] >= params[f"det_step_{k - 1}"]:
            raise FitError(f"parameters: det_step_{k} falls")


def write_params(path, params, header):
    check(params)
    with open(path, "w") as handle:
        for line in header:
            handle.write(f"# {line}\n" if line else "#\n")
        for name in RANGES:
            handle.write(f"{name} {params[name]:.9g}\n")


LINE = re.compile(r"^\s*(\S+)\s+(\S+)\s*$")


def read_params(path):
    """A parameter file as the model reads it; any fault in it fails."""
    params = {}
    try:
        handle = open(path)
    except OSError as error:
        raise FitError(f"{path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, start=1):
            text = line.split("#", 1)[0]
            if not text.strip():
                continue
            match = LINE.match(text)
            if not match:
                raise FitError(f"{path}:{number}: not a 'name value' line")
            name, field = match.groups()
            try:
                value = float(field)
            except ValueError:
                raise FitError(f"{path}:{number}: not a number: {field}")
            if name in params:
                raise FitError(f"{path}:{number}: {name} given twice")
            params[name] = value
    check(params)
    return params
