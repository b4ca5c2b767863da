#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# nodeset.py  starting guesses for the benches, a set for each supply pair
# ------------------------------------------------------------------------------
"""Turns the node voltages that the nodes bench wrote at DC loads of -40, 0 and
+40 mA (an ngspice ASCII raw file of one operating point a run) at four corners
into two nodeset files. Guesses from tt alone left Newton short at the cold
corners, where every run then took the transient fallback, so each file holds
a set for each corner, chosen by the deck's supplies in an .if block (a deck
cannot see its temperature, so ss_hot shares ss_cold's set). The nodes bench
instances pommel_open as xdut with its loops tied to the deck's oi and xk.
OPEN_INC is for decks that do the same (every node below xdut, and oi), and
MACRO_INC for decks that instance pommel_macro as xdut, whose flat extraction
renames every node inside a block.

Each node takes the parabola through its three values in u = (vout0 - vdd/2)/0.4 V,
the load in units of 40 mA that a deck sets through its output level vout0
(nodeset_u is u), so a deck at rest or at either 40 mA load starts from the
driver's own point. ngspice passes over a nodeset of a node that a netlist does
not have, with a warning, but only when its value is a number (an expression
there stops the run). So a node that another netlist may lack takes its value at
rest as a plain number: one inside a device or a subcircuit of a block (a kit
resistor's inner node, or buf_ota's nets in the schematic of buf_hi), and one
that the extraction names by its coordinates (net_...), which a layout change
moves. A block's subcircuit inside a drawn block is named xblo.NAME in the
schematic and xblo_NAME in the extraction; each such node is also written under
the other name, as a number.

BRIDGE_INC is for decks that instance pommel_bridge_open as xbr, so that a
deck can hold a single driver (xdut) beside it: both sides, xbr.xa and
xbr.xb, take pommel_open's nodes, side A at the load nodeset_u and side B at
its opposite, since a DC current through the coil leaves one side and enters
the other. The deck sets nodeset_u itself. The loop nets and good are the
bridge's own (xbr.oa, xbr.xka, xbr.gooda).

MACRO_INC writes the macro's own nets (those of pommel_macro in
spice/pommel.spice, node K among them) as parabolas, and every named net inside
a block as a number at rest, under the schematic's name (xdut.xoc.xblo.db) and
the flat extraction's (xdut.xoc_xblo_db). It leaves out pommel_open's nets that
the macro lacks (the straps' inner ends), the nets named by their coordinates
and the kit devices' inner nodes, which neither netlist names alike.

Usage: python3 tools/nodeset.py RUNS_DIR MACRO_INC OPEN_INC BRIDGE_INC COMMAND
RUNS_DIR holds the nodes bench's run folders, CORNER_load_LOAD/nodes.raw, as
signoff sim writes them; each corner of GROUPS needs the loads -1, 0 and 1.
"""

import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
TOP = "xdut."
# the nodes deck's nets that the other decks name: alike in those of pommel_open,
# inside the instance in those of pommel_macro (node K)
OPEN_PORTS = {"oi": "oi", "good": "good"}
MACRO_PORTS = {"xk": "xdut.xk", "good": "xdut.good"}
# each bridge side: its instance, the sign of its load, and the bridge's nets for the nodes deck's
BRIDGE = "xbr."
BRIDGE_SIDES = (("xa", 1, {"oi": "xbr.oa", "xk": "xbr.xka", "good": "xbr.gooda"}),
                ("xb", -1, {"oi": "xbr.ob", "xk": "xbr.xkb", "good": "xbr.goodb"}))
MACRO = re.compile(r"^\.subckt\s+pommel_macro\s+(?P<ports>[^\n]*)\n(?P<body>.*?)^\.ends", re.M | re.S | re.I)
# subcircuits inside drawn blocks: the extraction's prefix and the schematic's, longest first
NESTED = ((".xoc.xblo_xota_", ".xoc.xblo.xota."), (".xoc.xblo_", ".xoc.xblo."), (".xhi.xota_", ".xhi.xota."))
# the extraction's names for nets that have none in the schematic
PLACED = "net_"
# corner whose set each supply pair takes, in .if order; the last is the default
GROUPS = (("ss_cold", "(vdd < 1.7)"), ("ff_cold", "((vdd > 1.9) && (vbuf > 3.5))"),
          ("ss_skew", "(vdd > 1.9)"), ("tt", None))
