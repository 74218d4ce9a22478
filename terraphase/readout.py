import sys
from pathlib import Path

import numpy as np

from terraphase.sndr import SETTLED
from terraphase.tuning import TuningError, column, read_waveform, rising_crossings, run_post

COLUMNS = ("time", "vdd", "clock", "phase", "set", "reset", "sample", "count")
DATA = "readout.data"
JUDGED = 1000
CLOCK_TOLERANCE = 0.01
READ_AFTER = 2e-9
# The counter bit must be valid 2 ns after the clock edge. The sampler gets the
# first half of that budget, the SR latch and the XOR the rest.
DEADLINE = 1e-9
MOVE = 0.1


class ReadoutError(ValueError):
    pass


# READING

def read(path):
    """The bench's columns, each finite, with time rising."""
    try:
        table = read_waveform(path)
        columns = {name: np.ascontiguousarray(column(table, name, path)) for name in COLUMNS}
    except TuningError as error:
        raise ReadoutError(str(error)) from error
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise ReadoutError(f"{path}: {name} is not finite everywhere")
    return columns


def threshold(supply):
    """Half the final supply."""
    if not supply[-1] > 0:
        raise ReadoutError(f"the supply ends at {supply[-1]:.4g} V")
    return supply[-1] / 2


# WAVEFORMS

def stretch(time, signal, start, stop):
    """The samples strictly inside (start, stop) with both end points interpolated."""
    begin = np.searchsorted(time, start, side="right")
    end = np.searchsorted(time, stop, side="left")
    around = slice(max(begin - 1, 0), end + 1)
    ends = np.interp([start, stop], time[around], signal[around])
    times = np.concatenate(([start], time[begin:end], [stop]))
    values = np.concatenate(([ends[0]], signal[begin:end], [ends[1]]))
    return times, values


def first_past(time, signal, start, stop, level, rising):
    """First time in [start, stop] at which signal reaches level going up (or down), None if it does not."""
    times, values = stretch(time, signal, start, stop)
    distance = values - level if rising else level - values
    reached = np.nonzero(distance >= 0)[0]
    if len(reached) == 0:
        return None
    k = reached[0]
    if k == 0:
        return times[0]
    fraction = -distance[k - 1] / (distance[k] - distance[k - 1])
    return times[k - 1] + fraction * (times[k] - times[k - 1])


def changes(levels):
    """True where a level differs from the one before; the first has no history and counts as unchanged."""
    levels = np.asarray(levels, dtype=bool)
    return np.concatenate(([False], levels[1:] != levels[:-1]))


# CLOCK AND PHASE

def clock_edges(time, clock, level):
    """Rising crossings of the clock through level and their median spacing; any spacing more than 1% off fails."""
    edges = rising_crossings(time, clock - level)
    if len(edges) < 2:
        raise ReadoutError(f"{len(edges)} rising clock edges")
    spacing = np.diff(edges)
    period = np.median(spacing)
    off = np.nonzero(np.abs(spacing - period) > CLOCK_TOLERANCE * period)[0]
    if len(off):
        k = off[0]
        raise ReadoutError(
            f"garbled clock: {spacing[k] * 1e9:.4g} ns from the edge at {edges[k] * 1e9:.4g} ns, "
            f"the median period is {period * 1e9:.4g} ns"
        )
    return edges, period


def judged(edges):
    """Indices of the edges judged: not the first two (no history) nor the last (its period is cut)."""
    indices = np.arange(2, len(edges) - 1)
    if len(indices) < JUDGED:
        raise ReadoutError(f"{len(indices)} judged clock periods, the check needs {JUDGED}")
    return indices


def flips(time, phase, edges):
    """Zero crossings of the phase both ways in time order, and True where the phase rises; two between one pair of clock edges fail."""
    up = rising_crossings(time, phase)
    found = np.concatenate([up, rising_crossings(time, -phase)])
    order = np.argsort(found, kind="stable")
    found, rising = found[order], order < len(up)
    period = np.searchsorted(edges, found, side="right")
    inner = period[(period > 0) & (period < len(edges))]
    numbers, counts = np.unique(inner, return_counts=True)
    crowded = numbers[counts > 1]
    if len(crowded):
        k = crowded[0]
        raise ReadoutError(
            f"two phase flips between the clock edges at {edges[k - 1] * 1e9:.4g} and {edges[k] * 1e9:.4g} ns"
        )
    return found, rising


