#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_iq.py  quiescent current under mismatch plot
# ------------------------------------------------------------------------------
"""Draws doc/iq.png: iq_ma of each mismatch sample, as the sample runs' logs print it.

Usage: python3 tools/plot_iq.py OUT.png LABEL=RUNS_DIR [LABEL=RUNS_DIR ...]
RUNS_DIR holds signoff's sample folders (CORNER_sample_N/run.log).
"""

import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^\s*iq_ma\s*=\s*(\S+)", re.M)


def samples(folder):
    """iq_ma of every sample folder, in sample order; a folder without one fails."""
    runs = sorted(Path(folder).glob("*_sample_*"), key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(runs) < 2:
        raise ValueError(f"{folder}: {len(runs)} sample runs, two or more needed")
    values = []
    for run in runs:
        found = FIGURE.findall((run / "run.log").read_text())
        if not found:
            raise ValueError(f"{run}: no iq_ma in the log")
        values.append(float(found[-1]))
    return values


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axis = plt.subplots(figsize=(7, 3.2))
    for row, item in enumerate(argv[1:]):
        label, folder = item.split("=", 1)
        values = samples(folder)
        axis.plot(values, [row] * len(values), "o", alpha=0.7)
        axis.text(max(values) + 0.02, row, f"{min(values):.2f}-{max(values):.2f} mA", va="center", fontsize=8)
    axis.set_yticks(range(len(argv) - 1), [item.split("=", 1)[0] for item in argv[1:]])
    axis.set_ylim(-0.7, len(argv) - 1.3)
    for limit in (0.2, 1.0):
        axis.axvline(limit, color="r", lw=0.8)
    for limit in (0.3, 0.6):
        axis.axvline(limit, color="r", lw=0.8, ls=":")
    axis.set_xlabel("totem-pole quiescent current (mA); limits solid, tight window dotted")
    axis.grid(True, axis="x")
    fig.suptitle("pommel-drive: quiescent current under mismatch, 16 fixed seeds, tt "
                 "(every block extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[0], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
