#!/usr/bin/env python3
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STAGES = "sky130hd/sequencer/base"
CORES = "2"

# Each corner is timed in a session of its own, with only that corner's Liberty loaded
STA_SCRIPT = """\
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
puts "CHECK BEGIN"
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
puts "CHECK END"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    pass


# REPORT PARSING
def last_count(text, pattern, what):
    counts = re.findall(pattern, text, re.MULTILINE)
    if not counts:
        raise FlowError(f"no {what} found")
    return int(counts[-1])


def route_violations(route_log, drc_report):
    count = last_count(route_log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", "detailed routing result")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.MULTILINE))
    if listed != count:
        raise FlowError(f"the DRC report lists {listed} violations where the routing log counts {count}")
    return count


def antenna_violations(route_log):
    return last_count(route_log, r"\[INFO ANT-0001\] Found (\d+) pin violations\.", "antenna check")


def worst_slacks(sta_output):
    check = re.search(r"^CHECK BEGIN\n(.*?)^CHECK END$", sta_output, re.MULTILINE | re.DOTALL)
    if check is None:
        raise FlowError("the timing session did not reach its constraint check")
    if check.group(1).strip():
        raise FlowError("check_setup reports:\n" + check.group(1).strip())
    slacks = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (\S+)$", sta_output, re.MULTILINE)
        if len(found) != 1:
            raise FlowError(f"expected one worst {kind} slack, found {len(found)}")
        try:
            value = float(found[0])
        except ValueError:
            raise FlowError(f"worst {kind} slack is not a number: {found[0]}") from None
        if not math.isfinite(value):
            raise FlowError(f"worst {kind} slack is {found[0]}, so no path is timed")
        slacks[kind] = value
    return slacks["max"], slacks["min"]


def need(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path


def read(path):
    return need(path).read_text(errors="replace")


# FLOW
def run(command, env, log):
    with open(log, "w") as out:
        result = subprocess.run(command, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-40:])
        raise FlowError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")


def corner_libraries(make, env):
    names = ["SLOW_LIB_FILES", "FAST_LIB_FILES"]
    result = subprocess.run(make + [f"print-{name}" for name in names], env=env,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise FlowError("the flow's variables can't be read:\n" + result.stderr)
    libraries = {}
    for name in names:
        found = re.search(rf"^{name}: (\S+)\s*$", result.stdout, re.MULTILINE)
        if found is None:
            raise FlowError(f"{name} must name exactly one Liberty file")
        libraries[name.split("_")[0].lower()] = Path(found.group(1))
    return libraries


def flow_environment(environment, home):
    """The tools' environment. KLayout writes its settings to /.klayout when HOME is empty, so the tools get a
    home in the work folder. The flow's make must not inherit the project make's jobs and output sync, or it
    loses the order of its floorplan steps (no rule for 2_1_floorplan.sdc), so the parent's make variables
    are dropped."""
    kept = {name: value for name, value in environment.items()
            if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    return kept | {"HOME": str(home)}


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the ORFS flow")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"missing tool: {tool}")

    # Every run starts from an empty work folder, so no stage or report is left from an earlier one.
    signoff_dir = os.environ.get("SIGNOFF_DIR")
    work = Path(signoff_dir) / "orfs" if signoff_dir else ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    (work / "home").mkdir(parents=True)

    env = flow_environment(os.environ, work / "home")
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={CORES}"]

    libraries = corner_libraries(make, env)
    run(make + ["finish"], env, work / "make.log")

    results = work / "results" / STAGES
    reports = work / "reports" / STAGES
    logs = work / "logs" / STAGES
    route_log = read(logs / "5_2_route.log")
    need(reports / "drt_antennas.log")
    drc = route_violations(route_log, read(reports / "5_route_drc.rpt"))
    antenna = antenna_violations(route_log)
    print(f"routing DRC {drc}, antenna {antenna}", file=sys.stderr)

    script = work / "sta.tcl"
    script.write_text(STA_SCRIPT)
    slacks = {}
    for corner, library in libraries.items():
        for path in (library, results / "6_final.odb", results / "6_final.spef"):
            need(path)
        corner_env = dict(env, STA_LIBERTY=str(library), STA_ODB=str(results / "6_final.odb"),
                          STA_SDC=str(SDC), STA_SPEF=str(results / "6_final.spef"))
        log = work / f"sta_{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], corner_env, log)
        slacks[corner] = worst_slacks(read(log))
        print(f"{corner}: setup {slacks[corner][0]:.4f} ns, hold {slacks[corner][1]:.4f} ns", file=sys.stderr)

    print(f"violations = {drc + antenna}")
    print(f"setup_slack_ns = {slacks['slow'][0]:.4f}")
    print(f"hold_slack_ns = {slacks['fast'][1]:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