def owners(found, edges):
    """The nearest clock edge of each flip and the flip's offset from it; a tie goes to the earlier edge."""
    after = np.clip(np.searchsorted(edges, found), 0, len(edges) - 1)
    before = np.clip(after - 1, 0, len(edges) - 1)
    later = np.abs(edges[after] - found) < np.abs(found - edges[before])
    owner = np.where(later, after, before)
    return owner, found - edges[owner]


# DECISIONS

def states(time, phase, edges):
    """Ideal state at each instant: the phase there is above zero."""
    return np.interp(edges, time, phase) > 0


def decisions(time, sample, edges, period, level):
    """The sampled state at each edge: sample half a period later is above level."""
    return np.interp(edges + period / 2, time, sample) > level


def counter_errors(time, count, edges, bits, level):
    """Per period k, from edges[k] + READ_AFTER to edges[k + 1]: count is anywhere on the wrong side for bits[k]."""
    wrong = np.zeros(len(edges) - 1, dtype=bool)
    for k in range(len(edges) - 1):
        start = min(edges[k] + READ_AFTER, edges[k + 1])
        values = stretch(time, count, start, edges[k + 1])[1]
        wrong[k] = np.any((values > level) != bits[k])
    return wrong


def decision_times(time, set_output, reset_output, edges, period, level):
    """Time from each edge until |set - reset| reaches level, infinite when not within half a period."""
    split = np.abs(set_output - reset_output)
    times = np.full(len(edges), np.inf)
    for k, edge in enumerate(edges):
        reached = first_past(time, split, edge, edge + period / 2, level, rising=True)
        if reached is not None:
            times[k] = reached - edge
    return times


def nominal(times):
    """Median of the finite decision times; fewer than half finite fails."""
    finite = times[np.isfinite(times)]
    if 2 * len(finite) < len(times):
        raise ReadoutError(f"the sampler resolves on {len(finite)} of {len(times)} judged edges, fewer than half")
    return np.median(finite)


# THRESHOLDS

def read_early(decided, owner, rising):
    """True where the decision at a flip's own edge already holds the state after the flip."""
    return decided[owner] == rising


def flip_threshold(offsets, early, direction):
    """Offset at which flips of one direction turn from read early to read late.

    In increasing offset, the midpoint between the first flip read late and the
    flip before it; the first flip's offset when it is read late already, the
    largest offset when none is. Early reads after the first late one do not
    move it.
    """
    if len(offsets) == 0:
        raise ReadoutError(f"no {direction} phase flip on a judged edge")
    order = np.argsort(offsets, kind="stable")
    offsets, early = np.asarray(offsets)[order], np.asarray(early, dtype=bool)[order]
    late = np.nonzero(~early)[0]
    if len(late) == 0:
        return float(offsets[-1])
    k = late[0]
    if k == 0:
        return float(offsets[0])
    return float((offsets[k - 1] + offsets[k]) / 2)


def stray(offset, rising, early, rise, fall):
    """Flips read early at an offset above the threshold of their direction."""
    return early & (offset > np.where(rising, rise, fall))


# WINDOW AND ERRORS

def window(offsets):
    """Smallest interval holding every offset: the two thresholds and the flips on uncertain edges."""
    offsets = np.asarray(offsets, dtype=float)
    if len(offsets) == 0:
        raise ReadoutError("no threshold and no uncertain flip to bound the window")
    return float(offsets.min()), float(offsets.max())


def excused_edges(owner, offset, slow, strays, low, high):
    """Edges owning a flip that is on an uncertain edge, or in [low, high] and not read early past its threshold."""
    inside = (offset >= low) & (offset <= high)
    return owner[slow | (inside & ~strays)]


def bit_errors(wrong, periods, excused):
    """Wrong counter bits over periods, leaving out periods k and k + 1 for each excused edge k."""
    excused = np.asarray(excused, dtype=int)
    left_out = np.union1d(excused, excused + 1)
    counted = np.setdiff1d(periods, left_out)
    return int(np.count_nonzero(wrong[counted]))


# SAMPLE TIMING

def sample_move(time, sample, moments, rising, supply, period):
    """Least time from an edge where the decision changed until sample leaves its old rail by MOVE of the supply."""
    if len(moments) == 0:
        raise ReadoutError("no decision changed, the sample never moves")
    moves = []
    for moment, up in zip(moments, rising):
        mark = MOVE * supply if up else (1 - MOVE) * supply
        reached = first_past(time, sample, moment, moment + period / 2, mark, up)
        if reached is None:
            raise ReadoutError(f"sample does not leave its rail within half a period of the edge at {moment * 1e9:.4g} ns")
        moves.append(reached - moment)
    return min(moves)


