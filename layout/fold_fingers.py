"""Folds the one-instance-per-finger MOS of a Magic extraction back into multi-finger devices.

Usage: python3 layout/fold_fingers.py IN.spice OUT.spice --gds LAYOUT.gds [--cell NAME]
       python3 layout/fold_fingers.py IN.spice OUT.spice --rfmode

Fingers are parallel when they share the model, l, every other parameter, gate and body, and
their drain and source as a set (a finger drawn the other way round is turned before it is
summed). Each such set becomes one instance at the place of its first finger: w, ad, as, pd and
ps summed, ng the finger count. A shorted finger (gate, drain and source on one net) is a dummy
and stays as it is, since its junctions are real capacitance; so does every capacitor, resistor
and other subcircuit. A line that cannot be read, an empty netlist or a MOS that cannot be placed
stops the fold with an error.

With --gds, each folded device's gate goes to an internal node NAME_gate, and a resistor joins it
to the extracted gate net: the drawn gate resistance of its poly fingers, read from the layout.
With --rfmode, every MOS (dummies too) gets rfmode=1, the kit's RF model, which carries its own
gate resistance, so no drawn gate resistor is written.
"""
import argparse
import os
import re
import sys

import klayout.db as db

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


# DRAWN GATE RESISTANCE
# Per poly finger of drawn width W (along the poly) and length L, with Rsh the sheet resistance of
# silicided gate poly and n contacts on a fed end:
#   end:       Rend = Rsh * sum(dy / w(y)) from the channel edge to the nearest contact + Rc / n
#   one end:   Rf = Rend + Rsh W / (3 L)                   (distributed gate, fed from one end)
#   two ends:  Rf = (Rend1 || Rend2) + Rsh W / (12 L)      (fed from both ends)
#   device:    Rg = 1 / sum(1 / Rf) over its fingers       (fingers in parallel)
# Typical values only: signoff's extract reads no expression, so Rg does not follow rsh_rsil over
# the resistor corners (6.02 to 7.98 ohm/sq). The Metal1 strap that joins the contacts is not in it.
RSH_GATE = 7.0          # ohm/sq, the kit's rsil at res_typ (cornerRES.lib)
R_POLY_CONTACT = 15.0   # ohm, the kit's Magic extraction rules (contact pc 15000 mohm)

LAYER = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
         "thickox": (44, 0), "salblock": (28, 0), "polyres": (128, 0)}
# Metal stack from Metal1 up: metal, via, metal, ... TopMetal2
STACK = [(8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)]


class DrawnFinger:
    def __init__(self, kind, w, l, ends, centre):
        self.kind = kind      # model name, from NWell and ThickGateOx
        self.w = w            # um, along the poly
        self.l = l            # um
        self.ends = ends      # (poly squares, contact count) of each contacted end
        self.centre = centre  # (x, y) um
        self.where = f"({centre[0]:.3f}, {centre[1]:.3f}) um"

    def resistance(self, rsh=RSH_GATE, rc=R_POLY_CONTACT):
        if not self.ends:
            return None
        ends = [rsh * squares + rc / count for squares, count in self.ends]
        if len(ends) == 1:
            return ends[0] + rsh * self.w / (3 * self.l)
        return 1 / sum(1 / r for r in ends) + rsh * self.w / (12 * self.l)


def centre_of(fingers):
    x = sum(f.centre[0] for f in fingers) / len(fingers)
    y = sum(f.centre[1] for f in fingers) / len(fingers)
    return f"({x:.3f}, {y:.3f}) um"


def box_um(box, dbu):
    return f"({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um"


def end_run(piece, contacts, channel, trans, dbu):
    """Poly squares from the channel's edge to the nearest contact, and the contact count, for
    the end that trans turns to +y; None when that end has no contact."""
    piece = piece.transformed(trans)
    contacts = contacts.transformed(trans)
    edge = channel.transformed(trans).top
    if contacts.is_empty():
        return None
    reach = min(c.bbox().bottom for c in contacts.each())
    if reach <= edge:
        raise FoldError(f"a poly contact overlaps the channel at {box_um(channel, dbu)}")
    bounds = piece.bbox()
    cuts = sorted({edge, reach} | {p.y for poly in piece.each() for p in poly.each_point_hull()
                                   if edge < p.y < reach})
    squares = 0.0
    for lo, hi in zip(cuts, cuts[1:]):
        area = (piece & db.Region(db.Box(bounds.left, lo, bounds.right, hi))).area()
        if area == 0:
            raise FoldError(f"the poly from the channel at {box_um(channel, dbu)} to its contact is broken")
        squares += (hi - lo) ** 2 / area
    return squares, contacts.count()


