"""Writes doc/crossings.md from the crossing runs that `make crossings` leaves under build/crossings.

Usage: report.py CONFIG SHORT_DIR SYSTEM_DIR OUT. Each run folder holds signoff's spec/BENCH/CORNER
runs and a file command.txt with the command line and its date. A run that left no figure is
written down as failed, with the error line of its logs, and the script exits non-zero.
"""

import csv
import os
import re
import sys
import tomllib

SHORT = [
    # column, bench, figure, format
    ("gain (dB)", "ac", "gain_db", "{:.2f}"),
    ("NF (dB)", "noise", "nf_db", "{:.2f}"),
    ("S11 (dB)", "sparam", "s11_db", "{:.1f}"),
    ("K", "sparam", "k_min", "{:.1f}"),
    ("start-up (us)", "startup", "settle_us", "{:.2f}"),
    ("core (mA)", "startup", "core_ma", "{:.3f}"),
    ("power (mW)", "startup", "power_mw", "{:.2f}"),
    ("follower (uA)", "startup", "follower_ua", "{:.0f}"),
    ("follower (mW)", "startup", "follower_mw", "{:.3f}"),
    ("loop PM (deg)", "biasloop", "pm_deg", "{:.1f}"),
]
CURRENT = [
    ("test circuits (nA)", "startup", "testckt_na", "{:.3g}"),
    ("vdd_test", "startup", "test_supply_na", "{:.3g}"),
    ("buffers", "startup", "drive_na", "{:.3g}"),
]
SYSTEM = [
    ("self-test error (dB)", "system", "selftest_error_db", "{:.2f}"),
    ("signed error (dB)", "system", "selftest_signed_db", "{:+.2f}"),
    ("read headroom (mV)", "system", "readchain_headroom_mv", "{:.0f}"),
    ("estimate (dB)", "system", "estimate_db", "{:.2f}"),
    ("AC gain RFIN to RFOUT (dB)", "system", "ref_gain_rf_db", "{:.2f}"),
    ("baseline (mV)", "system", "vbase_mv", "{:.1f}"),
    ("input step (mV)", "system", "input_step_mv", "{:.2f}"),
    ("output step (mV)", "system", "output_step_mv", "{:.1f}"),
    ("tone gain (dB)", "system", "gain_db", "{:.2f}"),
]

# Plan targets beside the specification's rows; they are not rows of the specification.
TARGETS = {
    "startup.testckt_na": ("max", 10.0),
    "system.input_step_mv": ("min", 1.0),
    "system.output_step_mv": ("max", 500.0),
    "system.readchain_headroom_mv": ("min", 0.0),
}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ReportError(Exception):
    pass


def load_config(path, seen=None):
    """Corners and spec rows of a configuration, following its includes."""
    seen = seen or set()
    if path in seen:
        raise ReportError(f"{path}: included twice")
    seen.add(path)
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    corners, specs, cells = [], [], []
    if "include" in data:
        more_corners, more_specs, more_cells = load_config(data["include"], seen)
        corners += more_corners
        specs += more_specs
        cells += more_cells
    corners += data.get("corner", [])
    specs += data.get("spec", [])
    cells += data.get("cell", [])
    return corners, specs, cells


def drawn_cells(cells):
    """Cells that the runs simulate from a layout: those with a layout or an extraction."""
    return sorted(cell["name"] for cell in cells if cell.get("layout") or cell.get("extracted"))


def netlist_words(cells):
    drawn = drawn_cells(cells)
    if not drawn:
        return "schematic"
    return f"{', '.join(drawn)} extracted, the rest schematic"


def bounds(specs):
    """Bound of each figure, from the binding rows at every corner (none with samples or stretch)."""
    found = {}
    for spec in specs:
        if spec.get("stretch") or spec.get("samples"):
            continue
        figure = spec["figure"]
        for kind in ("min", "max"):
            if kind in spec:
                found[figure] = (kind, spec[kind], spec.get("corners"))
    for figure, (kind, value) in TARGETS.items():
        found[figure] = (kind, value, None)
    return found


