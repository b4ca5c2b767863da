#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_bridge.py  the bridge's coil current and outputs at 100 kHz
# ------------------------------------------------------------------------------
"""Draws doc/bridge.png from the bdrive bench's waveforms (bdrive_wave.txt, wrdata).

Usage: python3 tools/plot_bridge.py BDRIVE_WAVE.txt BRIDGE.png TITLE
Columns, as benches/bdrive.sp writes them: coil current (mA), outa, outb (V), then side A's pvdd
and pvss currents and side B's (mA). The plot shows the last two cycles (30-50 us): the coil
current with each side's smaller device current, and both outputs.
"""

import sys
import textwrap

import numpy as np


def load(path):
    """Time in us and the seven waveforms; anything else fails."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 14:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 7 time/value pairs")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value that is not a number")
    return data[:, 0] * 1e6, [data[:, k] for k in range(1, 14, 2)]


def smaller(a, b):
    """The smaller of two device currents at each point."""
    return np.minimum(a, b)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, (icoil, outa, outb, iha, ila, ihb, ilb) = load(argv[0])
    keep = t >= 30
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t[keep], icoil[keep], label="coil")
    top.plot(t[keep], smaller(iha, ila)[keep], label="side A, smaller device")
    top.plot(t[keep], smaller(ihb, ilb)[keep], label="side B, smaller device")
    top.set_ylabel("current (mA)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True)
    bottom.plot(t[keep], outa[keep], label="outa")
    bottom.plot(t[keep], outb[keep], label="outb")
    bottom.set_ylabel("output (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True)
    fig.suptitle("\n".join(textwrap.wrap(argv[2], 100)), fontsize=8)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
