#!/usr/bin/env python3
"""drytwin_ctrl through the stock OpenROAD flow, and the routed design's figures."""

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "drytwin_ctrl.sdc"
DESIGN = "drytwin_ctrl"
PLATFORM = "ihp-sg13g2"
CORES = 2
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner alone on the routed design. The SDC sets loads, so the
# parasitics are read again after it.
TIMING_TCL = """\
read_db {odb}
read_liberty {liberty}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
read_spef {spef}
report_checks -path_delay min_max -group_path_count 5 -digits 3 -format full_clock_expanded
puts "drytwin setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "drytwin hold [sta::format_time [sta::worst_slack_cmd min] 4]"
"""


class FlowError(Exception):
    pass


def stage_dir(kind):
    return WORK / kind / PLATFORM / DESIGN / "base"


def flow_home():
    home = os.environ.get("FLOW_HOME", "")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the stock flow")
    return Path(home)


def quiet_environment():
    # The calling make's flags and variables must not reach the stock flow's make
    environment = dict(os.environ)
    for name in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES"):
        environment.pop(name, None)
    return environment


def run_logged(command, log_path, what):
    with open(log_path, "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=quiet_environment()).returncode
    if status != 0:
        raise FlowError(f"{what} stopped with status {status} (log: {log_path})")


def run_flow():
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)
    command = [
        "make", "-C", str(flow_home()),
        f"DESIGN_CONFIG={CONFIG}",
        f"WORK_HOME={WORK}",
        f"RESULTS_DIR={stage_dir('results')}",
        f"LOG_DIR={stage_dir('logs')}",
        f"OBJECTS_DIR={stage_dir('objects')}",
        f"REPORTS_DIR={stage_dir('reports')}",
        f"NUM_CORES={CORES}",
        "route",
    ]
    try:
        run_logged(command, WORK / "flow.log", "the flow")
    except FlowError:
        (stage_dir("results") / "5_route.odb").unlink(missing_ok=True)
        raise


# Figures

def route_violations(report_text, log_text):
    """Violations in the detailed router's report, checked against its log's last count."""
    counted = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    logged = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log_text)
    if not logged:
        raise FlowError("the detailed route log gives no violation count")
    if int(logged[-1]) != counted:
        raise FlowError(f"the route report lists {counted} violations and its log {logged[-1]}")
    return counted


def corner_slacks(text):
    """Setup and hold slack (ns) printed by one corner's timing run."""
    slacks = {}
    for check in ("setup", "hold"):
        found = re.findall(rf"^drytwin {check} (\S+)$", text, re.M)
        if len(found) != 1:
            raise FlowError(f"no single {check} slack in the timing log")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"{check} slack '{found[0]}' is not a number") from None
        # OpenSTA reports an endpoint-free check as a huge slack
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{check} slack {found[0]} means nothing was timed")
        slacks[check] = value
    return slacks


def worst_slacks(by_corner):
    if not by_corner:
        raise FlowError("no corner was timed")
    return {check: min(slacks[check] for slacks in by_corner.values()) for check in ("setup", "hold")}


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def time_corner(corner):
    platform = flow_home() / "platforms" / PLATFORM
    script = WORK / f"timing_{corner}.tcl"
    log = WORK / f"timing_{corner}.log"
    script.write_text(TIMING_TCL.format(
        odb=stage_dir("results") / "5_route.odb",
        liberty=platform / "lib" / LIBERTY[corner],
        rules=platform / "rcx_patterns.rules",
        spef=WORK / f"timing_{corner}.spef",
        sdc=SDC,
    ))
    run_logged(["openroad", "-exit", "-no_init", "-no_splash", "-threads", "1", str(script)],
               log, f"timing at {corner}")
    return corner_slacks(read_text(log))


def figures():
    violations = route_violations(read_text(stage_dir("reports") / "5_route_drc.rpt"),
                                  read_text(stage_dir("logs") / "5_2_route.log"))
    worst = worst_slacks({corner: time_corner(corner) for corner in LIBERTY})
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.3f}")
    print(f"hold_slack_ns = {worst['hold']:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", choices=("run", "figures"))
    step = parser.parse_args().step
    try:
        run_flow() if step == "run" else figures()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
