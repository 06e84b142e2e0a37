"""Ripple, mean level, efficiency and pulse count from a regulate waveform record."""

import argparse
import math
import sys

import numpy as np

REGULATE_COLUMNS = ("time", "vout", "vin", "i_vin", "vctl", "i_vctl", "i_load", "pulse")

# A start is a rise through half the pulse swing. The detector re-arms only once the
# signal has been back below a quarter of the swing, so a ringing edge counts once.
START_LEVEL = 0.5
REARM_LEVEL = 0.25
# Least swing of the pulse trace, as a fraction of the input, for it to count as switching
SWING_OF_INPUT = 0.5


class MeasureError(Exception):
    pass


def _column_map(header, wanted):
    names = [name.lower() for name in header]
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise MeasureError(
            f"column {duplicates[0]} appears more than once (was wr_singlescale set?)")

    index = {}
    for column in wanted:
        if column in names:
            index[column] = names.index(column)
        elif f"v({column})" in names:
            index[column] = names.index(f"v({column})")
    missing = [column for column in wanted if column not in index]
    if missing:
        raise MeasureError(f"missing column {', '.join(missing)} (header: {' '.join(header)})")
    if index["time"] != 0:
        raise MeasureError("time is not the first column")
    return index


def _find_bad_row(path, rows, width):
    for number, line in enumerate(rows, start=2):
        fields = line.split()
        if len(fields) != width:
            raise MeasureError(f"{path} line {number}: {len(fields)} fields, header has {width}")
        try:
            [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a number: {line.strip()[:80]}") from None


def read_wrdata(path, columns=REGULATE_COLUMNS):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path} is empty or has no header line")

    header = lines[0].split()
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise MeasureError(f"{path} starts with numbers, not a header of names (was wr_vecnames set?)")
    index = _column_map(header, columns)
    width = len(header)

    # Rows, with trailing blank lines allowed
    rows = lines[1:]
    while rows and not rows[-1].strip():
        rows.pop()
    if len(rows) < 2:
        raise MeasureError(f"{path} has fewer than two data rows")

    # A blank line inside the record starts a second block, which loadtxt would skip
    for number, line in enumerate(rows, start=2):
        if not line.strip():
            raise MeasureError(f"{path} line {number}: 0 fields, header has {width}")
    try:
        data = np.loadtxt(rows, dtype=float, comments=None, ndmin=2)
    except ValueError:
        _find_bad_row(path, rows, width)
        raise MeasureError(f"{path}: rows cannot be read as numbers") from None
    if data.shape[1] != width:
        raise MeasureError(f"{path} line 2: {data.shape[1]} fields, header has {width}")

    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        raise MeasureError(f"{path} line {row + 2}: value is not finite")
    time = data[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        row = int(np.argmax(steps <= 0))
        raise MeasureError(f"{path} line {row + 3}: time does not increase")

    return {column: data[:, index[column]] for column in columns}


def pulse_starts(time, pulse, least_swing=0.0):
    """Times at which pulse rises through half its own swing, each start once.

    A trace that swings less than least_swing never switched, and has no starts.
    """
    low, high = float(pulse.min()), float(pulse.max())
    if high <= low or high - low < least_swing:
        return np.array([])
    start_level = low + START_LEVEL * (high - low)
    rearm_level = low + REARM_LEVEL * (high - low)

    crossings = np.flatnonzero((pulse[:-1] < start_level) & (pulse[1:] >= start_level)) + 1
    rearms = np.flatnonzero(pulse <= rearm_level)

    starts = []
    last = -1
    for crossing in crossings:
        position = np.searchsorted(rearms, crossing) - 1
        if position < 0 or rearms[position] <= last:
            continue
        last = crossing
        before, after = crossing - 1, crossing
        fraction = (start_level - pulse[before]) / (pulse[after] - pulse[before])
        starts.append(time[before] + fraction * (time[after] - time[before]))
    return np.array(starts)


def _window(time, signal, begin, end):
    inside = (time > begin) & (time < end)
    grid = np.concatenate(([begin], time[inside], [end]))
    return grid, np.interp(grid, time, signal)


def _integral(time, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(time)))


def regulate(record, settle_s):
    """Figures over whole pulse intervals from the first start after settle_s to the last start."""
    time = record["time"]
    # The pulse trace is a switch gate, which swings the whole input when it switches.
    starts = pulse_starts(time, record["pulse"], least_swing=SWING_OF_INPUT * float(np.median(record["vin"])))
    starts = starts[starts >= settle_s]
    if len(starts) < 2:
        raise MeasureError(
            f"{len(starts)} pulse start(s) after {settle_s * 1e6:g} us, at least two are needed")
    begin, end = float(starts[0]), float(starts[-1])

    grid, vout = _window(time, record["vout"], begin, end)
    _, output_power = _window(time, record["vout"] * record["i_load"], begin, end)
    _, input_power = _window(
        time, record["vin"] * record["i_vin"] + record["vctl"] * record["i_vctl"], begin, end)

    input_energy = _integral(grid, input_power)
    output_energy = _integral(grid, output_power)
    if not input_energy > 0:
        raise MeasureError(
            f"input energy over the window is {input_energy:g} J, not positive (sign of i_vin or i_vctl?)")
    if output_energy < 0:
        raise MeasureError(
            f"output energy over the window is {output_energy:g} J, negative (sign of i_load?)")

    return {
        "vout_mean_v": _integral(grid, vout) / (end - begin),
        "ripple_mv": 1e3 * float(vout.max() - vout.min()),
        "efficiency_pct": 100.0 * output_energy / input_energy,
        # Starts from the first to the last, the last excluded, so pulses is the number
        # of whole intervals measured and pulses / window is the pulse rate.
        "pulses": len(starts) - 1,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoist_pump.measure")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("regulate", help="vout_mean_v, ripple_mv, efficiency_pct, pulses")
    command.add_argument("file", help="wrdata record written with wr_singlescale and wr_vecnames")
    command.add_argument("--settle-us", type=float, required=True,
                         help="start of the window: the first pulse start after this time")
    arguments = parser.parse_args(argv)

    if not (math.isfinite(arguments.settle_us) and arguments.settle_us >= 0):
        print("measure: error: --settle-us must be a finite time of zero or more", file=sys.stderr)
        return 1
    try:
        figures = regulate(read_wrdata(arguments.file), arguments.settle_us * 1e-6)
    except MeasureError as error:
        print(f"measure: error: {error}", file=sys.stderr)
        return 1

    for name in ("vout_mean_v", "ripple_mv", "efficiency_pct"):
        print(f"{name} = {figures[name]:.7g}")
    print(f"pulses = {figures['pulses']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
