"""Writes doc/rf_bound.md from the two runs of `make rfbound`.

Usage: report.py SIGNED_DIR BOUND_DIR CORNERS NETLIST OUT. Each run folder holds signoff's
spec/BENCH/CORNER runs and command.txt (the command line, its date, the commit). NETLIST is the
signed-off folded extraction, whose drawn gate resistors are listed. A corner whose run gives no
figure, or a garbled one, is written down as a miss, and the script exits non-zero.
"""

import math
import os
import re
import sys

FIGURES = [
    # column, bench, figure, format
    ("gain (dB)", "ac", "gain_db", "{:.2f}"),
    ("NF (dB)", "noise", "nf_db", "{:.2f}"),
    ("S11 (dB)", "sparam", "s11_db", "{:.1f}"),
]
# Goal under the bound, at every corner: the specification's bounds of the gain and NF rows
GAIN_MIN_DB = 12.0
NF_MAX_DB = 5.0

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
GATE_RESISTOR = re.compile(r"^R(\S+)_gate\s+\S+\s+(\S+)\s+(\S+)\s*$")


class ReportError(Exception):
    pass


def read_figures(folder, wanted):
    """Figures named in wanted from run.log and post.log (post.log wins); a wanted figure whose
    value is no finite number is garbled."""
    values, garbled = {}, {}
    for name in ("run.log", "post.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if not match or match.group(1) not in wanted:
                    continue
                key, text = match.groups()
                try:
                    value = float(text)
                except ValueError:
                    value = math.nan
                if math.isfinite(value):
                    values[key] = value
                    garbled.pop(key, None)
                else:
                    garbled[key] = text
                    values.pop(key, None)
    return values, garbled


def run_info(folder):
    path = os.path.join(folder, "command.txt")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no command record")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != 3:
        raise ReportError(f"{path}: expected the command, its date and the commit")
    return lines


def figures(folder, corner, failures, label):
    """bench.figure -> value at one corner; a missing or garbled figure goes to failures."""
    found = {}
    for _, bench, figure, _ in FIGURES:
        run = os.path.join(folder, "spec", bench, corner)
        if not os.path.isdir(run):
            failures.append(f"{label}, {bench} at {corner}: no run folder ({run})")
            continue
        values, garbled = read_figures(run, {figure})
        if figure in garbled:
            failures.append(f"{label}, {bench} at {corner}: {figure} garbled ('{garbled[figure]}')")
        elif figure not in values:
            failures.append(f"{label}, {bench} at {corner}: no {figure} printed")
        else:
            found[f"{bench}.{figure}"] = values[figure]
    return found


def goal(bound):
    """Met or missed under the bound, with the reason."""
    gain, nf = bound.get("ac.gain_db"), bound.get("noise.nf_db")
    if gain is None or nf is None:
        return "missed: no figure"
    misses = []
    if gain < GAIN_MIN_DB:
        misses.append(f"gain {gain:.2f} dB under {GAIN_MIN_DB:.1f}")
    if nf > NF_MAX_DB:
        misses.append(f"NF {nf:.2f} dB over {NF_MAX_DB:.1f}")
    return "missed: " + ", ".join(misses) if misses else "met"


def gate_resistors(netlist):
    """(instance, gate net, ohm) of each drawn gate resistor in the signed-off extraction."""
    if not os.path.isfile(netlist):
        raise ReportError(f"{netlist}: no such netlist")
    found = []
    with open(netlist) as handle:
        for line in handle:
            match = GATE_RESISTOR.match(line.strip())
            if match:
                name, net, text = match.groups()
                try:
                    found.append((name, net, float(text)))
                except ValueError:
                    raise ReportError(f"{netlist}: cannot read the gate resistor '{line.strip()}'")
    if not found:
        raise ReportError(f"{netlist}: no drawn gate resistor")
    return found


def show(value, fmt):
    return "no figure" if value is None else fmt.format(value)


def report(signed_dir, bound_dir, corners, netlist):
    signed_run = run_info(signed_dir)
    bound_run = run_info(bound_dir)
    resistors = gate_resistors(netlist)
    failures = []
    head = "| corner | " + " | ".join(f"{name} signed-off | {name} bound" for name, _, _, _ in FIGURES)
    head += " | goal under the bound |"
    rows = [head, "|---" * (2 * len(FIGURES) + 2) + "|"]
    met = 0
    for corner in corners:
        signed = figures(signed_dir, corner, failures, "signed-off")
        bound = figures(bound_dir, corner, failures, "bound")
        cells = []
        for _, bench, figure, fmt in FIGURES:
            key = f"{bench}.{figure}"
            cells += [show(signed.get(key), fmt), show(bound.get(key), fmt)]
        verdict = goal(bound)
        met += verdict == "met"
        rows.append(f"| {corner} | " + " | ".join(cells) + f" | {verdict} |")

    lines = [
        "Generated by rfbound/report.py from the runs of `make rfbound`; do not edit by hand.",
        "",
        "# The kit's RF transistor model as a bound",
        "",
        "We simulate lna_rf from its extracted layout twice, with each device's fingers folded back",
        "into one instance; the bias, the detector and the taps are schematic in both. The signed-off",
        "columns use the extraction that signoff judges: the plain sg13_lv model (rfmode=0, no gate",
        "resistance of its own) with each device's drawn gate resistance in series with its gate,",
        "computed from its poly and contacts in the GDS at 7.0 ohm/sq and 15 ohm a contact, the",
        "typical values, at every corner. The bound columns use the same folded instances with",
        "rfmode=1, the kit's RF model (non-quasi-static charge, a substrate network and a gate",
        "resistance of its own per instance, 40 ohm NMOS and 22 ohm PMOS), written on every MOS of",
        "lna_rf as drawn, the shorted dummies too. The bound's netlist leaves the drawn gate resistors",
        "out, since the RF model carries its own. The RF model is made for the kit's RF cell with a",
        "gate ring, which lna_rf does not use, so the bound is a reported sensitivity, not a gate.",
        "The Metal1 strap that joins each device's poly contacts is in neither netlist.",
        "",
        f"Goal under the bound, at every CI corner: gain (ac.gain_db) at least {GAIN_MIN_DB:.1f} dB "
        f"and NF (noise.nf_db) at most {NF_MAX_DB:.1f} dB.",
        "",
        "## Runs",
        "",
        f"- signed-off: `{signed_run[0]}` on {signed_run[1]}, commit {signed_run[2]}",
        f"- bound: `{bound_run[0]}` on {bound_run[1]}, commit {bound_run[2]}",
        "",
        "## Figures",
        "",
        f"Gain and S11 are the worst over 2.4 to 2.5 GHz, NF at 2.45 GHz. The goal is met at {met} of "
        f"{len(corners)} corners.",
        "",
    ]
    lines += rows
    lines += [
        "",
        "## Drawn gate resistance in the signed-off extraction",
        "",
        "| instance | gate net | ohm |",
        "|---|---|---|",
    ]
    lines += [f"| {name} | {net} | {value:.3g} |" for name, net, value in resistors]
    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("None: every run printed its figures.")
    return "\n".join(lines) + "\n", failures


def main(argv):
    if len(argv) != 6:
        print("usage: report.py SIGNED_DIR BOUND_DIR CORNERS NETLIST OUT", file=sys.stderr)
        return 2
    signed_dir, bound_dir, corners, netlist, out = argv[1:]
    try:
        text, failures = report(signed_dir, bound_dir, corners.split(","), netlist)
    except (ReportError, OSError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    print(f"report.py: wrote {out}")
    for failure in failures:
        print(f"report.py: failed run: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
