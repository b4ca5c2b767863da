#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spread.py  open-loop Iq spread and each block's share
# ------------------------------------------------------------------------------
"""Open-loop quiescent current under mismatch, and which block's mismatch sets it.

The iq_open bench (node K held at zero injection) runs through `signoff sim` with
16 fixed seeds at each corner named. Each sample is then rerun with mismatch kept
in one block alone (every other block's devices get mm_ok=0), which gives each
block's own sigma of ln(Iq). Writes a markdown table.

A run whose transient stopped ("Timestep too small", an accident that moves with
the sample, the step and the matrix order) is run again with a finer maximum step
(FINE), then without the solver aids rshunt and pivrel, then with both changes;
the table counts the reruns, and a stop in all four fails the whole run.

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
TRAN = re.compile(r"^(tran\s+\S+\s+\S+\s+\S+\s+)(\S+)", re.M)
STOPPED = "Timestep too small"
FINE = "20n"
AIDS = ("rshunt=", "pivrel=")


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


def finer(deck):
    """The deck with its transient's maximum step set to FINE; a deck with no such line fails."""
    done, count = TRAN.subn(lambda m: m.group(1) + FINE, deck)
    if count != 1:
        raise ValueError(f"{count} tran lines with a maximum step in the deck, one expected")
    return done


def plain(deck):
    """The deck without the solver aids rshunt and pivrel on its option lines (ngspice's defaults)."""
    lines, count = [], 0
    for line in deck.split("\n"):
        if line.lower().startswith(".option"):
            words = line.split()
            kept = [w for w in words if not w.lower().startswith(AIDS)]
            count += len(words) - len(kept)
            line = " ".join(kept)
        lines.append(line)
    if not count:
        raise ValueError("no rshunt or pivrel on the deck's option lines")
    return "\n".join(lines)


def stopped(log):
    return STOPPED in log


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


def run_deck(target, deck, netlist, init, first=0):
    """iq_ma of the deck run in target, and how many reruns a stopped transient needed."""
    target.mkdir(parents=True, exist_ok=True)
    (target / "cells.spice").write_text(netlist)
    env = dict(os.environ, SPICE_USERINIT_DIR=str(init.resolve()))
    variants = (deck, finer(deck), plain(deck), plain(finer(deck)))
    for attempt in range(first, len(variants)):
        text = variants[attempt]
        (target / "run.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=target, env=env, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (target / "run.log").write_text(log)
        if not stopped(log):
            break
    else:
        raise RuntimeError(f"the transient stopped in every variant in {target}")
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed in {target}")
    return figure(done.stdout), attempt


def run_sample(folder, target, init):
    """The signoff sample's own figure, or its reruns where its transient stopped."""
    log = (folder / "run.log").read_text()
    if not stopped(log):
        return figure(log), 0
    return run_deck(target, (folder / "run.sp").read_text(), (folder / "cells.spice").read_text(), init, first=1)


def run_masked(folder, block, target, init):
    return run_deck(target, (folder / "run.sp").read_text(), mask((folder / "cells.spice").read_text(), block), init)


def corner_rows(build, corner, jobs, only):
    out, folders = run_signoff(build, corner, jobs)
    init = out / "spice"
    samples = [run_sample(f, out / "retry" / f.name, init) for f in folders]
    total = stats([value for value, _ in samples])
    reruns = sum(again for _, again in samples)
    blocks = subckts((folders[0] / "cells.spice").read_text())
    if only != "all":
        unknown = [b for b in only.split(",") if b not in blocks]
        if unknown:
            raise ValueError(f"no cell {', '.join(unknown)} in the netlist")
        blocks = only.split(",")
    shares = {}
    with ThreadPoolExecutor(jobs) as pool:
        for block in blocks:
            runs = [pool.submit(run_masked, f, block, out / "blocks" / block / f.name, init) for f in folders]
            done = [r.result() for r in runs]
            shares[block] = stats([value for value, _ in done])["log_sigma"]
            reruns += sum(again for _, again in done)
    return total, shares, reruns


def table(results):
    lines = ["| corner | mean (mA) | mean - 3 sigma | mean + 3 sigma | sigma of ln Iq | largest share | reruns |",
             "|---|---|---|---|---|---|---|"]
    for corner, (total, shares, reruns) in results.items():
        top = largest(shares)
        lines.append(f"| {corner} | {total['mean']:.3f} | {total['lo']:.3f} | {total['hi']:.3f} | "
                     f"{total['log_sigma']:.3f} | {top} ({shares[top]:.3f}) | {reruns} |")
    names = list(next(iter(results.values()))[1])
    lines += ["", "Each block's own sigma of ln Iq (mismatch in that block alone, same seeds):", "",
              "| corner | " + " | ".join(names) + " |",
              "|---|" + "---|" * len(names)]
    for corner, (_, shares, _) in results.items():
        lines.append(f"| {corner} | " + " | ".join(f"{shares[n]:.3f}" for n in names) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) < 5:
        print(__doc__, file=sys.stderr)
        return 2
    md, build, jobs, only, corners = Path(argv[0]), Path(argv[1]), int(argv[2]), argv[3], argv[4:]
    results = {corner: corner_rows(build, corner, jobs, only) for corner in corners}
    head = ("# Open-loop quiescent current under mismatch\n\n"
            "Generated by tools/spread.py (`make spread`), every block extracted, "
            f"{SAMPLES} fixed seeds a corner, node K held at zero injection (bench iq_open: Iq over 5-10 us of a "
            f"transient from the operating point). A run whose transient stopped was run again with a {FINE}s maximum step, "
            "then without the solver aids rshunt and pivrel, then with both (last column: reruns over every run of the corner, "
            "block reruns too).\n\n")
    md.write_text(head + table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
