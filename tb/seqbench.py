"""Sequencer bench: the self-checking tester bench around the real-number model, and the reset test.

Builds and runs both Icarus benches in $SIGNOFF_DIR (build/seqbench outside signoff), puts the
three tester runs' readings through tester/procedure.py, each run's two played sequences standing
for the procedure's REPEATS, and prints "name = value" lines. A build
or simulation that fails, a log that does not parse, or a tester answer outside its interface
stops the bench with exit status 1 and no figure.
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tester"))
import procedure  # noqa: E402

SOURCES = ["rtl/mekra_seq.sv", "model/mekra_lna.sv", "tb/mekra_seq_tb.sv"]
# The command part reads no analog output, so the model's noise is held 1 ns there (see the bench).
COMMANDS_NOISE_STEP_NS = 1.0
RESET_SOURCES = ["rtl/mekra_seq.sv", "tb/mekra_seq_reset_tb.sv"]
PARAMETERS = "model/params_tt.txt"
SEED = 1
SECONDS = 120

STEPS = procedure.STATES
# The bench plays two sequences of each tester run (mekra_seq_tb.sv) and hands the procedure its
# REPEATS sequences as those two in turn: the model's TLINE has no read noise, so the sequences
# agree within what the model's RF noise leaves in a 400 ns reading, 0.3 uV on the nominal input
# step and 18 uV on the strong run's 305 mV one.
PLAYED_SEQUENCES = 2
SAME_READING_V = 2e-6
SAME_READING_SHARE = 1e-3  # of the reading's step over the baseline
# The supply the model's parameters were fitted at (the tt corner), read by the tester as its VDD
MODEL_VDD_V = 1.2
# Each tester run and the reason its readings must fail with, or None for a pass
RUNS = {"nominal": None, "no_tone": "tone missing", "strong": "tone too strong"}
# The specification's bound on the self-test error, applied to the estimate against the model's gain
ESTIMATE_ERROR_DB = 1.5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^(\w+) = ({NUMBER})$")
READING = re.compile(rf"^reading (\w+) (\w+) (\d+) = ({NUMBER})$")
FINISH = re.compile(r"^\S+: \$finish called at \d+ \(\w+\)$")
ESTIMATE = re.compile(rf"^estimate_db = ({NUMBER})$")


class BenchError(Exception):
    pass


def number(text, where):
    value = float(text)
    if not math.isfinite(value):
        raise BenchError(f"{where}: {text} is not finite")
    return value


def parse_log(text, needed, where):
    """Figures, readings and FAIL lines of a bench log; every line must be one of them."""
    values, readings, fails = {}, {}, []
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.match(line):
            continue
        if line.startswith("FAIL") or line.startswith("UNKNOWN"):
            fails.append(line)
            continue
        match = READING.match(line)
        if match:
            run, step, sequence, value = match.groups()
            if run not in RUNS or step not in STEPS or not 1 <= int(sequence) <= PLAYED_SEQUENCES:
                raise BenchError(f"{where}: reading of unknown run, step or sequence: {line}")
            played = readings.setdefault(run, {}).setdefault(step, [None] * PLAYED_SEQUENCES)
            if played[int(sequence) - 1] is not None:
                raise BenchError(f"{where}: {run} {step} {sequence} read twice")
            played[int(sequence) - 1] = number(value, where)
            continue
        match = VALUE.match(line)
        if match:
            name, value = match.groups()
            if name in values:
                raise BenchError(f"{where}: {name} printed twice")
            values[name] = number(value, where)
            continue
        raise BenchError(f"{where}: unparsed line: {line}")
    missing = [name for name in needed if name not in values]
    if missing:
        raise BenchError(f"{where}: no {', '.join(missing)}")
    return values, readings, fails


def count(values, name, where):
    value = values[name]
    if value != int(value) or value < 0:
        raise BenchError(f"{where}: {name} = {value} is not a count")
    return int(value)


def parse_part(text, where, needed):
    """A part's log: it must end with done = 1 and count its checks and its FAIL lines."""
    values, readings, fails = parse_log(text, needed + ["checks", "failures", "done"], where)
    if values["done"] != 1:
        raise BenchError(f"{where}: did not finish")
    failures = count(values, "failures", where)
    if count(values, "checks", where) == 0:
        raise BenchError(f"{where}: no check made")
    if (failures == 0) != (not fails):
        raise BenchError(f"{where}: {failures} failures against {len(fails)} FAIL lines")
    return values, readings


