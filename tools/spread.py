#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spread.py  open-loop Iq spread and each block's share
# ------------------------------------------------------------------------------
"""Open-loop quiescent current under mismatch, and which block's mismatch sets it.

The iq_open bench (node K held at zero injection) runs through `signoff sim` with
16 fixed seeds at each corner named. Each sample is then rerun with mismatch kept
in one block alone (every other block's devices get mm_ok=0), which gives each
block's own sigma of ln(Iq). Writes a markdown table.

Usage: python3 tools/spread.py OUT_MD BUILD_DIR JOBS BLOCKS CORNER [CORNER ...]
BLOCKS: cells to rerun alone with mismatch, separated by commas, or "all".
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

SAMPLES = 16
KIT_DEVICE = re.compile(r"\s(sg13_hv_nmos|sg13_hv_pmos|sg13_lv_nmos|sg13_lv_pmos|rhigh|rppd)(\s|$)")
FIGURE = re.compile(r"^\s*iq_ma\s*=\s*(\S+)", re.M)


# ---- netlist -----------------------------------------------------------------
def mask(netlist, keep):
    """The netlist with mismatch switched off (mm_ok=0) on every kit device outside subckt keep."""
    out, inside, found = [], None, False
    for line in netlist.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            inside = words[1]
            found |= inside == keep
        elif head == ".ends":
            inside = None
        elif inside and inside != keep and head[:1] == "x" and KIT_DEVICE.search(line.split(";")[0]):
            body, sep, comment = line.partition(";")
            line = body.rstrip() + " mm_ok=0" + (" " + sep + comment if sep else "")
        out.append(line)
    if not found:
        raise ValueError(f"no subckt {keep} in the netlist")
    return "\n".join(out)


def subckts(netlist):
    return re.findall(r"^\.subckt\s+(\S+)", netlist, re.M | re.I)


def figure(log):
    """iq_ma as the deck printed it; a run that printed none fails."""
    found = FIGURE.findall(log)
    if not found:
        raise ValueError("no iq_ma in the run's log")
    value = float(found[-1])
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"iq_ma = {found[-1]} is no current")
    return value


# ---- statistics --------------------------------------------------------------
def stats(values):
    """Mean and sample sigma of the values, and of their logarithms."""
    if len(values) < 2:
        raise ValueError("two or more samples needed")
    n = len(values)
    mean = sum(values) / n
    sigma = math.sqrt(sum((v - mean) ** 2 for v in values) / (n - 1))
    logs = [math.log(v) for v in values]
    log_mean = sum(logs) / n
    log_sigma = math.sqrt(sum((v - log_mean) ** 2 for v in logs) / (n - 1))
    return {"mean": mean, "sigma": sigma, "lo": mean - 3 * sigma, "hi": mean + 3 * sigma, "log_sigma": log_sigma}


def largest(shares):
    """The block whose own sigma of ln(Iq) is largest."""
    if not shares:
        raise ValueError("no block shares")
    return max(shares, key=lambda name: shares[name])


# ---- runs --------------------------------------------------------------------
def run_signoff(build, corner, jobs):
    out = build / corner
    cmd = ["signoff", "sim", "signoff/sweep/long.toml", "iq_open", "--corner", corner,
           "--samples", str(SAMPLES), "-j", str(jobs), "--out", str(out)]
    # signoff sim exits 1 when a row is missed, as the open-loop spread row is meant to be; every
    # sample's figure is still read from its own log below, and a run that printed none fails there.
    done = subprocess.run(cmd, stdout=subprocess.DEVNULL)
    if done.returncode not in (0, 1):
        raise RuntimeError(f"{corner}: signoff sim exited {done.returncode}")
    folders = sorted((out / "spec" / "iq_open").glob(f"{corner}_sample_*"), key=lambda p: int(p.name.split("_")[-1]))
    if len(folders) != SAMPLES:
        raise RuntimeError(f"{corner}: {len(folders)} sample runs, {SAMPLES} expected")
    return out, folders


def run_masked(folder, block, target, init):
    target.mkdir(parents=True, exist_ok=True)
    (target / "run.sp").write_text((folder / "run.sp").read_text())
    (target / "cells.spice").write_text(mask((folder / "cells.spice").read_text(), block))
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=env, capture_output=True, text=True)
    (target / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target}")
    return figure(done.stdout)


def corner_rows(build, corner, jobs, only):
    out, folders = run_signoff(build, corner, jobs)
    total = stats([figure((f / "run.log").read_text()) for f in folders])
    blocks = subckts((folders[0] / "cells.spice").read_text())
    if only != "all":
        unknown = [b for b in only.split(",") if b not in blocks]
        if unknown:
            raise ValueError(f"no cell {', '.join(unknown)} in the netlist")
        blocks = only.split(",")
    init = out / "spice"
    shares = {}
    with ThreadPoolExecutor(jobs) as pool:
        for block in blocks:
            runs = [pool.submit(run_masked, f, block, out / "blocks" / block / f.name, init) for f in folders]
            shares[block] = stats([r.result() for r in runs])["log_sigma"]
    return total, shares


def table(results):
    lines = ["| corner | mean (mA) | mean - 3 sigma | mean + 3 sigma | sigma of ln Iq | largest share |",
             "|---|---|---|---|---|---|"]
    for corner, (total, shares) in results.items():
        top = largest(shares)
        lines.append(f"| {corner} | {total['mean']:.3f} | {total['lo']:.3f} | {total['hi']:.3f} | "
                     f"{total['log_sigma']:.3f} | {top} ({shares[top]:.3f}) |")
    lines += ["", "Each block's own sigma of ln Iq (mismatch in that block alone, same seeds):", "",
              "| corner | " + " | ".join(next(iter(results.values()))[1]) + " |",
              "|---|" + "---|" * len(next(iter(results.values()))[1])]
    for corner, (_, shares) in results.items():
        lines.append(f"| {corner} | " + " | ".join(f"{v:.3f}" for v in shares.values()) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    md, build, jobs, only, corners = Path(argv[0]), Path(argv[1]), int(argv[2]), argv[3], argv[4:]
    results = {corner: corner_rows(build, corner, jobs, only) for corner in corners}
    head = ("# Open-loop quiescent current under mismatch\n\n"
            "Generated by tools/spread.py (`make spread`), schematic blocks with the extracted out_core, "
            f"{SAMPLES} fixed seeds a corner, node K held at zero injection (bench iq_open).\n\n")
    md.write_text(head + table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
