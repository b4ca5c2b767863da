#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_loop.py  outer loop gain and phase plot
# ------------------------------------------------------------------------------
"""Draws doc/loop.png from the stab bench's loop gain (wrdata: f, |T| dB, f, phase deg).

Usage: python3 tools/plot_loop.py OUT.png LABEL=STAB.txt [LABEL=STAB.txt ...]
"""

import sys

import numpy as np


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4 or len(data) < 10:
        raise ValueError(f"{path}: expected 4 columns (f, dB, f, deg) and 10 or more rows")
    return data[:, 0], data[:, 1], data[:, 3]


def margin(f, db, deg):
    """Unity-gain frequency (log-interpolated) and 180 - |phase| there."""
    for k in range(1, len(f)):
        if db[k - 1] >= 0 > db[k]:
            x = db[k - 1] / (db[k - 1] - db[k])
            ugf = 10 ** (np.log10(f[k - 1]) + x * (np.log10(f[k]) - np.log10(f[k - 1])))
            return ugf, 180 - abs(deg[k - 1] + x * (deg[k] - deg[k - 1]))
    raise ValueError("the loop gain never falls through 0 dB")


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for item in argv[1:]:
        label, path = item.split("=", 1)
        f, db, deg = load(path)
        ugf, pm = margin(f, db, deg)
        top.semilogx(f, db, label=f"{label}: {ugf / 1e6:.2f} MHz, {pm:.1f} deg")
        bottom.semilogx(f, deg)
    top.axhline(0, color="k", lw=0.5)
    top.set_ylabel("|T| (dB)")
    top.legend(loc="lower left", fontsize=8)
    top.grid(True, which="both")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.grid(True, which="both")
    fig.suptitle("pommel-drive: outer loop gain, unity-gain follower into the coil, tt "
                 "(every block extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[0], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
