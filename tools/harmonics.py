#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# harmonics.py  THD and even and odd harmonics of a run's waveforms
# ------------------------------------------------------------------------------
"""Reads a wrdata file of the run (time and value, a pair of columns a
waveform), takes harmonics 2 to 10 over its last PERIODS whole periods of
FREQUENCY, and prints for each waveform NAME_thd_pct, NAME_even_pct and
NAME_odd_pct, each against the fundamental. With two waveforms it also prints
even_ratio, the first's even harmonics over the second's.

Usage: python3 tools/harmonics.py FILE FREQUENCY PERIODS NAME [NAME]
FILE is relative to $SIGNOFF_DIR when that is set.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from spectrum import harmonics, thd  # noqa: E402


def parts(amplitudes):
    """(thd, even, odd) of harmonic amplitudes 1..n, each a ratio to the fundamental."""
    amplitudes = np.abs(np.asarray(amplitudes))
    total = thd(amplitudes)
    even = float(np.sqrt(np.sum(amplitudes[1::2] ** 2)) / amplitudes[0])
    odd = float(np.sqrt(np.sum(amplitudes[2::2] ** 2)) / amplitudes[0])
    return total, even, odd


def columns(path, count):
    """time and the waveforms of a wrdata file with count pairs of columns."""
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except (OSError, ValueError) as err:
        raise ValueError(f"unreadable {path}: {err}") from err
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path} has {data.shape[1]} columns, {2 * count} expected")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def main(argv):
    if len(argv) not in (5, 6):
        sys.exit(__doc__)
    name, frequency, periods, names = argv[1], argv[2], argv[3], argv[4:]
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / name
    try:
        time, waves = columns(path, len(names))
        found = [parts(harmonics(time, wave, float(frequency), int(periods))) for wave in waves]
        if len(found) == 2 and found[1][1] <= 0:
            raise ValueError(f"{names[1]} has no even harmonics to compare with")
    except ValueError as err:
        sys.exit(f"harmonics: {err}")
    for label, (total, even, odd) in zip(names, found):
        print(f"{label}_thd_pct = {100 * total:.5g}")
        print(f"{label}_even_pct = {100 * even:.5g}")
        print(f"{label}_odd_pct = {100 * odd:.5g}")
    if len(found) == 2:
        print(f"even_ratio = {found[0][1] / found[1][1]:.5g}")


if __name__ == "__main__":
    main(sys.argv)
