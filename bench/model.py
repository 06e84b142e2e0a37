"""Block benches, the event-driven model and its transistor comparison, one corner a run."""

import argparse
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hoist_pump import measure, model  # noqa: E402

PULSE_VINS = (3.0, 3.3, 3.6)
# top and bottom plate of each half of the flying capacitor
FLYING_HALVES = (("t1", "b1"), ("t2", "b2"))
# The crossing bench's ramp starts above the offset bench's trip level and runs well below it.
CROSSING_START = 300e-9
CROSSING_ABOVE = 8e-3
CROSSING_BELOW = 12e-3
# Near the trip the latch regenerates slowly, and where one crossing lands within a clock's
# droop is chance, so one run's series phase ranged from 2.7 to 11.0 ns at ss_cold. After a
# first run finds the crossing, four short runs start five clocks' droop above it, each a further
# quarter of one clock's droop higher, and the model takes the mean of their series phases.
# The short runs' trip sits up to two clocks' droop higher, because the tap's kickback pattern
# has had less time to build, so the trip shift comes from the first run.
CROSSING_PHASES = 4
CROSSING_LEAD_STEPS = 5
# Figures are taken from the first pulse start after the transistor bench's settling time.
SETTLE_S = 2e-6
SPICE_INIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n"
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(Exception):
    pass


def environment():
    names = ("DIR", "HEADER", "NETLIST", "VIN", "ILOAD", "VDD", "TEMP", "CORNER")
    values = {}
    for name in names:
        value = os.environ.get(f"SIGNOFF_{name}", "")
        if not value:
            raise BenchError(f"SIGNOFF_{name} is not set; run this through signoff")
        values[name.lower()] = value
    # A run without mismatch samples has no SIGNOFF_SEED; its header still sets the seed.
    seed = os.environ.get("SIGNOFF_SEED", "")
    if not seed:
        found = re.findall(r"^\.option seed=(\d+)", pathlib.Path(values["header"]).read_text(), re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{values['header']} has {len(found)} seed lines, one was expected")
        seed = found[0]
    values["seed"] = seed
    for name in ("vin", "iload", "vdd", "temp"):
        values[name] = float(values[name])
    values["dir"] = pathlib.Path(values["dir"])
    return values


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2) or "", 1.0)


# Deck composition

def _expand(text):
    """Inline the project's includes and absolutise the kit's; the cells come from the netlist."""
    lines = []
    for line in text.splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)", line, re.IGNORECASE)
        if not match:
            lines.append(line)
            continue
        path = os.path.expandvars(match.group(1).strip("'\""))
        if "$" in path:
            raise BenchError(f"unset variable in include {match.group(1)}")
        if path.startswith("build/xschem/"):
            continue
        target = pathlib.Path(path) if os.path.isabs(path) else ROOT / path
        if not target.exists():
            raise BenchError(f"include {path} does not exist (was make all run?)")
        if os.path.isabs(path):
            lines.append(f".include {target}")
        else:
            lines.append(_expand(target.read_text()))
    return "\n".join(lines)


def header_at(env, **overrides):
    """The corner's header, with chosen .param lines replaced."""
    text = pathlib.Path(env["header"]).read_text()
    for name, value in overrides.items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value:g}", text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"header has {count} lines for .param {name}")
    suffix = "_".join(f"{name}{value:g}" for name, value in overrides.items()) or "corner"
    path = env["dir"] / f"header_{suffix}.spice"
    path.write_text(text)
    return path


