#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stress.py  largest terminal voltages of every hv device
# ------------------------------------------------------------------------------
"""Reads a run's netlist (run.sp and the files it includes from the run folder)
and the binary raw file that its deck wrote with every node saved, and prints
the largest |Vgs|, |Vgd| and |Vds| over all sg13_hv devices of the whole run,
with the device and time of each, and the largest of the three. A device whose terminal is not in the raw
file, a raw file that is cut short or holds a non-finite value, and a netlist
with no hv device all fail: nothing is printed but the error.

Usage: python3 tools/stress.py [RUN_DIR [RAW_NAME]]
RUN_DIR defaults to $SIGNOFF_DIR, RAW_NAME to stress.raw. The raw file is
removed once it has been read, since it holds every node of the run.
"""

import math
import os
import sys
from pathlib import Path

import numpy as np

HV_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")
GROUND = ("0", "gnd")
KINDS = ("vgs", "vgd", "vds")


#---- netlist -----------------------------------------------------------------
def logical_lines(path, folder, seen=None):
    """Lines of a SPICE file with continuations joined, comments dropped, lower case,
    and .include files from the run folder read in place."""
    seen = seen or set()
    if path in seen:
        raise ValueError(f"{path} includes itself")
    seen = seen | {path}
    lines = []
    for raw in path.read_text().splitlines():
        text = raw.split(";")[0].split(" $ ")[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.lstrip().startswith("+"):
            if not lines:
                raise ValueError(f"{path}: continuation before any line")
            lines[-1] += " " + text.lstrip()[1:]
            continue
        lines.append(text.strip().lower())
    out = []
    for line in lines:
        if line.startswith(".include"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = (path.parent / name).resolve()
            if target.parent == folder.resolve():
                if not target.is_file():
                    raise ValueError(f"{path}: missing include {name}")
                out += logical_lines(target, folder, seen)
            continue
        out.append(line)
    return out


def parse(lines):
    """(subcircuits {name: (ports, body)}, top-level lines)."""
    subckts, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise ValueError(f"nested .subckt {words[1]}")
            ports = []
            for w in words[2:]:
                if "=" in w or w == "params:":
                    break
                ports.append(w)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise ValueError(".ends without .subckt")
            subckts[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        else:
            top.append(line)
    if current is not None:
        raise ValueError(f".subckt {current[0]} has no .ends")
    return subckts, top


def instance(line):
    """(name, nodes, model) of an X line; parameters dropped."""
    words = line.split()
    plain = []
    for w in words[1:]:
        if "=" in w:
            break
        plain.append(w)
    if len(plain) < 2:
        raise ValueError(f"short instance line: {line}")
    return words[0], plain[:-1], plain[-1]


def devices(subckts, top):
    """[(path, model, (d, g, s, b))] of every hv device, nodes named as ngspice saves them."""
    found = []

    def walk(lines, prefix, ports, depth):
        if depth > 20:
            raise ValueError(f"subcircuits nested too deep at {prefix}")
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, model = instance(line)
            names = []
            for n in nodes:
                if n in ports:
                    names.append(ports[n])
                elif n in GROUND:
                    names.append("0")
                else:
                    names.append(prefix + n)
            if model in HV_MODELS:
                if len(names) != 4:
                    raise ValueError(f"{prefix}{name}: {len(names)} terminals, expected d g s b")
                found.append((prefix + name, model, tuple(names)))
            elif model in subckts:
                sub_ports, body = subckts[model]
                if len(sub_ports) != len(names):
                    raise ValueError(f"{prefix}{name}: {len(names)} nodes for {model}'s {len(sub_ports)} ports")
                walk(body, prefix + name + ".", dict(zip(sub_ports, names)), depth + 1)

    walk(top, "", {}, 0)
    return found


#---- raw file ----------------------------------------------------------------
def read_raw(path):
    """(time, {node: values}) from an ngspice binary raw file of real data."""
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    head = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    for k, line in enumerate(head):
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
        if key.strip() == "Variables":
            first = k + 1
            break
    else:
        raise ValueError(f"{path}: no variable list")
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise ValueError(f"{path}: flags '{fields.get('Flags')}', expected real data")
    count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    names = [line.split() for line in head[first:first + count]]
    if len(names) != count or any(len(n) < 3 or n[0] != str(k) for k, n in enumerate(names)):
        raise ValueError(f"{path}: variable list does not match its count")
    body = data[marker + len("Binary:\n"):]
    if len(body) != 8 * count * points or points < 2:
        raise ValueError(f"{path}: {len(body)} bytes of data for {count} variables x {points} points")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if names[0][1] != "time":
        raise ValueError(f"{path}: first variable is {names[0][1]}, not time")
    nodes = {}
    for k, (_, name, kind, *_) in enumerate(names):
        name = name.lower()
        if kind == "voltage" and name.startswith("v(") and name.endswith(")"):
            nodes[name[2:-1]] = table[:, k]
    return table[:, 0], nodes


#---- stress ------------------------------------------------------------------
def stress(found, time, nodes):
    """{kind: (value, device, time)}: the largest |Vgs|, |Vgd| and |Vds| over all devices."""
    if not found:
        raise ValueError("no sg13_hv device in the netlist")
    zero = np.zeros_like(time)
    missing = sorted({n for _, _, terms in found for n in terms if n != "0" and n not in nodes})
    if missing:
        raise ValueError(f"{len(missing)} device terminals not saved, first {missing[0]}")
    worst = {k: (-1.0, "", 0.0) for k in KINDS}
    for path, _, (d, g, s, _) in found:
        vd, vg, vs = (zero if n == "0" else nodes[n] for n in (d, g, s))
        for kind, v in zip(KINDS, (vg - vs, vg - vd, vd - vs)):
            a = np.abs(v)
            k = int(np.argmax(a))
            if not math.isfinite(a[k]) or not np.all(np.isfinite(a)):
                raise ValueError(f"{path}: non-finite {kind}")
            if a[k] > worst[kind][0]:
                worst[kind] = (float(a[k]), path, float(time[k]))
    return worst


def main(argv):
    folder = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ""))
    raw = folder / (argv[2] if len(argv) > 2 else "stress.raw")
    if not str(folder) or not (folder / "run.sp").is_file():
        raise ValueError(f"no run.sp in '{folder}'")
    if not raw.is_file():
        raise ValueError(f"no raw file {raw}")
    found = devices(*parse(logical_lines(folder / "run.sp", folder)))
    time, nodes = read_raw(raw)
    worst = stress(found, time, nodes)
    raw.unlink()
    print(f"stress: {len(found)} hv devices over {time[-1] * 1e6:.1f} us")
    for kind in KINDS:
        value, path, at = worst[kind]
        print(f"stress: largest |{kind}| {value:.4f} V in {path} at {at * 1e6:.3f} us")
    for kind in KINDS:
        print(f"stress_{kind}_v = {worst[kind][0]:.6g}")
    print(f"stress_max_v = {max(worst[k][0] for k in KINDS):.6g}")
    print(f"stress_devices = {len(found)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, KeyError, OSError) as err:
        print(f"stress.py: {err}", file=sys.stderr)
        sys.exit(1)
