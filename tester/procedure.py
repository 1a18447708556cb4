"""The production tester's gain estimate from the self-test readings on TLINE, averaged over sequences."""

import math
import re
import sys
from typing import NamedTuple, Optional

# LIMITS
INPUT_FLOOR_V = 1e-3
OUTPUT_CEILING_V = 0.5  # top of the detector's square law
TLINE_TOP_V = 1.32  # highest VDD

# CHAIN BUDGETS
# The read chain's own error in the estimate that the windows below allow, set from the
# specification's 1.5 dB row: a good part reads 0.32 to 0.52 dB under its gain, and three sigma of
# read noise add up to 0.46 dB, so -0.3 dB more at the top leaves 0.2 dB to spare. The chain reads a
# low baseline's estimate high, against that systematic error, so +1.0 dB there leaves 0.3 dB.
CHAIN_TOP_ERROR_DB = 0.3
CHAIN_FLOOR_ERROR_DB = 1.0

# BASELINE FLOOR
# The static detector's read current is what the cancel leaves of M7's current, and a mismatch of
# M7 against the cancel moves it by about a third. As it falls, the cancel's output conductance
# takes a growing share of the tone's current from the read diode, so the input step reads low and
# the estimate high; at VSS the read diode is cut off. Under 40 mV the chain's error passes +1.0 dB
# at some corner or crossing (34.7 mV at ff, 1.32 V, 85 C, resistors and capacitors wcs; make
# readchain), so a part with a lower baseline is refused, with no gain.
BASELINE_FLOOR_V = 0.040

# READ-CHAIN HEADROOM
# Near VDD the read mirror and its cascode leave saturation and the output step reads low. An
# output reading up to 0.415 V under VDD keeps the chain's error within -0.3 dB at every corner and
# crossing (ss_cold_bcs the closest; make readchain). One level serves every corner, since the
# tester does not know the part's corner, and a part that reads over it is refused, with no gain.
READ_DROP_V = 0.42
VDD_RANGE_V = (1.08, 1.32)

# At 12 dB or more the output step is at least 10^1.2 times the input step, so an input step above
# this means an output step over the ceiling. TLINE stays under VDD, so a baseline within 0.5 V of
# VDD hides a strong tone from the output ceiling, and only the input step shows it.
INPUT_CEILING_V = OUTPUT_CEILING_V / 10 ** 1.2

# READING SCHEDULE
# TLINE carries the flicker noise of the detector's bias, square-law and read devices, about
# 0.3 mV/sqrt(Hz) at 1 Hz, which a longer aperture does not average away: two single readings
# differ by about 0.45 mV rms whatever the meter's integration time, against input steps of 1.4
# to 3.6 mV. The tester runs REPEATS sequences and averages each state's readings; the baseline
# and input readings alternate, so their difference's flicker noise falls as the root of REPEATS,
# as a chopper's does. Each reading is TLINE's mean over the meter's aperture, started once the
# step's command has been taken and TLINE has settled.
REPEATS = 64  # START to output sequences, averaged
APERTURE_S = 100e-6  # meter's integration time of one reading
SETTLE_S = 1e-6  # wait from a command's taking edge to the start of the reading
TCK_S = 100e-9  # the tester's clock, 10 MHz
FRAME_TCK = 4  # three bits and the edge that takes them
WARM_TCK = 8  # the warm-up's dwell, until TDO rises
STATES = ("base", "input", "output")


def read_schedule(repeats=REPEATS, aperture=APERTURE_S, settle=SETTLE_S, tck=TCK_S):
    """(state, start in seconds) of every reading, in the order taken, from the first START frame.

    Each sequence is START, the warm-up's dwell, then NEXT into each state, the settling wait and
    the reading; the next sequence's START follows the output reading, so det_en stays high.
    """
    schedule = []
    time = 0.0
    for _ in range(repeats):
        time += (FRAME_TCK + WARM_TCK) * tck
        for state in STATES:
            time += FRAME_TCK * tck + settle
            schedule.append((state, time))
            time += aperture
    return schedule


# The readings are decimal, their differences are not exact in binary; 1 pV is far below any
# meter's resolution and keeps a step of exactly 1 mV on the right side of its floor.
ROUNDING_V = 1e-12

READING_NAMES = ("vdd",) + STATES


class Verdict(NamedTuple):
    passed: bool
    estimate_db: Optional[float]
    reason: str


class ReadingError(Exception):
    pass


def fail(reason):
    return Verdict(False, None, reason)


