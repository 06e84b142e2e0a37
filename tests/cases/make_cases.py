#!/usr/bin/env python3
"""Generator of the synthetic regulate records in tests/cases and their answers in expected.json.

Every .dat file and expected.json here was written by this script. Rerun it from the project
root with `python3 tests/cases/make_cases.py` after a change, and commit its output with it.
Each signal is piecewise linear and sampled at all of its breakpoints, so the trapezoid rule
is exact on it and the answers below follow from closed forms.
"""

import json
import os
import sys

import numpy as np

COLUMNS = ["time", "vout", "vin", "i_vin", "vctl", "i_vctl", "i_load", "pulse"]
US = 1e-6
NS = 1e-9

# Regular pulse train: a start (half crossing) at (k + 0.2) us
PERIOD = 1 * US
RISE = 50 * NS
FLAT = 300 * NS
DECAY = PERIOD - RISE - FLAT
PULSE_CHARGE = 2.5e-3 * 18 * NS
VIN_BASE_CURRENT = 2e-6


def start_time(k):
    return (k + 0.2) * US


def round_time(value):
    return float(f"{value:.8e}")


def sample_grid(breakpoints, end):
    """Union of the breakpoints with extra points, denser on short segments as a simulator steps."""
    knots = sorted({round_time(t) for t in breakpoints if 0 <= t <= end} | {0.0, round_time(end)})
    grid = []
    for left, right in zip(knots[:-1], knots[1:]):
        span = right - left
        count = 3 if span < 5 * NS else 1
        grid.append(left)
        for i in range(1, count + 1):
            grid.append(round_time(left + span * (i / (count + 1)) ** 1.7))
    grid.append(knots[-1])
    return np.unique(np.array(grid))


def pulse_points(starts, low=0.0, high=3.3, width=20 * NS):
    points = [(0.0, low)]
    for t in starts:
        points += [(t - 1 * NS, low), (t + 1 * NS, high), (t + width, high), (t + width + 2 * NS, low)]
    return points


def vin_current_points(starts):
    points = [(0.0, VIN_BASE_CURRENT)]
    peak = VIN_BASE_CURRENT + 2.5e-3
    for t in starts:
        points += [(t + 2 * NS, VIN_BASE_CURRENT), (t + 3 * NS, peak),
                   (t + 20 * NS, peak), (t + 21 * NS, VIN_BASE_CURRENT)]
    return points


def sawtooth_points(lows, highs, tail_end, tail_level):
    """vout: a fast rise at each start, a flat top, a slow decay to the next trough."""
    points = [(0.0, 0.0)]
    for k, (low, high) in enumerate(zip(lows, highs)):
        t = start_time(k)
        points += [(t, low), (t + RISE, high), (t + RISE + FLAT, high)]
    points.append((tail_end, tail_level))
    return points


def sawtooth_integral(lows, highs, first, last):
    """Integral of the sawtooth over the periods first..last-1, by trapezoid areas of each piece."""
    total = 0.0
    for k in range(first, last):
        total += RISE * (lows[k] + highs[k]) / 2 + FLAT * highs[k] + DECAY * (highs[k] + lows[k + 1]) / 2
    return total


def evaluate(points, grid):
    times = np.array([round_time(t) for t, _ in points])
    values = np.array([v for _, v in points])
    order = np.argsort(times, kind="stable")
    return np.interp(grid, times[order], values[order])


def render(columns, grid, signals, names=None):
    names = names or columns
    lines = ["".join(f" {name:<15}" for name in names)]
    table = np.column_stack([grid] + [signals[column] for column in columns[1:]])
    for row in table:
        lines.append("".join(f"{value: .8e} " for value in row))
    return "\n".join(lines) + "\n"


def constant(value):
    return [(0.0, value)]


# Cases with known answers

