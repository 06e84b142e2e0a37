"""Writes runs/cpu.csv from the folders of a whole CI run.

signoff writes NAME.log.cmd for every tool it queues, and the tool writes NAME.log from its start
to its end. The .cmd file and the run's deck are written when the run is queued, not when it
starts, so each tool is timed from the creation of its log to the log's last write. Every tool
that signoff starts is single-threaded (ngspice runs with one thread, a command bench runs its
simulations one after another), so that span is its CPU time to within the load of the other runs
sharing the cores. Every such span under the given folders is counted: each bench's runs with their
post scripts, the faults' reruns, and extraction, LVS and DRC, so the total is what signoff spent.
The whole run's CPU from the kernel, as .ci/run prints it, goes on a line of its own.
"""

import argparse
import csv
import statistics
import subprocess
import sys
from pathlib import Path

# the log that a run folder's own simulation writes, deck or command bench
RUN_LOGS = ("run.log", "command.log")


def span_minutes(command):
    log = command.with_suffix("")
    if not log.exists():
        sys.exit(f"{command}: no {log.name} beside it, so the tool's time cannot be read")
    # GNU stat gives the creation time (0 where the file system keeps none)
    result = subprocess.run(["stat", "--format=%.3W %.3Y", str(log)], capture_output=True, text=True)
    try:
        born, written = (float(field) for field in result.stdout.split())
    except ValueError:
        sys.exit(f"{log}: stat gave no creation and modification time ({result.stderr.strip()})")
    if born <= 0:
        sys.exit(f"{log}: the file system keeps no creation time, so the tool's start cannot be read")
    if written < born:
        sys.exit(f"{log}: last written before it was created")
    return (written - born) / 60


def label(folder, root):
    # build/signoff/hoist_pump/spec/regulate reads hoist_pump/regulate
    return "/".join(part for part in folder.relative_to(root).parts if part != "spec")


def collect(folders):
    """Minutes of each run or tool, grouped by bench folder or by tool folder."""
    groups = {}
    for folder in folders:
        if not folder.is_dir():
            sys.exit(f"{folder}: no such run folder")
        root = folder.parent
        commands = sorted(folder.rglob("*.log.cmd"))
        if not commands:
            sys.exit(f"{folder}: no tool was started there")
        runs = set()
        for command in commands:
            if command.name[:-4] not in RUN_LOGS:
                continue
            if any((command.parent / name).exists() for name in ("run.sp", "header.spice")):
                runs.add(command.parent)
            elif (command.parent / "run").is_dir():
                # a fault's own signoff run, whose tools are counted one by one in its run folder
                continue
            else:
                sys.exit(f"{command}: neither a bench run nor a fault's run")
        for command in commands:
            if command.name[:-4] in RUN_LOGS and command.parent not in runs:
                continue
            if command.parent in runs:
                # a run and its post script are one run of the bench
                key = label(command.parent.parent, root)
                groups.setdefault(key, {}).setdefault(command.parent, 0.0)
                groups[key][command.parent] += span_minutes(command)
            else:
                key = f"{label(command.parent, root)}/{command.name[:-8]}"
                groups.setdefault(key, {})[command] = span_minutes(command)
    return groups


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("folders", type=Path, nargs="+", help="build/signoff/NAME of each configuration run")
    parser.add_argument("--run", required=True, help="name of the run, written into the file")
    parser.add_argument("--ci-cpu-minutes", type=float, required=True,
                        help="user plus system CPU of all children that .ci/run printed at its end")
    arguments = parser.parse_args()

    groups = collect(arguments.folders)
    rows = []
    for name in sorted(groups):
        minutes = list(groups[name].values())
        rows.append((name, len(minutes), statistics.mean(minutes), max(minutes), sum(minutes)))

    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# written by runs/record_cpu.py from the run folders of {arguments.run}\n")
        handle.write("# each run's span from the creation of its log to its last write; faults' reruns and "
                     "signoff's own tools are listed under their folders\n")
        writer = csv.writer(handle)
        writer.writerow(["configuration/bench", "runs", "mean_minutes", "longest_minutes", "total_minutes"])
        for name, count, mean, longest, total in rows:
            writer.writerow([name, count, f"{mean:.2f}", f"{longest:.2f}", f"{total:.1f}"])
        writer.writerow(["total of the runs above", sum(row[1] for row in rows), "", "",
                         f"{sum(row[4] for row in rows):.1f}"])
        writer.writerow(["whole .ci/run, user plus system CPU of all children", "", "", "",
                         f"{arguments.ci_cpu_minutes:.1f}"])


if __name__ == "__main__":
    main()
