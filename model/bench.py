#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py  the model bench: block runs, fit, model, transistor THD
# ------------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import pommel_model as model  # noqa: E402
from spectrum import harmonics, relative_error_pct, thd  # noqa: E402

ROOT = Path.cwd()
DECKS = Path(__file__).resolve().parent / "decks"
SEEDS = 16
FREQUENCY = 100e3
AMPLITUDE = 0.040
IX = 22.5e-6
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


class BenchError(RuntimeError):
    pass


# ---- runs ---------------------------------------------------------------------
def spice(folder, deck, header="header.spice", text=None):
    """Run one deck of model/decks in folder; its figures as a dict. Any failure raises."""
    body = (text if text is not None else (DECKS / deck).read_text())
    body = body.replace(".include header.spice", f".include {header}")
    name = Path(deck).stem + ("" if header == "header.spice" else "_" + Path(header).stem)
    (folder / f"{name}.sp").write_text(body)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0 or re.search(r"^\s*Error\b|simulation\(s\) aborted|timestep too small|is not available", text,
                                re.M | re.I):
        raise BenchError(f"ngspice failed on {name}.sp (see {log})")
    return figures(text)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            continue
    return found


def need(found, name, where):
    value = found.get(name)
    if value is None or not np.isfinite(value):
        raise BenchError(f"no {name} from {where}")
    return value