def sawtooth_case(lows, highs):
    count = len(lows)
    end = 12 * US
    starts = [start_time(k) for k in range(count)]
    points = {
        "vout": sawtooth_points(lows, highs + [1.26], end, 1.10),
        "vin": constant(3.3),
        "i_vin": vin_current_points(starts),
        "vctl": constant(1.8),
        "i_vctl": constant(20e-6),
        "i_load": constant(100e-6),
        "pulse": pulse_points(starts),
    }
    first, last = 3, count - 1
    window = start_time(last) - start_time(first)
    intervals = last - first
    area = sawtooth_integral(lows, highs + [1.26], first, last)
    input_energy = 3.3 * (VIN_BASE_CURRENT * window + intervals * PULSE_CHARGE) + 1.8 * 20e-6 * window
    answer = {
        "vout_mean_v": area / window,
        "efficiency_pct": 100 * 100e-6 * area / input_energy,
        "pulses": intervals,
    }
    return points, end, answer


def ripple_max_first():
    lows = [1.17] * 12
    highs = [1.23] * 11
    highs[2] = 1.30
    highs[4] = 1.245
    lows[9] = 1.150
    points, end, answer = sawtooth_case(lows, highs)
    answer["ripple_mv"] = (1.245 - 1.150) * 1e3
    return points, end, 2.5, answer


def ripple_min_first():
    lows = [1.17] * 12
    highs = [1.23] * 11
    highs[2] = 1.30
    lows[4] = 1.150
    highs[9] = 1.245
    points, end, answer = sawtooth_case(lows, highs)
    answer["ripple_mv"] = (1.245 - 1.150) * 1e3
    return points, end, 2.5, answer


def efficiency_varying():
    """vin dips while the pulse draws, the load steps once, the control rail has clock spikes."""
    lows = [1.17] * 12
    highs = [1.23] * 11
    lows[5] = 1.165
    highs[7] = 1.238
    end = 12 * US
    starts = [start_time(k) for k in range(12)]
    vout = sawtooth_points(lows, highs + [1.23], end, 1.17)

    vin = [(0.0, 3.3)]
    for t in starts:
        vin += [(t + 1 * NS, 3.3), (t + 1.5 * NS, 3.1), (t + 21.5 * NS, 3.1), (t + 22 * NS, 3.3)]

    step = 6.4 * US
    i_load = [(0.0, 100e-6), (step - 1 * NS, 100e-6), (step + 1 * NS, 40e-6)]

    spike_centres = [(m + 0.125) * 200 * NS for m in range(60)]
    i_vctl = [(0.0, 20e-6)]
    for centre in spike_centres:
        i_vctl += [(centre - 1 * NS, 20e-6), (centre, 220e-6), (centre + 1 * NS, 20e-6)]

    points = {
        "vout": vout,
        "vin": vin,
        "i_vin": vin_current_points(starts),
        "vctl": constant(1.62),
        "i_vctl": i_vctl,
        "i_load": i_load,
        "pulse": pulse_points(starts),
    }

    first, last = 3, 11
    begin, finish = start_time(first), start_time(last)
    window = finish - begin
    intervals = last - first
    highs = highs + [1.23]
    area = sawtooth_integral(lows, highs, first, last)

    # Output energy, split at the load step, which sits on the flat top of period 6
    t6 = start_time(6)
    before = sawtooth_integral(lows, highs, first, 6) + RISE * (lows[6] + highs[6]) / 2 \
        + highs[6] * (step - 1 * NS - t6 - RISE)
    after = highs[6] * (t6 + RISE + FLAT - step - 1 * NS) + DECAY * (highs[6] + lows[7]) / 2 \
        + sawtooth_integral(lows, highs, 7, last)
    output_energy = 100e-6 * before + highs[6] * 70e-6 * 2 * NS + 40e-6 * after

    dip_area = 0.2 * 20.5 * NS
    vin_energy = intervals * (VIN_BASE_CURRENT * (3.3 * PERIOD - dip_area) + 3.1 * PULSE_CHARGE)
    spikes = sum(1 for centre in spike_centres if begin < centre < finish)
    vctl_energy = 1.62 * (20e-6 * window + spikes * 0.5 * 200e-6 * 2 * NS)

    answer = {
        "vout_mean_v": area / window,
        "ripple_mv": (1.238 - 1.165) * 1e3,
        "efficiency_pct": 100 * output_energy / (vin_energy + vctl_energy),
        "pulses": intervals,
    }
    return points, end, 2.5, answer


