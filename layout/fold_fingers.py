"""Folds the one-instance-per-finger MOS of a Magic extraction back into multi-finger devices.

Usage: python3 layout/fold_fingers.py IN.spice OUT.spice

Fingers are parallel when they share the model, l, every other parameter, gate and body, and
their drain and source as a set (a finger drawn the other way round is turned before it is
summed). Each such set becomes one instance at the place of its first finger: w, ad, as, pd and
ps summed, ng the finger count. A shorted finger (drain on its source) is a dummy and stays as it
is, since its junctions are real capacitance; so does every capacitor, resistor and other
subcircuit. A line that cannot be read, an empty netlist or a MOS that cannot be placed stops
the fold with an error.
"""
import re
import sys

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|[fpnumkgt])?$", re.IGNORECASE)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SUMMED = ("w", "ad", "as", "pd", "ps")
# Printed with these suffixes: lengths in um, areas in um2 (p)
UNIT = {"w": ("u", 1e-6), "l": ("u", 1e-6), "pd": ("u", 1e-6), "ps": ("u", 1e-6),
        "ad": ("p", 1e-12), "as": ("p", 1e-12)}


class FoldError(Exception):
    pass


def number(text, where):
    match = NUMBER.match(text)
    if not match:
        raise FoldError(f"{where}: '{text}' is not a number")
    value = float(match.group(1))
    suffix = (match.group(2) or "").lower()
    return value * SCALE[suffix] if suffix else value


def show(key, value):
    suffix, scale = UNIT.get(key, ("", 1.0))
    return f"{value / scale:.6g}{suffix}"


def logical_lines(text):
    """Joins '+' continuations; yields (line number, line)."""
    pending = None
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if pending is None:
                raise FoldError(f"line {number_}: continuation with nothing to continue")
            pending = (pending[0], pending[1] + " " + line[1:].strip())
            continue
        if pending is not None:
            yield pending
        pending = (number_, line)
    if pending is not None:
        yield pending


def parse_instance(line, where):
    """X line: name, nodes, model, ordered parameters."""
    tokens = line.split()
    first_param = next((i for i, t in enumerate(tokens) if "=" in t), len(tokens))
    if first_param < 3:
        raise FoldError(f"{where}: an instance needs at least one node and a model: {line}")
    params = []
    for token in tokens[first_param:]:
        key, sep, value = token.partition("=")
        if not sep or not key or not value:
            raise FoldError(f"{where}: '{token}' is not key=value")
        params.append((key.lower(), value))
    return tokens[0], tokens[1:first_param - 1], tokens[first_param - 1], params


def check_two_terminal(line, where):
    tokens = line.split()
    if len(tokens) < 4:
        raise FoldError(f"{where}: an element needs two nodes and a value: {line}")
    number(tokens[3], where)
    for token in tokens[4:]:
        if "=" not in token:
            raise FoldError(f"{where}: '{token}' is not key=value")


class Finger:
    def __init__(self, name, nodes, model, params, where):
        if len(nodes) != 4:
            raise FoldError(f"{where}: MOS {name} has {len(nodes)} nodes, not d g s b")
        self.name = name
        self.d, self.g, self.s, self.b = nodes
        self.model = model
        self.where = where
        self.values = {}
        self.other = []
        for key, value in params:
            if key in SUMMED or key == "l":
                self.values[key] = number(value, where)
            elif key in ("ng", "nf", "m"):
                if number(value, where) != 1:
                    raise FoldError(f"{where}: {name} already has {key}={value}; only single fingers fold")
            else:
                self.other.append((key, value))
        missing = [k for k in ("w", "l") if k not in self.values]
        if missing:
            raise FoldError(f"{where}: MOS {name} has no {' or '.join(missing)}")

    def shorted(self):
        return self.d == self.s

    def key(self):
        return (self.model, self.values["l"], self.g, self.b, frozenset((self.d, self.s)),
                tuple(self.other))


def fold_group(group):
    """One instance line for parallel fingers, in the first finger's orientation."""
    first = group[0]
    total = {key: 0.0 for key in SUMMED}
    present = set()
    for finger in group:
        turned = finger.d != first.d
        for key in SUMMED:
            source_key = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}.get(key, key) if turned else key
            if source_key in finger.values:
                total[key] += finger.values[source_key]
                present.add(key)
    for key in ("ad", "as", "pd", "ps"):
        if key in present and any(key not in f.values for f in group):
            raise FoldError(f"{first.where}: the fingers of {first.name} do not all give {key}")
    params = [f"w={show('w', total['w'])}", f"l={show('l', first.values['l'])}", f"ng={len(group)}"]
    params += [f"{key}={show(key, total[key])}" for key in ("ad", "pd", "as", "ps") if key in present]
    params += [f"{key}={value}" for key, value in first.other]
    return " ".join([first.name, first.d, first.g, first.s, first.b, first.model] + params)


def fold(text):
    """Returns (folded netlist text, fingers read, MOS instances written)."""
    entries = []          # ("line", text) or ("group", key)
    groups = {}
    seen_subckt = seen_ends = False
    fingers = 0
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        lowered = line.lower()
        if not line or line.startswith("*"):
            entries.append(("line", line))
            continue
        if lowered.startswith(".subckt"):
            if len(line.split()) < 2:
                raise FoldError(f"{where}: .subckt without a name")
            seen_subckt = True
            entries.append(("line", line))
            continue
        if lowered.startswith(".ends"):
            seen_ends = True
            entries.append(("line", line))
            continue
        if lowered.startswith(".end"):
            entries.append(("line", line))
            continue
        head = line[0].upper()
        if head in "CR":
            check_two_terminal(line, where)
            entries.append(("line", line))
            continue
        if head != "X":
            raise FoldError(f"{where}: cannot read '{line}'")
        name, nodes, model, params = parse_instance(line, where)
        if not MOS_MODEL.match(model):
            entries.append(("line", line))
            continue
        finger = Finger(name, nodes, model, params, where)
        fingers += 1
        if finger.shorted():
            entries.append(("line", line))
            continue
        key = finger.key()
        if key not in groups:
            groups[key] = []
            entries.append(("group", key))
        groups[key].append(finger)
    if not seen_subckt or not seen_ends:
        raise FoldError("no .subckt ... .ends in the netlist")
    if fingers == 0:
        raise FoldError("the netlist has no MOS to fold")
    out = []
    written = 0
    for kind, item in entries:
        if kind == "line":
            out.append(item)
            if item[:1].upper() == "X" and MOS_MODEL.match(parse_instance(item, "output")[2]):
                written += 1
        else:
            out.append(fold_group(groups[item]))
            written += 1
    return "\n".join(out) + "\n", fingers, written


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fold_fingers.py IN.spice OUT.spice")
    try:
        with open(argv[1]) as handle:
            text = handle.read()
        if not text.strip():
            raise FoldError(f"{argv[1]} is empty")
        folded, fingers, written = fold(text)
    except (OSError, FoldError) as err:
        sys.exit(f"fold_fingers.py: {err}")
    header = (f"* folded by layout/fold_fingers.py from {argv[1]}: "
              f"{fingers} MOS fingers into {written} instances\n")
    with open(argv[2], "w") as handle:
        handle.write(header + folded)
    print(f"fold_fingers.py: {fingers} MOS fingers into {written} instances, {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
