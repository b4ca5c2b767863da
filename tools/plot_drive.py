"""Draws doc/drive.png and doc/crossing.png from the drive bench's waveforms (wrdata output).

Usage: python3 tools/plot_drive.py DRIVE.txt DRIVE.png CROSSING.png
Columns, as benches/drive.sp writes them: coil current, mhi current, mlo current (mA), out (V),
then mhi's gate, mlo's gate and r (V). The first plot shows the last two measured cycles
(30-50 us), the second 1 us round the first rising zero crossing of the coil current after 30 us.
"""

import sys

import numpy as np


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time/value pairs for 4 or more vectors")
    return data[:, 0] * 1e6, [data[:, k] for k in range(1, data.shape[1], 2)]


def rising_zero(t, current, start):
    """Time of the first rising zero crossing of current after start (linear between samples)."""
    for k in range(1, len(t)):
        if t[k - 1] >= start and current[k - 1] < 0 <= current[k]:
            return t[k - 1] + (t[k] - t[k - 1]) * -current[k - 1] / (current[k] - current[k - 1])
    raise ValueError(f"no rising zero crossing after {start}")


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, (icoil, ihi, ilo, out, *_) = load(argv[0])
    keep = t >= 30
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t[keep], icoil[keep], label="coil")
    top.plot(t[keep], ihi[keep], label="mhi (pvdd)")
    top.plot(t[keep], ilo[keep], label="mlo (pvss)")
    top.set_ylabel("current (mA)")
    top.legend(loc="upper right", fontsize=8)
    top.grid(True)
    bottom.plot(t[keep], out[keep], color="k")
    bottom.set_ylabel("out (V)")
    bottom.set_xlabel("time (us)")
    bottom.grid(True)
    fig.suptitle("pommel-drive: drive bench, 100 kHz, +-42.4 mA asked, tt (every block extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)

    # crossing close-up
    t0 = rising_zero(t, icoil, 30)
    near = (t >= t0 - 0.5) & (t <= t0 + 0.5)
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    top.plot(t[near] - t0, icoil[near], label="coil")
    top.plot(t[near] - t0, ihi[near], label="mhi (pvdd)")
    top.plot(t[near] - t0, ilo[near], label="mlo (pvss)")
    top.set_ylabel("current (mA)")
    top.legend(loc="upper left", fontsize=8)
    top.grid(True)
    bottom.semilogy(t[near] - t0, np.maximum(ihi[near], 1e-3), color="C1", label="mhi")
    bottom.semilogy(t[near] - t0, np.maximum(ilo[near], 1e-3), color="C2", label="mlo")
    bottom.set_ylabel("device current (mA)")
    bottom.set_xlabel(f"time from the coil current's zero crossing at {t0:.2f} us (us)")
    bottom.legend(loc="upper right", fontsize=8)
    bottom.grid(True, which="both")
    fig.suptitle("pommel-drive: crossing of the drive bench, tt (every block extracted)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[2], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
