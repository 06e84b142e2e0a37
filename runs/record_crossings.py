#!/usr/bin/env python3
"""Write runs/crossings.md from the logs that make crossings leaves in build/crossings."""

import datetime
import pathlib
import subprocess
import sys
import tomllib

# figures worth a column, in bench order
FIGURES = {
    "divider": ["tap_ratio", "vout_for_reference_v", "tracking_error_mv", "settled_error_mv"],
    "comparator_delay": ["trip_mv", "delay_ns", "energy_pj"],
    "offset": ["offset_mv"],
    "precharge": ["i_pre_min_ma", "i_pre_max_ma"],
    "pulse": ["q_pulse_pc", "capacity_ua", "gate_energy_pj"],
    "phase_gen": ["gap_ns", "overlap_pc", "shifter_delay_ns", "switch_events", "sweep_failures"],
    "wake": ["t_wake_us", "overshoot_mv"],
    "regulate": ["vout_mean_v", "ripple_mv", "efficiency_pct", "bottom_plate_min_v", "pulses"],
}


class RecordError(Exception):
    pass


def read_log(path, bench, corner):
    figures = None
    conditions = ""
    rows = []
    for line in path.read_text().splitlines():
        if line.startswith(f"{bench} {corner}") and ": " in line:
            if figures is not None:
                raise RecordError(f"{path}: two figure lines")
            figures = {}
            head, body = line.split(": ", 1)
            conditions = " ".join(word for word in head.split()[2:] if "=" in word)
            for item in body.split(", "):
                name, _, value = item.partition("=")
                if not value:
                    raise RecordError(f"{path}: unreadable figure {item!r}")
                figures[name.strip()] = value.strip()
        elif line.startswith("row "):
            rows.append(line[4:])
    if figures is None:
        raise RecordError(f"{path}: no figure line for {bench} at {corner}")
    missing = [name for name in FIGURES[bench] if name not in figures]
    if missing:
        raise RecordError(f"{path}: no {', '.join(missing)}")
    return figures, conditions, rows


def main(argv):
    if len(argv) != 3:
        print("usage: record_crossings.py LOG_FOLDER OUTPUT.md", file=sys.stderr)
        return 2
    folder = pathlib.Path(argv[1])
    config = tomllib.loads(pathlib.Path("runs/crossings.toml").read_text())
    corners = config["corner"]
    drawn = sorted(cell["name"] for cell in config.get("cell", []) if cell.get("layout"))
    netlists = (", ".join(drawn) + " extracted, the other blocks schematic") if drawn else "schematic"
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                           capture_output=True, text=True).stdout.strip()

    lines = [
        "# Crossings",
        "",
        f"Written by runs/record_crossings.py from the logs of `make -j4 crossings` (runs/crossings.toml), "
        f"{netlists}, commit {commit or 'unknown'}{' with uncommitted changes' if dirty else ''}, "
        f"{datetime.date.today().isoformat()}. Each bench ran once at each crossing, the offset bench over 30 "
        "mismatch samples and the others at nominal. Values with a range came from more than one run.",
        "",
        "| Crossing | Process | VCTL | VIN unless a bench sets it | Temperature | Passives |",
        "|---|---|---|---|---|---|",
    ]
    for corner in corners:
        lines.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']} V | {corner['params']['vin']} V "
                     f"| {corner['temp']} C | {corner['res']} |")

    verdicts = []
    try:
        for bench, names in FIGURES.items():
            logs = sorted(folder.glob(f"{bench}.*.log"))
            if not logs:
                raise RecordError(f"no log of {bench} in {folder}")
            lines += ["", f"## {bench}", "", "| Crossing | Conditions | " + " | ".join(names) + " |",
                      "|---" * (len(names) + 2) + "|"]
            for corner in corners:
                path = folder / f"{bench}.{corner['name']}.log"
                if not path.exists():
                    continue
                figures, conditions, rows = read_log(path, bench, corner["name"])
                lines.append(f"| {corner['name']} | {conditions or 'as the crossing'} | "
                             + " | ".join(figures[name] for name in names) + " |")
                verdicts += rows
    except (OSError, RecordError) as error:
        print(f"record_crossings: {error}", file=sys.stderr)
        return 1

    lines += ["", "## Rows as signoff judged them", ""]
    lines += ["- " + " ".join(row.split()) for row in verdicts] or ["- none"]
    pathlib.Path(argv[2]).write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