class DrawnGates:
    """The layout's poly fingers, grouped into drawn devices: the fingers of one Activ region
    that share a gate net, a kind, W and L, less the shorted dummies (gate on both sides)."""

    def __init__(self, gds, cell=None):
        layout = db.Layout()
        try:
            layout.read(gds)
        except RuntimeError as err:
            raise FoldError(f"{gds}: cannot read the layout: {err}")
        if cell is None:
            tops = layout.top_cells()
            if len(tops) != 1:
                raise FoldError(f"{gds}: {len(tops)} top cells; name one with --cell")
            top = tops[0]
        else:
            top = layout.cell(cell)
            if top is None:
                raise FoldError(f"{gds}: no cell {cell}")
        self.gds = gds
        top.flatten(True)
        dbu = layout.dbu

        def region(name):
            return db.Region(top.begin_shapes_rec(layout.layer(*LAYER[name]))).merged()

        activ, gatpoly, cont = region("activ"), region("gatpoly"), region("cont")
        nwell, thickox = region("nwell"), region("thickox")
        channels = gatpoly & activ
        if channels.is_empty():
            raise FoldError(f"{gds}: no gate poly over Activ in {top.name}")
        outer = gatpoly - activ

        # CONNECTIVITY: diffusion and poly (resistor bodies cut) through the metal stack
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        l_activ = l2n.make_polygon_layer(layout.layer(*LAYER["activ"]), "activ")
        l_poly = l2n.make_polygon_layer(layout.layer(*LAYER["gatpoly"]), "gatpoly")
        l_block = (l2n.make_polygon_layer(layout.layer(*LAYER["salblock"]), "salblock")
                   + l2n.make_polygon_layer(layout.layer(*LAYER["polyres"]), "polyres"))
        l_cont = l2n.make_polygon_layer(layout.layer(*LAYER["cont"]), "cont")
        l_sd = l_activ - l_poly
        l_gate = l_poly - l_block
        l2n.register(l_sd, "sd")
        l2n.register(l_gate, "gate")
        stack = [l2n.make_polygon_layer(layout.layer(*ld), f"m{i}") for i, ld in enumerate(STACK)]
        for layer in [l_sd, l_gate, l_cont] + stack:
            l2n.connect(layer)
        l2n.connect(l_sd, l_cont)
        l2n.connect(l_gate, l_cont)
        l2n.connect(l_cont, stack[0])
        for lower, upper in zip(stack, stack[1:]):
            l2n.connect(lower, upper)
        l2n.extract_netlist()

        def net(layer, x, y):
            found = l2n.probe_net(layer, db.Point(x, y))
            return None if found is None else found.cluster_id

        # FINGERS
        regions = list(activ.each())
        sets = {}
        for polygon in channels.each():
            box = polygon.bbox()
            where = box_um(box, dbu)
            if not polygon.is_box():
                raise FoldError(f"{gds}: the channel at {where} is not a rectangle")
            above = db.Box(box.left, box.top, box.right, box.top + 1)
            beside = db.Box(box.right, box.bottom, box.right + 1, box.top)
            vertical = not (outer & db.Region(above)).is_empty()
            if vertical == (not (outer & db.Region(beside)).is_empty()):
                raise FoldError(f"{gds}: cannot tell which way the poly runs at {where}")
            trans = db.Trans.R0 if vertical else db.Trans.R90
            local = box.transformed(trans)
            w, l = local.height() * dbu, local.width() * dbu
            ends = []
            for flip in (db.Trans.R0, db.Trans.M0):
                turn = flip * trans
                side = local.transformed(flip)
                probe = db.Box(side.left, side.top, side.right, side.top + 1).transformed(turn.inverted())
                pieces = outer.interacting(db.Region(probe))
                if pieces.is_empty():
                    continue
                if pieces.count() != 1 or channels.interacting(pieces.sized(1)).count() != 1:
                    raise FoldError(f"{gds}: the poly of the finger at {where} joins other fingers")
                run = end_run(pieces, cont.inside(pieces), box, turn, dbu)
                if run is not None:
                    ends.append(run)
            centre = box.center()
            gate = net(l_gate, centre.x, centre.y)
            if vertical:
                sides = [net(l_sd, box.left - 1, centre.y), net(l_sd, box.right + 1, centre.y)]
            else:
                sides = [net(l_sd, centre.x, box.bottom - 1), net(l_sd, centre.x, box.top + 1)]
            if gate is None or None in sides:
                raise FoldError(f"{gds}: the finger at {where} has no gate or no diffusion beside it")
            if sides[0] == sides[1] == gate:
                continue
            kind = "sg13_{}_{}".format("hv" if thickox.covering(db.Region(box)).count() else "lv",
                                       "pmos" if nwell.covering(db.Region(box)).count() else "nmos")
            region_id = next(i for i, r in enumerate(regions) if r.bbox().contains(box.center())
                             and not (db.Region(r) & db.Region(box)).is_empty())
            finger = DrawnFinger(kind, w, l, ends, (centre.x * dbu, centre.y * dbu))
            key = (region_id, gate, kind, round(w, 4), round(l, 4))
            sets.setdefault(key, []).append(finger)
        self.devices = []
        for (_, _, kind, w, l), fingers in sets.items():
            self.devices.append((kind, w, l, len(fingers), fingers))

    def resistance(self, name, model, w, l, ng):
        """Gate resistance (ohm) and a note for a folded device, traced by its signature."""
        what = f"{name} ({model}, {ng} fingers of w {w:g} um, l {l:g} um)"
        found = [d for d in self.devices
                 if (d[0], d[1], d[2], d[3]) == (model, round(w, 4), round(l, 4), ng)]
        if not found:
            raise FoldError(f"cannot trace the gate of {what} to drawn poly in {self.gds}: "
                            "no drawn device has that kind, W, L and finger count")
        values = []
        for _, _, _, _, fingers in found:
            each = [f.resistance() for f in fingers]
            if None in each:
                bare = fingers[each.index(None)]
                raise FoldError(f"cannot trace the gate of {what}: the finger at {bare.where} "
                                "has no poly contact at either end")
            values.append((1 / sum(1 / r for r in each), fingers))
        if any(abs(v - values[0][0]) > 1e-9 * values[0][0] for v, _ in values):
            places = ", ".join(centre_of(f) for _, f in values)
            raise FoldError(f"cannot trace the gate of {what}: drawn devices at {places} match "
                            "and differ in gate resistance")
        value, fingers = values[0]
        fed = sorted({len(f.ends) for f in fingers})
        note = (f"{len(fingers)} drawn fingers fed from {' or '.join(str(n) for n in fed)} "
                f"end{'s' if fed != [1] else ''}, centred at {centre_of(fingers)}")
        return value, note


