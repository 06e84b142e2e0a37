"""Load step, long ripple record and datasheet sweep from the model's block-bench parameters."""

import argparse
import csv
import json
import pathlib
import shutil
import sys
import time

import numpy as np

from hoist_pump import model

SWEEP_VINS = (3.0, 3.3, 3.6)
SWEEP_LOADS_UA = (10, 25, 50, 100, 150, 200)
RECORD_S = 1e-3
SETTLE_S = 2e-6
WINDOW_S = 50e-6


def load_step(parameters, vin, seed):
    def load(t):
        return 200e-6 if 50e-6 <= t < 150e-6 else 10e-6

    converter = model.Converter(parameters, vin, 1.2, seed=seed).run(250e-6, load)
    time_s, vout = converter.record()
    current = np.array([load(t) for t in time_s])
    return time_s, vout, current


def windows(converter, record_s):
    """Ripple and mean of each window of whole pulse intervals, for their distribution."""
    figures = []
    starts = np.array(converter.starts)
    for begin in np.arange(SETTLE_S, record_s - WINDOW_S + 1e-12, WINDOW_S):
        inside = starts[(starts >= begin) & (starts < begin + WINDOW_S)]
        if len(inside) < 2:
            continue
        time_s, vout = converter.record()
        chosen = (time_s >= inside[0]) & (time_s <= inside[-1])
        span_t, span_v = time_s[chosen], vout[chosen]
        mean = float(np.sum(0.5 * (span_v[1:] + span_v[:-1]) * np.diff(span_t)) / (inside[-1] - inside[0]))
        figures.append((1e3 * float(span_v.max() - span_v.min()), mean))
    if not figures:
        raise model.ModelError("no window of the record holds two pulses")
    return np.array(figures)


def spread(values):
    return {"min": float(values.min()), "p5": float(np.percentile(values, 5)),
            "median": float(np.median(values)), "p95": float(np.percentile(values, 95)),
            "max": float(values.max()), "mean": float(values.mean()), "sigma": float(values.std()),
            "count": int(len(values))}


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


def plots(output, corner, step, distribution, conditions):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    time_s, vout, current = step
    figure, axis = pyplot.subplots(figsize=(6, 3.5), dpi=100)
    axis.plot(time_s * 1e6, vout, linewidth=0.8)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("VOUT (V)")
    other = axis.twinx()
    other.plot(time_s * 1e6, current * 1e6, color="tab:red", linewidth=0.8)
    other.set_ylabel("load (uA)")
    axis.set_title(f"Model: load step 10 to 200 uA and back, {corner}, VIN {conditions['vin']:g} V")
    figure.tight_layout()
    figure.savefig(output / "load_step.png")
    pyplot.close(figure)

    figure, axes = pyplot.subplots(1, 2, figsize=(7, 3), dpi=100)
    axes[0].hist(distribution[:, 0], bins=15)
    axes[0].set_xlabel("ripple (mV)")
    axes[1].hist(distribution[:, 1] * 1e3, bins=15)
    axes[1].set_xlabel("mean output (mV)")
    figure.suptitle(f"Model: {WINDOW_S * 1e6:g} us windows of a 1 ms record, {corner}, "
                    f"VIN {conditions['vin']:g} V, {conditions['iload'] * 1e6:g} uA", fontsize=9)
    figure.tight_layout()
    figure.savefig(output / "ripple_distribution.png")
    pyplot.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hoist_pump.model_records")
    parser.add_argument("params", help="params.json written by the model_mean bench")
    parser.add_argument("output", help="folder for the records")
    arguments = parser.parse_args(argv)

    try:
        with open(arguments.params) as handle:
            run = json.load(handle)
        parameters = model.Parameters(run["parameters"])
        corner, vin, iload, seed = run["corner"], float(run["vin"]), float(run["iload"]), int(run["seed"])
    except (OSError, ValueError, KeyError, TypeError, model.ModelError) as error:
        print(f"model_records: error: {arguments.params}: {error}", file=sys.stderr)
        return 1

    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(arguments.params, output / "params.json")
    conditions = {"vin": vin, "iload": iload, "temp": run.get("temp"), "seed": seed}
    timing = {}

    try:
        started = time.process_time()
        step = load_step(parameters, vin, seed)
        timing["load_step_250us_s"] = time.process_time() - started
        write_csv(output / "load_step.csv", ["time_us", "vout_v", "iload_ua"],
                  [(f"{t * 1e6:.5f}", f"{v:.6f}", f"{i * 1e6:g}") for t, v, i in zip(*step)])

        started = time.process_time()
        converter = model.Converter(parameters, vin, 1.2, seed=seed).run(RECORD_S, lambda t: iload)
        timing["record_1ms_s"] = time.process_time() - started
        record_time, record_vout = converter.record()
        write_csv(output / "record.csv", ["time_us", "vout_v"],
                  [(f"{t * 1e6:.5f}", f"{v:.6f}") for t, v in zip(record_time, record_vout)])
        whole = model.figures(converter, SETTLE_S)
        distribution = windows(converter, RECORD_S)

        started = time.process_time()
        sweep = []
        for sweep_vin in SWEEP_VINS:
            for load_ua in SWEEP_LOADS_UA:
                point = model.Converter(parameters, sweep_vin, 1.2, seed=seed).run(
                    200e-6, lambda t, current=load_ua * 1e-6: current)
                figures = model.figures(point, SETTLE_S)
                sweep.append((sweep_vin, load_ua, f"{figures['vout_mean_v']:.5f}",
                              f"{figures['ripple_mv']:.3f}", f"{figures['efficiency_pct']:.2f}"))
        timing["sweep_18_points_s"] = time.process_time() - started
        write_csv(output / "sweep.csv", ["vin_v", "iload_ua", "vout_mean_v", "ripple_mv", "efficiency_pct"],
                  sweep)
    except model.ModelError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1

    summary = {
        "source": "event-driven model (hoist_pump/model.py), parameters from block benches at this corner",
        "corner": corner,
        "conditions": conditions,
        "figures": whole,
        "distribution": {
            "window_us": WINDOW_S * 1e6,
            "ripple_mv": spread(distribution[:, 0]),
            "vout_mean_v": spread(distribution[:, 1]),
        },
        "cpu_s": timing,
        "fitted": parameters.summary(),
    }
    (output / "summary.json").write_text(json.dumps(summary, indent=1))
    plots(output, corner, step, distribution, conditions)
    print(f"record: mean {whole['vout_mean_v']:.4f} V, ripple {whole['ripple_mv']:.1f} mV, "
          f"efficiency {whole['efficiency_pct']:.1f} % ({corner}, model)")
    print(f"cpu: {', '.join(f'{name} {value:.2f}' for name, value in timing.items())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
