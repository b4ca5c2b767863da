#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# regbench.py  builds and runs the register's Icarus benches
# ------------------------------------------------------------------------------
"""Compiles rtl/pommel_reg.sv with each bench (iverilog -g2012), runs it in vvp and
prints its log. Each bench must end with its figure line, printed exactly once as
"name = integer", or the command exits 1: a missing tool, a compile error, a
$fatal or a run that stops early prints no figure.

Usage: python3 tools/regbench.py [RUN_DIR]   (default $SIGNOFF_DIR, else build/reg)
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ["rtl/pommel_reg.sv"]

# bench top, its sources, the figure it prints
BENCHES = [
    ("reg_tb",       ["benches/reg_model.sv", "benches/reg_tb.sv"], "failures"),
    ("reg_reset_tb", ["benches/reg_reset_tb.sv"],                   "unknown_outputs"),
]


def figure(log, name):
    """The integer printed once in log as 'name = N'; ValueError if absent, repeated or not an integer."""
    found = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=[ \t]*(\S*)[ \t]*$", log, re.MULTILINE)
    if len(found) != 1:
        raise ValueError(f"{name}: printed {len(found)} times, expected once")
    if not re.fullmatch(r"\d+", found[0]):
        raise ValueError(f"{name}: '{found[0]}' is not a count")
    return int(found[0])


def run(top, sources, run_dir):
    """Builds and runs one bench; returns its log, and raises on any tool failure."""
    vvp = run_dir / f"{top}.vvp"
    files = [str(ROOT / f) for f in RTL + sources]
    subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(vvp)] + files, check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], cwd=run_dir, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"vvp {top} exited with {result.returncode}")
    return result.stdout


def main(argv):
    run_dir = Path(argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build/reg")).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        for top, sources, name in BENCHES:
            figure(run(top, sources, run_dir), name)
    except (OSError, subprocess.CalledProcessError, RuntimeError, ValueError) as error:
        print(f"regbench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
