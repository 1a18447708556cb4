"""Ceiling record: the self-test's input and output steps at the test tone (-30 dBm) and 20 dB
above it, on the whole circuit and on the model fitted at the same corner (make ceiling,
outside CI)."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from model import BenchError, fit, measure  # noqa: E402

READS = [("input", -30), ("output", -30), ("input", -10), ("output", -10)]   # the deck's order


def circuit_steps(corner):
    values = corner.deck("model_strong")
    base = fit.need(values, "strong_base_v", "model_strong")
    stop = fit.need(values, "strong_stop_s", "model_strong")
    if int(fit.need(values, "strong_reads", "model_strong")) != len(READS):
        raise BenchError("model_strong: wrong number of reads")
    width = 20 / model.F0
    steps, drifts = [], []
    for index in range(len(READS)):
        columns = corner.record(f"strong_{index}.dat")
        time = measure.column(columns, "time", "strong")
        tline = measure.column(columns, "v(tline)", "strong")
        means = [measure.mean(time, tline, stop - (3 - k) * width, width) for k in range(3)]
        # A strong tone adds a slow drift through the bias lines, which is no exponential of
        # the detector's: such a read is taken as it stands at the end, with its drift.
        try:
            level = measure.settled_value(*means, tolerance=fit.SETTLED_V)
        except measure.MeasureError:
            level = means[2]
        steps.append(level - base)
        drifts.append((means[2] - means[1]) / width * 10e-9)
    return steps, drifts


def model_steps(binary, folder, params_path, params):
    step = 1 / (32 * model.F0)
    end = 1.5e-6
    steps = []
    for index, (tap, dbm) in enumerate(READS):
        taps = {"sel_in": 1} if tap == "input" else {"sel_out": 1}
        columns = model.run_model(binary, folder, params_path, f"read_{index}",
                                  tone_v=(2 * 50 * 1e-3 * 10 ** (dbm / 10)) ** 0.5, step=step,
                                  start=end, stop=end, det_en=1, **taps)
        steps.append(columns["tline"][0] - params["det_base_v"])
    return steps


def main():
    corner = model.Corner()
    params_path, params, _ = model.fit_corner(corner)
    binary = model.compile_model(corner.folder)
    circuit, drifts = circuit_steps(corner)
    modelled = model_steps(binary, corner.folder, params_path, params)
    figures = {}
    for (tap, dbm), measured, drift, predicted in zip(READS, circuit, drifts, modelled):
        level = "m30" if dbm == -30 else "m10"
        figures[f"circuit_{tap}_step_{level}_mv"] = measured * 1e3
        figures[f"circuit_{tap}_drift_{level}_mv_per_10ns"] = drift * 1e3
        figures[f"model_{tap}_step_{level}_mv"] = predicted * 1e3
    figures["det_top_mv"] = params[f"det_step_{fit.TABLE}"] * 1e3
    model.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model_ceiling: {error}", file=sys.stderr)
        sys.exit(1)
