#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# overshoot.py  small-step overshoot of a loop's response
# ------------------------------------------------------------------------------
"""Reads a response v(t) (ngspice wrdata: time and value) holding one small
step in each named window, and prints the overshoot of each as
overshoot_NAME_pct. The deviation from the window's settled value (the mean
of its last fifth) is taken from the value just before the step. Its largest
excursion is the first swing; the overshoot is the largest excursion of
either sign once the deviation has come back through zero, in percent of the
first swing. For a second-order loop this is exp(-pi*zeta/sqrt(1 - zeta^2))
whether the loop's response settles to a new level (a step through a
low-pass) or returns to the old one (a step into a loop that another, slower
loop closes at DC, which gives a pulse); where more than one mode rings, the
largest ring counts, whichever sign it has.
A first swing under 1 % of the step means a loop gain under -40 dB at every
frequency, a loop that does not act (a power device that is off): its
overshoot is printed as 0, as the phase margin of such a loop is printed as 180.

Usage: python3 tools/overshoot.py FILE STEP NAME START END [NAME START END ...]
FILE is read from $SIGNOFF_DIR when it is not a path that exists; START and
END are in seconds, the step at START; STEP is its size in volts.
"""

import os
import sys
from pathlib import Path

import numpy as np

SETTLED = 0.2
IDLE = 0.01


def load(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected time and value")
    t, v = data[:, 0], data[:, 1]
    if len(t) < 20 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: time is short, not increasing, or a value is not finite")
    return t, v


def overshoot(t, v, start, end, step):
    """Overshoot in percent of the first swing after the step at start, judged up to end."""
    inside = (t >= start) & (t <= end)
    if np.count_nonzero(inside) < 20 or t[0] > start or t[-1] < end:
        raise ValueError(f"window {start:g}..{end:g} s is not covered by the response")
    tw = t[inside]
    dev = v[inside] - np.interp(start, t, v)
    tail = tw >= end - SETTLED * (end - start)
    dev = dev - dev[tail].mean()
    first = int(np.argmax(np.abs(dev)))
    swing = dev[first]
    if abs(swing) < IDLE * abs(step):
        return 0.0
    back = np.nonzero(np.sign(swing) * dev[first:] <= 0)[0]
    if len(back) == 0:
        return 0.0
    return 100.0 * float(np.abs(dev[first + back[0]:]).max()) / abs(swing)


def main(argv):
    if len(argv) < 6 or (len(argv) - 3) % 3:
        raise ValueError("usage: overshoot.py FILE STEP NAME START END [NAME START END ...]")
    path = Path(argv[1])
    if not path.is_file():
        path = Path(os.environ.get("SIGNOFF_DIR", ".")) / argv[1]
    t, v = load(path)
    step = float(argv[2])
    if step == 0:
        raise ValueError("the step is zero")
    results = []
    for k in range(3, len(argv), 3):
        name, start, end = argv[k], float(argv[k + 1]), float(argv[k + 2])
        if not end > start:
            raise ValueError(f"{name}: window ends before it starts")
        results.append((name, overshoot(t, v, start, end, step)))
    for name, value in results:
        print(f"overshoot_{name}_pct = {value:.4g}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (ValueError, OSError) as err:
        print(f"overshoot.py: {err}", file=sys.stderr)
        sys.exit(1)
