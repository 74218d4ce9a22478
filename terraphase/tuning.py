import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from terraphase import params

INSTANCES = ("a", "b")
STEPS = 11
MIN_PERIODS = 3
SETTLE = 20e-9
SUPPLY_POINT = 0.9
FULL_SWING = 0.5
LEVEL_TOLERANCE = 1e-6
SEARCH_COLUMNS = ("run", "code_a", "f_a", "code_b", "f_b")

# The second start at the lowest input, then both starts at the highest,
# each with whether it is judged on the highest plateau's swing.
START_FILES = {"stopped.data": False, "start_top.data": True, "stopped_top.data": True}


class TuningError(ValueError):
    pass


@dataclass
class Curve:
    inputs: np.ndarray
    frequencies: np.ndarray

    @property
    def fmin(self):
        return self.frequencies[0]

    @property
    def fmax(self):
        return self.frequencies[-1]

    @property
    def fmid(self):
        return self.frequencies[len(self.frequencies) // 2]

    def error_pct(self):
        return line_error(self.inputs, self.frequencies)

    def odd_pct(self):
        return odd_error(self.inputs, self.frequencies)


@dataclass
class Search:
    codes: np.ndarray
    frequencies: np.ndarray
    held: int


# READING

def read_table(path):
    """Columns of a whitespace table under a header line of names."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise TuningError(f"{path}: cannot read ({error.strerror})") from error
    if not lines:
        raise TuningError(f"{path}: empty")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise TuningError(f"{path}:{number}: {len(fields)} fields where the header names {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise TuningError(f"{path}:{number}: {error}") from error
    data = np.array(rows).reshape(len(rows), len(names))
    return {name: data[:, k] for k, name in enumerate(names)}


def read_waveform(path):
    """An ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    table = read_table(path)
    time = column(table, "time", path)
    if len(time) < 2:
        raise TuningError(f"{path}: fewer than two time points")
    if np.any(np.diff(time) <= 0):
        raise TuningError(f"{path}: time does not rise")
    return table


def column(table, name, path):
    if name not in table:
        raise TuningError(f"{path}: no column {name}")
    return table[name]


# WAVEFORMS

def rising_crossings(time, signal):
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def plateaus(time, level):
    """Stretches where the input holds one value, as (start, end, value)."""
    steady = np.abs(np.diff(level)) <= LEVEL_TOLERANCE
    found = []
    start = None
    for k, still in enumerate(steady):
        if still and start is None:
            start = k
        if not still and start is not None:
            found.append((time[start], time[k], level[start]))
            start = None
    if start is not None:
        found.append((time[start], time[-1], level[start]))
    return [stretch for stretch in found if stretch[1] - stretch[0] > 2 * SETTLE]


def edges(time, phase):
    """Rising and falling zero crossings, each a clock of whole periods."""
    return [rising_crossings(time, phase), rising_crossings(time, -phase)]


def frequency(clocks, start, end):
    """Mean frequency over the most whole periods that one edge gives between start and end."""
    best = None
    for crossings in clocks:
        inside = crossings[(crossings >= start) & (crossings <= end)]
        if len(inside) >= 2 and (best is None or len(inside) > len(best)):
            best = inside
    periods = 0 if best is None else len(best) - 1
    if periods < MIN_PERIODS:
        raise TuningError(
            f"{periods} whole periods between {start * 1e9:.1f} and {end * 1e9:.1f} ns, the mean needs {MIN_PERIODS}"
        )
    return periods / (best[-1] - best[0])


def supply_time(time, supply):
    target = SUPPLY_POINT * supply[-1]
    reached = np.nonzero(supply >= target)[0]
    if len(reached) == 0:
        raise TuningError("the supply never reaches 90% of its final value")
    k = reached[0]
    if k == 0:
        return time[0]
    return time[k - 1] + (target - supply[k - 1]) / (supply[k] - supply[k - 1]) * (time[k] - time[k - 1])


def start_time(time, supply, phase, settled_swing):
    """From the supply at 90% to the end of the third full ring period."""
    return counted_periods(time, supply, phase, settled_swing)[0]


def counted_periods(time, supply, phase, settled_swing):
    """The start, and the first counted period's swing over the settled swing."""
    origin = supply_time(time, supply)
    crossings = rising_crossings(time, phase)
    crossings = crossings[crossings >= origin]
    swings = []
    for begin, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= begin) & (time <= end)
        swings.append(np.ptp(phase[inside]) if np.any(inside) else 0.0)
    full = [swing >= FULL_SWING * settled_swing for swing in swings]
    for k in range(len(full) - MIN_PERIODS + 1):
        if all(full[k:k + MIN_PERIODS]):
            return crossings[k + MIN_PERIODS] - origin, swings[k] / settled_swing
    raise TuningError(f"the ring made no {MIN_PERIODS} full periods after the supply reached 90%")


# FIGURES

