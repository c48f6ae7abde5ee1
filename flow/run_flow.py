#!/usr/bin/env python3
import argparse
import itertools
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
CORNERS = ("slow", "fast")
STAGES = Path("sky130hd", "jestra_ctrl", "base")


def fail(message):
    print(f"flow failed: {message}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not path.is_file():
        fail(f"{path} is missing")
    return path.read_text()


def clock_arrival_tcl():
    # the SDC's port budgets use the helper that signoff installs beside its command
    command = shutil.which("signoff")
    if not command:
        fail("signoff is not on PATH")
    path = Path(command).resolve().parent.parent / "sdc.tcl"
    if not path.is_file():
        fail(f"{path} is missing")
    return path


def run(work, channels=1):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    # the run ends with the timing report, so no GDS is merged
    target = work / "logs" / STAGES / "6_report.log"
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"WORK_HOME={work}", str(target)]
    if channels != 1:
        command.append(f"JESTRA_CHANNELS={channels}")
    # the flow's own make runs its stages one at a time, whatever make called this script
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    environment["CLOCK_ARRIVAL_TCL"] = str(clock_arrival_tcl())
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if done.returncode:
        fail(f"make exited with {done.returncode}, see {work / 'flow.log'}")


def route_violations(logs, reports):
    metrics = json.loads(read(logs / "5_2_route.json"))
    if "detailedroute__route__drc_errors" not in metrics:
        fail("5_2_route.json has no violation count")
    count = int(metrics["detailedroute__route__drc_errors"])
    listed = len(re.findall(r"(?m)^\s*violation type", read(reports / "5_route_drc.rpt")))
    if listed != count:
        fail(f"the router counted {count} violations and 5_route_drc.rpt lists {listed}")
    return count


def corner_slacks(logs, reports):
    found = {}
    for line in read(reports / "6_corner_slack.rpt").splitlines():
        match = re.fullmatch(r"(\w+) (setup|hold) (-?\d+\.\d+)", line.strip())
        if not match:
            fail(f"unparsed line in 6_corner_slack.rpt: {line!r}")
        found[match[1], match[2]] = float(match[3])
    if set(found) != set(itertools.product(CORNERS, ("setup", "hold"))):
        fail(f"6_corner_slack.rpt holds {sorted(found)}, not each corner's setup and hold")

    # the flow's own summary over both corners must agree
    metrics = json.loads(read(logs / "6_report.json"))
    for check in ("setup", "hold"):
        key = f"finish__timing__{check}__ws"
        worst = min(found[corner, check] for corner in CORNERS)
        if key not in metrics or abs(metrics[key] - worst) > 1e-3:
            fail(f"{key} in 6_report.json is {metrics.get(key)}, the corners give {worst}")
    return found


def derate_pct(results):
    # a derate line without a flag of a group covers that whole group
    groups = {"early", "late"}, {"cell_delay", "net_delay"}, {"clock", "data"}
    derates = {}
    for line in read(results / "6_1_fill.sdc").splitlines():
        if not line.startswith("set_timing_derate"):
            continue
        words = line.split()
        flags = {word[1:] for word in words[1:-1] if word.startswith("-")}
        if len(flags) != len(words) - 2 or not flags <= set().union(*groups) or not re.fullmatch(r"\d+\.\d+", words[-1]):
            fail(f"unparsed derate in 6_1_fill.sdc: {line!r}")
        chosen = [flags & group or (group if group is not groups[0] else set()) for group in groups]
        for key in itertools.product(*chosen):
            derates[key] = float(words[-1])
    if len(derates) != 8:
        fail(f"6_1_fill.sdc derates only {sorted(derates)}")
    return 100 * min(1 - value if key[0] == "early" else value - 1 for key, value in derates.items())


def main():
    parser = argparse.ArgumentParser(description="The controller through OpenROAD-flow-scripts, with its route and slack figures.")
    parser.add_argument("work", nargs="?", help="run folder (default $SIGNOFF_DIR, else build/flow)")
    parser.add_argument("--channels", type=int, default=1, help="CHANNELS of the controller (default 1, the channel's)")
    options = parser.parse_args()
    if options.channels < 1:
        fail(f"--channels must be 1 or more, not {options.channels}")
    work = Path(options.work or os.environ.get("SIGNOFF_DIR", "build/flow")).resolve()
    run(work, options.channels)

    logs, reports, results = (work / folder / STAGES for folder in ("logs", "reports", "results"))
    slacks = corner_slacks(logs, reports)
    figures = {
        "route_violations": route_violations(logs, reports),
        "setup_slack_ns": min(slacks[corner, "setup"] for corner in CORNERS),
        "hold_slack_ns": min(slacks[corner, "hold"] for corner in CORNERS),
        "derate_pct": derate_pct(results),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
