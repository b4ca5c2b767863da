#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# record.py  model THD against amplitude and frequency
# ------------------------------------------------------------------------------
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import pommel_model as model  # noqa: E402
from spectrum import harmonics, thd  # noqa: E402

AMPLITUDES_MA = [5, 10, 15, 20, 25, 30, 35, 40, 45]
FREQUENCIES_KHZ = [10, 20, 50, 100, 200]
SPECTRUM_HARMONICS = 40


def main(folder, markdown, picture, command):
    folder = Path(folder)
    header = (folder / "header.spice").read_text()
    found = re.search(r"^\.param vdd=(\S+)", header, re.M)
    if not found:
        raise bench.BenchError("no vdd in the run's header")
    vdd = float(found.group(1))
    corner = header.splitlines()[0].lstrip("* ").strip()
    stage, loop, outer = bench.fitted(folder, vdd)

    # sweeps
    grid = np.array([[model.thd_pct(stage, outer, loop, a * 1e-3, f * 1e3) for f in FREQUENCIES_KHZ]
                     for a in AMPLITUDES_MA])
    lines, _, _ = model.drive(stage, outer, loop, 0.040, 100e3, count=SPECTRUM_HARMONICS)
    level_dbc = 20 * np.log10(np.maximum(np.abs(lines) / np.abs(lines[0]), 1e-12))
    time_points, columns = bench.table(folder / "thd_wave.txt", 2)
    spice_pct = 100 * thd(harmonics(time_points, columns[:, 0], 100e3, periods=2))

    # plot
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for j, f in enumerate(FREQUENCIES_KHZ):
        left.plot(AMPLITUDES_MA, grid[:, j], marker="o", markersize=3, label=f"{f} kHz")
    left.set_xlabel("coil current, mA peak")
    left.set_ylabel("THD, %")
    left.set_yscale("log")
    left.grid(True, which="both", alpha=0.3)
    left.legend(fontsize=7)
    left.set_title("THD of the coil current (model)", fontsize=9)
    order = np.arange(2, SPECTRUM_HARMONICS + 1)
    right.bar(order, level_dbc[1:] + 140, bottom=-140, width=0.6)
    right.set_xlabel("harmonic of 100 kHz")
    right.set_ylabel("dBc")
    right.set_ylim(-140, -40)
    right.grid(True, alpha=0.3)
    right.set_title("spectrum at 40 mA, 100 kHz (model)", fontsize=9)
    figure.suptitle(f"pommel-drive, {corner}, model fitted by: {command}", fontsize=7)
    figure.tight_layout()
    figure.savefig(picture)

    # record
    head = "| mA peak | " + " | ".join(f"{f} kHz" for f in FREQUENCIES_KHZ) + " |"
    rows = [head, "|---" * (len(FREQUENCIES_KHZ) + 1) + "|"]
    for a, values in zip(AMPLITUDES_MA, grid):
        rows.append(f"| {a} | " + " | ".join(f"{v:.4f}" for v in values) + " |")
    spectrum_rows = ["| harmonic | " + " | ".join(str(k) for k in range(2, 11)) + " |",
                     "|---" * 10 + "|",
                     "| dBc | " + " | ".join(f"{v:.1f}" for v in level_dbc[1:10]) + " |"]
    text = f"""# THD of the coil current (model)

Every figure here comes from the model (`model/pommel_model.py`), fitted to the block runs
of `{command}` at {corner}. The same run simulated the whole driver on transistors at
100 kHz and 40 mA peak, where it gave {spice_pct:.4f} % against the model's {grid[AMPLITUDES_MA.index(40), FREQUENCIES_KHZ.index(100)]:.4f} %.

## 1. THD against amplitude and frequency

The table gives the THD of the coil current in percent, for a sine asking the peak current in
the first column.

{chr(10).join(rows)}

## 2. Spectrum

The harmonics of the coil current at 100 kHz and 40 mA peak, relative to the fundamental, are
listed below up to the tenth; the plot carries them to the {SPECTRUM_HARMONICS}th.

{chr(10).join(spectrum_rows)}

![THD and spectrum (model)]({Path(picture).name})
"""
    Path(markdown).write_text(text)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: record.py RUN_FOLDER RECORD.md PLOT.png COMMAND")
    try:
        main(*sys.argv[1:])
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"record: {error}")
