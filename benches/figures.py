"""Figures that the benches compute from what their decks write.

Each bench's post step runs `python3 benches/figures.py BENCH` from the project's root. The deck's
data files and its log sit in $SIGNOFF_DIR. Every figure is printed as `name = number`; any input
that is missing, garbled or out of range stops the run with a non-zero exit.
"""

import cmath
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tester"))
import procedure  # noqa: E402
import readnoise  # noqa: E402


class FigureError(Exception):
    pass


# READING

def read_wrdata(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    A complex vector takes two columns under one repeated name (real, imaginary), so a name
    that appears twice in a row comes back as a list of complex numbers.
    """
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise FigureError(f"{path}: no data rows")
    header = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise FigureError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FigureError(f"{path}:{number}: not a number: {' '.join(fields)}")
    for row in rows:
        if any(math.isnan(value) or math.isinf(value) for value in row):
            raise FigureError(f"{path}: nan or inf in the data")

    columns = {"scale": [row[0] for row in rows]}
    index = 1
    while index < len(header):
        name = header[index]
        if index + 1 < len(header) and header[index + 1] == name:
            columns[name] = [complex(row[index], row[index + 1]) for row in rows]
            index += 2
        else:
            columns[name] = [row[index] for row in rows]
            index += 1
    return columns


def read_log(path):
    """The `name = number` lines of a deck's log, the last value of each name."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    values = {}
    pattern = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
    with open(path) as handle:
        for line in handle:
            match = pattern.match(line)
            if not match:
                continue
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def need(values, name, where):
    if name not in values:
        raise FigureError(f"{where}: no value for {name}")
    return values[name]


def pick(columns, fragment, where):
    """The one column whose name contains fragment."""
    names = [name for name in columns if name != "scale" and fragment in name.lower()]
    if len(names) != 1:
        raise FigureError(f"{where}: expected one column with '{fragment}', found {names}")
    return columns[names[0]]


# TWO-PORT STABILITY

def rollett(s11, s21, s12, s22):
    """Rollett's K and the magnitude of the S determinant."""
    delta = s11 * s22 - s12 * s21
    loop = abs(s12 * s21)
    if loop == 0:
        return math.inf, abs(delta)
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * loop)
    return k, abs(delta)


def sparam_figures(freq, s11, s21, s12, s22, band=(2.4e9, 2.5e9), span=(1e8, 1e10), f0=2.45e9):
    in_band = [i for i, f in enumerate(freq) if band[0] * (1 - 1e-9) <= f <= band[1] * (1 + 1e-9)]
    in_span = [i for i, f in enumerate(freq) if span[0] * (1 - 1e-9) <= f <= span[1] * (1 + 1e-9)]
    if len(in_band) < 2:
        raise FigureError("sparam: fewer than two points in 2.4 to 2.5 GHz")
    if not in_span or min(freq) > span[0] * (1 + 1e-9) or max(freq) < span[1] * (1 - 1e-9):
        raise FigureError("sparam: the sweep does not cover 100 MHz to 10 GHz")
    for i in in_band + in_span:
        if s11[i] == 0 or s21[i] == 0:
            raise FigureError("sparam: zero S11 or S21, not a real two-port")
    stability = [rollett(s11[i], s21[i], s12[i], s22[i]) for i in in_span]
    nearest = min(range(len(freq)), key=lambda i: abs(freq[i] - f0))
    return {
        "s11_db": max(20 * math.log10(abs(s11[i])) for i in in_band),
        "s21_db": 20 * math.log10(abs(s21[nearest])),
        "k_min": min(k for k, _ in stability),
        "delta_max": max(d for _, d in stability),
    }


# NOISE

def read_printed(path):
    """Values from an ngspice `print all` of one point: lines `NAME = NUMBER`, NAME may hold spaces."""
    if not os.path.isfile(path):
        raise FigureError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, sep, text = line.rpartition(" = ")
            if not sep or not name.strip():
                raise FigureError(f"{path}:{number}: not a NAME = NUMBER line")
            try:
                value = float(text)
            except ValueError:
                raise FigureError(f"{path}:{number}: not a number: {text.strip()}")
            if math.isnan(value) or math.isinf(value):
                raise FigureError(f"{path}:{number}: nan or inf")
            values[name.strip()] = value
    if not values:
        raise FigureError(f"{path}: empty")
    return values