def compose(env, deck, name, header=None, **overrides):
    """A deck of our own: the corner's header, the run's cells and the bench's body."""
    body = (ROOT / deck).read_text().splitlines()
    title, rest = body[0], "\n".join(body[1:])
    rest = _expand(rest)
    for parameter, value in overrides.items():
        rest, count = re.subn(rf"^\.param {parameter} = .*$", f".param {parameter} = {value:g}", rest,
                              flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{deck} has {count} lines for .param {parameter}")
    text = "\n".join([title, f".include {header or env['header']}", f".include {env['netlist']}", rest, ""])
    path = env["dir"] / f"{name}.sp"
    path.write_text(text)
    return path


def run_deck(env, path, wanted, log):
    with open(env["dir"] / f"{path.stem}.log", "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=env["dir"], stdout=output,
                                stderr=subprocess.STDOUT)
    cpu = _child_cpu()
    text = (env["dir"] / f"{path.stem}.log").read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {path.name} (exit {result.returncode})")
    # ngspice can end a failed transient with exit 0
    aborted = re.search(r"(?i)timestep too small|simulation\(s\) aborted|singular matrix", text)
    if aborted:
        raise BenchError(f"{path.name}: {aborted.group(0)} (see {path.stem}.log)")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in wanted if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{path.name} printed no {', '.join(missing)} (see {path.stem}.log)")
    log.append({"deck": path.name, "cpu_s": cpu})
    return figures


_last_children = [0.0]


def _child_cpu():
    times = os.times()
    total = times.children_user + times.children_system
    spent, _last_children[0] = total - _last_children[0], total
    return spent


# Netlist reading

def _subckt(netlist, name):
    lines, inside = [], False
    for raw in pathlib.Path(netlist).read_text().splitlines():
        if raw.startswith("+") and inside and lines:
            lines[-1] += " " + raw[1:]
            continue
        words = raw.split()
        if words[:2] == [".subckt", name]:
            inside = True
            continue
        if inside and words[:1] == [".ends"]:
            return lines
        if inside:
            lines.append(raw)
    raise BenchError(f"subcircuit {name} not found in {netlist}")


def capacitors(netlist):
    """MIM units and plain capacitors of the power stage and divider, by the nodes they join."""
    found = {"mim": [], "plain": []}
    for cell in ("power_stage", "divider"):
        for line in _subckt(netlist, cell):
            words = line.split()
            if not words:
                continue
            if words[0][0] in "Xx" and "sky130_fd_pr__cap_mim_m3_1" in words:
                size = {key.lower(): value for key, value in re.findall(r"(\w+)=([^\s]+)", line)}
                if size.get("m", "1") != "1" or size.get("mf", "1") != "1":
                    raise BenchError(f"{cell}: {words[0]} has a multiplier")
                found["mim"].append((cell, words[1], words[2], float(size["w"]), float(size["l"])))
            elif words[0][0] in "Cc":
                found["plain"].append((cell, words[1], words[2], spice_number(words[3])))
    return found


def top_wire(node):
    for line in (ROOT / "spice/hoist_pump.spice").read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[1] == node and words[2] == "VSS":
            return spice_number(words[3])
    raise BenchError(f"no wire load on {node} in the top level")


def mim_values(env, sizes, log):
    """Capacitance of each MIM unit size at the corner, from a ramp."""
    lines = ["* MIM unit capacitance at the corner", f".include {env['header']}",
             f".include {env['netlist']}", "vramp ramp 0 pwl(0 0 1u 1)"]
    for index, (width, length) in enumerate(sizes):
        lines.append(f"vmeter{index} ramp plate{index} 0")
        lines.append(f"xunit{index} plate{index} 0 sky130_fd_pr__cap_mim_m3_1 W={width} L={length} MF=1")
    lines += [".control", "set num_threads=1", "tran 10n 1u"]
    for index in range(len(sizes)):
        lines.append(f"meas tran current{index} avg i(vmeter{index}) from=0.2u to=0.8u")
        lines.append(f"let unit{index} = current{index} * 1e9")
        lines.append(f"echo unit{index}_ff = $&unit{index}")
    lines += [".endc", ".end", ""]
    path = env["dir"] / "mim.sp"
    path.write_text("\n".join(lines))
    figures = run_deck(env, path, [f"unit{index}_ff" for index in range(len(sizes))], log)
    return {size: figures[f"unit{index}_ff"] * 1e-15 for index, size in enumerate(sizes)}


# Block benches

def parameters(env, log, pulse_vins=PULSE_VINS):
    table = {}

    def put(name, value, unit, source):
        table[name] = {"value": value, "unit": unit, "source": source}

    # capacitors read from the run's netlist, valued at the corner
    found = capacitors(env["netlist"])
    sizes = sorted({(width, length) for *_, width, length in found["mim"]})
    unit = mim_values(env, sizes, log)
    netlist_source = ("power_stage and divider in the run's netlist, MIM units valued at the corner (mim.sp) "
                      "with any extracted coupling between the same nets")

    def mim_sum(cell, nodes):
        return sum(unit[(width, length)] for owner, a, b, width, length in found["mim"]
                   if owner == cell and {a, b} == set(nodes))

    def plain_sum(nodes):
        return sum(value for owner, a, b, value in found["plain"] if owner == "power_stage" and {a, b} == set(nodes))

    # MIM units, and once the stage is drawn, the extracted coupling between the same two nets
    cout = mim_sum("power_stage", ("VOUT", "VSS")) + plain_sum(("VOUT", "VSS"))
    cfly = sum(mim_sum("power_stage", half) + plain_sum(half) for half in FLYING_HALVES)
    # Everything on a bottom plate but its own MIM units: the estimates on the sheet, or once the
    # stage is drawn, the extracted plate and wiring capacitance to every other net.
    flying = {node for half in FLYING_HALVES for node in half}
    bottom_nodes = {bottom for _, bottom in FLYING_HALVES}
    bottom = sum(value for owner, a, b, value in found["plain"] if owner == "power_stage"
                 and ({a, b} & bottom_nodes) and not {a, b} <= flying)
    if not (cout > 0 and cfly > 0 and bottom > 0):
        raise BenchError("power stage netlist lacks COUT, the flying halves or a bottom-plate capacitance")
    divider_top = mim_sum("divider", ("TAP", "OUT"))
    divider_bottom = mim_sum("divider", ("TAP", "VSS"))
    divider_plate = sum(value for owner, a, b, value in found["plain"] if owner == "divider")
    # divider capacitors in series as seen from the output, its plate estimate and the top-level wire
    extra = divider_top * divider_bottom / (divider_top + divider_bottom) + divider_plate + top_wire("VOUT")
    put("cout_f", cout, "F", netlist_source)
    put("cfly_f", cfly, "F", netlist_source)
    put("bottom_plate_f", bottom, "F", "capacitance of b1 and b2 to other nets in the run's power_stage netlist")
    put("output_extra_f", extra, "F", "divider capacitors and plate estimate, top-level VOUT wire load")

    # divider: DC ratio and current
    figures = run_deck(env, compose(env, "bench/divider.sp", "divider"), ["tap_ratio", "divider_mohm"], log)
    put("tap_ratio", figures["tap_ratio"], "", "bench/divider.sp tap_ratio")
    put("divider_ohm", figures["divider_mohm"] * 1e6, "Ohm", "bench/divider.sp, output over its supply current")
    # The kit's res_xhigh_po is noiseless in .noise, so the tap's noise is the kT/C estimate of its capacitors.
    tap_capacitance = divider_top + divider_bottom
    kelvin = env["temp"] + 273.15
    put("divider_noise_v", math.sqrt(model.BOLTZMANN * kelvin / tap_capacitance), "V",
        "estimate: kT/C of the tap's capacitors (4kTR over the tap's bandwidth), not simulated")

    # comparator offset, untrimmed, this run's mismatch draw
    figures = run_deck(env, compose(env, "bench/offset.sp", "offset"), ["offset_mv"], log)
    put("offset_v", figures["offset_mv"] * 1e-3, "V", "bench/offset.sp bisection, untrimmed")

    # comparator delay at 1 mV and at a small overdrive, for the latch's regeneration
    figures = run_deck(env, compose(env, "bench/comparator_delay.sp", "comparator_delay"), ["delay_ns"], log)
    put("delay_s", figures["delay_ns"] * 1e-9, "s", "bench/comparator_delay.sp delay_ns at 1 mV")
    small = 0.1e-3
    figures = run_deck(env, compose(env, "bench/comparator_delay.sp", "comparator_delay_small",
                                    overdrive=small), ["delay_ns"], log)
    put("delay_small_s", figures["delay_ns"] * 1e-9, "s", "bench/comparator_delay.sp delay_ns at 0.1 mV")
    put("small_overdrive_v", small, "V", "overdrive of the second comparator_delay run")

    # comparator noise: .noise estimate of the first stage, integrated over its own bandwidth
    figures = run_deck(env, compose(env, "bench/comparator_noise.sp", "comparator_noise"),
                       ["noise_input_uv"], log)
    put("comparator_noise_v", figures["noise_input_uv"] * 1e-6, "V",
        "estimate from .noise (bench/comparator_noise.sp), first stage held linear")

    # pulse bench at each input voltage; the same run's control rail gives the quiescent power
    points = []
    for vin in pulse_vins:
        header = header_at(env, vin=vin)
        figures = run_deck(env, compose(env, "bench/pulse.sp", f"pulse_{vin:g}", header=header),
                           ["q_pulse_pc", "capacity_ua", "gate_energy_pj", "q_input_pc",
                            "control_energy_pj", "control_power_uw", "request_ns", "series_ns"], log)
        points.append({
            "vin_v": vin, "vout_v": 1.2, "vout_b2b_v": 1.16,
            "q_pulse_c": figures["q_pulse_pc"] * 1e-12,
            "q_b2b_c": figures["capacity_ua"] * 1e-6 * model.CLOCK_PERIOD,
            "series_s": figures["series_ns"] * 1e-9,
            "request_s": figures["request_ns"] * 1e-9,
            "q_input_c": figures["q_input_pc"] * 1e-12,
            "gate_energy_j": figures["gate_energy_pj"] * 1e-12,
            "control_energy_j": figures["control_energy_pj"] * 1e-12,
            "control_power_w": figures["control_power_uw"] * 1e-6,
        })
    put("pulse", points, "", "bench/pulse.sp at 3.0, 3.3 and 3.6 V, output held at 1.2 V and "
        "1.16 V back to back")
    put("control_power_w", float(np.mean([point.pop("control_power_w") for point in points])), "W",
        "bench/pulse.sp control_power_uw, clock running between pulses, mean over its runs")
    put("vref_v", 0.8, "V", "the reference that every bench applies")

    # first pulse after the tap crosses the trip point at this run's droop rate
    static_trip = (table["vref_v"]["value"] + table["offset_v"]["value"]) / table["tap_ratio"]["value"]
    droop = (env["iload"] + static_trip / table["divider_ohm"]["value"]) / (cout + extra + cfly)
    step = droop * model.CLOCK_PERIOD

    def crossing(name, start, below):
        figures = run_deck(env, compose(env, "bench/crossing.sp", name, start=start, droop=droop,
                                        hold=static_trip, ramp_from=CROSSING_START,
                                        stop=CROSSING_START + (start - below) / droop),
                           ["series_loop_ns", "crossing_v"], log)
        if figures["crossing_v"] > start - 2 * step:
            raise BenchError(f"{name}.sp pulsed at the start of its ramp, so it saw no crossing")
        return figures

    found = crossing("crossing", static_trip + CROSSING_ABOVE, static_trip - CROSSING_BELOW)["crossing_v"]
    phases = [crossing(f"crossing_{phase}", found + step * (CROSSING_LEAD_STEPS + phase / CROSSING_PHASES),
                       found - 3 * step)
              for phase in range(CROSSING_PHASES)]

    # The tap reads low somewhere in the last clock's droop, so the trip is taken half a step above.
    put("trip_shift_v", found + step / 2 - static_trip, "V",
        "bench/crossing.sp crossing_v, against the offset bench's trip level")
    put("crossing_series_s", float(np.mean([figures["series_loop_ns"] for figures in phases])) * 1e-9, "s",
        f"bench/crossing.sp series_loop_ns, mean of {CROSSING_PHASES} ramp phases")
    put("crossing_vin_v", env["vin"], "V", "the run's input voltage, at which bench/crossing.sp ran")
    return table


# Transistor record

def transistor_ripple(env, log):
    deck = compose(env, "bench/regulate.sp", "regulate")
    run_deck(env, deck, [], log)
    record = measure.read_wrdata(env["dir"] / "regulate.dat")
    return measure.regulate(record, SETTLE_S)


def run_model(table, vin, iload, seed):
    parameters = model.Parameters(table)
    # The model runs the transistor bench's preset output and its 2 us settling, over a longer record.
    converter = model.Converter(parameters, vin, 1.2, seed=seed).run(200e-6, lambda t: iload)
    return parameters, model.figures(converter, SETTLE_S)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bench/model.py")
    parser.add_argument("mode", choices=("model", "model_mean"))
    arguments = parser.parse_args(argv)
    try:
        env = environment()
        (env["dir"] / ".spiceinit").write_text(SPICE_INIT)
        log = []
        # The agreement run needs the pulse bench at its own input alone. model_mean keeps all three
        # inputs, because make test's records sweep the input with its parameters from tt.
        table = parameters(env, log, PULSE_VINS if arguments.mode == "model_mean" else (env["vin"],))
        seed = int(env["seed"])
        parameters_fit, figures = run_model(table, env["vin"], env["iload"], seed)
        (env["dir"] / "params.json").write_text(json.dumps(
            {"corner": env["corner"], "vin": env["vin"], "iload": env["iload"], "temp": env["temp"], "seed": seed,
             "parameters": table, "fitted": parameters_fit.summary()}, indent=1))

        print(f"model_vout_mean_v = {figures['vout_mean_v']:.6g}" if arguments.mode == "model"
              else f"vout_mean_v = {figures['vout_mean_v']:.6g}")
        print(f"model_ripple_mv = {figures['ripple_mv']:.6g}")
        print(f"model_efficiency_pct = {figures['efficiency_pct']:.6g}")
        print(f"model_pulses = {figures['pulses']}")
        print("# model figures: comparator noise is a .noise estimate and the divider's a kT/C estimate")
        if arguments.mode == "model":
            measured = transistor_ripple(env, log)
            error = abs(figures["ripple_mv"] - measured["ripple_mv"]) / measured["ripple_mv"] * 100
            print(f"transistor_ripple_mv = {measured['ripple_mv']:.6g}")
            print(f"transistor_vout_mean_v = {measured['vout_mean_v']:.6g}")
            print(f"transistor_efficiency_pct = {measured['efficiency_pct']:.6g}")
            print(f"ripple_error_pct = {error:.6g}")
        for entry in log:
            print(f"# {entry['deck']}: {entry['cpu_s']:.1f} s CPU", file=sys.stderr)
    except (BenchError, model.ModelError, measure.MeasureError, OSError, KeyError, ValueError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
