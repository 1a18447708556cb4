"""Writes doc/montecarlo.md from the mismatch runs that `make montecarlo` leaves under build/montecarlo.

Usage: report.py CONFIG SHORT_DIR SYSTEM_DIR SEED OUT. Each run folder holds signoff's spec/values.csv,
its spec/BENCH/tt_sample_ID runs and a file command.txt (command line, date, commit, exit status,
seconds). The statistics cover the rows of CONFIG itself that carry samples. A draw's figure comes
from values.csv, or from the draw's logs where signoff left a row's draws out of values.csv (it does
so for a row that some draw gave no value). A draw whose run.log holds an error line is void, as
signoff voids it. A draw that gives a row no figure is a failed draw, listed with the reason from
its logs. The script exits non-zero, once
the document is written, when a bench has no draw with a figure (it could not run at all), a
row's figure is printed by no draw, or a row that the document names is not in CONFIG; a missing
folder or a garbled file stops it at once.
"""

import csv
import math
import os
import re
import sys
import tomllib

HEADER = ["row", "where", "value", "unit", "netlist"]
WHERE = re.compile(r"^tt sample (\d+)$")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
DRAW_FOLDER = re.compile(r"^tt_sample_(\d+)$")
# an ngspice error line voids a draw; a post script's complaint is only a reason
VOID_LINE = re.compile(r"^\s*(error|fatal)|timestep too small", re.I)
REASON_LINE = re.compile(r"error|fatal|timestep too small|figures\.py|system\.py|time-?out|timed out|killed", re.I)

# Spread figures that the document names on their own, by row name
CORE = "mc_core_current"
FOLLOWER = "mc_follower_current"
POWER = "mc_power"
BASELINE = "mc_baseline"
HEADROOM = "mc_readchain_headroom"
SIGNED = "mc_selftest_signed"
ABSOLUTE = "mc_selftest"
NAMED = (CORE, FOLLOWER, POWER, BASELINE, HEADROOM, SIGNED, ABSOLUTE)


class ReportError(Exception):
    pass


# STATISTICS

def statistics(values):
    """Mean, sample sigma (n - 1), least and greatest of a list of numbers."""
    if not values:
        raise ReportError("no values")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (n - 1)) if n > 1 else float("nan")
    return {"n": n, "mean": mean, "sigma": sigma, "min": min(values), "max": max(values)}


# INPUTS

def own_rows(config):
    """Rows with samples of the configuration itself (its includes are the locked ones)."""
    if not os.path.isfile(config):
        raise ReportError(f"{config}: no such file")
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    rows = [row for row in data.get("spec", []) if row.get("samples")]
    if not rows:
        raise ReportError(f"{config}: no row with samples")
    for row in rows:
        if "." not in row.get("figure", ""):
            raise ReportError(f"{config}: row {row.get('name')} has no BENCH.NAME figure")
    return rows, data


def drawn_cells(config, data):
    """Cells that the runs simulate from a layout, through the includes."""
    cells = list(data.get("cell", []))
    include = data.get("include")
    while include:
        if not os.path.isfile(include):
            raise ReportError(f"{include}: no such file")
        with open(include, "rb") as handle:
            more = tomllib.load(handle)
        cells += more.get("cell", [])
        include = more.get("include")
    return sorted(cell["name"] for cell in cells if cell.get("layout") or cell.get("extracted"))


def run_info(folder):
    """Command, date, commit, exit status, seconds and draw count of one run folder."""
    if not os.path.isdir(folder):
        raise ReportError(f"{folder}: no such run folder")
    path = os.path.join(folder, "command.txt")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no command record")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    if len(lines) != 5:
        raise ReportError(f"{path}: expected command, date, commit, exit status and seconds")
    command, date, commit, status, seconds = lines
    match = re.search(r"--samples\s+(\d+)", command)
    if not match or int(match.group(1)) < 1:
        raise ReportError(f"{path}: the command gives no --samples count")
    try:
        status, seconds = int(status), int(seconds)
    except ValueError:
        raise ReportError(f"{path}: exit status and seconds must be whole numbers") from None
    return {"command": command, "date": date, "commit": commit, "status": status,
            "seconds": seconds, "draws": int(match.group(1)), "folder": folder}


