#!/usr/bin/env python3
"""Read route violations from the flow's reports and time the routed sequencer at each corner."""

import os
import re
import subprocess
import sys


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error}")


def route_violations(reports, logs):
    drc = read(os.path.join(reports, "5_route_drc.rpt"))
    drc_count = len(re.findall(r"^\s*violation type:", drc, flags=re.M))

    # The report is empty when the router is clean, so its own final count must agree.
    logged = re.findall(r"Number of violations = (\d+)\.", read(os.path.join(logs, "5_2_route.log")))
    if not logged:
        raise FlowError("no violation count in the detailed route log")
    if int(logged[-1]) != drc_count:
        raise FlowError(f"route log gives {logged[-1]} violations, the DRC report {drc_count}")

    unrouted = re.findall(r"^unrouted_nets (\d+)$", read(os.path.join(reports, "5_route_unrouted.rpt")), flags=re.M)
    if len(unrouted) != 1:
        raise FlowError("no unrouted net count in 5_route_unrouted.rpt")
    return drc_count + int(unrouted[0])


def slack(root, results, lib, log_path):
    environment = dict(os.environ, SLACK_LIB=lib, SLACK_RESULTS=results, SEQUENCER_ROOT=root)
    with open(log_path, "w") as log:
        status = subprocess.run(["sta", "-no_init", "-exit", os.path.join(root, "rtl/flow/slack.tcl")],
                                env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    text = read(log_path)
    if status != 0 or re.search(r"^Error", text, flags=re.M):
        raise FlowError(f"OpenSTA failed on {lib}, see {log_path}")

    # Only a tie cell's spare output may lack parasitics, because its net has no wire.
    match = re.search(r"Found (\d+) unannotated drivers\.\n((?: \S+\n)*)", text)
    if not match:
        raise FlowError(f"no parasitic annotation report in {log_path}")
    unannotated = [pin for pin in match.group(2).split() if not re.search(r"/(HI|LO)$", pin)]
    if unannotated:
        raise FlowError(f"drivers without parasitics: {' '.join(unannotated)}")

    figures = {}
    for kind in ("max", "min"):
        found = re.findall(rf"^worst slack {kind} (-?\d+(?:\.\d+)?)$", text, flags=re.M)
        if len(found) != 1:
            raise FlowError(f"no worst {kind} slack in {log_path}")
        figures[kind] = float(found[0])
    return figures


def flow_variable(root, work, name):
    makefile = os.path.join(os.environ.get("FLOW_HOME", "/opt/orfs/flow"), "Makefile")
    command = ["make", "-s", "-f", makefile, f"DESIGN_CONFIG={root}/rtl/flow/config.mk",
               f"WORK_HOME={work}/orfs", f"SEQUENCER_ROOT={root}", f"print-{name}"]
    output = subprocess.run(command, capture_output=True, text=True, cwd=work).stdout
    match = re.search(rf"^{name}: (\S+)$", output, flags=re.M)
    if not match or not os.path.isfile(match.group(1)):
        raise FlowError(f"the flow gives no single Liberty file for {name}")
    return match.group(1)


def main(argv):
    if len(argv) != 3:
        print("usage: figures.py PROJECT_ROOT WORK_DIR", file=sys.stderr)
        return 2
    root, work = argv[1], argv[2]
    base = os.path.join("sky130hd", "sequencer", "base")
    results = os.path.join(work, "orfs", "results", base)
    reports = os.path.join(work, "orfs", "reports", base)
    logs = os.path.join(work, "orfs", "logs", base)
    try:
        if not re.search(r"\bsky130_fd_sc_hd__dlclkp_\d+\b", read(os.path.join(results, "6_final.v"))):
            raise FlowError("the clock gate is no longer a dlclkp cell in the routed netlist")
        lines = [f"route_violations = {route_violations(reports, logs)}"]
        for corner in ("slow", "fast"):
            lib = flow_variable(root, work, f"{corner.upper()}_LIB_FILES")
            figures = slack(root, results, lib, os.path.join(work, f"sta_{corner}.log"))
            lines.append(f"setup_slack_{corner}_ns = {figures['max']:.4f}")
            lines.append(f"hold_slack_{corner}_ns = {figures['min']:.4f}")
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