def line_error(inputs, frequencies):
    """Largest distance from the least-squares line, in percent of fmax - fmin."""
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    span = frequencies[-1] - frequencies[0]
    if not span > 0:
        raise TuningError(f"the curve does not rise from the lowest to the highest input ({frequencies[0]:.4g} to {frequencies[-1]:.4g})")
    slope, offset = np.polyfit(inputs, frequencies, 1)
    return 100 * np.max(np.abs(frequencies - (slope * inputs + offset))) / span


def odd_error(inputs, frequencies):
    """Largest distance of the curve's odd part about its middle point from its
    least-squares line through the origin, in percent of fmax - fmin."""
    inputs = np.asarray(inputs, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if len(inputs) % 2 != 1:
        raise TuningError(f"{len(inputs)} points have no middle point")
    span = frequencies[-1] - frequencies[0]
    if not span > 0:
        raise TuningError(f"the curve does not rise from the lowest to the highest input ({frequencies[0]:.4g} to {frequencies[-1]:.4g})")
    middle = len(inputs) // 2
    offsets = (inputs[middle:] - inputs[middle::-1]) / 2
    odd = (frequencies[middle:] - frequencies[middle::-1]) / 2
    slope = np.dot(offsets, odd) / np.dot(offsets, offsets)
    return 100 * np.max(np.abs(odd - slope * offsets)) / span


def curve(time, level, phase, after):
    """The tuning curve, one point per input plateau, skipping the start-up."""
    stretches = plateaus(time, level)
    if len(stretches) != STEPS:
        raise TuningError(f"{len(stretches)} input plateaus, the curve needs {STEPS}")
    clocks = edges(time, phase)
    points = []
    for start, end, value in stretches:
        begin = max(start + SETTLE, after)
        points.append((value, frequency(clocks, begin, end)))
    inputs, frequencies = (np.array(values) for values in zip(*points))
    if np.any(np.diff(inputs) <= 0):
        raise TuningError("the input plateaus do not rise")
    return Curve(inputs, frequencies)


# TRIM SEARCH

def read_search(folder, trim):
    """The codes and frequencies of each instance's search runs, with the code that the deck held."""
    folder = Path(folder)
    runs = folder / "search.data"
    table = read_table(runs)
    for name in SEARCH_COLUMNS:
        column(table, name, runs)
    held = read_table(folder / "held.data")
    searches = {}
    for name in INSTANCES:
        codes, frequencies = search_runs(table, runs, trim, f"_{name}")
        kept = trim_codes(column(held, f"code_{name}", folder / "held.data"), trim, folder / "held.data")
        if len(kept) != 1:
            raise TuningError(f"{folder / 'held.data'}: {len(kept)} rows, one held code per instance is written")
        searches[name] = Search(codes, frequencies, int(kept[0]))
    return searches


def search_runs(table, path, trim, suffix=""):
    """One instance's codes and frequencies: a run per bit and one more, numbered from 1, each code in the bank."""
    count = len(column(table, "run", path))
    if count != trim.bits + 1:
        raise TuningError(f"{path}: {count} search runs, a search of {trim.bits} bits makes {trim.bits + 1}")
    if not np.array_equal(table["run"], np.arange(1, count + 1)):
        raise TuningError(f"{path}: the runs are not numbered 1 to {count}")
    codes = trim_codes(column(table, f"code{suffix}", path), trim, path)
    frequencies = column(table, f"f{suffix}", path)
    if not np.all(np.isfinite(frequencies) & (frequencies >= 0)):
        raise TuningError(f"{path}: f{suffix} holds a value that is no frequency")
    return codes, frequencies


def trim_codes(values, trim, path):
    for value in values:
        if not np.isfinite(value) or value != np.round(value) or not 0 <= value < trim.codes:
            raise TuningError(
                f"{path}: code {value:g} is not one of the codes 0 to {trim.codes - 1} of control.trim.weights {list(trim.weights)}"
            )
    return values.astype(int)


# Two readings of one code differ by the time steps that the deck's other
# instance forces, at most 0.0116% over the 20 samples of `make mismatch` on
# 5800daf. The bound is four times that and still a fortieth of a code step,
# so a spread past it points at the deck.
SPREAD_PCT = 0.05


@dataclass
class Held:
    frequency: float
    offset_pct: float
    spread_pct: float


def held_reading(name, search, trim):
    """The held code's reading and distance from the target, after checking the
    spread of each code read twice, that no other measured code came nearer and
    that it lies in the window. spread_pct is the largest spread of any code."""
    target = trim.target_mhz * 1e6
    if search.held not in search.codes:
        raise TuningError(f"instance {name}: the held code {search.held} was not measured in the search")

    # nearest reading of each code
    readings = {}
    spreads = []
    for code in np.unique(search.codes):
        values = search.frequencies[search.codes == code]
        spread = 100 * np.ptp(values) / target
        if spread > SPREAD_PCT:
            raise TuningError(
                f"instance {name}: code {code} reads {values.min() / 1e6:.4f} to {values.max() / 1e6:.4f} MHz, "
                f"a spread of {spread:.4f}% over the bound of {SPREAD_PCT}%"
            )
        readings[int(code)] = values[np.argmin(np.abs(values - target))]
        spreads.append(spread)

    # nearer code and window
    held = readings.pop(search.held)
    nearest = min(readings, key=lambda code: abs(readings[code] - target), default=None)
    if nearest is not None and abs(held - target) > abs(readings[nearest] - target) * (1 + 1e-9):
        raise TuningError(
            f"instance {name}: the held code {search.held} runs at {held / 1e6:.4f} MHz, code {nearest} "
            f"at {readings[nearest] / 1e6:.4f} MHz is nearer the target of {trim.target_mhz} MHz"
        )
    offset = 100 * (held - target) / target
    if abs(offset) > trim.window_pct:
        raise TuningError(
            f"instance {name}: code {search.held} runs at {held / 1e6:.4f} MHz, {offset:+.2f}% from the target of "
            f"{trim.target_mhz} MHz, outside control.trim.window_pct of {trim.window_pct}%"
        )
    return Held(held, offset, max(spreads))


def settled_swing(time, phase, start, end):
    inside = (time >= start) & (time <= end)
    return np.ptp(phase[inside])


def analyse(folder, trim):
    folder = Path(folder)
    searches = read_search(folder, trim)
    staircase = folder / "tuning.data"
    table = read_waveform(staircase)
    starts = {name: (folder / name, read_waveform(folder / name)) for name in START_FILES}
    time = column(table, "time", staircase)
    level = column(table, "vin", staircase)
    supply = column(table, "vdd", staircase)
    stretches = plateaus(time, level)
    if not stretches:
        raise TuningError(f"{staircase}: no input plateau")
    first_end = stretches[0][1]
    last_end = stretches[-1][1]
    figures = []
    curves = {}
    for name in INSTANCES:
        phase = column(table, f"phase_{name}", staircase)
        swing = settled_swing(time, phase, first_end - 3 * SETTLE, first_end)
        swing_top = settled_swing(time, phase, last_end - 3 * SETTLE, last_end)
        from_zero, first_zero = counted_periods(time, supply, phase, swing)
        timed = {}
        for start_name, (path, run) in starts.items():
            settled = swing_top if START_FILES[start_name] else swing
            timed[start_name] = counted_periods(
                column(run, "time", path), column(run, "vdd", path), column(run, f"phase_{name}", path), settled
            )
        from_stopped, first_stopped = timed["stopped.data"]
        zero_top, first_zero_top = timed["start_top.data"]
        stopped_top, first_stopped_top = timed["stopped_top.data"]
        start = max(from_zero, from_stopped, zero_top, stopped_top)
        result = curve(time, level, phase, supply_time(time, supply) + from_zero + SETTLE)
        curves[name] = result
        search = searches[name]
        held = held_reading(name, search, trim)
        figures += [
            ("trim_code", search.held),
            ("trim_mhz", held.frequency / 1e6),
            ("trim_offset_pct", held.offset_pct),
            ("trim_spread_pct", held.spread_pct),
            ("fmin_mhz", result.fmin / 1e6),
            ("fmax_mhz", result.fmax / 1e6),
            ("fmid_mhz", result.fmid / 1e6),
            ("error_pct", result.error_pct()),
            ("odd_pct", result.odd_pct()),
            ("start_ns", start * 1e9),
            ("start_zero_ns", from_zero * 1e9),
            ("start_stopped_ns", from_stopped * 1e9),
            ("first_swing_zero", first_zero),
            ("first_swing_stopped", first_stopped),
            ("start_zero_top_ns", zero_top * 1e9),
            ("start_stopped_top_ns", stopped_top * 1e9),
            ("first_swing_zero_top", first_zero_top),
            ("first_swing_stopped_top", first_stopped_top),
        ]
    return figures, curves


def write_curves(path, curves):
    names = list(curves)
    inputs = curves[names[0]].inputs
    lines = ["vin " + " ".join(f"f_{name}_mhz" for name in names)]
    for k, value in enumerate(inputs):
        lines.append(f"{value:.6g} " + " ".join(f"{curves[name].frequencies[k] / 1e6:.6f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def run_post(name, analyse, errors, argv=None):
    """A post script's command line: figures of the run folder, or the error and exit 1."""
    parser = argparse.ArgumentParser(prog=f"terraphase.{name}")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        found = analyse(args.folder)
    except errors as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    for figure, value in found:
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.tuning")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--design", default="designs/vco_adc.toml")
    args = parser.parse_args(argv)
    try:
        design = params.load(args.design)
        figures, curves = analyse(args.folder, design.control.trim)
    except (TuningError, params.ParameterError) as error:
        print(f"tuning: {error}", file=sys.stderr)
        return 1
    write_curves(Path(args.folder) / "curves.data", curves)
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