def read_values(folder):
    """{(row, draw): value or the text signoff wrote} from the folder's spec/values.csv."""
    path = os.path.join(folder, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ReportError(f"{path}: no such file")
    with open(path, newline="") as handle:
        table = list(csv.reader(handle))
    if not table or table[0] != HEADER:
        raise ReportError(f"{path}: header is not {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) != len(HEADER):
            raise ReportError(f"{path}:{number}: expected {len(HEADER)} fields, found {len(line)}")
        name, where, text = line[0], line[1], line[2]
        match = WHERE.match(where)
        if not match:
            continue  # the nominal run at tt
        try:
            value = float(text)
        except ValueError:
            value = text
        if isinstance(value, float) and not math.isfinite(value):
            value = text
        found[name, int(match.group(1))] = value
    return found


def draw_ids(folder, bench):
    """Draw numbers of a bench's run folders, in order."""
    ids = []
    for name in os.listdir(os.path.join(folder, "spec", bench)):
        match = DRAW_FOLDER.match(name)
        if match and os.path.isdir(os.path.join(folder, "spec", bench, name)):
            ids.append(int(match.group(1)))
    return sorted(ids)


def draw_logs(folder, bench, draw):
    """Figures printed in a draw's run.log, post.log and command.log (a command bench's output), its
    first error line, and whether an error in run.log voids it; (None, None, False) with no folder."""
    run = os.path.join(folder, "spec", bench, f"tt_sample_{draw}")
    if not os.path.isdir(run):
        return None, None, False
    figures, error, void = {}, None, False
    for name in ("run.log", "post.log", "command.log"):
        path = os.path.join(run, name)
        if not os.path.isfile(path):
            continue
        with open(path, errors="replace") as handle:
            for line in handle:
                match = FIGURE_LINE.match(line)
                if match:
                    try:
                        figures[match.group(1)] = float(match.group(2))
                    except ValueError:
                        pass
                    continue
                if name == "run.log" and VOID_LINE.search(line):
                    void = True
                if error is None and REASON_LINE.search(line):
                    error = line.strip()
    return figures, error, void


# THE RUN

def collect(rows, runs):
    """Each row's values and failed draws; each draw that failed a row, with its reason."""
    results, failed, absent, dead = [], {}, [], []
    benches = {}
    for row in rows:
        benches.setdefault(row["figure"].split(".")[0], []).append(row)
    for bench, bench_rows in benches.items():
        run = next((run for run in runs if os.path.isdir(os.path.join(run["folder"], "spec", bench))), None)
        if run is None:
            dead.append(f"{bench}: no run folder under {' or '.join(r['folder'] for r in runs)}")
            for row in bench_rows:
                results.append({"row": row, "values": [], "failed": 0, "draws": 0})
            continue
        ids = draw_ids(run["folder"], bench)
        if len(ids) > run["draws"]:
            raise ReportError(f"{run['folder']}/spec/{bench}: {len(ids)} draw folders for {run['draws']} draws")
        unrun = run["draws"] - len(ids)
        values = {row["name"]: [] for row in bench_rows}
        missing = {row["name"]: 0 for row in bench_rows}
        printed = set()
        good_draws = 0
        for draw in ids:
            logs, error, void = draw_logs(run["folder"], bench, draw)
            lacking, before, written = [], [], []
            for row in bench_rows:
                figure = row["figure"].split(".", 1)[1]
                listed = run["values"].get((row["name"], draw))
                if figure in logs:
                    printed.add(row["name"])
                if isinstance(listed, float):
                    value = listed
                elif not void and listed is None and figure in logs:
                    value = logs[figure]
                else:
                    value = None
                if isinstance(listed, str):
                    written.append(f"values.csv holds '{listed}' for {row['name']}")
                if value is None:
                    lacking.append(row["name"])
                    missing[row["name"]] += 1
                    if figure in logs:
                        before.append(f"{figure} = {logs[figure]:g}")
                else:
                    values[row["name"]].append(value)
            if len(lacking) < len(bench_rows):
                good_draws += 1
            if lacking:
                figure_names = ", ".join(row["figure"].split(".", 1)[1] for row in bench_rows
                                         if row["name"] in lacking)
                reason = error or (written[0] if written else f"no {figure_names} printed")
                if before:
                    reason += f" (printed, void: {', '.join(before)})"
                failed[bench, draw] = {"reason": reason, "rows": lacking}
        if unrun:
            failed[bench, 0] = {"reason": f"{unrun} of {run['draws']} draws left no run folder",
                                "rows": [row["name"] for row in bench_rows]}
        if good_draws == 0:
            dead.append(f"{bench}: no draw of {run['draws']} gave a figure")
        for row in bench_rows:
            if good_draws and row["name"] not in printed:
                absent.append(f"{row['figure']} (row {row['name']}): printed by none of the {run['draws']} "
                              f"{bench} draws")
            results.append({"row": row, "values": values[row["name"]],
                            "failed": missing[row["name"]] + unrun, "draws": run["draws"]})
    return results, failed, absent, dead


def signed_from_logs(run):
    """estimate_db less ref_gain_rf_db of each system draw that prints both and is not void."""
    out = []
    for draw in draw_ids(run["folder"], "system"):
        logs, _, void = draw_logs(run["folder"], "system", draw)
        if not void and "estimate_db" in logs and "ref_gain_rf_db" in logs:
            out.append(logs["estimate_db"] - logs["ref_gain_rf_db"])
    return out


def fmt(value):
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "n/a"
    return f"{value:.4g}"


def bound_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) if parts else "none (spread)"


def outside(row, values):
    return sum(1 for value in values
               if ("min" in row and value < row["min"]) or ("max" in row and value > row["max"]))


def report(config, short_dir, system_dir, seed):
    rows, data = own_rows(config)
    runs = [run_info(short_dir), run_info(system_dir)]
    for run in runs:
        run["values"] = read_values(run["folder"])
    results, failed, absent, dead = collect(rows, runs)
    names = {row["name"] for row in rows}
    absent += [f"row {name} is not in {config}" for name in NAMED if name not in names]
    drawn = drawn_cells(config, data)
    words = f"{', '.join(drawn)} extracted, the rest schematic" if drawn else "schematic"
    by_name = {result["row"]["name"]: result for result in results}

    lines = [
        "# Statistics run",
        "",
        "Written by montecarlo/report.py from the runs of `make montecarlo`; do not edit by hand.",
        "",
        f"Mismatch draws at tt with seed {seed}, which CI does not use, on the configuration {config}",
        f"({words}). Sigma is the sample standard deviation (n - 1) of the draws that gave the figure.",
        "A draw that gave a row no figure is a failed draw: it is counted in the row and listed with its",
        "reason below.",
        "",
        "## Runs",
        "",
        "| run | command | date | commit | exit status | minutes | draws |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, run in zip(("short benches", "system bench"), runs):
        lines.append(f"| {name} | `{run['command']}` | {run['date']} | {run['commit']} | {run['status']} "
                     f"| {run['seconds'] / 60:.1f} | {run['draws']} |")
    lines += [
        "",
        "## Rows",
        "",
        "| row | figure | unit | bound | draws | with figure | failed | outside bound | mean | sigma | minimum | maximum |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        row, values = result["row"], result["values"]
        stats = statistics(values) if values else {}
        lines.append(
            f"| {row['name']} | {row['figure']} | {row.get('unit', '')} | {bound_text(row)} | {result['draws']} "
            f"| {len(values)} | {result['failed']} | {outside(row, values)} | {fmt(stats.get('mean'))} "
            f"| {fmt(stats.get('sigma'))} | {fmt(stats.get('min'))} | {fmt(stats.get('max'))} |")

    def spread(name, what):
        result = by_name.get(name)
        if result is None:
            return f"- {what}: no row {name} in {config}"
        if not result["values"]:
            return f"- {what} ({result['row']['figure']}): no draw gave the figure"
        stats = statistics(result["values"])
        unit = result["row"].get("unit", "")
        return (f"- {what} ({result['row']['figure']}): sigma {fmt(stats['sigma'])} {unit}, mean "
                f"{fmt(stats['mean'])} {unit}, {stats['n']} draws")

    lines += ["", "## Spread for the datasheet", ""]
    lines.append(spread(CORE, "core current"))
    lines.append(spread(FOLLOWER, "follower current"))
    lines.append(spread(POWER, "mission power"))
    lines.append(spread(BASELINE, "detector baseline"))
    lines.append(spread(SIGNED, "signed self-test error"))
    headroom = by_name.get(HEADROOM)
    if headroom is None:
        lines.append(f"- least read-chain headroom: no row {HEADROOM} in {config}")
    elif not headroom["values"]:
        lines.append(f"- least read-chain headroom ({headroom['row']['figure']}): no draw gave the figure")
    else:
        lines.append(f"- least read-chain headroom ({headroom['row']['figure']}): "
                     f"{fmt(min(headroom['values']))} {headroom['row'].get('unit', '')}")
    system = runs[1]
    signed = signed_from_logs(system) if os.path.isdir(os.path.join(system["folder"], "spec", "system")) else []
    if signed:
        stats = statistics(signed)
        lines.append(f"- estimate_db less ref_gain_rf_db, from the system draws' logs: mean {fmt(stats['mean'])} dB, "
                     f"sigma {fmt(stats['sigma'])} dB, minimum {fmt(stats['min'])} dB, maximum {fmt(stats['max'])} dB, "
                     f"{stats['n']} draws")
    else:
        lines.append("- estimate_db less ref_gain_rf_db, from the system draws' logs: no draw printed both")

    lines += ["", "## Failed draws", ""]
    if failed:
        for (bench, draw), entry in sorted(failed.items()):
            which = f"draw {draw}" if draw else "draws"
            lines.append(f"- {bench} {which} ({', '.join(entry['rows'])}): {entry['reason']}")
    else:
        lines.append("None: every draw gave every row its figure.")
    lines += ["", "## Figures absent from the run", ""]
    lines += [f"- {entry}" for entry in absent] or ["None."]
    lines += ["", "## Benches that could not run", ""]
    lines += [f"- {entry}" for entry in dead] or ["None."]
    return "\n".join(lines) + "\n", failed, absent, dead


def main(argv):
    if len(argv) != 6:
        print("usage: report.py CONFIG SHORT_DIR SYSTEM_DIR SEED OUT", file=sys.stderr)
        return 2
    config, short_dir, system_dir, seed, out = argv[1:]
    try:
        text, failed, absent, dead = report(config, short_dir, system_dir, seed)
    except (ReportError, OSError, KeyError, ValueError, tomllib.TOMLDecodeError) as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    with open(out, "w") as handle:
        handle.write(text)
    print(f"report.py: wrote {out}; {len(failed)} failed draws")
    for entry in absent:
        print(f"report.py: figure absent: {entry}", file=sys.stderr)
    for entry in dead:
        print(f"report.py: bench could not run: {entry}", file=sys.stderr)
    return 1 if absent or dead else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