def read_figures(folder):
    """Figures printed in run.log, post.log and command.log (a command bench's output; the later
    file wins), and the first error line."""
    values, error = {}, None
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(folder, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        values[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
                elif error is None and re.search(r"error|timestep too small|figures\.py|system\.py", line, re.I):
                    error = line.strip()
    return values, error


def run_info(folder):
    path = os.path.join(folder, "command.txt")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no command record")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) < 2:
        raise ReportError(f"{path}: expected the command and its date")
    return lines[0], lines[1]


def cell(value, figure, fmt, limits, corner):
    text = fmt.format(value)
    if figure in limits:
        kind, bound, only = limits[figure]
        if only is None or corner in only:
            missed = value < bound if kind == "min" else value > bound
            if missed:
                text = f"**{text}** (limit {bound:g})"
    return text


def table(columns, corners, folder, limits, failures):
    head = "| corner | " + " | ".join(name for name, _, _, _ in columns) + " |"
    rule = "|---" * (len(columns) + 1) + "|"
    rows = [head, rule]
    for corner in corners:
        cells = []
        for name, bench, figure, fmt in columns:
            run = os.path.join(folder, "spec", bench, corner)
            if not os.path.isdir(run):
                cells.append("failed")
                failures.append(f"{bench} at {corner}: no run folder ({run})")
                continue
            values, error = read_figures(run)
            if figure not in values:
                cells.append("failed")
                reason = error or f"no {figure} printed"
                failures.append(f"{bench} at {corner}: {reason}")
                continue
            cells.append(cell(values[figure], f"{bench}.{figure}", fmt, limits, corner))
        rows.append(f"| {corner} | " + " | ".join(cells) + " |")
    return rows


def reasons(config):
    """The comment line just above each [[corner]], as its reason, through the includes.

    The locked limits files are not read: their corners are the specification's own.
    """
    found = {}
    with open(config) as handle:
        text = handle.read()
    include = tomllib.loads(text).get("include")
    if include and not include.endswith(".limits.toml"):
        found.update(reasons(include))
    pattern = re.compile(r'^#\s*(.+)\n\[\[corner\]\]\nname\s*=\s*"([^"]+)"', re.M)
    found.update({name: reason.strip() for reason, name in pattern.findall(text)})
    return found


def corner_table(corners, defined, why):
    rows = ["| corner | process | VDD (V) | temperature (C) | res, cap, hbt | reason |",
            "|---|---|---|---|---|---|"]
    for name in corners:
        if name not in defined:
            raise ReportError(f"corner {name} is not defined in the configuration")
        entry = defined[name]
        passives = ", ".join(entry.get(key, "typ") for key in ("res", "cap", "hbt"))
        reason = why.get(name, "locked corner of the specification")
        rows.append(f"| {name} | {entry['process']} | {entry['vdd']:g} | {entry['temp']:g} | {passives} | {reason} |")
    return rows


def unique(rows):
    out = []
    for row in rows:
        if row not in out:
            out.append(row)
    return out


def report(config, short_dir, system_dir, short_corners, system_corners):
    corners, specs, cells = load_config(config)
    words = netlist_words(cells)
    defined = {entry["name"]: entry for entry in corners}
    limits = bounds(specs)
    failures = []
    short_command, short_date = run_info(short_dir)
    system_command, system_date = run_info(system_dir)

    lines = [
        "# Crossings",
        "",
        "Written by crossings/report.py from the runs of `make crossings`; do not edit by hand.",
        "",
        f"Every figure below comes from the netlists that the configuration names ({words}). A bold figure",
        "misses the specification's limit, or for the test-circuit current and the two steps the plan's",
        "target (at most 10 nA, at least 1 mV, at most 500 mV); the limit stands beside it. The power",
        "limit holds at tt only. The follower's current is its quiescent current at the mission-mode",
        "operating point of the startup bench. The start-up is the core current's settling to 2% after",
        "EN, which the startup bench raises a while after VDD, as the port table asks (benches/startup.sp).",
        "",
        "## Corners",
        "",
    ]
    lines += corner_table(unique(short_corners + system_corners), defined, reasons(config))
    lines += [
        "",
        "## Short benches",
        "",
        f"Run `{short_command}` on {short_date}, {words}.",
        "",
    ]
    lines += table(SHORT, short_corners, short_dir, limits, failures)
    lines += [
        "",
        "## Test-circuit current in mission mode",
        "",
        "From the startup bench of the same run, at the mission-mode operating point after its transient",
        "(EN high, det_en, sel_in and sel_out low). lna_det, both tsw and the x shunt's NOR have a supply",
        "net of their own in mekra (vdd_test), read at its terminal; the idet line is fed through the",
        "detector, so it is in that part. The buffers that drive det_en, sel_in and sel_out have a supply",
        "of their own in the bench. The",
        "sequencer's logic has no transistor netlist yet and is not counted, nor are the well-to-substrate",
        "diodes, which the kit's schematic models do not hold.",
        "",
    ]
    lines += table(CURRENT, short_corners, short_dir, limits, failures)
    lines += [
        "",
        "## Whole-circuit system bench",
        "",
        f"Run `{system_command}` on {system_date}, {words}.",
        "",
    ]
    lines += table(SYSTEM, system_corners, system_dir, limits, failures)
    lines += ["", "## Failed runs", ""]
    if failures:
        lines += [f"- {failure}" for failure in failures]
    else:
        lines.append("None: every run printed its figures.")
    return "\n".join(lines) + "\n", failures


def main(argv):
    if len(argv) != 7:
        print("usage: report.py CONFIG SHORT_DIR SYSTEM_DIR SHORT_CORNERS SYSTEM_CORNERS OUT", file=sys.stderr)
        return 2
    config, short_dir, system_dir, short_corners, system_corners, out = argv[1:]
    try:
        text, failures = report(config, short_dir, system_dir,
                                short_corners.split(","), system_corners.split(","))
    except (ReportError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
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