def pulse_edges():
    """Raised pulse low level, a runt, a ringing edge, settle and record end inside pulses."""
    low, high = 0.3, 3.3
    end = 9.21 * US
    starts = [start_time(k) for k in range(10)]
    pulse = [(0.0, low)]
    for k, t in enumerate(starts):
        if k == 6:
            pulse += [(t - 1 * NS, low), (t + 0.5 * NS, 2.2), (t + 2 * NS, 1.5), (t + 3 * NS, high),
                      (t + 20 * NS, high), (t + 22 * NS, low)]
        else:
            pulse += [(t - 1 * NS, low), (t + 1 * NS, high), (t + 20 * NS, high), (t + 22 * NS, low)]
    # The runt reaches 1.7 V, above half of the top level and below half of the swing
    runt = 7.7 * US
    pulse += [(runt - 1 * NS, low), (runt + 1 * NS, 1.7), (runt + 5 * NS, 1.7), (runt + 7 * NS, low)]
    pulse.sort()

    points = {
        "vout": [(0.0, 1.1), (end, 1.1 + 0.01 * end / US)],
        "vin": constant(3.6),
        "i_vin": constant(40e-6),
        "vctl": constant(1.98),
        "i_vctl": constant(12e-6),
        "i_load": constant(10e-6),
        "pulse": pulse,
    }
    begin, finish = start_time(4), start_time(9)
    mean = 1.1 + 0.01 * (begin + finish) / 2 / US
    answer = {
        "vout_mean_v": mean,
        "ripple_mv": 0.01 * (finish - begin) / US * 1e3,
        "efficiency_pct": 100 * mean * 10e-6 / (3.6 * 40e-6 + 1.98 * 12e-6),
        "pulses": 5,
    }
    return points, end, 3.21, answer


def two_starts():
    end = 3 * US
    starts = [0.5 * US, 1.5 * US, 2.5 * US]
    points = {
        "vout": constant(1.2),
        "vin": constant(3.3),
        "i_vin": constant(60e-6),
        "vctl": constant(1.8),
        "i_vctl": constant(10e-6),
        "i_load": constant(100e-6),
        "pulse": pulse_points(starts),
    }
    answer = {
        "vout_mean_v": 1.2,
        "ripple_mv": 0.0,
        "efficiency_pct": 100 * 1.2 * 100e-6 / (3.3 * 60e-6 + 1.8 * 10e-6),
        "pulses": 1,
    }
    return points, end, 1.0, answer


GOOD = {
    "ripple_max_first": ripple_max_first,
    "ripple_min_first": ripple_min_first,
    "efficiency_varying": efficiency_varying,
    "pulse_edges": pulse_edges,
    "two_starts": two_starts,
}


# Broken records, each made from a good one

def rows_of(text):
    lines = text.splitlines()
    return lines[0], lines[1:]


