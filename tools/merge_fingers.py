#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py  parallel fingers of an extracted netlist merged
# ------------------------------------------------------------------------------
"""Merges the parallel MOS fingers of Magic's extraction of out_core into one device each.

Magic writes every finger of the power array as its own device (over 400 in out_core), which makes
each whole-driver simulation several times slower than the schematic. Fingers with the same nets
(drain and source in either order), bulk, model and length become one device whose width, finger
count and junction areas and perimeters are the sums, each junction kept on its own net. Dummies
with every terminal on one net carry no current and are dropped. Capacitors, resistors and the rest
pass unchanged, so the wiring capacitance stays whole.

Usage: python3 tools/merge_fingers.py EXTRACTED.spice MERGED.spice
"""

import re
import sys
from collections import OrderedDict

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+0-9.eE]+)([fpnum]?)$")


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match[1]) * SI[match[2]]


def params(words):
    out = OrderedDict()
    for word in words:
        name, sep, text = word.partition("=")
        if not sep:
            raise ValueError(f"unreadable parameter {word!r}")
        out[name.lower()] = text
    return out


def merge(netlist):
    """The netlist with parallel MOS fingers merged, and the number of devices before and after."""
    lines, groups, order = [], {}, []
    for line in netlist.split("\n"):
        words = line.split()
        if len(words) >= 6 and words[0][:1].upper() == "X" and words[5] in MOS:
            d, g, s, b, model = words[1:6]
            p = params(words[6:])
            if "w" not in p or "l" not in p:
                raise ValueError(f"device without w or l: {line}")
            if d == g == s == b:
                continue
            a, c = sorted((d, s))
            key = (a, g, c, b, model, p["l"], p.get("pre_layout", ""))
            if key not in groups:
                groups[key] = {"w": 0.0, "ng": 0, "area": {a: 0.0, c: 0.0}, "perim": {a: 0.0, c: 0.0}, "n": 0}
                order.append(key)
                lines.append(key)
            group = groups[key]
            group["w"] += value(p["w"])
            group["ng"] += int(p.get("ng", p.get("nf", "1")))
            group["n"] += 1
            for node, area, perim in ((d, "ad", "pd"), (s, "as", "ps")):
                group["area"][node] += value(p.get(area, "0"))
                group["perim"][node] += value(p.get(perim, "0"))
        else:
            lines.append(line)
    out, count = [], 0
    for item in lines:
        if isinstance(item, tuple):
            a, g, c, b, model, length, pre = item
            group = groups[item]
            count += 1
            extra = f" pre_layout={pre}" if pre else ""
            share = 0.5 if a == c else 1.0
            out.append(f"XM{count} {a} {g} {c} {b} {model} w={group['w']:.6g} l={length} ng={group['ng']}"
                       f" ad={group['area'][a] * share:.6g} as={group['area'][c] * share:.6g}"
                       f" pd={group['perim'][a] * share:.6g} ps={group['perim'][c] * share:.6g}{extra}")
        else:
            out.append(item)
    before = sum(groups[k]["n"] for k in order)
    if before == 0:
        raise ValueError("no MOS device in the netlist")
    return "\n".join(out), before, count


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    text, before, after = merge(open(argv[0]).read())
    with open(argv[1], "w") as out:
        out.write(text)
    print(f"merge_fingers: {before} MOS fingers into {after} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