def table(path, columns, width=2):
    """A wrdata file as its scale and columns; wrdata repeats the scale before each vector,
    which takes width 3 when complex."""
    if not path.exists():
        raise BenchError(f"no waveform {path.name}")
    try:
        data = np.atleast_2d(np.loadtxt(path))
    except ValueError as error:
        raise BenchError(f"unreadable waveform {path.name}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != width * columns or not np.all(np.isfinite(data)):
        raise BenchError(f"waveform {path.name} has {data.shape} values, {columns} columns expected")
    if width == 3:
        return data[:, 0], data[:, 1::3] + 1j * data[:, 2::3]
    return data[:, 0], data[:, 1::2]


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch libraries and a fixed seed."""
    text = re.sub(r"^(\.lib\s+\S+\s+(mos|res)_\w+?)$", r"\1_mismatch", header, flags=re.M)
    text = re.sub(r"seed=\d+", f"seed={seed}", text)
    if text.count("_mismatch") < 3:
        raise BenchError("the header names no MOS and resistor libraries to switch to mismatch")
    return text


def subcircuit(path, name):
    """One .subckt of a netlist file, as the run folder's own file holds it."""
    text = (ROOT / path).read_text()
    found = re.search(rf"^\.subckt {name}\b.*?^\.ends {name}\b", text, re.M | re.S)
    if not found:
        raise BenchError(f"no {name} in {path}")
    return found.group(0) + "\n"


# ---- fit ----------------------------------------------------------------------
def fitted(folder, vdd):
    """The stage, cross-current loop and outer loop fitted to the block runs in folder."""
    rk = need(figures((folder / "stage.log").read_text()), "rk_kohm", "stage.sp") * 1e3
    _, columns = table(folder / "stage_sweep.txt", 10)
    out, r, gh, rep, gl, repl, ihi, ivo, isns, ivd = columns.T
    sweep = dict(out=out, r=r, gh=gh, rep=rep, gl=gl, repl=repl, ihi=ihi, iout=ivo - ivd, isns=isns)
    stage = model.Stage(sweep, vdd, rk)

    scale, columns = table(folder / "xsense_sweep.txt", 2)
    loop = model.CrossLoop(scale, columns[:, 0], columns[:, 1])

    frequency, columns = table(folder / "loop_ac.txt", 3, width=3)
    r_ac, out_ac, inn_ac = columns.T
    outer = model.OuterLoop(frequency, r_ac / -inn_ac, out_ac / r_ac)
    return stage, loop, outer


# ---- bench --------------------------------------------------------------------
def main():
    started = time.process_time()
    folder = Path(os.environ["SIGNOFF_DIR"]) / "model"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    (folder / "header.spice").write_text(header)
    shutil.copy(os.environ["SIGNOFF_NETLIST"], folder / "cells.spice")
    # pommel_open without the register's hook-up; the bridge's hold is a schematic cell
    (folder / "pommel_open.spice").write_text(subcircuit("spice/pommel.spice", "pommel_open"))
    (folder / "pommel_bridge_open.spice").write_text(subcircuit("spice/pommel_bridge.spice", "pommel_bridge_open"))
    (folder / "bridge_hold.spice").write_text(subcircuit("spice/bridge_hold.spice", "bridge_hold"))
    shutil.copy(ROOT / "benches" / "nodeset_open.inc", folder / "nodeset_open.inc")
    shutil.copy(ROOT / "benches" / "nodeset_bridge.inc", folder / "nodeset_bridge.inc")
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # block runs
    found = spice(folder, "stage.sp")
    vk = need(found, "gh_rest_v", "stage.sp")
    (folder / "levels.inc").write_text(f".param vk={vk:.6f}\n")
    spice(folder, "xsense.sp")
    found = spice(folder, "loop.sp")
    vos_systematic = need(found, "vos_sys_mv", "loop.sp")
    stage, loop, outer = fitted(folder, vdd)
    noise_frequency, columns = table(folder / "loop_noise.txt", 1)
    noise = model.noise_uv(noise_frequency, columns[:, 0])
    density = float(np.interp(FREQUENCY, noise_frequency, columns[:, 0])) * 1e9

    # mismatch samples, and the nominal blocks at rest
    found_spread = spice(folder, "spread.sp")
    samples = []
    for seed in range(1, SEEDS + 1):
        name = f"header_mc{seed}.spice"
        (folder / name).write_text(mismatch_header(header, seed))
        found = spice(folder, "spread.sp", header=name)
        samples.append([need(found, key, f"spread.sp, seed {seed}")
                        for key in ("iq_ma", "ksense", "ik_ua", "vos_mv")])
    samples = np.array(samples)

    # transistors' THD
    spice(folder, "thd.sp")
    time_points, columns = table(folder / "thd_wave.txt", 2)
    thd_spice = 100 * thd(harmonics(time_points, columns[:, 0], FREQUENCY, periods=2))
    if corner == "tt":
        spice(folder, "thd_bridge.sp")
        time_points, columns = table(folder / "thd_bridge_wave.txt", 2)
        bridge_spice = 100 * thd(harmonics(time_points, columns[:, 0], FREQUENCY, periods=2))

    # model
    thd_model = model.thd_pct(stage, outer, loop, AMPLITUDE, FREQUENCY)
    thd_low = model.thd_pct(stage, outer, loop, AMPLITUDE, FREQUENCY / 10)
    _, injection, smaller = model.drive(stage, outer, loop, AMPLITUDE, FREQUENCY)
    iq, ik_rest = model.quiescent(stage, loop)
    nominal_offset = loop.input_offset(need(found_spread, "ik_ua", "spread.sp") * 1e-6, IX)
    iq_open = model.quiescent(stage, loop, ik=0.0)[0]
    iq_samples = np.array([model.closed_loop_iq(stage, loop, s[0] * 1e-3, s[1],
                                                loop.input_offset(s[2] * 1e-6, IX) - nominal_offset)
                           for s in samples])
    iq_low, iq_high = model.three_sigma(iq_samples)
    log_spread = np.std(np.log(iq_samples), ddof=1)
    pm, ugf = outer.margins()

    # bridge, sides alike and every pair of samples
    bridge = model.bridge_thd_pct(model.Side(stage, outer, loop), model.Side(stage, outer, loop),
                                  AMPLITUDE, FREQUENCY)
    mismatch = bridge_mismatch(stage, loop, samples, found_spread)
    bridge_worst, (first, second) = model.worst_bridge_thd_pct(stage, outer, loop, mismatch, AMPLITUDE, FREQUENCY)

    print(f"thd_pct = {thd_model:.5g}")
    print(f"thd_spice_pct = {thd_spice:.5g}")
    print(f"thd_err_pct = {relative_error_pct(thd_model, thd_spice):.4g}")
    print(f"thd_10k_pct = {thd_low:.5g}")
    print(f"bridge_thd_pct = {bridge:.5g}")
    print(f"bridge_thd_mc_pct: the largest over the {SEEDS * (SEEDS - 1) // 2} pairs of two different samples,"
          f" here samples {first + 1} and {second + 1}")
    print(f"bridge_thd_mc_pct = {bridge_worst:.5g}")
    if corner == "tt":
        print(f"bridge_thd_spice_pct = {bridge_spice:.5g}")
        print(f"bridge_thd_err_pct = {relative_error_pct(bridge, bridge_spice):.4g}")
    print(f"iq_ma = {iq * 1e3:.5g}")
    print(f"iq_open_ma = {iq_open * 1e3:.5g}")
    print(f"iq_low_ma = {iq_low * 1e3:.5g}")
    print(f"iq_high_ma = {iq_high * 1e3:.5g}")
    print(f"iq_sigma_ln = {log_spread:.4g}")
    print(f"ik_rest_ua = {ik_rest * 1e6:.4g}")
    print(f"ik_drive_ua = {injection * 1e6:.4g}")
    print(f"ix_drive_ma = {smaller * 1e3:.4g}")
    print(f"offset_mv = {model.worst_offset(samples[:, 3]):.4g}")
    print(f"offset_sys_mv = {vos_systematic:.4g}")
    print("output noise: an estimate from .noise of core_amp, buf_hi and out_core as a follower at rest,"
          " 1 kHz to 1 MHz (noise_uv, rms) and at 100 kHz (noise_nv, per root hertz)")
    print(f"noise_uv = {noise:.4g}")
    print(f"noise_nv = {density:.4g}")
    print(f"pm_deg = {pm:.4g}")
    print(f"ugf_mhz = {ugf / 1e6:.4g}")
    print(f"loop_gain_100k = {abs(outer.loop_gain(FREQUENCY)):.4g}")
    print(f"core_fit_error = {outer.core_error:.3g}")
    print(f"stage_fit_error = {outer.stage_error:.3g}")
    print(f"cpu_s = {time.process_time() - started + children_cpu():.4g}")


def bridge_mismatch(stage, loop, samples, nominal):
    """A row a sample for the bridge's sides: stage offset, sense offset and input offset.

    Each is the sample's own, against the nominal blocks' run at rest.
    """
    iq = need(nominal, "iq_ma", "spread.sp")
    sense = loop.input_offset(need(nominal, "ik_ua", "spread.sp") * 1e-6, IX)
    offset = need(nominal, "vos_mv", "spread.sp")
    return np.array([[model.stage_offset(stage, loop, s[0] / iq),
                      loop.input_offset(s[2] * 1e-6, IX) - sense,
                      (s[3] - offset) * 1e-3] for s in samples])


def children_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except (BenchError, ValueError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