def clock_to_q(time, sample, moments, rising, level, period):
    """Median time from an edge where the decision changed until sample crosses level."""
    if len(moments) == 0:
        raise ReadoutError("no decision changed, the sample never moves")
    delays = []
    for moment, up in zip(moments, rising):
        reached = first_past(time, sample, moment, moment + period / 2, level, up)
        if reached is None:
            raise ReadoutError(f"sample does not cross half supply within half a period of the edge at {moment * 1e9:.4g} ns")
        delays.append(reached - moment)
    return float(np.median(delays))


# COUNTER TIMING

def valid_time(time, count, edges, periods, supply):
    """Latest time after an edge at which count is last outside SETTLED of the rail it holds at the next edge.

    A period whose count is still outside the band at the next edge gives the whole period.
    """
    latest = 0.0
    band = SETTLED * supply
    for k in periods:
        times, values = stretch(time, count, edges[k], edges[k + 1])
        rail = supply if values[-1] > supply / 2 else 0.0
        outside = np.nonzero(np.abs(values - rail) > band)[0]
        if len(outside) == 0:
            continue
        j = outside[-1]
        if j == len(values) - 1:
            valid = times[j]
        else:
            distance = np.abs(values[j:j + 2] - rail) - band
            valid = times[j] + distance[0] / (distance[0] - distance[1]) * (times[j + 1] - times[j])
        latest = max(latest, valid - edges[k])
    return latest


# FIGURES

def figures(table):
    time = table["time"]
    level = threshold(table["vdd"])

    # clock and flips
    edges, period = clock_edges(time, table["clock"], level)
    periods = judged(edges)
    found, rising = flips(time, table["phase"], edges)
    owner, offset = owners(found, edges)

    # decision times
    times = decision_times(time, table["set"], table["reset"], edges, period, level)
    typical = nominal(times[periods])
    uncertain = periods[times[periods] > DEADLINE]
    quiet = np.setdiff1d(uncertain, owner)

    # sample timing
    decided = decisions(time, table["sample"], edges, period, level)
    moved = periods[changes(decided)[periods]]
    supply = table["vdd"][-1]
    move = sample_move(time, table["sample"], edges[moved], decided[moved], supply, period)
    delay = clock_to_q(time, table["sample"], edges[moved], decided[moved], level, period)

    # thresholds
    # On the slow phase edges a few fF of sampler imbalance puts the read
    # threshold some tens of ps off the clock edge, and not the same for a
    # rising and a falling phase.
    early = read_early(decided, owner, rising)
    counted = np.isin(owner, periods)
    rise = flip_threshold(offset[counted & rising], early[counted & rising], "rising")
    fall = flip_threshold(offset[counted & ~rising], early[counted & ~rising], "falling")

    # window and errors
    # Like the setup and hold of a flip-flop, the window need not hold the
    # clock edge: the sampler decides a little after it. A flip before the
    # window must be read at its own edge and one after it at the next, so the
    # counter bits are judged against the phase at the window's middle.
    slow = np.isin(owner, uncertain)
    low, high = window(np.concatenate([offset[slow], [rise, fall]]))
    swept = offset[counted & (np.abs(offset) < period / 4)]
    if len(swept) == 0 or low <= swept.min() or high >= swept.max():
        raise ReadoutError(f"the window {low * 1e12:.4g} to {high * 1e12:.4g} ps reaches the end of the sweep, so its width is not measured")
    ideal = changes(states(time, table["phase"], edges + (low + high) / 2))
    wrong = counter_errors(time, table["count"], edges, ideal, level)
    strays = stray(offset, rising, early, rise, fall)
    errors = bit_errors(wrong, periods, excused_edges(owner, offset, slow, strays, low, high))
    valid = valid_time(time, table["count"], edges, periods, supply)

    return [
        ("bit_errors", errors),
        ("window_ps", (high - low) * 1e12),
        ("setup_ps", -low * 1e12),
        ("hold_ps", high * 1e12),
        ("threshold_rise_ps", rise * 1e12),
        ("threshold_fall_ps", fall * 1e12),
        ("decision_ps", typical * 1e12),
        ("sample_move_ps", move * 1e12),
        ("clock_to_q_ps", delay * 1e12),
        ("periods", len(periods)),
        ("uncertain_edges", len(uncertain)),
        ("slow_quiet_edges", len(quiet)),
        ("valid_ps", valid * 1e12),
    ]


def analyse(folder):
    path = Path(folder) / DATA
    table = read(path)
    try:
        return figures(table)
    except ReadoutError as error:
        raise ReadoutError(f"{path}: {error}") from error


def main(argv=None):
    return run_post("readout", analyse, (ReadoutError, TuningError), argv)


if __name__ == "__main__":
    sys.exit(main())
