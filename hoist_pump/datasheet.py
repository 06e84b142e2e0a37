"""Datasheet of hoist-pump from the last signoff run and the model's runs."""

import argparse
import csv
import hashlib
import json
import math
import os
import pathlib
import re
import sys
import textwrap
import tomllib

from hoist_pump.measure import MeasureError, read_wrdata
from hoist_pump.run_record import record_path

CONFIG = "signoff/hoist_pump.toml"
TOP = "spice/hoist_pump.spice"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# Rows on these benches are figures of the model, not of a transistor run
MODEL_SOURCES = {
    "model": "model against its own transistor run",
    "model_mean": "model",
}

# Rows on these benches judge the sequencer's logic, with no transistor in the run
LOGIC_SOURCES = {
    "sequencer_tb": "RTL with the kit's functional cell models, Icarus",
    "sequencer_reset": "RTL and synthesised netlist with the kit's functional cell models, Icarus",
    "sequencer_flow": "stock OpenROAD flow, kit Liberty at the slow and fast corners",
}

PINS = [
    ("VIN", "supply", "3.0 to 3.6 V", "Battery input. Feeds the power stage, gate drivers and precharge."),
    ("VCTL", "supply", "1.62 to 1.98 V", "Control rail. Feeds the comparator, the phase generator's low side and the sequencer."),
    ("VSS", "ground", "", "One substrate ground for both domains."),
    ("VOUT", "output", "1.2 V", "Retention rail, 0 to 200 uA."),
    ("VREF", "input", "0.8 V", "Reference, seen through 10 kOhm with 2 pF at the pin in every testbench."),
    ("CLK", "input", "VCTL", "20 MHz clock. It keeps running in power-down, and one NAND2 with EN is its only load."),
    ("EN", "input", "VCTL", "Asynchronous enable. Low is power-down."),
    ("PG", "output", "VCTL", "Power good. High from the end of wake until EN falls or the power-on reset acts."),
]

CONDITIONS = [
    ("Input voltage (VIN)", "3.0", "3.6", "V"),
    ("Control rail (VCTL)", "1.62", "1.98", "V"),
    ("Temperature", "-40", "85", "C"),
    ("Load current", "0", "200", "uA"),
    ("Clock (CLK)", "20", "20", "MHz"),
    ("Reference (VREF)", "0.8", "0.8", "V"),
]

MODEL_FILES = {
    "params": "params.json",
    "load_step": "load_step.csv",
    "record": "record.csv",
    "sweep": "sweep.csv",
    "summary": "summary.json",
}
MODEL_COLUMNS = {
    "load_step": ["time_us", "vout_v", "iload_ua"],
    "record": ["time_us", "vout_v"],
    "sweep": ["vin_v", "iload_ua", "vout_mean_v", "ripple_mv", "efficiency_pct"],
}
SUMMARY_KEYS = ["corner", "conditions", "figures", "distribution"]
REGULATE_FIGURES = ["vout_mean_v", "ripple_mv", "efficiency_pct"]
SWEEP_VIN = [3.0, 3.3, 3.6]


class DatasheetError(Exception):
    pass


# Configuration