def broken_cases(texts):
    header, rows = rows_of(texts["two_starts"])
    middle = len(rows) // 2
    cases = {}

    def join(lines):
        return "\n".join(lines) + "\n"

    garbled = rows.copy()
    garbled[middle] = "Warning: singular matrix:  check node xdut.flyb"
    cases["garbled_line"] = (join([header] + garbled), "fields, header has")

    fields = rows[middle].split()
    fields[1] = "1.2O000000e+00"
    bad_token = rows.copy()
    bad_token[middle] = " ".join(fields)
    cases["non_numeric_value"] = (join([header] + bad_token), "not a number")

    cut = texts["two_starts"].rstrip("\n")
    cases["truncated_row"] = (cut[: len(cut) - 40], "fields, header has")

    last = rows[-1].split()
    short = rows[:-1] + [" ".join(last[:-1] + [last[-1][:-2]])]
    cases["truncated_number"] = (join([header] + short), "not a number")

    drop = COLUMNS.index("i_vctl")
    missing = [" ".join(f for i, f in enumerate(line.split()) if i != drop) for line in [header] + rows]
    cases["missing_column"] = (join(missing), "missing column i_vctl")

    nan_rows = rows.copy()
    fields = nan_rows[middle].split()
    fields[1] = "nan"
    nan_rows[middle] = " ".join(fields)
    cases["nan_value"] = (join([header] + nan_rows), "not finite")

    repeated = rows.copy()
    fields = repeated[middle].split()
    fields[0] = repeated[middle - 1].split()[0]
    repeated[middle] = " ".join(fields)
    cases["time_repeated"] = (join([header] + repeated), "time does not increase")

    backwards = rows.copy()
    backwards[middle], backwards[middle + 1] = backwards[middle + 1], backwards[middle]
    cases["time_backwards"] = (join([header] + backwards), "time does not increase")

    cases["empty_file"] = ("", "empty")
    cases["header_only"] = (header + "\n", "fewer than two data rows")
    cases["no_header"] = (join(rows), "wr_vecnames")

    doubled = " ".join(f"time {name}" for name in COLUMNS[1:])
    cases["no_singlescale"] = (join([doubled] + rows), "more than once")

    header_d, rows_d = rows_of(texts["two_starts"])
    cases["two_blocks"] = (join([header_d] + rows_d + [""] + [header_d] + rows_d), "fields, header has")

    swapped = []
    for line in rows:
        fields = [float(f) for f in line.split()]
        for column in ("i_vin", "i_vctl"):
            fields[COLUMNS.index(column)] *= -1
        swapped.append("".join(f"{value: .8e} " for value in fields))
    cases["input_sign_swapped"] = (join([header] + swapped), "input energy")

    load_swapped = []
    for line in rows:
        fields = [float(f) for f in line.split()]
        fields[COLUMNS.index("i_load")] *= -1
        load_swapped.append("".join(f"{value: .8e} " for value in fields))
    cases["load_sign_swapped"] = (join([header] + load_swapped), "output energy")
    return cases


def main(folder):
    expected = {"generated_by": "tests/cases/make_cases.py", "cases": {}}
    texts = {}
    for name, build in GOOD.items():
        points, end, settle_us, answer = build()
        grid = sample_grid([t for signal in points.values() for t, _ in signal], end)
        signals = {column: evaluate(signal, grid) for column, signal in points.items()}
        texts[name] = render(COLUMNS, grid, signals)
        expected["cases"][name] = {"file": f"{name}.dat", "settle_us": settle_us, "figures": answer}

    # Probe-style names for the voltages, as wrdata writes v(node)
    probe_names = [f"v({c})" if c in ("vout", "vin", "vctl", "pulse") else c for c in COLUMNS]
    header, rows = rows_of(texts["pulse_edges"])
    texts["probe_names"] = "\n".join(["".join(f" {n:<15}" for n in probe_names)] + rows) + "\n"
    expected["cases"]["probe_names"] = dict(expected["cases"]["pulse_edges"], file="probe_names.dat")

    # Too few starts: one start after the settle time
    expected["cases"]["one_start_after_settle"] = {
        "file": "pulse_edges.dat", "settle_us": 8.5, "error": "pulse start(s) after"}
    expected["cases"]["no_start_after_settle"] = {
        "file": "two_starts.dat", "settle_us": 2.6, "error": "pulse start(s) after"}

    for name, (text, message) in broken_cases(texts).items():
        texts[name] = text
        expected["cases"][name] = {"file": f"{name}.dat", "settle_us": 1.0, "error": message}

    expected["cases"]["missing_file"] = {"file": "absent.dat", "settle_us": 2.5, "error": "cannot read"}

    for name, text in texts.items():
        with open(os.path.join(folder, f"{name}.dat"), "w") as handle:
            handle.write(text)
    with open(os.path.join(folder, "expected.json"), "w") as handle:
        json.dump(expected, handle, indent=1, sort_keys=True)
        handle.write("\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else os.path.dirname(os.path.abspath(__file__)))
