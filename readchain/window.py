"""The read chain's own error in the self-test estimate as the baseline moves, and the tester's windows
against it.

The chain.sp deck sweeps a DC current drawn from the read diode's node, which moves the read current
as a mismatch of M7 against the cancel does, and writes TLINE against it (window.dat). The tone's
steps are DC currents at the same node, so at each offset the chain turns the input and output
steps into readings; the estimate's error is their ratio against the ratio at the nominal offset.
Run as the chain bench's post step; it prints `name = number` lines and exits 1 on any bad input.
"""

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tester"))
import figures  # noqa: E402
import procedure  # noqa: E402


def interpolate(current, tline, at):
    """TLINE at a drawn current inside the sweep, on straight lines between its points."""
    if not current[0] <= at <= current[-1]:
        raise figures.FigureError(f"window: {at:g} A lies outside the sweep")
    return figures.interpolate(current, tline, at)


def estimate_error(current, tline, offset, input_current, output_current):
    """The chain's error in the estimate (dB) with the read current moved by offset, against none.

    None where a step reads no rise over the baseline, which no estimate can come from.
    """
    def ratio(at):
        base = interpolate(current, tline, at)
        rise_in = interpolate(current, tline, at + input_current) - base
        rise_out = interpolate(current, tline, at + output_current) - base
        if rise_in <= 0 or rise_out <= 0:
            return None
        return rise_out / rise_in

    nominal, moved = ratio(0.0), ratio(offset)
    if nominal is None:
        raise figures.FigureError("window: the steps read no rise at the nominal baseline")
    return None if moved is None else 10 * math.log10(moved / nominal)


def windows(current, tline, input_step, output_step, floor_error_db, top_error_db, spacing=1e-9):
    """Baseline floor (V) and top output reading (V) between which the chain's error stays in its budget.

    input_step and output_step are the nominal readings' steps (V); the chain's gain at the nominal
    baseline turns them into currents. Walking down from the nominal offset, the floor is the last
    baseline whose error stays within -top_error_db to +floor_error_db; walking up, the top is the
    last output reading whose error stays within the same budget. A sweep that never leaves the
    budget on a side is too narrow to tell, and raises.
    """
    if len(current) != len(tline) or len(current) < 3:
        raise figures.FigureError("window: too few points")
    if any(b <= a for a, b in zip(current, current[1:])):
        raise figures.FigureError("window: the drawn current does not increase")
    if any(math.isnan(value) or math.isinf(value) for value in list(current) + list(tline)):
        raise figures.FigureError("window: nan or inf in the sweep")
    if not current[0] < 0 < current[-1]:
        raise figures.FigureError("window: the sweep does not hold the nominal offset")
    if not 0 < input_step < output_step:
        raise figures.FigureError("window: the steps must be positive, the output step the larger")
    step = 1e-8
    gain = (interpolate(current, tline, step) - interpolate(current, tline, -step)) / (2 * step)
    if not gain > 0:
        raise figures.FigureError("window: the chain's gain at the nominal baseline is not positive")
    input_current, output_current = input_step / gain, output_step / gain

    floor = None
    offset = 0.0
    while offset - spacing >= current[0]:
        error = estimate_error(current, tline, offset - spacing, input_current, output_current)
        if error is None or not -top_error_db <= error <= floor_error_db:
            floor = interpolate(current, tline, offset)
            break
        offset -= spacing
    top = None
    offset = 0.0
    while offset + spacing + output_current <= current[-1]:
        error = estimate_error(current, tline, offset + spacing, input_current, output_current)
        if error is None or not -top_error_db <= error <= floor_error_db:
            top = interpolate(current, tline, offset + output_current)
            break
        offset += spacing
    if floor is None:
        raise figures.FigureError(f"window: the error stays within +{floor_error_db:g} dB down to the sweep's end; sweep lower")
    if top is None:
        raise figures.FigureError(f"window: the error stays within -{top_error_db:g} dB up to the sweep's end; sweep higher")
    return floor, top


def main():
    try:
        folder = figures.run_dir()
        log = figures.read_log(os.path.join(folder, "run.log"))
        columns = figures.read_wrdata(os.path.join(folder, "window.dat"))
        tline = figures.pick(columns, "tl", "window.dat")
        vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
        if not math.isfinite(vdd):
            raise figures.FigureError("SIGNOFF_VDD is not set")
        floor, top = windows(columns["scale"], tline, 1e-3 * figures.need(log, "in_step_mv", "run.log"),
                             1e-3 * figures.need(log, "out_step_mv", "run.log"),
                             procedure.CHAIN_FLOOR_ERROR_DB, procedure.CHAIN_TOP_ERROR_DB)
    except (figures.FigureError, ValueError) as error:
        print(f"window.py: {error}", file=sys.stderr)
        return 1
    figures.report({
        "window_floor_mv": 1e3 * floor,
        "window_top_mv": 1e3 * top,
        "window_drop_mv": 1e3 * (vdd - top),
        "floor_margin_mv": 1e3 * (procedure.BASELINE_FLOOR_V - floor),
        "top_margin_mv": 1e3 * (top - (vdd - procedure.READ_DROP_V)),
    })
    return 0


if __name__ == "__main__":
    sys.exit(main())
