"""Event-driven model of the converter, one comparator decision at each clock edge."""

import json
import math
from dataclasses import dataclass

import numpy as np

CLOCK_PERIOD = 50e-9
BOLTZMANN = 1.380649e-23

# raw figures each pulse-bench point must carry, with the pulse bench's own held output
PULSE_FIELDS = ("vin_v", "vout_v", "q_pulse_c", "q_b2b_c", "vout_b2b_v", "series_s",
                "request_s", "q_input_c", "gate_energy_j", "control_energy_j")

SCALARS = ("cout_f", "cfly_f", "bottom_plate_f", "output_extra_f", "tap_ratio", "divider_ohm",
           "vref_v", "offset_v", "delay_s", "delay_small_s", "small_overdrive_v",
           "comparator_noise_v", "divider_noise_v", "control_power_w", "trip_shift_v",
           "crossing_series_s", "crossing_vin_v")

# Reference overdrive of delay_s, and the least overdrive the regeneration law is taken down to
DELAY_OVERDRIVE = 1e-3
LEAST_OVERDRIVE = 1e-6

# Parameters that may be negative or zero; every other one must be positive
SIGNED = {"offset_v", "control_energy_j", "output_extra_f", "comparator_noise_v",
          "divider_noise_v", "trip_shift_v"}


class ModelError(Exception):
    pass