def judge(base_v, input_v, output_v, vdd_v=1.2):
    """Gain estimate 20 log10 sqrt((output - base) / (input - base)), or a failure with its reason.

    Each reading is the mean of its state's REPEATS readings (average_readings).
    """
    readings = {"vdd": vdd_v, "base": base_v, "input": input_v, "output": output_v}
    for name, value in readings.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            return fail(f"{name} reading is not a finite number: {value!r}")
    if not VDD_RANGE_V[0] - ROUNDING_V <= vdd_v <= VDD_RANGE_V[1] + ROUNDING_V:
        return fail(f"VDD {vdd_v:.6g} V lies outside the supply range of {VDD_RANGE_V[0]} to {VDD_RANGE_V[1]} V")
    for name, value in readings.items():
        if name == "vdd":
            continue
        if value < 0 or value > TLINE_TOP_V:
            return fail(f"{name} reading {value:.6g} V lies outside TLINE's range of 0 to {TLINE_TOP_V} V "
                        "(meter or contact fault)")

    # BASELINE FLOOR
    if base_v < BASELINE_FLOOR_V - ROUNDING_V:
        return fail(f"no read current: baseline {base_v * 1e3:.4g} mV is under the {BASELINE_FLOOR_V * 1e3:g} mV "
                    "floor, where the detector's read diode may be cut off and the steps read wrong")

    input_step = input_v - base_v
    output_step = output_v - base_v

    # BROKEN STEPS
    if input_step < -ROUNDING_V:
        return fail(f"input reading below the baseline by {-input_step * 1e3:.4g} mV "
                    "(detector, input tap or meter fault)")
    if output_step < -ROUNDING_V:
        return fail(f"output reading below the baseline by {-output_step * 1e3:.4g} mV "
                    "(detector, output tap or meter fault)")

    # TONE LEVEL
    if input_step < INPUT_FLOOR_V - ROUNDING_V:
        return fail(f"tone missing: input step {input_step * 1e3:.4g} mV is under the "
                    f"{INPUT_FLOOR_V * 1e3:g} mV floor")
    if output_step > OUTPUT_CEILING_V + ROUNDING_V:
        return fail(f"tone too strong: output step {output_step:.4g} V is over the "
                    f"{OUTPUT_CEILING_V:g} V ceiling of the square law")

    # An LNA under 0 dB is a broken tap or core, not a gain.
    if output_step < input_step - ROUNDING_V:
        return fail(f"input step {input_step * 1e3:.4g} mV over the output step {output_step * 1e3:.4g} mV: "
                    "a gain under 0 dB means a broken tap or core")
    if input_step > INPUT_CEILING_V + ROUNDING_V:
        return fail(f"tone too strong: input step {input_step * 1e3:.4g} mV is over the "
                    f"{INPUT_CEILING_V * 1e3:.3g} mV that a 12 dB part turns into the output ceiling")

    # READ-CHAIN HEADROOM
    top = vdd_v - READ_DROP_V
    if output_v > top + ROUNDING_V:
        return fail(f"no read headroom: output reading {output_v * 1e3:.4g} mV is over {top * 1e3:.4g} mV "
                    f"(VDD - {READ_DROP_V * 1e3:g} mV), where the read chain compresses; the baseline "
                    f"{base_v * 1e3:.4g} mV leaves {(top - base_v) * 1e3:.4g} mV for the output step")

    estimate = 10 * math.log10(output_step / input_step)
    return Verdict(True, estimate, "pass")


# READINGS FILE

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_readings(path):
    """The readings of a file: VDD once, and each state's readings in the order taken.

    A missing, repeated VDD, an unknown name or a garbled line raises ReadingError.
    """
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise ReadingError(f"{path}: cannot read: {error.strerror}")
    readings = {name: [] for name in READING_NAMES}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = LINE.match(text)
        if not match:
            raise ReadingError(f"{path}:{number}: not a `name = V` line: {text}")
        name, field = match.groups()
        if name not in READING_NAMES:
            raise ReadingError(f"{path}:{number}: unknown reading {name}")
        if name == "vdd" and readings["vdd"]:
            raise ReadingError(f"{path}:{number}: vdd read twice")
        try:
            value = float(field)
        except ValueError:
            raise ReadingError(f"{path}:{number}: {name} is not a number: {field}")
        if not math.isfinite(value):
            raise ReadingError(f"{path}:{number}: {name} is not a finite number: {field}")
        readings[name].append(value)
    missing = [name for name in READING_NAMES if not readings[name]]
    if missing:
        raise ReadingError(f"{path}: no {' and no '.join(missing)} reading")
    return readings


def average_readings(readings, repeats=REPEATS):
    """VDD and the mean of each state's readings, which must number exactly repeats each."""
    for state in STATES:
        if len(readings[state]) != repeats:
            raise ReadingError(f"{state} read {len(readings[state])} times; the procedure averages "
                               f"{repeats} sequences")
    means = {state: sum(readings[state]) / repeats for state in STATES}
    means["vdd"] = readings["vdd"][0]
    return means


def main(argv):
    if len(argv) != 2:
        print(f"error: usage: procedure.py READINGS (vdd = V once, then base = V, input = V and output = V, "
              f"{REPEATS} of each)")
        return 2
    try:
        means = average_readings(read_readings(argv[1]))
    except ReadingError as error:
        print(f"error: {error}")
        return 2
    verdict = judge(means["base"], means["input"], means["output"], means["vdd"])
    if not verdict.passed:
        print(f"fail: {verdict.reason}")
        return 1
    print(f"estimate_db = {verdict.estimate_db:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