def gate_resistor(line, name, nets, value, note):
    """The instance with its gate on NAME_gate, and the resistor to the gate net."""
    tokens = line.split()
    inner = f"{name}_gate"
    if inner.lower() in nets:
        raise FoldError(f"the netlist already has a net {inner}")
    gate = tokens[2]
    tokens[2] = inner
    return [f"* {name}: drawn gate resistance, {note}",
            " ".join(tokens),
            f"R{name}_gate {inner} {gate} {value:.4g}"]


def fold(text, gates=None, rfmode=False):
    """Returns (folded netlist text, fingers read, MOS instances written). gates (DrawnGates)
    adds each folded device's drawn gate resistor; rfmode writes rfmode=1 on every MOS."""
    if gates is not None and rfmode:
        raise FoldError("the RF model carries its own gate resistance: no drawn gate resistor with rfmode")
    entries = []          # ("line", text) or ("group", key)
    groups = {}
    seen_subckt = seen_ends = False
    fingers = 0
    nets = set()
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
            nets.update(n.lower() for n in line.split()[1:3])
            entries.append(("line", line))
            continue
        if head != "X":
            raise FoldError(f"{where}: cannot read '{line}'")
        name, nodes, model, params = parse_instance(line, where)
        if not MOS_MODEL.match(model):
            nets.update(n.lower() for n in nodes)
            entries.append(("line", line))
            continue
        finger = Finger(name, nodes, model, params, where)
        fingers += 1
        nets.update(n.lower() for n in nodes)
        if finger.shorted():
            if gates is not None and finger.g != finger.d:
                raise FoldError(f"{where}: cannot give {name} a gate resistor: its drain is on its "
                                "source but its gate is not, and it is not folded")
            entries.append(("line", line + " rfmode=1" if rfmode else line))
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
            group = groups[item]
            line = fold_group(group)
            if rfmode:
                out.append(line + " rfmode=1")
            elif gates is not None:
                first = group[0]
                value, note = gates.resistance(first.name, first.model, first.values["w"] * 1e6,
                                               first.values["l"] * 1e6, len(group))
                out += gate_resistor(line, first.name, nets, value, note)
            else:
                out.append(line)
            written += 1
    return "\n".join(out) + "\n", fingers, written


def main(argv):
    parser = argparse.ArgumentParser(prog="fold_fingers.py")
    parser.add_argument("netlist", help="Magic's extraction, one instance per finger")
    parser.add_argument("out", help="folded netlist to write")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("--gds", help="the drawn layout, for each device's gate resistance")
    mode.add_argument("--rfmode", action="store_true", help="rfmode=1 on every MOS, no gate resistor")
    parser.add_argument("--cell", help="the layout's cell (default: its one top cell)")
    args = parser.parse_args(argv[1:])
    try:
        with open(args.netlist) as handle:
            text = handle.read()
        if not text.strip():
            raise FoldError(f"{args.netlist} is empty")
        gates = None
        if args.gds is not None:
            if not os.path.isfile(args.gds):
                raise FoldError(f"{args.gds}: no such layout")
            gates = DrawnGates(args.gds, args.cell)
        folded, fingers, written = fold(text, gates, args.rfmode)
    except (OSError, FoldError) as err:
        sys.exit(f"fold_fingers.py: {err}")
    what = (f"with the drawn gate resistance from {args.gds}" if gates is not None
            else "with rfmode=1 on every MOS and no drawn gate resistance")
    header = (f"* folded by layout/fold_fingers.py from {args.netlist}: "
              f"{fingers} MOS fingers into {written} instances, {what}\n")
    with open(args.out, "w") as handle:
        handle.write(header + folded)
    print(f"fold_fingers.py: {fingers} MOS fingers into {written} instances, {args.out}")


if __name__ == "__main__":
    main(sys.argv)
