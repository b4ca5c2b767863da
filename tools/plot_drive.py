"""Draws doc/drive.png from the drive bench's waveforms (wrdata output: time/value column pairs).

Usage: python3 tools/plot_drive.py DRIVE.txt OUT.png
Columns, as benches/drive.sp writes them: coil current, mhi current, mlo current (mA), out (V),
then mhi's gate, mlo's gate and r (V). The plot shows the last two measured cycles (30-50 us).
"""

import sys

import numpy as np


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 8 or data.shape[1] % 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time/value pairs for 4 or more vectors")
    return data[:, 0] * 1e6, [data[:, k] for k in range(1, data.shape[1], 2)]


def main(argv):
    if len(argv) != 2:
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
    fig.suptitle("pommel-drive: drive bench, 100 kHz, +-42.4 mA asked, tt (schematic blocks, extracted out_core)", fontsize=9)
    fig.tight_layout()
    fig.savefig(argv[1], dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
