"""System bench: the whole-circuit transient with its co-simulated sequencer, then .noise of TLINE in the
self-test's read states on the same netlist and mismatch draw, and the figures of both.

signoff runs it once for each corner and sample from the project's root, with the corner's header
and the configured netlist in $SIGNOFF_HEADER and $SIGNOFF_NETLIST; the decks, their logs and data
files go to $SIGNOFF_DIR. Every value that the decks print and every figure is printed as
`name = number`; a deck that fails, or a figure that can't be computed, exits 1.
"""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import figures  # noqa: E402
import spicedeck  # noqa: E402

TRANSIENT_DECK = os.path.join(ROOT, "benches", "system.sp")
NOISE_DECK = os.path.join(ROOT, "benches", "readnoise.sp")

# The noise deck's baseline at DC and the transient's baseline read differ by the tone's pull on
# the bias lines (about 5 uV at tt); a share of the input step this large means another part.
SAME_PART_SHARE = 0.1


def same_part(transient, noise):
    """The noise deck's baseline agrees with the transient's, so both simulated one mismatch draw."""
    base = figures.need(transient, "vbase_mv", "run.log")
    step = figures.need(transient, "vin_mv", "run.log") - base
    noise_base = figures.need(noise, "noise_vbase_mv", "readnoise.log")
    if abs(noise_base - base) > SAME_PART_SHARE * abs(step):
        raise figures.FigureError(f"the noise deck's baseline {noise_base:.4f} mV is not the transient's "
                                  f"{base:.4f} mV: the two decks drew different parts")


def bench(folder, header, netlist, pdk_root):
    spicedeck.write_spiceinit(folder, pdk_root)
    provided = spicedeck.subckt_names(netlist)
    transient = spicedeck.run_deck(TRANSIENT_DECK, "run", folder, header, netlist, provided, {"$ROOT": ROOT})
    noise = spicedeck.run_deck(NOISE_DECK, "readnoise", folder, header, netlist, provided)
    values = dict(transient)
    values.update(noise)
    results = figures.bench_system(folder)
    if "selftest_error_db" in results:
        same_part(transient, noise)
        freq, density = figures.read_state_densities(folder)
        steps = [1e-3 * (figures.need(transient, name, "run.log") - figures.need(transient, "vbase_mv", "run.log"))
                 for name in ("vin_mv", "vout_mv")]
        results.update(figures.selftest_noise(freq, density, steps[0], steps[1], results["selftest_error_db"]))
        verdict, reason = figures.tester_verdict(figures.need(transient, "vdd_v", "run.log"),
                                                 *(figures.need(transient, name, "run.log")
                                                   for name in ("vbase_mv", "vin_mv", "vout_mv")),
                                                 results["selftest_error_db"])
        if not verdict["tester_passed"]:
            print(f"system.py: the tester procedure refuses the part: {reason}", file=sys.stderr)
        results.update(verdict)
    values.update(results)
    return values


def main():
    missing = [key for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
               if not os.environ.get(key)]
    if missing:
        print(f"system.py: {', '.join(missing)} not set", file=sys.stderr)
        return 1
    try:
        values = bench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                       os.environ["PDK_ROOT"])
    except (spicedeck.DeckError, figures.FigureError, KeyError, IndexError, ValueError, ZeroDivisionError) as error:
        print(f"system.py: {error}", file=sys.stderr)
        return 1
    figures.report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
