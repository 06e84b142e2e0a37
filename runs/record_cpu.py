"""Writes runs/cpu.csv from the run folders of a whole signoff run.

Each ngspice run is single-threaded, so the time from its deck being written to its
log being closed is its CPU time to within the load of the other runs sharing the cores.
A command bench runs its simulations one after another, so its header and its log
bound its time in the same way.
"""

import argparse
import csv
import statistics
import sys
from pathlib import Path


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output", type=Path)
    parser.add_argument("spec_folders", type=Path, nargs="+", help="build/signoff/NAME/spec of a whole run")
    parser.add_argument("--run", required=True, help="name of the run, written into the file")
    arguments = parser.parse_args()

    rows = []
    benches = []
    for folder in arguments.spec_folders:
        if not folder.is_dir():
            sys.exit(f"{folder}: no such run folder")
        configuration = folder.parent.name
        benches += [(configuration, path) for path in sorted(folder.iterdir()) if path.is_dir()]
    for configuration, bench in benches:
        minutes = []
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            deck, log = run / "run.sp", run / "run.log"
            if not deck.exists():
                deck, log = run / "header.spice", run / "command.log"
            if not deck.exists() or not log.exists():
                sys.exit(f"{run}: no deck or no log, so the run's time cannot be read")
            minutes.append((log.stat().st_mtime - deck.stat().st_mtime) / 60)
        if not minutes:
            sys.exit(f"{bench}: no runs")
        rows.append((f"{configuration}/{bench.name}", len(minutes), statistics.mean(minutes), max(minutes), sum(minutes)))

    with open(arguments.output, "w", newline="") as handle:
        handle.write(f"# written by runs/record_cpu.py from the run folders of {arguments.run}\n")
        writer = csv.writer(handle)
        writer.writerow(["configuration/bench", "runs", "mean_minutes", "longest_minutes", "total_minutes"])
        for name, count, mean, longest, total in rows:
            writer.writerow([name, count, f"{mean:.2f}", f"{longest:.2f}", f"{total:.1f}"])


if __name__ == "__main__":
    main()