def parse_tester(text):
    """The tester part: the model's gains and every run's readings, a list of the played sequences' for each step."""
    values, readings = parse_part(text, "tester part", ["model_gain_db", "model_tone_gain_db"])
    for run in RUNS:
        for step in STEPS:
            played = readings.get(run, {}).get(step, [None])
            if None in played:
                raise BenchError(f"tester part: no {run} {step} reading in every sequence")
    return values, readings


def sequences_agree(readings):
    """The played sequences read alike, as a model without read noise must: each step's readings
    within SAME_READING_V, or SAME_READING_SHARE of their step over the baseline where that is more."""
    for run, steps in readings.items():
        for step, played in steps.items():
            rise = max(abs(value - base) for value, base in zip(played, steps["base"]))
            if max(played) - min(played) > max(SAME_READING_V, SAME_READING_SHARE * rise):
                raise BenchError(f"tester part: {run} {step} reads {min(played):.9g} to {max(played):.9g} V "
                                 "over the sequences")


def parse_commands(text):
    """The command part: checks and failures alone."""
    values, readings = parse_part(text, "command part", [])
    if readings:
        raise BenchError("command part: readings in a part without the tone")
    return values


def parse_reset(text):
    values, _, fails = parse_log(text, ["reset_checks", "reset_failures", "unknown_outputs"], "reset test")
    if count(values, "reset_checks", "reset test") == 0:
        raise BenchError("reset test: no check made")
    problems = count(values, "reset_failures", "reset test") + count(values, "unknown_outputs", "reset test")
    if (problems == 0) != (not fails):
        raise BenchError(f"reset test: {problems} failures and unknown outputs against {len(fails)} lines")
    return values


def model_match(text, where="parameter file"):
    """The model's match parameter: RFIN pin voltage over the available source voltage."""
    found = []
    for line in text.splitlines():
        fields = line.split("#", 1)[0].split()
        if fields and fields[0] == "match":
            if len(fields) != 2:
                raise BenchError(f"{where}: unparsed match line: {line.strip()}")
            try:
                found.append(number(fields[1], where))
            except ValueError:
                raise BenchError(f"{where}: match is not a number: {fields[1]}")
    if len(found) != 1:
        raise BenchError(f"{where}: {len(found)} match lines, expected one")
    if found[0] <= 0:
        raise BenchError(f"{where}: match {found[0]} is not positive")
    return found[0]


def readings_text(steps):
    """The procedure's readings file: VDD, then its REPEATS sequences, the played ones in turn."""
    lines = [f"vdd = {MODEL_VDD_V}"]
    for sequence in range(procedure.REPEATS):
        lines += [f"{step} = {steps[step][sequence % len(steps[step])]:.9e}" for step in STEPS]
    return "\n".join(lines) + "\n"


def judge_outcome(run, status, output):
    """Failures of one tester run (0 or 1) and its estimate, from procedure.py's exit and output.

    An answer outside the procedure's interface (exit 2, or an exit without its line) is a
    bench error, not a test result.
    """
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    if status == 0:
        match = ESTIMATE.match(lines[-1]) if len(lines) == 1 else None
        if not match:
            raise BenchError(f"tester procedure, {run}: exit 0 without one estimate line: {output!r}")
        estimate = number(match.group(1), "tester procedure")
        if RUNS[run] is None:
            return 0, estimate, f"passed with {estimate:.3f} dB"
        return 1, estimate, f"passed with {estimate:.3f} dB, should fail for {RUNS[run]}"
    if status == 1:
        if len(lines) != 1 or not lines[0].startswith("fail: "):
            raise BenchError(f"tester procedure, {run}: exit 1 without one fail line: {output!r}")
        reason = lines[0][len("fail: "):]
        if RUNS[run] is not None and reason.startswith(RUNS[run]):
            return 0, None, f"failed for {RUNS[run]}"
        want = "pass" if RUNS[run] is None else f"fail for {RUNS[run]}"
        return 1, None, f"failed ({reason}), should {want}"
    raise BenchError(f"tester procedure, {run}: exit {status}: {output.strip()}")