def noise_figures(values, source="onoise_rs"):
    """NF from one .noise point: total output noise against the source resistor's share.

    ngspice gives each contribution as a density in V/sqrt(Hz), so F = (total / source)^2.
    The shares are those of whole devices; a device's parts carry its name and a suffix.
    """
    if "onoise_spectrum" not in values:
        raise FigureError("noise: no onoise_spectrum")
    if source not in values:
        raise FigureError(f"noise: no {source} (the source resistor must be named rs)")
    total = abs(values["onoise_spectrum"])
    from_source = abs(values[source])
    if from_source <= 0 or total <= 0:
        raise FigureError("noise: zero noise density")
    if total < from_source * (1 - 1e-9):
        raise FigureError("noise: total output noise below the source's own")
    names = [n for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    devices = [n for n in names if not any(n != other and n.startswith(other + "_") for other in names)]
    shares = sorted(((abs(values[n]) / total) ** 2, n) for n in devices)
    shares.reverse()
    return 20 * math.log10(total / from_source), shares


def poly_resistor_noise(values):
    """Output noise densities of the kit's poly resistors, found by name.

    The kit's rppd and rhigh are subcircuits around one r3_cmc element named NR1, so each one's
    whole share is listed as onoise_n.PATH.nr1 wherever it sits, extracted or not.
    """
    pattern = re.compile(r"onoise_n\.\S+\.nr1")
    names = [name for name in values if pattern.fullmatch(name)]
    if not names:
        raise FigureError("noise: no poly resistor among the contributors")
    if all(values[name] == 0 for name in names):
        raise FigureError("noise: the poly resistors make no noise")
    return {name: abs(values[name]) for name in names}


# SETTLING

def settle_time(time, value, t0, tol=0.02, final_span=0.02):
    """Time from t0 until value last leaves the band of tol around its final value.

    The final value is the mean over the record's last final_span share of time. The signal must
    leave the band after t0 and be back in it for the last five such shares, or the record is too
    short to tell, which is an error.
    """
    if len(time) != len(value) or len(time) < 3:
        raise FigureError("settle: too few points")
    if any(b <= a for a, b in zip(time, time[1:])):
        raise FigureError("settle: time does not increase")
    end = time[-1]
    if t0 >= end or t0 < time[0]:
        raise FigureError("settle: the edge lies outside the record")
    tail_start = end - final_span * (end - t0)
    tail = [v for t, v in zip(time, value) if t >= tail_start]
    final = sum(tail) / len(tail)
    if final == 0:
        raise FigureError("settle: final value is zero")
    band = tol * abs(final)
    if any(abs(v - final) > band for v in tail):
        raise FigureError("settle: the record ends outside its own band")
    last_out = None
    for i in range(len(time)):
        if time[i] >= t0 and abs(value[i] - final) > band:
            last_out = i
    if last_out is None:
        raise FigureError("settle: the signal never left the band after the edge")
    # the crossing back into the band, between last_out and the next point
    t_a, t_b = time[last_out], time[last_out + 1]
    e_a, e_b = abs(value[last_out] - final), abs(value[last_out + 1] - final)
    crossing = t_a + (t_b - t_a) * (e_a - band) / (e_a - e_b) if e_a != e_b else t_b
    if crossing > t0 + (1 - 5 * final_span) * (end - t0):
        raise FigureError("settle: the record is too short to show that the signal has settled")
    return crossing - t0, final


# LOOP STABILITY

def phase_margin(freq, gain):
    """Phase margin and unity-gain frequency of a loop gain T (negative feedback: T > 0 at DC)."""
    if len(freq) < 3:
        raise FigureError("loop: too few points")
    if abs(gain[0]) <= 1:
        raise FigureError("loop: loop gain below one at the lowest frequency")
    if gain[0].real <= 0 or abs(gain[0].imag) > abs(gain[0].real):
        raise FigureError("loop: loop gain not positive at the lowest frequency (positive feedback?)")
    phase = [cmath.phase(gain[0])]
    for g in gain[1:]:
        p = cmath.phase(g)
        while p - phase[-1] > math.pi:
            p -= 2 * math.pi
        while p - phase[-1] < -math.pi:
            p += 2 * math.pi
        phase.append(p)
    for i in range(1, len(freq)):
        if abs(gain[i]) <= 1 < abs(gain[i - 1]):
            la, lb = math.log(abs(gain[i - 1])), math.log(abs(gain[i]))
            share = la / (la - lb)
            lfa, lfb = math.log(freq[i - 1]), math.log(freq[i])
            ugf = math.exp(lfa + share * (lfb - lfa))
            crossing_phase = phase[i - 1] + share * (phase[i] - phase[i - 1])
            return 180 + math.degrees(crossing_phase), ugf
    raise FigureError("loop: loop gain never falls through one")


# TONE

def interpolate(time, value, at):
    """Linear interpolation of a record at one time inside it."""
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= at:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return value[low]
    return value[low] + (value[high] - value[low]) * (at - time[low]) / (time[high] - time[low])


def tone_amplitude(time, value, f0, t1, t2):
    """Peak amplitude of the f0 component over [t1, t2], by trapezoids on the simulator's steps."""
    if t2 <= t1:
        raise FigureError("tone: empty window")
    periods = (t2 - t1) * f0
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise FigureError(f"tone: window holds {periods:.4f} periods, not a whole number")
    if not time or time[0] > t1 or time[-1] < t2:
        raise FigureError("tone: the record does not cover the window")
    points = [(t1, interpolate(time, value, t1))]
    points += [(t, v) for t, v in zip(time, value) if t1 < t < t2]
    points.append((t2, interpolate(time, value, t2)))
    if len(points) < 8 * round(periods):
        raise FigureError("tone: too few points in the window")
    omega = 2 * math.pi * f0
    total = 0j
    for (ta, va), (tb, vb) in zip(points, points[1:]):
        total += 0.5 * (tb - ta) * (va * cmath.exp(-1j * omega * ta) + vb * cmath.exp(-1j * omega * tb))
    return 2 * abs(total) / (t2 - t1)


# SELF-TEST

def selftest_estimate(vbase, vin, vout):
    """The self-test gain, 20 log10 sqrt((Vout - Vbase) / (Vin - Vbase)), with no constant."""
    if vin - vbase <= 0:
        raise FigureError("selftest: input step not above baseline")
    if vout - vbase <= 0:
        raise FigureError("selftest: output step not above baseline")
    return 10 * math.log10((vout - vbase) / (vin - vbase))


def reads_settled(input_step, drifts, share=0.02):
    """Each read's drift over its window stays within share of the input step.

    A read that still moves by 2% of the input step is off by several percent, and the estimate
    by a tenth of a dB or more: the hold was too short for TLINE's settling.
    """
    limit = share * abs(input_step)
    for name, drift in drifts.items():
        if abs(drift) > limit:
            raise FigureError(f"selftest: {name} {drift:g} is over {100 * share:g}% of the input step, TLINE still settling")


# READ NOISE OF THE ESTIMATE

def read_state_densities(folder):
    """TLINE's noise density (V/sqrt(Hz)) in each read state, from the files the noise deck writes.

    Returns the frequencies and, at each, the largest density of the three states: the readout
    treats TLINE's noise as one stationary process, so it takes the worst state's everywhere.
    """
    freq, largest = None, None
    for state in procedure.STATES:
        name = f"readnoise_{state}.dat"
        columns = read_wrdata(os.path.join(folder, name))
        density = pick(columns, f"{state}_density", name)
        if isinstance(density[0], complex):
            raise FigureError(f"{name}: the density is complex")
        if freq is None:
            freq, largest = columns["scale"], list(density)
        elif columns["scale"] != freq:
            raise FigureError(f"{name}: its frequencies differ from the baseline state's")
        else:
            largest = [max(a, b) for a, b in zip(largest, density)]
    return freq, largest


def selftest_noise(freq, density, input_step, output_step, error_db, schedule=None, aperture=None):
    """The estimate's read-noise sigma and the self-test error plus three of it, in dB.

    The readings follow tester/procedure.py's schedule and aperture unless others are given. The
    steps are in volts; error_db is the absolute self-test error of the noiseless run.
    """
    schedule = procedure.read_schedule() if schedule is None else schedule
    aperture = procedure.APERTURE_S if aperture is None else aperture
    try:
        sigma = readnoise.estimate_sigma_db(freq, density, schedule, aperture, input_step, output_step)
        count = sum(1 for state, _ in schedule if state == "input")
        step_windows = [(start, (1 if state == "input" else -1) / count) for state, start in schedule
                        if state in ("base", "input")]
        step_noise = math.sqrt(readnoise.readout_variance(freq, density, step_windows, aperture))
        at_1hz = float(readnoise.density_at(freq, density, [1.0])[0]) if freq[0] <= 1 <= freq[-1] else None
    except readnoise.ReadNoiseError as error:
        raise FigureError(str(error))
    if at_1hz is None:
        raise FigureError("read noise: the density does not cover 1 Hz")
    return {
        "selftest_noise_sigma_db": sigma,
        "selftest_noise_error_db": error_db + 3 * sigma,
        "input_step_noise_uv": 1e6 * step_noise,
        "tline_noise_1hz_uv": 1e6 * at_1hz,
    }


# READ-CHAIN HEADROOM

COMPRESSION_DB = 0.1


def read_chain_compression(time, tline, t1, t2, iref_lo, iref_hi, fit_top, settle=300e-9,
                           window=50e-9, stride=10e-9):
    """TLINE level (V) where the read chain's incremental gain has fallen 0.1 dB under its low-level value.

    IREF ramps linearly from iref_lo at t1 to iref_hi at t2, and TLINE follows it through idet and
    the read current. The gain is the slope of a straight-line fit of TLINE against IREF in windows
    of `window`, every `stride`, after the first `settle` of the ramp. The low-level gain is the
    median of the windows under `fit_top` (the baseline read) before the first one over it. The level is interpolated at the
    last crossing of the threshold before the first window over `fit_top` that lies under it.
    IREF reaches the read current through the bias, so a drift of the bias's own gain with IREF
    counts as compression here: the figure errs low. A sweep that never compresses, too few
    low-level windows or a low-level gain that is not positive is undecided and raises.
    Returns the level and the low-level gain (V/A of IREF).
    """
    if not t2 > t1 or not iref_hi > iref_lo:
        raise FigureError("headroom: the sweep's times or currents are not increasing")
    points = [(t, v) for t, v in zip(time, tline) if t1 <= t <= t2]
    if len(points) < 2 or points[-1][0] - points[0][0] < 0.9 * (t2 - t1):
        raise FigureError("headroom: TLINE record does not cover the sweep")
    rate = (iref_hi - iref_lo) / (t2 - t1)
    windows = []
    start = t1 + settle
    while start + window <= t2 + 1e-15:
        chunk = [(t, v) for t, v in points if start <= t <= start + window]
        if len(chunk) < 5:
            raise FigureError(f"headroom: too few TLINE points in the window at {start:g} s")
        n = len(chunk)
        mt = sum(t for t, _ in chunk) / n
        mv = sum(v for _, v in chunk) / n
        den = sum((t - mt) ** 2 for t, _ in chunk)
        slope = sum((t - mt) * (v - mv) for t, v in chunk) / den / rate
        windows.append((mv, slope))
        start += stride
    # The low level is the sweep's start, up to its first window over the baseline: a chain that
    # folds back later falls under the baseline again, and those windows are not low-level ones.
    start_span = []
    for v, slope in windows:
        if v > fit_top:
            break
        start_span.append(slope)
    low = sorted(start_span)
    if len(low) < 5:
        raise FigureError(f"headroom: {len(low)} windows under the baseline {fit_top:g} V, too few for the low-level gain")
    low_gain = low[len(low) // 2]
    if not low_gain > 0:
        raise FigureError(f"headroom: low-level read gain {low_gain:g} V/A is not positive")
    threshold = low_gain * 10 ** (-COMPRESSION_DB / 20)
    for index, (level, slope) in enumerate(windows):
        if level > fit_top and slope < threshold:
            while index > 0 and windows[index - 1][1] < threshold:
                index -= 1
            if index == 0:
                return windows[0][0], low_gain
            (va, sa), (vb, sb) = windows[index - 1], windows[index]
            return va + (vb - va) * (sa - threshold) / (sa - sb), low_gain
    raise FigureError("headroom: the read gain never fell 0.1 dB within the sweep; sweep wider")


# BENCHES

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise FigureError("SIGNOFF_DIR is not set to a run folder")
    return folder


def bench_sparam(folder):
    columns = read_wrdata(os.path.join(folder, "sparam.dat"))
    freq = columns["scale"]
    s = [pick(columns, name, "sparam.dat") for name in ("s_1_1", "s_2_1", "s_1_2", "s_2_2")]
    if not all(isinstance(v[0], complex) for v in s):
        raise FigureError("sparam.dat: S vectors are not complex")
    return sparam_figures(freq, *s)


# The follower's bias resistor (rppd) sits in lna_bias, instance xbias of the hand-written mekra,
# which stays schematic when lna_rf is extracted; its noise reaches RFOUT through vbf.
BIAS_NOISE_PREFIX = "onoise_n.xdut.xbias."


def bias_poly_noise(poly, prefix=BIAS_NOISE_PREFIX):
    """The poly resistors under the bias's instance and their densities; none, or all silent, fails.

    Found by the instance path of lna_bias in mekra, not by a device name inside a leaf, so the
    check survives the leaf's extraction.
    """
    found = {name: density for name, density in poly.items() if name.startswith(prefix)}
    if not found:
        raise FigureError(f"noise: no poly resistor under {prefix[len('onoise_n.'):]}")
    if all(density == 0 for density in found.values()):
        raise FigureError("noise: the bias's poly resistors make no noise")
    return found


def bench_noise(folder):
    values = read_printed(os.path.join(folder, "noise_all.txt"))
    nf, shares = noise_figures(values)
    for share, name in shares[:6]:
        print(f"contributor {name}: {100 * share:.1f} %")
    poly = poly_resistor_noise(values)
    bias_poly_noise(poly)
    total = abs(values["onoise_spectrum"])
    return {
        "nf_db": nf,
        "top_share_pct": 100 * shares[0][0],
        "poly_count": len(poly),
        "poly_share_pct": 100 * sum((density / total) ** 2 for density in poly.values()),
    }


TEST_CIRCUIT_PARTS = ("test_supply_na", "drive_na")


def test_circuit_current(values):
    """Mission-mode current of the test circuits, nA: the sum of the parts that the deck prints.

    Each part is a current drawn from a supply terminal: vdd_test, which feeds lna_det, both tsw
    and the x shunt's NOR (and the idet line through the detector), and drv, which feeds the three
    kit buffers. A part below -1 pA returns current into its supply, which only a wrong sign or a
    wrong terminal gives, and stops the run.
    """
    parts = [need(values, name, "run.log") for name in TEST_CIRCUIT_PARTS]
    for name, part in zip(TEST_CIRCUIT_PARTS, parts):
        if part < -1e-3:
            raise FigureError(f"run.log: {name} = {part} nA flows back into its supply")
    return sum(parts)


def bench_startup(folder):
    log = read_log(os.path.join(folder, "run.log"))
    columns = read_wrdata(os.path.join(folder, "startup.dat"))
    signals = [name for name in columns if name != "scale"]
    if len(signals) != 1:
        raise FigureError(f"startup.dat: expected one signal, found {signals}")
    settle, final = settle_time(columns["scale"], columns[signals[0]], need(log, "en_time", "run.log"))
    return {"settle_us": settle * 1e6, "final_ma": abs(final) * 1e3,
            "testckt_na": test_circuit_current(log)}


def bench_loop(folder):
    columns = read_wrdata(os.path.join(folder, "loop.dat"))
    gain = pick(columns, "lg", "loop.dat")
    if not isinstance(gain[0], complex):
        raise FigureError("loop.dat: loop gain is not complex")
    pm, ugf = phase_margin(columns["scale"], gain)
    return {"pm_deg": pm, "ugf_mhz": ugf / 1e6}


def bench_system(folder):
    """Tone gain, small-signal reference and self-test error of the whole-circuit transient.

    The reference is the mission-mode gain RFIN to RFOUT at a -50 dBm tone, taken in the same run
    before the self-test command; the gain row is the -30 dBm gain into the mixer model, referred
    to the available source voltage (half the EMF).
    """
    log = read_log(os.path.join(folder, "run.log"))
    columns = read_wrdata(os.path.join(folder, "tone.dat"))
    f0 = need(log, "tone_f0", "run.log")
    windows = {
        "ref": (need(log, "ref_t1", "run.log"), need(log, "ref_t2", "run.log")),
        "tone": (need(log, "tone_t1", "run.log"), need(log, "tone_t2", "run.log")),
    }
    time = columns["scale"]
    waves = {name: pick(columns, name, "tone.dat") for name in ("rfout", "rfin", "emf")}
    amplitude = {}
    for window, (t1, t2) in windows.items():
        for name, wave in waves.items():
            amplitude[window, name] = tone_amplitude(time, wave, f0, t1, t2)
        # a node 40 dB under the source holds no tone of the amplifier, only residue
        if amplitude[window, "emf"] < 1e-6:
            raise FigureError(f"system: no source tone in the {window} window")
        for name in ("rfout", "rfin"):
            if amplitude[window, name] < 1e-2 * amplitude[window, "emf"]:
                raise FigureError(f"system: no tone at {name} in the {window} window")
    figures = {
        "gain_db": 20 * math.log10(amplitude["tone", "rfout"] / (amplitude["tone", "emf"] / 2)),
        "ref_gain_db": 20 * math.log10(amplitude["ref", "rfout"] / (amplitude["ref", "emf"] / 2)),
        "ref_gain_rf_db": 20 * math.log10(amplitude["ref", "rfout"] / amplitude["ref", "rfin"]),
    }
    figures["tran_vs_ac_db"] = figures["gain_db"] - figures["ref_gain_db"]
    # The gain stands on its own: a reading that gives no estimate leaves only the self-test
    # figures out, so their rows fail as not measured.
    mv = [need(log, name, "run.log") for name in ("vbase_mv", "vin_mv", "vout_mv")]
    figures.update(readchain_figures(folder, log, mv[2]))
    drifts = {name: need(log, name, "run.log") * 1e-3 for name in ("base_drift_uv", "in_drift_uv", "out_drift_uv")}
    try:
        reads_settled(mv[1] - mv[0], drifts)
        figures["estimate_db"] = selftest_estimate(*mv)
    except FigureError as error:
        print(f"figures.py system: {error}; no self-test estimate", file=sys.stderr)
        return figures
    figures["selftest_signed_db"] = figures["estimate_db"] - figures["ref_gain_rf_db"]
    figures["selftest_error_db"] = abs(figures["selftest_signed_db"])
    return figures


# THE TESTER'S VERDICT

SELFTEST_BOUND_DB = 1.5  # the specification's self-test row


def tester_verdict(vdd_v, vbase_mv, vin_mv, vout_mv, error_db):
    """tester/procedure.py on the run's readings, and whether it refuses a part that meets the self-test row.

    The transient is noiseless, so each state's reading stands for all of that state's readings.
    Returns tester_passed (1 or 0), selftest_refused (1 when the error is within the row and the
    procedure gives no estimate, else 0), tester_estimate_db when it gives one, and the reason.
    """
    readings = {"vdd": [vdd_v]}
    for state, value in zip(procedure.STATES, (vbase_mv, vin_mv, vout_mv)):
        readings[state] = [1e-3 * value] * procedure.REPEATS
    try:
        means = procedure.average_readings(readings)
    except procedure.ReadingError as error:
        raise FigureError(f"tester procedure: {error}")
    verdict = procedure.judge(means["base"], means["input"], means["output"], means["vdd"])
    figures = {
        "tester_passed": 1 if verdict.passed else 0,
        "selftest_refused": 1 if error_db <= SELFTEST_BOUND_DB and not verdict.passed else 0,
    }
    if verdict.passed:
        figures["tester_estimate_db"] = verdict.estimate_db
    return figures, verdict.reason


def readchain_figures(folder, log, vout_mv):
    """Compression level and headroom of the read chain from the IREF sweep at the run's end."""
    columns = read_wrdata(os.path.join(folder, "tline.dat"))
    tline = pick(columns, "tline", "tline.dat")
    sweep = [need(log, name, "run.log") for name in ("sweep_t1", "sweep_t2", "sweep_iref_lo_ua", "sweep_iref_hi_ua")]
    level, gain = read_chain_compression(columns["scale"], tline, sweep[0], sweep[1], sweep[2] * 1e-6, sweep[3] * 1e-6,
                                         need(log, "vbase_mv", "run.log") * 1e-3)
    return {"readchain_top_mv": 1e3 * level, "readchain_sweep_gain_kohm": gain * 1e-3,
            "readchain_headroom_mv": 1e3 * level - vout_mv}


BENCHES = {
    "sparam": bench_sparam,
    "noise": bench_noise,
    "startup": bench_startup,
    "loop": bench_loop,
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[1]](run_dir())
    except (FigureError, KeyError, IndexError, ValueError, ZeroDivisionError) as error:
        print(f"figures.py {argv[1]}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
