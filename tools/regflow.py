#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# regflow.py  pommel_reg through the stock OpenROAD flow
# ------------------------------------------------------------------------------
"""Synthesises, places, builds the clock trees and routes rtl/pommel_reg.sv with the
stock ORFS flow for ihp-sg13g2 ($FLOW_HOME, corners slow and fast), then times the
routed block in OpenROAD on its OpenRCX extraction, at each corner, under
rtl/pommel_reg.sdc and its 5% derate. Prints route_violations (the detailed router's
last count plus the antenna checker's net violations), setup_slack_ns and
hold_slack_ns (the worst of both corners) and each corner's slacks.

Every figure comes from a report of this run: a missing or unreadable report, a
section without a path, or a missing derate stops the script with exit 1.

Usage: python3 tools/regflow.py [RUN_DIR]   (default build/regflow, emptied first)
"""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("slow", "fast")
CHECKS = (("setup", "max"), ("hold", "min"))
DERATE = ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500")

#---- flow configuration ---------------------------------------------------------
# The die leaves room for the platform's power ring and TopMetal1 straps (85 um core). ABC's
# clock period is given here, since the platform reads it only from a literal -period in the SDC.
# CTS builds trees on the two clock nets alone: traced through csn's enable logic, it took
# that logic for clock gates and balanced it with some 400 delay buffers, which did not legalise.
CONFIG = """\
export DESIGN_NAME            = pommel_reg
export DESIGN_NICKNAME        = pommel_reg
export PLATFORM               = ihp-sg13g2
export VERILOG_FILES          = {root}/rtl/pommel_reg.sv
export SDC_FILE               = {root}/rtl/pommel_reg.sdc
export SYNTH_HDL_FRONTEND     = slang
export ABC_CLOCK_PERIOD_IN_PS = 100000
export CORNERS                = slow fast
export HOLD_SLACK_MARGIN      = 0.1
export DIE_AREA               = 0 0 120 120
export CORE_AREA              = 17.5 17.5 102.5 102.5
export PLACE_DENSITY          = 0.6
export CTS_ARGS               = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 -sink_clustering_size 8 -clk_nets {{sclk csn}}
export FILL_CELLS             = sg13g2_fill_1 sg13g2_fill_2
"""

#---- sign-off timing --------------------------------------------------------------
STA = """\
define_corners slow fast
read_liberty -corner slow {platform}/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast {platform}/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db {results}/5_route.odb
read_sdc {root}/rtl/pommel_reg.sdc
set_propagated_clock [all_clocks]
write_sdc {run}/signoff.sdc

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {platform}/rcx_patterns.rules
write_spef {run}/pommel_reg.spef
read_spef {run}/pommel_reg.spef

check_setup -verbose
set report {run}/timing.rpt
close [open $report w]
foreach corner {{slow fast}} {{
    foreach {{check type}} {{setup max hold min}} {{
        set out [open $report a]
        puts $out "==== $check $corner"
        close $out
        report_checks -path_delay $type -corner $corner -group_path_count 3 -format full >> $report
    }}
}}
"""


#---- report readers -----------------------------------------------------------------
def last_count(text, pattern, what):
    """The integer of the last line matching pattern (one group); ValueError if there is none."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise ValueError(f"no {what} in the report")
    return int(found[-1])


def route_violations(route_log, drc_report):
    """Violations left by detailed routing: the router's last count, checked against its DRC
    report, plus the antenna checker's last count of nets."""
    drt = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "router count")
    antenna = last_count(route_log, r"\[INFO ANT-0002\] Found (\d+) net violations\.", "antenna count")
    listed = len(re.findall(r"^[ \t]*violation type:", drc_report, re.MULTILINE))
    if listed != drt:
        raise ValueError(f"the DRC report lists {listed} violations, the router counted {drt}")
    return drt + antenna


def worst_slacks(report):
    """{(check, corner): worst slack in ns} from the sections '==== CHECK CORNER' of timing.rpt.
    Every check and corner must be present once, with at least one path."""
    sections = re.split(r"^==== (\w+) (\w+)[ \t]*$", report, flags=re.MULTILINE)
    slacks = {}
    for check, corner, body in zip(sections[1::3], sections[2::3], sections[3::3]):
        key = (check, corner)
        if key in slacks:
            raise ValueError(f"{check} at {corner} reported twice")
        values = re.findall(r"^[ \t]*(\S+)[ \t]+slack \((?:MET|VIOLATED)\)[ \t]*$", body, re.MULTILINE)
        if not values:
            raise ValueError(f"no path in the {check} report at {corner}")
        slacks[key] = min(float(v) for v in values)
    missing = [f"{c} {k}" for c, _ in CHECKS for k in CORNERS if (c, k) not in slacks]
    if missing:
        raise ValueError(f"no report for {', '.join(missing)}")
    return slacks


#---- flow -----------------------------------------------------------------------------
def run(command, log, cwd=None):
    """Runs command with its output in log; raises with the log's tail if it fails."""
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=cwd)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-15:]
        raise RuntimeError(f"{command[0]} exited with {result.returncode}:\n" + "\n".join(tail))


def main(argv):
    start = time.monotonic()
    run_dir = Path(argv[1] if len(argv) > 1 else ROOT / "build/regflow").resolve()
    try:
        if not os.environ.get("FLOW_HOME"):
            raise RuntimeError("FLOW_HOME does not name the ORFS flow")
        flow_home = Path(os.environ["FLOW_HOME"])
        platform = flow_home / "platforms/ihp-sg13g2"
        results = run_dir / "results/ihp-sg13g2/pommel_reg/base"
        logs = run_dir / "logs/ihp-sg13g2/pommel_reg/base"
        reports = run_dir / "reports/ihp-sg13g2/pommel_reg/base"

        shutil.rmtree(run_dir, ignore_errors=True)
        run_dir.mkdir(parents=True)
        (run_dir / "config.mk").write_text(CONFIG.format(root=ROOT))
        (run_dir / "sta.tcl").write_text(STA.format(platform=platform, results=results, root=ROOT, run=run_dir))

        run(["make", "-C", str(flow_home), f"DESIGN_CONFIG={run_dir}/config.mk", f"WORK_HOME={run_dir}",
             "NUM_CORES=2", "route"], run_dir / "flow.log")
        run(["openroad", "-exit", "-no_init", str(run_dir / "sta.tcl")], run_dir / "sta.log")

        sdc = (run_dir / "signoff.sdc").read_text()
        if not all(line in sdc for line in DERATE):
            raise ValueError("the 5% derate is not in the timed constraints")
        violations = route_violations((logs / "5_2_route.log").read_text(),
                                      (reports / "5_route_drc.rpt").read_text())
        slacks = worst_slacks((run_dir / "timing.rpt").read_text())
    except (OSError, RuntimeError, ValueError) as error:
        print(f"regflow: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    for check, _ in CHECKS:
        for corner in CORNERS:
            print(f"{check}_slack_{corner}_ns = {slacks[(check, corner)]:.3f}")
        print(f"{check}_slack_ns = {min(slacks[(check, c)] for c in CORNERS):.3f}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"regflow: wall {time.monotonic() - start:.0f} s, cpu {used.ru_utime + used.ru_stime:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
