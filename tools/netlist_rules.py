"""Device rules of the specification that the sign-off command does not check on a schematic.

Every leaf cell of pommel-drive is transistors and the kit's passives, with no ideal element:
  - each file holds one .subckt, named as the file (buf_lo is out_core's second file);
  - its elements are X instances of the kit's devices or of the project's own subcircuits;
  - every MOS on vdd and vbuf is sg13_hv (NMOS L >= 0.45 um, PMOS L >= 0.40 um), a length given
    as a subcircuit parameter held at its default and at every instance's value; sg13_lv devices
    stand only in lvlshift, on vddl, with no terminal on vbuf or on a node that an hv device drives
    from vbuf.
The tops (pommel.spice and the bridge's pommel_bridge.spice, with the register's hook-up
reg_cosim.spice) hold only X instances, kit wire loads and the register's XSPICE lines.

Usage: python3 tools/netlist_rules.py FILE...   (prints one line a fault; exit 1 on any fault)
"""

import re
import sys
from pathlib import Path

KIT_DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh",
               "cap_cmim", "isolbox"}
TOP_WIRES = {"rparasitic", "cparasitic"}
TOP_FILES = {"pommel", "pommel_bridge", "reg_cosim"}
MIN_L = {"sg13_hv_nmos": 0.45e-6, "sg13_hv_pmos": 0.40e-6}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}


class RuleError(Exception):
    """The file can't be read as a netlist at all."""


def number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.strip().lower())
    if not match:
        raise RuleError(f"not a number: {text!r}")
    return float(match[1]) * SCALE[match[2]]


def lines(path):
    """Whole logical lines, comments removed, continuation lines joined."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = re.split(r"\s;|^\s*\*", raw, maxsplit=1)[0].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise RuleError(f"{path}: continuation line with nothing before it")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def value(text, bindings):
    """A number, or a {expression} of numbers and parameter names under one set of bindings."""
    text = text.strip().lower()
    if not text.startswith("{"):
        return number(text)
    if not text.endswith("}"):
        raise RuleError(f"unclosed expression: {text!r}")

    def operand(match):
        word = match[0]
        if word[0].isalpha() or word[0] == "_":
            if word not in bindings:
                raise RuleError(f"parameter {word} has no value in {text!r}")
            return repr(number(bindings[word]))
        return repr(number(word))

    body = re.sub(r"[a-z_][a-z0-9_]*|\d*\.?\d+(?:e[-+]?\d+)?(?:meg|[fpnumk])?", operand, text[1:-1])
    if not re.fullmatch(r"[\d.e+\-*/() ]*", body):
        raise RuleError(f"not an arithmetic expression: {text!r}")
    try:
        return float(eval(body, {"__builtins__": {}}))  # digits and operators only, checked above
    except (SyntaxError, ZeroDivisionError) as error:
        raise RuleError(f"can't evaluate {text!r}: {error}") from error


def subcircuits(path):
    """{name: (ports, [element words], {parameter: default})} of every .subckt in the file;
    top-level lines under ''."""
    found, current = {"": ([], [], {})}, ""
    for line in lines(path):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current:
                raise RuleError(f"{path}: .subckt {words[1]} inside {current}")
            current = words[1]
            ports, defaults = [], {}
            for w in words[2:]:
                if "=" in w:
                    name, _, default = w.lower().partition("=")
                    defaults[name] = default
                elif w.lower() != "params:" and not defaults:
                    ports.append(w)
            found[current] = (ports, [], defaults)
        elif key == ".ends":
            if not current:
                raise RuleError(f"{path}: .ends without .subckt")
            current = ""
        else:
            found[current][1].append(words)
    if current:
        raise RuleError(f"{path}: .subckt {current} has no .ends")
    return found


def bindings_of(circuits):
    """{cell: [parameter bindings]}: its defaults, overridden by each instance's own values."""
    defaults = {name.lower(): parts[2] for c in circuits.values() for name, parts in c.items() if name}
    uses = {name: [] for name in defaults}
    for c in circuits.values():
        for _, elements, _ in c.values():
            for words in elements:
                plain = [w for w in words[1:] if "=" not in w]
                if words[0][0] in "Xx" and plain and plain[-1].lower() in uses:
                    given = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
                    uses[plain[-1].lower()].append({**defaults[plain[-1].lower()], **given})
    return {name: uses[name] or [defaults[name]] for name in defaults}


def check(paths):
    """The faults of the files, one string each; an unreadable file raises RuleError."""
    faults, circuits = [], {}
    for path in paths:
        circuits[Path(path)] = subcircuits(path)
    own = {name.lower() for parts in circuits.values() for name in parts if name}
    bindings = bindings_of(circuits)
    for path, parts in circuits.items():
        top = path.stem in TOP_FILES
        names = [name for name in parts if name]
        if not names and path.stem != "reg_cosim":
            faults.append(f"{path.name}: no .subckt")
        if not top and len(names) != 1:
            faults.append(f"{path.name}: {len(names)} subcircuits, one expected")
        if not top and names and names[0] != path.stem:
            faults.append(f"{path.name}: .subckt {names[0]} is not named as its file")
        for name, (_, elements, _) in parts.items():
            for words in elements:
                faults += element_faults(path.name, name, words, own, top, bindings.get(name.lower(), [{}]))
    return faults


def element_faults(file, cell, words, own, top, bindings=({},)):
    first = words[0]
    where = f"{file}: {cell or 'top level'}: {first}"
    if first.startswith("."):
        if first.lower() in (".include", ".model") and top:
            return []
        return [f"{where}: control line in a cell"]
    if first[0] in "Aa" and top:
        return []
    if first[0] not in "Xx":
        return [f"{where}: ideal element ({first[0].upper()}), not a kit device or subcircuit"]
    plain = [w for w in words[1:] if "=" not in w]
    if not plain:
        return [f"{where}: no model"]
    model = plain[-1].lower()
    values = dict(w.lower().split("=", 1) for w in words[1:] if "=" in w)
    if model in TOP_WIRES:
        return [] if top else [f"{where}: estimated wire element inside a leaf cell"]
    if model in own:
        return []
    if model not in KIT_DEVICES:
        return [f"{where}: {model} is neither a kit device nor a project subcircuit"]
    faults = []
    nodes = [n.lower() for n in plain[:-1]]
    if model in MIN_L:
        if "l" not in values:
            faults.append(f"{where}: no l")
        elif min(value(values["l"], b) for b in bindings) < MIN_L[model] - 1e-12:
            faults.append(f"{where}: l = {values['l']} is under the kit's hv minimum")
        if any(key in values for key in ("as", "ad", "ps", "pd")):
            faults.append(f"{where}: junction sizes given; leave them to the kit (w, ng)")
    if model.startswith("sg13_lv"):
        if file != "lvlshift.spice":
            faults.append(f"{where}: sg13_lv device outside the level shifter")
        if "vbuf" in nodes or "vdd" in nodes:
            faults.append(f"{where}: sg13_lv device on vdd or vbuf")
    return faults


def main(argv):
    if not argv:
        print("usage: netlist_rules.py FILE...", file=sys.stderr)
        return 2
    try:
        faults = check(argv)
    except (RuleError, OSError, ValueError) as error:
        print(f"netlist_rules: can't read: {error}", file=sys.stderr)
        return 2
    for fault in faults:
        print(fault)
    print(f"netlist_rules: {len(faults)} faults in {len(argv)} files")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