def load_config(path, root):
    """A signoff configuration with its includes; spec rows remember whether they are locked."""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None

    merged = {"spec": [], "bench": [], "corner": [], "cell": [], "library": {}}
    includes = data.pop("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(include, root)
        for key in ("spec", "bench", "corner", "cell"):
            merged[key] += part[key]
        merged["library"].update(part["library"])
    locked = path.name.endswith(".limits.toml")
    for row in data.get("spec", []):
        merged["spec"].append({**row, "locked": locked})
    for key in ("bench", "corner", "cell"):
        merged[key] += data.get(key, [])
    merged["library"].update(data.get("library", {}))
    return merged


def extracted_cells(config):
    library = config["library"]
    if "layout" in library:
        return set(library.get("cells", []))
    return {cell["name"] for cell in config["cell"] if "layout" in cell}


def deck_blocks(deck, root, cells, seen=None):
    """Library cells and synthesised logic that a deck and its project includes instantiate."""
    seen = set() if seen is None else seen
    used, logic = set(), set()
    path = root / deck
    if path in seen:
        return used, logic
    seen.add(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read deck {deck}: {error}") from None

    for line in lines:
        text = line.strip()
        lower = text.lower()
        if lower.startswith(".include") or lower.startswith(".inc "):
            target = text.split(None, 1)[1].strip().strip("'\"")
            if "$" in target:
                continue
            target_path = pathlib.PurePosixPath(target)
            if target_path.parts[:2] == ("build", "rtl"):
                logic.add(target_path.stem)
            elif target_path.parts[:1] == ("build",):
                if target_path.stem in cells:
                    used.add(target_path.stem)
            else:
                more, more_logic = deck_blocks(target, root, cells, seen)
                used |= more
                logic |= more_logic
        elif lower[:1] == "x":
            names = [token for token in text.split()[1:] if "=" not in token]
            if names and names[-1] in cells:
                used.add(names[-1])
    return used, logic


def bench_sources(config, root):
    """For each bench: extracted blocks, schematic blocks and synthesised logic."""
    cells = set(config["library"].get("cells", []))
    extracted = extracted_cells(config)
    sources = {}
    for bench in config["bench"]:
        if "deck" in bench:
            used, logic = deck_blocks(bench["deck"], root, cells)
        else:
            listed = bench.get("cell", [])
            used, logic = set([listed] if isinstance(listed, str) else listed), set()
        sources[bench["name"]] = {
            "extracted": sorted(used & extracted),
            "schematic": sorted(used - extracted),
            "logic": sorted(logic),
        }
    return sources


# signoff's tables

def _table_cells(line, path, number):
    if not (line.startswith("|") and line.endswith("|")):
        raise DatasheetError(f"{path} line {number}: not a table line: {line[:80]}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(path):
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) < 2:
        raise DatasheetError(f"{path} has no table")
    if _table_cells(lines[0], path, 1) != TABLE_HEADER:
        raise DatasheetError(f"{path} line 1: header is not {' | '.join(TABLE_HEADER)}")
    rule = _table_cells(lines[1], path, 2)
    if len(rule) != len(TABLE_HEADER) or any(set(cell) != {"-"} for cell in rule):
        raise DatasheetError(f"{path} line 2: not the table's rule line")

    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = _table_cells(line, path, number)
        if len(fields) != len(TABLE_HEADER):
            raise DatasheetError(
                f"{path} line {number}: {len(fields)} cells, header has {len(TABLE_HEADER)}")
        row = dict(zip(TABLE_HEADER, fields))
        if not row["Row"] or not row["Status"]:
            raise DatasheetError(f"{path} line {number}: no row name or no status")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path} has a header and no rows")
    return rows


def read_values(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} line 1: header is not {','.join(VALUES_HEADER)}")

    values = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, header has 5")
        entry = dict(zip(VALUES_HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{path} line {number}: not a number: {fields[2]!r}") from None
        if not math.isfinite(entry["value"]):
            raise DatasheetError(f"{path} line {number}: value is not finite")
        if not entry["row"] or not entry["where"]:
            raise DatasheetError(f"{path} line {number}: no row name or no place")
        values.append(entry)
    return values


def where_corner(where, corners, path):
    corner = re.split(r"[ ,]", where, maxsplit=1)[0]
    if corner not in corners:
        raise DatasheetError(f"{path}: {where!r} names no corner of the configuration")
    return corner


def signoff_rows(config, folder):
    """The rows of one signoff run, in its table's order, with their values by corner."""
    table_path = folder / "spec" / "table.md"
    values_path = folder / "spec" / "values.csv"
    for path in (table_path, values_path):
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `make signoff` first")
    table = read_table(table_path)
    values = read_values(values_path)
    corners = [corner["name"] for corner in config["corner"]]

    by_label = {}
    for spec in config["spec"]:
        label = spec.get("about", spec["name"])
        if label in by_label:
            raise DatasheetError(f"two rows of the configuration read {label!r}")
        by_label[label] = spec

    rows, named = [], set()
    for entry in table:
        spec = by_label.get(entry["Row"])
        if spec is None:
            raise DatasheetError(
                f"{table_path}: row {entry['Row']!r} is not in the configuration; "
                "the run is older than the configuration, so run `make signoff` again")
        if spec["name"] in named:
            raise DatasheetError(f"{table_path}: row {spec['name']} appears twice")
        named.add(spec["name"])
        rows.append({
            "name": spec["name"],
            "about": entry["Row"],
            "spec": spec,
            "limit": entry["Limit"],
            "unit": entry["Unit"],
            "worst": entry["Worst"],
            "where": entry["Where"],
            "status": entry["Status"],
            "bench": spec["figure"].split(".")[0],
            "by_corner": {corner: [] for corner in corners},
        })
    missing = [spec["name"] for spec in config["spec"] if spec["name"] not in named]
    if missing:
        raise DatasheetError(
            f"{table_path} has no row {', '.join(missing)}; "
            "the run is older than the configuration, so run `make signoff` again")

    index = {row["name"]: row for row in rows}
    for entry in values:
        row = index.get(entry["row"])
        if row is None:
            raise DatasheetError(f"{values_path}: row {entry['row']} is not in the table")
        corner = where_corner(entry["where"], corners, values_path)
        row["by_corner"][corner].append(entry["value"])
        row.setdefault("netlists", set()).add(entry["netlist"])
    return rows


def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if "verdict" not in report:
        raise DatasheetError(f"{path} has no verdict")
    if report["verdict"] == "PARTIAL":
        raise DatasheetError(f"{path}: the run left checks out (--only), so run `make signoff`")
    return report


def read_run_record(signoff_root, name):
    """Commit and date of a run, from the record that `make signoff` keeps beside it."""
    path = record_path(name, signoff_root)
    report = signoff_root / name / "report.json"
    if not path.is_file():
        raise DatasheetError(
            f"{path} is missing, so the commit of the run in {signoff_root / name} is unknown: "
            "run `make signoff`, which records it")
    try:
        record = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not record.get("commit"):
        raise DatasheetError(f"{path}: no commit ({record.get('git_error', 'not recorded')})")
    if not re.match(r"^\d{4}-\d{2}-\d{2}", str(record.get("finished", ""))):
        raise DatasheetError(f"{path}: the run has no finish time, so it did not end")
    digest = hashlib.sha256(report.read_bytes()).hexdigest() if report.is_file() else None
    if record.get("report_sha256") != digest:
        raise DatasheetError(
            f"{path} belongs to another run than {report}: run `make signoff` again")
    return record


def read_pending(path):
    rows, parts = {}, []
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split(None, 1)
        if len(fields) != 2:
            raise DatasheetError(f"{path} line {number}: an open item with no reason")
        key, reason = fields[0], fields[1].strip()
        parts_of_key = key.split(":")
        if len(parts_of_key) == 3 and parts_of_key[1] == "spec":
            rows[parts_of_key[2]] = reason
        else:
            parts.append((key, reason))
    return rows, parts


def read_top_ports(root):
    for line in (root / TOP).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "hoist_pump":
            return fields[2:]
    raise DatasheetError(f"{TOP} has no .subckt hoist_pump line")


# Transistor runs

def parse_run_folder(name, corners):
    for corner in sorted(corners, key=len, reverse=True):
        if name == corner or name.startswith(corner + "_"):
            rest = name[len(corner):]
            break
    else:
        raise DatasheetError(f"run folder {name} names no corner of the configuration")
    sample = None
    match = re.search(r"_sample_(\d+)$", rest)
    if match:
        sample = int(match.group(1))
        rest = rest[:match.start()]
    tokens = rest.split("_")[1:] if rest else []
    if len(tokens) % 2:
        raise DatasheetError(f"run folder {name}: conditions do not come in pairs")
    conditions = {}
    for key, value in zip(tokens[::2], tokens[1::2]):
        try:
            conditions[key] = float(value)
        except ValueError:
            raise DatasheetError(f"run folder {name}: {key} is not a number") from None
    return {"corner": corner, "conditions": conditions, "sample": sample}


def read_figures(path, names):
    """Lines of the form 'name = number' printed by a bench or its post script."""
    try:
        text = pathlib.Path(path).read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    figures = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{path}: {len(found)} lines give {name}, one was expected")
        try:
            figures[name] = float(found[0])
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {found[0]} is not a number") from None
    return figures


def bench_runs(folder, bench, corners):
    bench_folder = folder / "spec" / bench
    if not bench_folder.is_dir():
        raise DatasheetError(f"{bench_folder} is missing: the last run has no {bench} bench")
    runs = []
    for run in sorted(bench_folder.iterdir()):
        if run.is_dir():
            runs.append({**parse_run_folder(run.name, corners), "path": run})
    if not runs:
        raise DatasheetError(f"{bench_folder} holds no run")
    return runs


def regulate_points(folder, corners):
    points = []
    for run in bench_runs(folder, "regulate", corners):
        for key in ("vin", "iload"):
            if key not in run["conditions"]:
                raise DatasheetError(f"regulate run {run['path'].name} does not give {key}")
        points.append({**run, **read_figures(run["path"] / "post.log", REGULATE_FIGURES)})
    return points


def offset_samples(folder, corners, expected):
    samples = {corner: [] for corner in corners}
    for run in bench_runs(folder, "offset", corners):
        samples[run["corner"]].append(read_figures(run["path"] / "run.log", ["offset_mv"])["offset_mv"])
    for corner, values in samples.items():
        if len(values) != expected:
            raise DatasheetError(f"offset bench: {len(values)} samples at {corner}, expected {expected}")
    return samples


def wake_record(folder, corners):
    runs = [run for run in bench_runs(folder, "wake", corners) if run["corner"] == "tt"]
    if len(runs) != 1:
        raise DatasheetError(f"{len(runs)} wake runs at tt in {folder}, one was expected")
    run = runs[0]
    try:
        record = read_wrdata(run["path"] / "wake.dat", ("time", "vout", "en"))
    except MeasureError as error:
        raise DatasheetError(f"wake waveform: {error}") from None
    return {**run, "record": record,
            **read_figures(run["path"] / "run.log", ["t_wake_us"])}


# Model

def read_model_csv(path, columns):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from None
    if not lines:
        raise DatasheetError(f"{path} is empty")
    header = [name.strip() for name in lines[0]]
    missing = [column for column in columns if column not in header]
    if missing:
        raise DatasheetError(f"{path}: no column {', '.join(missing)}")
    data = {column: [] for column in columns}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        for column in columns:
            text = fields[header.index(column)]
            try:
                value = float(text)
            except ValueError:
                raise DatasheetError(f"{path} line {number}: {column} is not a number: {text!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path} line {number}: {column} is not finite")
            data[column].append(value)
    if len(data[columns[0]]) < 2:
        raise DatasheetError(f"{path} has fewer than two rows")
    return data


def read_model(folder):
    folder = pathlib.Path(folder)
    model = {}
    for key, name in MODEL_FILES.items():
        path = folder / name
        if not path.is_file():
            raise DatasheetError(f"{path} is missing: run `make model` first")
        if name.endswith(".json"):
            try:
                model[key] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise DatasheetError(f"cannot read {path}: {error}") from None
            if not isinstance(model[key], dict):
                raise DatasheetError(f"{path} does not hold an object")
        else:
            model[key] = read_model_csv(path, MODEL_COLUMNS[key])
    missing = [key for key in SUMMARY_KEYS if key not in model["summary"]]
    if missing:
        raise DatasheetError(f"{folder / 'summary.json'} has no {', '.join(missing)}")
    for vin in SWEEP_VIN:
        if not any(abs(value - vin) < 1e-6 for value in model["sweep"]["vin_v"]):
            raise DatasheetError(f"{folder / 'sweep.csv'} has no point at {vin} V")
    return model


def flatten(data, prefix=""):
    items = []
    for key, value in data.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            items += flatten(value, name + ".")
        elif isinstance(value, (int, float, str, bool)):
            items.append((name, value))
        elif isinstance(value, list) and all(isinstance(item, (int, float)) for item in value):
            items.append((name, ", ".join(number(item) for item in value)))
        else:
            items.append((name, json.dumps(value)))
    return items


# Text

def number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        return str(value)
    if value == 0:
        return "0"
    text = f"{value:.4g}"
    return re.sub(r"e([+-])0*(\d)", r"e\1\2", text).replace("e+", "e")


def volts(value):
    return f"{value:.1f}" if abs(value * 10 - round(value * 10)) < 1e-9 else number(value)


def span(values):
    if not values:
        return ""
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def condition(spec):
    parts = []
    units = {"vin": ("", "V", 1), "iload": ("", "uA", 1e6), "temp": ("", "C", 1)}
    for key, value in spec.get("at", {}).items():
        values = value if isinstance(value, list) else [value]
        prefix, unit, scale = units.get(key, (f"{key} ", "", 1))
        shown = " and ".join(volts(item) if unit == "V" else number(item * scale) for item in values)
        parts.append(f"{prefix}{shown} {unit}".strip())
    if "samples" in spec:
        statistic = spec.get("statistic")
        parts.append(f"{statistic} of {spec['samples']} samples" if statistic
                     else f"{spec['samples']} mismatch samples")
    return ", ".join(parts)


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def row_source(row, sources):
    if row["bench"] in MODEL_SOURCES:
        return MODEL_SOURCES[row["bench"]]
    if row["bench"] in LOGIC_SOURCES:
        return LOGIC_SOURCES[row["bench"]]
    if row["bench"] not in sources:
        return "no bench yet"
    return f"transistors ({row['bench']})"


def run_line(name, record, report):
    text = f"commit {record['commit'][:7]}"
    if record.get("changed"):
        shown = ", ".join(record["changed"][:4])
        more = f" and {len(record['changed']) - 4} more" if len(record["changed"]) > 4 else ""
        text += f" with uncommitted changes ({shown}{more})"
    else:
        text += " in a clean tree"
    if record.get("changed_during_run"):
        text += ", and the tree changed while it ran"
    text += f", finished {record['finished'][:10]} {record['finished'][11:16]} UTC".rstrip()
    text += f", SIGNOFF {report['verdict']}"
    note = f" ({record['note']})" if record.get("note") else ""
    return f"`signoff run signoff/{name}.toml` at {text}{note}"


# Plots

def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    return pyplot


CORNER_MARKERS = {"tt": "o", "ss_cold": "v", "ff_hot": "^"}
VIN_COLOURS = {3.0: "tab:blue", 3.3: "tab:green", 3.6: "tab:red"}


def _wrap(text, width=78):
    return "\n".join(textwrap.fill(line, width) for line in text.split("\n"))


def _save(pyplot, figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def _sweep_at(sweep, key, value):
    return [index for index, item in enumerate(sweep[key]) if abs(item - value) < 1e-6]


def plot_efficiency(model, points, transistors, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 4.2))
    sweep = model["sweep"]
    for vin in SWEEP_VIN:
        chosen = sorted(_sweep_at(sweep, "vin_v", vin), key=lambda index: sweep["iload_ua"][index])
        axes.plot([sweep["iload_ua"][index] for index in chosen],
                  [sweep["efficiency_pct"][index] for index in chosen],
                  color=VIN_COLOURS[vin], label=f"model, {vin:.1f} V")
    for point in points:
        vin = point["conditions"]["vin"]
        axes.plot(point["conditions"]["iload"] * 1e6, point["efficiency_pct"],
                  CORNER_MARKERS.get(point["corner"], "s"), color=VIN_COLOURS.get(vin, "black"),
                  markerfacecolor="none")
    for corner, marker in CORNER_MARKERS.items():
        axes.plot([], [], marker, color="black", markerfacecolor="none", label=f"transistors, {corner}")
    axes.set_xlabel("Load (uA)")
    axes.set_ylabel("Efficiency (%)")
    axes.set_title(_wrap(f"Efficiency against load\nlines: model at {model['summary']['corner']}; "
                   f"markers: {transistors}"), fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    _save(pyplot, figure, path)


def plot_ripple_mean(model, points, transistors, path):
    pyplot = _pyplot()
    figure, (ripple_axes, mean_axes) = pyplot.subplots(1, 2, figsize=(8.0, 3.8))
    sweep = model["sweep"]
    loads = sorted({round(point["conditions"]["iload"] * 1e6, 6) for point in points})
    colours = {load: f"C{index}" for index, load in enumerate(loads)}
    # the model's nearest load to each transistor load, labelled with its own value
    for load in loads:
        nearest = min(sweep["iload_ua"], key=lambda item: abs(item - load))
        chosen = sorted(_sweep_at(sweep, "iload_ua", nearest), key=lambda index: sweep["vin_v"][index])
        for axes, key in ((ripple_axes, "ripple_mv"), (mean_axes, "vout_mean_v")):
            axes.plot([sweep["vin_v"][index] for index in chosen], [sweep[key][index] for index in chosen],
                      color=colours[load], label=f"model, {number(nearest)} uA")
    for point in points:
        load = round(point["conditions"]["iload"] * 1e6, 6)
        for axes, key in ((ripple_axes, "ripple_mv"), (mean_axes, "vout_mean_v")):
            axes.plot(point["conditions"]["vin"], point[key], CORNER_MARKERS.get(point["corner"], "s"),
                      color=colours[load], markerfacecolor="none")
    for corner, marker in CORNER_MARKERS.items():
        mean_axes.plot([], [], marker, color="black", markerfacecolor="none", label=f"transistors, {corner}")
    ripple_axes.set_ylabel("Ripple, peak to peak (mV)")
    mean_axes.set_ylabel("Mean output (V)")
    for axes in (ripple_axes, mean_axes):
        axes.set_xlabel("Input (V)")
        axes.grid(True, alpha=0.3)
    mean_axes.legend(fontsize=7)
    figure.suptitle(_wrap(f"Ripple and mean output against input\nlines: model at "
                    f"{model['summary']['corner']}; markers: {transistors}"), fontsize=9)
    _save(pyplot, figure, path)


def plot_wake(wake, transistors, path):
    pyplot = _pyplot()
    record = wake["record"]
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8))
    time_us = record["time"] * 1e6
    axes.plot(time_us, record["vout"], label="VOUT")
    axes.plot(time_us, record["en"], label="EN", alpha=0.7)
    axes.axhline(1.14, color="grey", linestyle=":", label="1.14 V")
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("Voltage (V)")
    conditions = wake["conditions"]
    axes.set_title(_wrap(f"Wake at tt, {volts(conditions['vin'])} V, "
                         f"{number(conditions['iload'] * 1e6)} uA "
                         f"(t_wake {number(wake['t_wake_us'])} us)\n{transistors}"), fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


def plot_load_step(model, path):
    pyplot = _pyplot()
    step = model["load_step"]
    figure, (vout_axes, load_axes) = pyplot.subplots(2, 1, sharex=True, figsize=(6.4, 4.2),
                                                     gridspec_kw={"height_ratios": [3, 1]})
    vout_axes.plot(step["time_us"], step["vout_v"])
    vout_axes.set_ylabel("VOUT (V)")
    load_axes.plot(step["time_us"], step["iload_ua"], color="tab:orange")
    load_axes.set_ylabel("Load (uA)")
    load_axes.set_xlabel("Time (us)")
    for axes in (vout_axes, load_axes):
        axes.grid(True, alpha=0.3)
    vout_axes.set_title(_wrap(f"Load step, model at {model['summary']['corner']}"), fontsize=9)
    _save(pyplot, figure, path)


def plot_ripple_distribution(model, path):
    pyplot = _pyplot()
    record = model["record"]
    figure, (trace_axes, histogram_axes) = pyplot.subplots(1, 2, figsize=(8.0, 3.6),
                                                           gridspec_kw={"width_ratios": [2, 1]})
    trace_axes.plot(record["time_us"], record["vout_v"], linewidth=0.6)
    trace_axes.set_xlabel("Time (us)")
    trace_axes.set_ylabel("VOUT (V)")
    histogram_axes.hist(record["vout_v"], bins=40, orientation="horizontal")
    histogram_axes.set_xlabel("Samples")
    histogram_axes.sharey(trace_axes)
    for axes in (trace_axes, histogram_axes):
        axes.grid(True, alpha=0.3)
    figure.suptitle(_wrap(f"Output and its distribution over the long ripple record, model at "
                    f"{model['summary']['corner']}"), fontsize=9)
    _save(pyplot, figure, path)


def plot_offset(samples, transistors, path):
    pyplot = _pyplot()
    figure, axes = pyplot.subplots(figsize=(6.4, 3.8))
    everything = [value for values in samples.values() for value in values]
    low, high = min(everything), max(everything)
    bins = [low + (high - low) * index / 15 for index in range(16)] if high > low else 15
    for corner, values in samples.items():
        axes.hist(values, bins=bins, histtype="step", linewidth=1.5, label=f"{corner}, {len(values)} samples")
    axes.set_xlabel("Offset (mV)")
    axes.set_ylabel("Samples")
    axes.set_title(_wrap(f"Comparator offset at 0.8 V common mode\n{transistors}"), fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    _save(pyplot, figure, path)


# Document

def short_blocks(source):
    parts = []
    if source["extracted"]:
        parts.append("extracted " + ", ".join(source["extracted"]))
    if source["schematic"]:
        parts.append("schematic " + ", ".join(source["schematic"]))
    if source["logic"]:
        parts.append(", ".join(source["logic"]) + " as kit cells")
    return "; ".join(parts)


def describe_blocks(source):
    parts = []
    if source["extracted"]:
        parts.append(", ".join(source["extracted"]) + " from extracted layout")
    if source["schematic"]:
        parts.append(", ".join(source["schematic"]) + " from schematic")
    if source["logic"]:
        parts.append(", ".join(source["logic"]) + " as synthesised kit cells")
    return "; ".join(parts) or "kit devices alone, no block of the library"


def open_rows_text(rows, pending_rows):
    listed = [[row["name"], row["status"], pending_rows[row["name"]]]
              for row in rows if row["name"] in pending_rows]
    if not listed:
        return ["No row of the run stands in the project's list of open items."]
    return ["These rows of the run stand in the project's list of open items, with the reason given there.", "",
            table(["Row", "Status", "Reason"], listed)]


def results_table(rows, corners, sources, pending):
    header = ["Row", "Condition", "Limit", "Unit", *corners, "Worst at", "Status", "Source"]
    lines = []
    for row in rows:
        status = row["status"]
        if row["name"] in pending:
            status += " (pending)"
        spec = row["spec"]
        default = "no corner" if row["bench"] in LOGIC_SOURCES else "corner's own"
        lines.append([f"{row['name']}", condition(spec) or default, row["limit"], row["unit"],
                      *[span(row["by_corner"][corner]) for corner in corners],
                      row["where"], status, row_source(row, sources)])
    return table(header, lines)


def block_section(root, signoff_root, name, out):
    folder = signoff_root / name
    config = load_config(f"signoff/{name}.toml", root)
    if not folder.is_dir():
        return [f"The configuration `signoff/{name}.toml` has no run in `{folder}`, "
                "so its rows are not shown here."]
    report = read_report(folder)
    record = read_run_record(signoff_root, name)
    rows = signoff_rows(config, folder)
    corners = [corner["name"] for corner in config["corner"]]
    sources = bench_sources(config, root)
    areas = {key.split(".")[0]: value for key, value in report.get("figures", {}).items()
             if key.endswith(".area_um2")}
    lines = [f"From {run_line(name, record, report)}."]
    for cell, area in sorted(areas.items()):
        lines.append("")
        lines.append(f"The {cell} layout covers {number(area)} um2.")
    lines.append("")
    lines.append(results_table(rows, corners, sources, {}))
    lines.append("")
    for bench, source in sources.items():
        lines.append(f"The {bench} bench simulates {describe_blocks(source)}.")
    picture = root / "doc" / "img" / f"{name}.png"
    if not picture.is_file():
        raise DatasheetError(f"{picture} is missing: run `make layout` first")
    link = pathlib.Path(os.path.relpath(picture, pathlib.Path(out).parent)).as_posix()
    lines += ["", f"![{name} layout]({link})", "",
              "The picture is written by `make layout` (hoist_pump/layout_png.py)."]
    return lines


OVERVIEW = """\
hoist-pump is a SKY130 hard macro that holds a 1.2 V retention rail at up to 200 uA from a 3.0 to \
3.6 V battery. It is a 2:1 series-parallel switched-capacitor converter with a 20 pF flying \
capacitor, drawn as two 10 pF halves with their own switches so that a 3:2 ratio can be added, \
and an 800 pF output capacitor. A clocked double-tail comparator compares a tap of a \
3 MOhm divider on the output with the 0.8 V reference, and at each rising clock edge where the \
tap is low the stage makes one charge-transfer pulse (pulse-frequency modulation). The \
comparator's intermediate stage keeps the latch's kickback off the divider. A current-limited \
precharge path brings an empty output up on wake, and a small synthesised sequencer steps the \
macro between power-down, wake and run and raises PG once the output is up. VIN and VCTL may come up \
and go down in either order: while VCTL is absent, a guard in the VIN domain holds the precharge switch and \
the series switches off. The guard's released side, brought down into the VCTL domain, is the power-on \
reset, which holds the sequencer in power-down until the guard releases, at about 1.3 to 1.4 V of VCTL or \
1.2 to 1.5 V of VIN, whichever supply comes last."""

STABILITY = """\
No stability or start-up row applies. The macro holds no linear feedback amplifier and no \
self-biased block: the comparator is clocked, the precharge current is set by a resistor, and \
the loop is bang-bang, making one pulse at each clock edge where the tap is low. Its behaviour is \
covered by the ripple and mean-output rows at every corner and by the model's load steps below."""


def build(root, signoff_root, model_folder, out, img):
    root = pathlib.Path(root)
    signoff_root = pathlib.Path(signoff_root)
    folder = signoff_root / "hoist_pump"
    if not (folder / "spec" / "table.md").is_file():
        raise DatasheetError(
            f"{folder / 'spec' / 'table.md'} is missing: run `make signoff` first "
            "(the whole run takes about 35 minutes on 8 cores)")

    # Inputs, all read before anything is written
    config = load_config(CONFIG, root)
    report = read_report(folder)
    record = read_run_record(signoff_root, "hoist_pump")
    rows = signoff_rows(config, folder)
    corners = [corner["name"] for corner in config["corner"]]
    sources = bench_sources(config, root)
    pending_rows, pending_parts = read_pending(root / "signoff" / "pending")
    ports = read_top_ports(root)
    if ports != [pin[0] for pin in PINS]:
        raise DatasheetError(f"the pin table ({' '.join(pin[0] for pin in PINS)}) differs from "
                             f"the ports of {TOP} ({' '.join(ports)})")
    model = read_model(model_folder)
    points = regulate_points(folder, corners)
    offset_rows = [spec for spec in config["spec"] if spec["figure"] == "offset.offset_mv" and "samples" in spec]
    if len(offset_rows) != 1:
        raise DatasheetError(f"{CONFIG} has {len(offset_rows)} sampled rows on offset.offset_mv, one was expected")
    offset_row = offset_rows[0]
    samples = offset_samples(folder, corners, offset_row["samples"])
    wake = wake_record(folder, corners)
    run = f"signoff run of {record['commit'][:7]}"
    described = {bench: LOGIC_SOURCES.get(bench) or describe_blocks(source) for bench, source in sources.items()}
    unknown = sorted(set(pending_rows) - {row["name"] for row in rows})
    if unknown:
        raise DatasheetError(f"signoff/pending names rows that the run does not have: {', '.join(unknown)}")
    blocks = {}
    for name in sorted(path.stem for path in (root / "signoff").glob("*.toml")
                       if not path.name.endswith(".limits.toml") and path.stem != "hoist_pump"):
        blocks[name] = block_section(root, signoff_root, name, out)

    # Figures
    img = pathlib.Path(img)
    img.mkdir(parents=True, exist_ok=True)
    regulate_title = f"transistors, {run}\n({short_blocks(sources['regulate'])})"
    plot_efficiency(model, points, regulate_title, img / "efficiency_load.png")
    plot_ripple_mean(model, points, regulate_title, img / "ripple_mean_input.png")
    plot_wake(wake, f"transistors, {run}\n({short_blocks(sources['wake'])})", img / "wake.png")
    plot_load_step(model, img / "load_step.png")
    plot_ripple_distribution(model, img / "ripple_distribution.png")
    plot_offset(samples, f"transistors, {run}\n({short_blocks(sources['offset'])})",
                img / "offset_histogram.png")
    image_path = pathlib.Path(os.path.relpath(img, pathlib.Path(out).parent)).as_posix()

    # Text
    binding = [row for row in rows if row["spec"]["locked"] and not row["spec"].get("stretch")]
    own = [row for row in rows if not row["spec"]["locked"] and not row["spec"].get("stretch")]
    stretch = [row for row in rows if row["spec"].get("stretch")]
    summary = model["summary"]
    lines = [
        "# hoist-pump datasheet",
        "",
        f"This file is generated by `make datasheet` (hoist_pump/datasheet.py) from {run_line('hoist_pump', record, report)}, "
        f"and from the model's runs in `{model_folder}`. Edit the generator, not this file.",
        "",
        "## Overview",
        "",
        OVERVIEW,
        "",
        "## Pins",
        "",
        table(["Pin", "Direction", "Domain", "Function"], PINS),
        "",
        "## Operating conditions",
        "",
        "The macro is specified over the following ranges.",
        "",
        table(["Quantity", "Least", "Greatest", "Unit"], CONDITIONS),
        "",
        "Every transistor row runs at the corners below, each with the input voltage and load that the row sets "
        "(the corner's own values otherwise).",
        "",
        table(["Corner", "Process", "VCTL (V)", "VIN (V)", "Temperature (C)", "Resistors and capacitors"],
              [[corner["name"], corner["process"], number(corner["vdd"]),
                volts(corner["params"]["vin"]), number(corner["temp"]),
                corner.get("res", "typical")] for corner in config["corner"]]),
        "",
        "## Results",
        "",
        "Every figure below is signoff's own, read from its table of the run named above, and each "
        "status is signoff's verdict on the row. signoff calls a run \"schematic\" unless every block in it "
        "is extracted, so a row whose bench holds extracted blocks beside schematic "
        "blocks still reads \"on the schematic\". Each corner's column gives the single figure or the range over "
        "the row's conditions and mismatch samples.",
        "",
        "### Rows of the specification",
        "",
        results_table(binding, corners, sources, pending_rows),
        "",
        "### Rows of our own",
        "",
        results_table(own, corners, sources, pending_rows),
        "",
        "### Stretch rows",
        "",
        "Stretch rows are printed and gate nothing.",
        "",
        results_table(stretch, corners, sources, pending_rows),
        "",
        "### Sources",
        "",
        "A row marked \"transistors\" comes from its bench's transistor run. The blocks in each bench are "
        "read from its deck, and a block counts as extracted where `signoff/hoist_pump.toml` gives it a layout.",
        "",
        table(["Bench", "Blocks"], [[bench, text] for bench, text in described.items()]),
        "",
    ]
    for bench, text in MODEL_SOURCES.items():
        lines.append(f"Rows on the `{bench}` bench are figures of the {text}.")
    lines += ["", "## Open rows", "",
              *open_rows_text(rows, pending_rows),
              "", "Parts and stretch rows listed as open:", "",
              table(["Item", "Reason"], pending_parts) if pending_parts else "None.", ""]
    lines += ["## Stability and start-up", "", STABILITY, "", "## Drawn blocks", "",
              "The comparator, the phase generator and the power stage are also judged alone, on their "
              "extracted layouts, in configurations of their own.", ""]
    for name, section in blocks.items():
        lines += [f"### {name}", "", *section, ""]

    lines += [
        "## Model",
        "",
        f"The event-driven model's own figures at {summary['corner']}, from `summary.json`, are given below. "
        "They are the model's, not signoff's.",
        "",
        table(["Quantity", "Value"], [[name, number(value)] for name, value in
                                      flatten({"conditions": summary["conditions"], "figures": summary["figures"],
                                               "distribution": summary["distribution"]})]),
        "",
        "The model's parameters, from `params.json`:",
        "",
        table(["Parameter", "Value"], [[name, number(value)] for name, value in flatten(model["params"])]),
        "",
        "## Figures",
        "",
        f"The transistor points in these figures come from the {run}, regulate bench ({described['regulate']}).",
        "",
        f"![Efficiency against load]({image_path}/efficiency_load.png)",
        "",
        f"Efficiency against load at 3.0, 3.3 and 3.6 V: the model at {summary['corner']} (lines) and every "
        "regulate run of the signoff run (markers, one for each corner and mismatch sample).",
        "",
        f"![Ripple and mean output against input]({image_path}/ripple_mean_input.png)",
        "",
        "Ripple and mean output against input, from the same sources.",
        "",
        f"![Wake]({image_path}/wake.png)",
        "",
        f"Wake from an empty output at tt: transistors, the {run}, wake bench "
        f"({described['wake']}).",
        "",
        f"![Load step]({image_path}/load_step.png)",
        "",
        f"Load step, model at {summary['corner']}.",
        "",
        f"![Ripple distribution]({image_path}/ripple_distribution.png)",
        "",
        f"Output over the model's long ripple record and its distribution, model at {summary['corner']}.",
        "",
        f"![Comparator offset]({image_path}/offset_histogram.png)",
        "",
        f"Comparator offset, {offset_row['samples']} mismatch samples at each corner: transistors, the {run}, "
        f"offset bench ({described['offset']}).",
        "",
    ]
    pathlib.Path(out).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet from the last signoff run and the model.")
    parser.add_argument("--root", default=".")
    parser.add_argument("--signoff", default="build/signoff")
    parser.add_argument("--model", default="build/model")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--img", default="doc/img")
    options = parser.parse_args(argv)
    try:
        build(options.root, options.signoff, options.model, options.out, options.img)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