def estimate_failures(estimate, gain_db):
    """1 when the nominal estimate misses the model's own gain by more than the bound."""
    if estimate is None:
        return 0, None
    error = abs(estimate - gain_db)
    return (1 if error > ESTIMATE_ERROR_DB else 0), error


def judge_runs(folder, readings, gain_db):
    """Each tester run's readings through tester/procedure.py: wrong outcomes, estimate, its error."""
    failures, estimate = 0, None
    for name in RUNS:
        path = Path(folder) / f"readings_{name}.txt"
        path.write_text(readings_text(readings[name]))
        answer = run([sys.executable, "tester/procedure.py", str(path)], f"tester procedure, {name}")
        wrong, value, note = judge_outcome(name, answer.returncode, answer.stdout)
        print(f"seqbench: tester run {name}: {note}", file=sys.stderr)
        failures += wrong
        if name == "nominal":
            estimate = value
    missed, error = estimate_failures(estimate, gain_db)
    return failures + missed, estimate, error


def run(command, where, log=None):
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=SECONDS)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{where}: time-out after {SECONDS} s")
    except OSError as error:
        raise BenchError(f"{where}: {error}")
    if log is not None:
        Path(log).write_text(done.stdout + done.stderr)
    return done


def simulate(folder, name, top, sources, plusargs, where, defines=()):
    vvp = folder / f"{name}.vvp"
    built = run(["iverilog", "-g2012", "-I", "tb", "-s", top, "-o", str(vvp)] + list(defines) + sources,
                f"{where} build", folder / f"{name}.build.log")
    if built.returncode != 0:
        raise BenchError(f"{where}: iverilog failed: {built.stderr.strip()[-400:]}")
    ran = run(["vvp", "-n", str(vvp)] + plusargs, where, folder / f"{name}.log")
    if ran.returncode != 0:
        raise BenchError(f"{where}: vvp exit {ran.returncode}: {(ran.stdout + ran.stderr).strip()[-400:]}")
    return ran.stdout


def bench(folder):
    folder.mkdir(parents=True, exist_ok=True)
    model = [f"+mekra_params={PARAMETERS}", f"+mekra_seed={SEED}"]
    values, readings = parse_tester(simulate(folder, "tester", "mekra_seq_tb", SOURCES,
                                             model + ["+part=tester"], "tester part"))
    sequences_agree(readings)
    commands = parse_commands(simulate(
        folder, "commands", "mekra_seq_tb", SOURCES, model + ["+part=commands"], "command part",
        [f"-Pmekra_seq_tb.NOISE_STEP_NS={COMMANDS_NOISE_STEP_NS}"]))
    reset = parse_reset(simulate(folder, "reset", "mekra_seq_reset_tb", RESET_SOURCES, [], "reset test"))

    # The estimate reads the RFIN pin, so it is held to the gain from the pin, as in the system
    # bench; the model's input is the available voltage, and its match gives the pin's share.
    try:
        parameters = (ROOT / PARAMETERS).read_text()
    except OSError as error:
        raise BenchError(f"{PARAMETERS}: {error}")
    pin_gain_db = values["model_gain_db"] - 20 * math.log10(model_match(parameters, PARAMETERS))

    failures = int(values["failures"]) + int(commands["failures"]) + int(reset["reset_failures"])
    wrong, estimate, error = judge_runs(folder, readings, pin_gain_db)
    failures += wrong

    nominal = readings["nominal"]
    figures = {}
    figures["model_gain_db"] = values["model_gain_db"]
    figures["model_tone_gain_db"] = values["model_tone_gain_db"]
    figures["model_pin_gain_db"] = pin_gain_db
    if estimate is not None:
        figures["estimate_db"] = estimate
        figures["estimate_error_db"] = error
    figures["base_mv"] = 1e3 * nominal["base"][0]
    figures["input_step_mv"] = 1e3 * (nominal["input"][0] - nominal["base"][0])
    figures["output_step_mv"] = 1e3 * (nominal["output"][0] - nominal["base"][0])
    figures["strong_output_step_mv"] = 1e3 * (readings["strong"]["output"][0] - readings["strong"]["base"][0])
    figures["checks"] = int(values["checks"]) + int(commands["checks"]) + int(reset["reset_checks"])
    figures["failures"] = failures
    figures["unknown_outputs"] = int(reset["unknown_outputs"])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "seqbench")
    try:
        figures = bench(folder)
    except BenchError as error:
        print(f"seqbench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