def _number(name, value, signed=False):
    if isinstance(value, dict):
        if "value" not in value:
            raise ModelError(f"parameter {name} has no value")
        value = value["value"]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ModelError(f"parameter {name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    if signed:
        if name.endswith("noise_v") and value < 0:
            raise ModelError(f"parameter {name} is negative: {value:g}")
    elif value <= 0:
        raise ModelError(f"parameter {name} must be positive, not {value:g}")
    return value


@dataclass(frozen=True)
class PulsePoint:
    vin: float
    vout: float
    series_resistance: float
    vout_b2b: float
    resistance_b2b: float
    series_time: float
    gap: float
    input_extra: float
    gate_energy: float
    control_energy: float

    def resistance(self, vout):
        """Switch resistance, linear in VOUT through the single and back-to-back fits."""
        slope = (self.series_resistance - self.resistance_b2b) / (self.vout - self.vout_b2b)
        return max(self.series_resistance + slope * (vout - self.vout), 0.1 * self.series_resistance)


class Parameters:
    """Block-bench figures of one corner, and the switch model fitted to them."""

    def __init__(self, table):
        if not isinstance(table, dict):
            raise ModelError("parameters must be a table of names")
        missing = [name for name in SCALARS + ("pulse",) if name not in table]
        if missing:
            raise ModelError(f"missing parameter {', '.join(missing)}")
        for name in SCALARS:
            setattr(self, name, _number(name, table[name], name in SIGNED))
        if not 0 < self.tap_ratio < 1:
            raise ModelError(f"tap_ratio {self.tap_ratio:g} is not between 0 and 1")
        if not self.small_overdrive_v < DELAY_OVERDRIVE:
            raise ModelError("small_overdrive_v must lie below the 1 mV of delay_s")

        points = table["pulse"]
        if isinstance(points, dict):
            points = points.get("value")
        if not isinstance(points, list) or not points:
            raise ModelError("parameter pulse needs at least one pulse-bench point")
        fitted = [self._fit(point) for point in points]
        fitted.sort(key=lambda point: point.vin)
        if len({point.vin for point in fitted}) != len(fitted):
            raise ModelError("two pulse-bench points at the same input voltage")
        self.pulse = fitted
        if self.crossing_delay <= 0:
            raise ModelError(f"crossing series phase {self.crossing_series_s * 1e9:.2f} ns leaves no "
                             "decision delay in the half period")

    @property
    def output_capacitance(self):
        return self.cout_f + self.output_extra_f

    @property
    def series_capacitance(self):
        return self.cfly_f * self.output_capacitance / (self.cfly_f + self.output_capacitance)

    @property
    def trip_level(self):
        """Output at which the tap reads low: offset, then the shift the crossing bench shows in the loop."""
        return (self.vref_v + self.offset_v) / self.tap_ratio + self.trip_shift_v

    @property
    def crossing_delay(self):
        """Delay of a low decision after high ones, from the crossing bench's ts = T/2 - td - gap."""
        return CLOCK_PERIOD / 2 - self.at(self.crossing_vin_v).gap - self.crossing_series_s

    def delay(self, overdrive):
        """Latch regeneration: the delay grows by tau ln(1 mV / overdrive) below 1 mV."""
        tau = (self.delay_small_s - self.delay_s) / math.log(DELAY_OVERDRIVE / self.small_overdrive_v)
        overdrive = max(abs(overdrive), LEAST_OVERDRIVE)
        return self.delay_s + max(tau, 0.0) * max(math.log(DELAY_OVERDRIVE / overdrive), 0.0)

    @property
    def noise_sigma(self):
        return math.hypot(self.comparator_noise_v, self.divider_noise_v)

    def _fit(self, point):
        if not isinstance(point, dict):
            raise ModelError("a pulse-bench point must be a table")
        missing = [name for name in PULSE_FIELDS if name not in point]
        if missing:
            raise ModelError(f"pulse-bench point lacks {', '.join(missing)}")
        raw = {name: _number(f"pulse.{name}", point[name], name == "control_energy_j")
               for name in PULSE_FIELDS}
        vin, vout = raw["vin_v"], raw["vout_v"]

        # Held output, so the series loop is CFLY alone: Qs = CFLY (VIN - 2 VOUT) (1 - exp(-ts / Rs CFLY)).
        # The bench charge is 2 Qs less the bottom plate, which charges to VOUT and returns to VSS.
        series_charge = (raw["q_pulse_c"] + self.bottom_plate_f * vout) / 2
        settled = self.cfly_f * (vin - 2 * vout)
        if settled <= 0:
            raise ModelError(f"pulse point at {vin:g} V gives no headroom over 2 VOUT")
        fraction = series_charge / settled
        if not 0 < fraction < 1:
            raise ModelError(f"pulse charge at {vin:g} V is {fraction:.3f} of a settled pulse, "
                             "outside 0 to 1")
        series_time = raw["series_s"]
        series_resistance = -series_time / (self.cfly_f * math.log(1 - fraction))

        # Gap: the part of the half period that is neither decision nor series phase
        gap = CLOCK_PERIOD / 2 - raw["request_s"] - series_time

        # Back-to-back run at a lower output: one resistance for both phases, fitted to its charge,
        # gives the dependence on VOUT (the switches' gate drive and the faster decision)
        resistance_b2b = _fit_b2b(
            raw["q_b2b_c"], vin, raw["vout_b2b_v"], self.cfly_f, self.bottom_plate_f, series_time,
            series_resistance)
        if raw["vout_b2b_v"] == vout:
            raise ModelError("the back-to-back run must hold a different output from the single pulse")

        # Battery charge beyond the series charge (top-plate parasitic, overlap)
        input_extra = raw["q_input_c"] - series_charge

        return PulsePoint(vin, vout, series_resistance, raw["vout_b2b_v"], resistance_b2b, series_time,
                          gap, input_extra, raw["gate_energy_j"], raw["control_energy_j"])

    def at(self, vin):
        """Pulse parameters at vin, linear between bench points and along the end segment beyond."""
        points = self.pulse
        if len(points) == 1:
            return points[0]
        index = int(np.clip(np.searchsorted([p.vin for p in points], vin) - 1, 0, len(points) - 2))
        low, high = points[index], points[index + 1]
        weight = (vin - low.vin) / (high.vin - low.vin)
        mixed = {}
        for field in PulsePoint.__dataclass_fields__:
            mixed[field] = getattr(low, field) + weight * (getattr(high, field) - getattr(low, field))
        mixed["vin"] = vin
        return PulsePoint(**mixed)

    def summary(self):
        table = {name: getattr(self, name) for name in SCALARS}
        table["trip_level_v"] = self.trip_level
        table["noise_sigma_v"] = self.noise_sigma
        table["pulse"] = [point.__dict__ for point in self.pulse]
        return table


def _b2b_charge(vin, vout, cfly, bottom, series_time, series_resistance, parallel_time,
                parallel_resistance):
    # Steady back-to-back cycle on a held output: the flying voltage runs from a to b and back
    series_decay = math.exp(-series_time / (series_resistance * cfly))
    parallel_decay = math.exp(-parallel_time / (parallel_resistance * cfly))
    target = vin - vout
    # a = vout + (b - vout) pd, b = target + (a - target) sd, solved for a
    start = (vout * (1 - parallel_decay) + parallel_decay * (target * (1 - series_decay))) / (
        1 - parallel_decay * series_decay)
    end = target + (start - target) * series_decay
    return 2 * cfly * (end - start) - bottom * vout


def _fit_b2b(q_b2b, vin, vout, cfly, bottom, series_time, guess):
    parallel_time = CLOCK_PERIOD - series_time
    low, high = 1e-3 * guess, 1e3 * guess

    def charge(resistance):
        return _b2b_charge(vin, vout, cfly, bottom, series_time, resistance, parallel_time, resistance)

    best, worst = charge(low), charge(high)
    if not worst < q_b2b < best:
        raise ModelError(
            f"back-to-back charge {q_b2b * 1e12:.2f} pC at {vin:g} V is outside what the switch "
            f"model allows ({worst * 1e12:.2f} to {best * 1e12:.2f} pC)")
    for _ in range(80):
        middle = math.sqrt(low * high)
        if charge(middle) > q_b2b:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def load_parameters(path):
    try:
        with open(path) as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        raise ModelError(f"cannot read parameters from {path}: {error}") from None
    if isinstance(table, dict) and "parameters" in table:
        table = table["parameters"]
    return Parameters(table)


class Converter:
    """Output and flying-capacitor state stepped from event to event."""

    def __init__(self, parameters, vin, vout, seed=1):
        self.p = parameters
        self.vin = vin
        self.stage = parameters.at(vin)
        self.vout = vout
        self.vfly = vout
        self.time = 0.0
        self.random = np.random.default_rng(seed)
        self.tap_was_low = False
        self.input_energy = 0.0
        self.output_energy = 0.0
        self.times = [0.0]
        self.levels = [vout]
        self.starts = []
        self.energy_at_start = []
        self.output_at_start = []

    def _drain(self, duration, load, connected):
        # Load and divider on the output: C dV/dt = -(I + V / Rdiv)
        if duration <= 0:
            return
        divider = self.p.divider_ohm
        if connected:
            # Parallel phase: the flying capacitor shares with the output through Rp
            total = self.p.output_capacitance + self.p.cfly_f
            common = (self.p.output_capacitance * self.vout + self.p.cfly_f * self.vfly) / total
            difference = (self.vfly - self.vout) * math.exp(
                -duration / (self.stage.resistance(self.vout) * self.p.series_capacitance))
            capacitance = total
        else:
            common, difference, capacitance = self.vout, 0.0, self.p.output_capacitance
        decay = math.exp(-duration / (divider * capacitance))
        new_common = (common + load * divider) * decay - load * divider
        self.output_energy += load * duration * 0.5 * (common + new_common)
        self.input_energy += self.p.control_power_w * duration
        if connected:
            self.vout = new_common - self.p.cfly_f / total * difference
            self.vfly = new_common + self.p.output_capacitance / total * difference
        else:
            self.vout = new_common
        self.time += duration

    def _sample(self):
        self.times.append(self.time)
        self.levels.append(self.vout)

    def _series(self, duration, load, points):
        # Series loop VIN - CFLY - VOUT: Qs = Cser (VIN - VC - VOUT) (1 - exp(-t / Rs Cser))
        step = duration / points
        tau = self.stage.resistance(self.vout) * self.p.series_capacitance
        bottom = self.p.bottom_plate_f * self.vout
        self._sample()
        for index in range(points):
            charge = self.p.series_capacitance * (self.vin - self.vfly - self.vout) * (
                1 - math.exp(-step / tau))
            self.vfly += charge / self.p.cfly_f
            self.vout += charge / self.p.output_capacitance
            # Battery energy: series charge through S1 at VIN
            self.input_energy += self.vin * charge
            self._drain(step, load, connected=False)
            if index == points - 1:
                # Bottom plate charged to VOUT out of the series current, lost to VSS in the parallel phase
                self.vout -= bottom / self.p.output_capacitance
            self._sample()

    def decide(self):
        """Comparator: low tap when VOUT + noise / ratio < trip level; returns the tap overdrive or None."""
        tap = self.p.tap_ratio * self.vout + self.p.noise_sigma * self.random.standard_normal()
        overdrive = self.p.tap_ratio * self.p.trip_level - tap
        return overdrive if overdrive > 0 else None

    def decision_delay(self, overdrive):
        """Regeneration law, and at least the crossing bench's delay for the first low decision."""
        delay = self.p.delay(overdrive)
        if not self.tap_was_low:
            delay = max(delay, self.p.crossing_delay)
        return delay

    def run(self, duration, load, samples_per_phase=4):
        """Run for duration from the present time; load(t) gives the load current in a period."""
        periods = int(round(duration / CLOCK_PERIOD))
        stage = self.stage
        parallel_step = (CLOCK_PERIOD / 2) / samples_per_phase
        for _ in range(periods):
            current = load(self.time)
            overdrive = self.decide()
            delay = None if overdrive is None else self.decision_delay(overdrive)
            self.tap_was_low = overdrive is not None
            # Series phase from decision and gap to the falling edge: ts = T/2 - td - gap
            series_time = None if delay is None else CLOCK_PERIOD / 2 - delay - stage.gap
            if series_time is None or series_time <= 0:
                self._drain(CLOCK_PERIOD, current, connected=True)
                self._sample()
                continue

            # Pulse: decision delay and gap, series phase to the falling edge, parallel phase
            edge = self.time
            self._drain(delay + stage.gap, current, connected=True)
            self.starts.append(self.time)
            self.energy_at_start.append(self.input_energy)
            self.output_at_start.append(self.output_energy)
            # Battery charge beyond Qs, gate drive and the control rail's share of one pulse
            self.input_energy += (self.vin * stage.input_extra + stage.gate_energy
                                  + stage.control_energy)
            self._series(series_time, current, samples_per_phase)
            for _ in range(samples_per_phase):
                self._drain(parallel_step, current, connected=True)
                self._sample()
            self._drain(edge + CLOCK_PERIOD - self.time, current, connected=True)
        return self

    def record(self):
        return np.array(self.times), np.array(self.levels)


def figures(converter, settle_s):
    """Mean, ripple and efficiency over whole pulse intervals after settle_s, as measured on transistors."""
    time, vout = converter.record()
    starts = np.array(converter.starts)
    chosen = np.flatnonzero(starts >= settle_s)
    if len(chosen) < 2:
        raise ModelError(f"{len(chosen)} pulse start(s) after {settle_s * 1e6:g} us, at least two are needed")
    first, last = chosen[0], chosen[-1]
    begin, end = starts[first], starts[last]
    inside = (time >= begin) & (time <= end)
    window_time, window_vout = time[inside], vout[inside]
    mean = float(np.sum(0.5 * (window_vout[1:] + window_vout[:-1]) * np.diff(window_time))
                 / (end - begin))
    input_energy = converter.energy_at_start[last] - converter.energy_at_start[first]
    output_energy = converter.output_at_start[last] - converter.output_at_start[first]
    return {
        "vout_mean_v": mean,
        "ripple_mv": 1e3 * float(window_vout.max() - window_vout.min()),
        "efficiency_pct": 100.0 * output_energy / input_energy,
        "pulses": int(last - first),
        "window_s": float(end - begin),
    }

