"""ngspice decks of a command bench: composed with the corner's header and the configured netlist, run in
the run folder, their printed values read back."""

import os
import re
import shutil
import subprocess


class DeckError(Exception):
    pass


# COMPOSITION

def subckt_names(path):
    with open(path) as handle:
        return {line.split()[1].lower() for line in handle
                if line.lower().startswith(".subckt") and len(line.split()) > 1}


def substitute(line, substitutions):
    for key, value in substitutions.items():
        line = line.replace(key, value)
    return line


def expand(lines, directory, provided, seen, substitutions):
    """lines with each .include, relative to directory, replaced by the file it names."""
    out = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include":
            target = os.path.join(directory, words[1].strip("'\""))
            out.extend(inline(target, provided, seen, substitutions))
        else:
            out.append(substitute(line, substitutions))
    return out


def inline(path, provided, seen, substitutions=None):
    """A project SPICE file with its includes resolved; a file whose every subcircuit the
    configured netlist already holds (lna_rf.sp over the extracted lna_rf) is left out."""
    path = os.path.realpath(path)
    if path in seen:
        return []
    seen.add(path)
    if not os.path.isfile(path):
        raise DeckError(f"{path}: no such file")
    names = subckt_names(path)
    if names and names <= provided:
        return [f"* {os.path.basename(path)}: taken from the configured netlist"]
    with open(path) as handle:
        lines = handle.read().splitlines()
    return expand(lines, os.path.dirname(path), provided, seen, substitutions or {})


def compose(deck, header, netlist, provided, substitutions=None):
    """The deck with the corner's header, the configured netlist and the project files inlined.

    substitutions replace text in every line but the title, for example $ROOT in d_cosim's
    arguments.
    """
    if not os.path.isfile(deck):
        raise DeckError(f"{deck}: no such file")
    with open(deck) as handle:
        title = handle.readline().rstrip("\n")
        body = handle.read().splitlines()
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += expand(body, os.path.dirname(deck), provided, set(), substitutions or {})
    return "\n".join(lines) + "\n"


# RUNS

VALUE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_values(text):
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def write_spiceinit(folder, pdk_root):
    """The kit's Verilog-A devices and one thread a run, in the folder where ngspice starts."""
    osdi = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n")
        for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            path = os.path.join(osdi, name + ".osdi")
            if not os.path.isfile(path):
                raise DeckError(f"{path}: no such file")
            handle.write(f"osdi {path}\n")


def run_deck(deck, name, folder, header, netlist, provided, substitutions=None):
    """Compose deck as folder/NAME.sp, run it with ngspice in folder, and return its printed values.

    A non-zero exit or a line that starts with error or fatal fails the run.
    """
    if shutil.which("ngspice") is None:
        raise DeckError("no ngspice on the path")
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(compose(deck, header, netlist, provided, substitutions))
    log = os.path.join(folder, name + ".log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    errors = [line for line in text.splitlines()
              if re.match(r"^\s*(error|fatal)", line, re.IGNORECASE)]
    if result.returncode != 0 or errors:
        raise DeckError(f"{name}: ngspice failed ({result.returncode}): "
                        + (errors[0].strip() if errors else f"see {log}"))
    return read_values(text)