LOADS = ("-1", "0", "1")
FOLDER = re.compile(r"^(?P<corner>[a-z_]+?)_load_(?P<load>-?\d+)(\.0)?$")
SAME = 1e-6


def parse(text):
    """{node: voltage} of an ASCII raw file of one operating point; anything else fails."""
    lines = text.splitlines()
    head = {}
    for line in lines:
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        head[key.strip()] = value.strip()
    if head.get("Plotname") != "Operating Point" or head.get("No. Points") != "1":
        raise ValueError("not the raw file of one operating point")
    count = int(head["No. Variables"])
    try:
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split() for k in range(count)]
        values = lines[lines.index("Values:") + 1:]
    except (ValueError, IndexError) as err:
        raise ValueError(f"garbled raw file: {err}") from err
    if len(values) < count or any(len(n) != 3 or n[0] != str(k) for k, n in enumerate(names)):
        raise ValueError("garbled raw file: variables and values do not match")
    nodes = {}
    for k, (_, name, kind) in enumerate(names):
        fields = values[k].split()
        value = float(fields[-1])
        if not math.isfinite(value):
            raise ValueError(f"{name} is {fields[-1]}")
        if kind == "voltage" and name.startswith("v(") and "#" not in name:
            nodes[name[2:-1].lower()] = value
    return nodes


def combine(sink, rest, source):
    """(node, value at -1, 0, +1) for the driver's nodes that all three points have."""
    names = [n for n in rest if n.startswith(TOP) or n in OPEN_PORTS or n in MACRO_PORTS]
    missing = [n for n in names if n not in sink or n not in source]
    if missing:
        raise ValueError(f"{len(missing)} nodes missing at a load, first {missing[0]}")
    if len(names) < 50:
        raise ValueError(f"only {len(names)} nodes inside the driver: not a whole-driver point")
    return [(n, sink[n], rest[n], source[n]) for n in names]


def guess(vm, v0, vp, sign=1):
    """The parabola through (-1, vm), (0, v0), (1, vp) as a SPICE expression in nodeset_u, or in
    its opposite for sign -1."""
    if abs(vm - v0) < SAME and abs(vp - v0) < SAME:
        return f"{v0:.12g}"
    a, b = sign * (vp - vm) / 2, (vp + vm) / 2 - v0
    return f"{{{v0:.12g} + ({a:.12g})*nodeset_u + ({b:.12g})*nodeset_u*nodeset_u}}"


def other_name(name):
    """The node's name in the other netlist, for a node of a nested subcircuit; else None."""
    for extracted, schematic in NESTED:
        if extracted in name:
            return name.replace(extracted, schematic)
        if schematic in name:
            return name.replace(schematic, extracted)
    return None


def steady(name):
    """True for a node that every netlist of the driver has under this name."""
    if not name.startswith(TOP):
        return True
    leaf, _, net = name[len(TOP):].partition(".")
    return "." not in net and not net.startswith(PLACED) and not any(s in name for _, s in NESTED)


def open_lines(rows):
    """The nodesets of a deck of pommel_open: every node under its own name."""
    lines = []
    for name, vm, v0, vp in rows:
        if not name.startswith(TOP) and name not in OPEN_PORTS:
            continue
        mapped = OPEN_PORTS.get(name, name)
        lines.append(f".nodeset v({mapped})={guess(vm, v0, vp) if steady(name) else f'{v0:.12g}'}")
        other = other_name(mapped)
        if other:
            lines.append(f".nodeset v({other})={v0:.12g}")
    return lines


def bridge_lines(rows):
    """The nodesets of a deck of pommel_bridge_open: each side's nodes under its instance."""
    lines = []
    for side, sign, ports in BRIDGE_SIDES:
        for name, vm, v0, vp in rows:
            if name in ports:
                mapped = ports[name]
            elif name.startswith(TOP):
                mapped = f"{BRIDGE}{side}.{name[len(TOP):]}"
            else:
                continue
            lines.append(f".nodeset v({mapped})={guess(vm, v0, vp, sign) if steady(name) else f'{v0:.12g}'}")
            other = other_name(mapped)
            if other:
                lines.append(f".nodeset v({other})={v0:.12g}")
    return lines


