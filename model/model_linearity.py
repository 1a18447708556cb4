"""Linearity record: the model's gain compression and IM3 over input power, against lna_rf's own
single-tone sweep, at one corner (make linearity, outside CI)."""

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model  # noqa: E402
from model import BenchError, fit, measure  # noqa: E402

SINGLE_DBM = [-40 + 2 * k for k in range(19)]     # the sweep deck's levels
TWO_TONE_DBM = [-40 + 3 * k for k in range(9)]    # per tone


def amplitude(dbm):
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def compression_point(levels, gains, drop=1.0):
    """Input power where the gain first falls drop dB below that of the lowest level,
    interpolated linearly; None if it never does."""
    reference = gains[0]
    for index in range(1, len(levels)):
        if gains[index] <= reference - drop:
            g0, g1 = gains[index - 1], gains[index]
            return levels[index - 1] + (reference - drop - g0) / (g1 - g0) * (levels[index] - levels[index - 1])
    return None


def circuit_sweep(corner):
    values = corner.deck("model_sweep")
    count = int(fit.need(values, "sweep_levels", "model_sweep"))
    settle = fit.need(values, "sweep_settle_s", "model_sweep")
    if count != len(SINGLE_DBM):
        raise BenchError(f"model_sweep: {count} levels, the record expects {len(SINGLE_DBM)}")
    gains = []
    for level in range(count):
        columns = corner.record(f"sweep_{level}.dat")
        time = measure.column(columns, "time", "sweep")
        source = [0.5 * v for v in measure.column(columns, "v(emf)", "sweep")]
        gains.append(measure.gain_db(time, source, measure.column(columns, "v(rfout)", "sweep"),
                                     model.F0, settle, 49 / model.F0))
    return gains


def main():
    corner = model.Corner()
    folder = corner.folder
    params_path, params, extra = model.fit_corner(corner)
    binary = model.compile_model(folder)

    circuit_gains = circuit_sweep(corner)
    model_gains = [model.model_gain_db(binary, folder, params_path, params, amplitude(dbm), f"tone_{k}")
                   for k, dbm in enumerate(SINGLE_DBM)]
    two_tone = [model.model_two_tone(binary, folder, params_path, params, amplitude(dbm), f"two_{k}")
                for k, dbm in enumerate(TWO_TONE_DBM)]

    with open(os.path.join(folder, "linearity.csv"), "w") as handle:
        handle.write("pin_dbm,circuit_gain_db,model_gain_db\n")
        for dbm, circuit, modelled in zip(SINGLE_DBM, circuit_gains, model_gains):
            handle.write(f"{dbm},{circuit:.4f},{modelled:.4f}\n")
    with open(os.path.join(folder, "im3.csv"), "w") as handle:
        handle.write("pin_per_tone_dbm,model_im3_dbc,model_iip3_dbm\n")
        for dbm, result in zip(TWO_TONE_DBM, two_tone):
            handle.write(f"{dbm},{result['im3_dbc']:.3f},{result['iip3_dbm']:.3f}\n")

    figures = {
        "circuit_p1db_dbm": compression_point(SINGLE_DBM, circuit_gains),
        "model_p1db_dbm": compression_point(SINGLE_DBM, model_gains),
        "model_iip3_dbm": two_tone[TWO_TONE_DBM.index(-31)]["iip3_dbm"],
        "iip3_formula_dbm": measure.iip3_from_coefficients(params["a1"], params["a3"]),
        "circuit_iip3_dbm": extra["circuit"]["iip3_dbm"],
        "circuit_gain_at_m10_dbm_db": circuit_gains[SINGLE_DBM.index(-10)],
        "model_gain_at_m10_dbm_db": model_gains[SINGLE_DBM.index(-10)],
    }
    for name, value in figures.items():
        if value is None:
            raise BenchError(f"{name}: the sweep does not reach it")
    model.report(figures)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, fit.FitError, measure.MeasureError) as error:
        print(f"model_linearity: {error}", file=sys.stderr)
        sys.exit(1)