def macro_parts(text):
    """(own nets, block instances) of pommel_macro in a netlist, lower case."""
    found = MACRO.search(text)
    if not found:
        raise ValueError("no pommel_macro in the netlist")
    ports = set(found["ports"].lower().split())
    nets, blocks = set(), set()
    for line in found["body"].lower().splitlines():
        words = line.split(";")[0].split()
        if words and not words[0].startswith("*"):
            blocks.add(words[0])
            nets.update(words[1:-1])
    return nets - ports, blocks


def macro_lines(rows, nets, blocks):
    """The nodesets of a deck of pommel_macro, for its schematic and its flat extraction."""
    lines = []
    for name, vm, v0, vp in rows:
        if name in MACRO_PORTS:
            lines.append(f".nodeset v({MACRO_PORTS[name]})={guess(vm, v0, vp)}")
            continue
        if not name.startswith(TOP):
            continue
        leaf, _, net = name[len(TOP):].partition(".")
        if not net:
            if leaf in nets:
                lines.append(f".nodeset v({name})={guess(vm, v0, vp)}")
            continue
        extracted = other_name(name) if any(s in name for _, s in NESTED) else name
        net = extracted[len(TOP) + len(leaf) + 1:]
        if leaf not in blocks or "." in net or net.startswith(PLACED):
            continue
        lines.append(f".nodeset v({other_name(extracted) or extracted})={v0:.12g}")
        lines.append(f".nodeset v({TOP}{leaf}_{net})={v0:.12g}")
    return lines


def render(sets, command, lines_for, load=".param nodeset_u={(vout0 - vdd/2)/0.4}"):
    """sets: {corner: rows} for every corner of GROUPS; load: the line that sets nodeset_u, if any."""
    lines = [
        f"* Generated by tools/nodeset.py from the nodes bench ({command});",
        "* do not edit. Node voltages at DC loads of -40, 0 and +40 mA, as starting guesses for the",
        "* operating point, a set for each supply pair: the solution is ngspice's, and where Newton",
        "* fails its fallback runs.",
    ] + ([load] if load else [])
    for k, (corner, condition) in enumerate(GROUPS):
        if condition is None:
            lines.append(f".else")
        else:
            lines.append(f"{'.if' if k == 0 else '.elseif'} {condition}")
        lines.append(f"* {corner}")
        lines += lines_for(sets[corner])
    lines.append(".endif")
    return "\n".join(lines) + "\n"


def runs(folder):
    """{corner: {load: raw path}} from the run folders that signoff wrote."""
    found = {}
    for path in sorted(Path(folder).iterdir()):
        m = FOLDER.match(path.name)
        if not m:
            raise ValueError(f"unexpected run folder {path.name}")
        found.setdefault(m["corner"], {})[m["load"]] = path / "nodes.raw"
    return found


def main(argv):
    if len(argv) != 6:
        sys.exit(__doc__)
    folder, macro_inc, open_inc, bridge_inc, command = argv[1:]
    try:
        nets, blocks = macro_parts((ROOT / "spice" / "pommel.spice").read_text())
        found = runs(folder)
        sets = {}
        for corner, _ in GROUPS:
            have = found.get(corner, {})
            if sorted(have) != sorted(LOADS):
                raise ValueError(f"{corner}: loads {sorted(have)} in {folder}, expected {list(LOADS)}")
            sets[corner] = combine(*(parse(have[load].read_text()) for load in LOADS))
    except (OSError, ValueError) as err:
        sys.exit(f"nodeset: {err}")
    Path(macro_inc).write_text(render(sets, command, lambda rows: macro_lines(rows, nets, blocks)))
    Path(open_inc).write_text(render(sets, command, open_lines))
    Path(bridge_inc).write_text(render(sets, command, bridge_lines, load=None))


if __name__ == "__main__":
    main(sys.argv)
