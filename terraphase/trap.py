import sys
from pathlib import Path

import numpy as np

from terraphase.tuning import MIN_PERIODS, SETTLE, TuningError, edges, frequency, plateaus, read_table, read_waveform, run_post

TRAP_COLUMNS = ["vin", "odd", "vhold", "swing", "periods"]
WAVE_COLUMNS = ["time", "vin", "phase", "vctl"]

# A running pair swings by nearly twice vctl, a stuck one by a few mV, so a
# start counts as stuck when its pair swings by less than vctl.
RUNNING = 1.0
# The recovery run holds the top input this long before the input falls.
FALL_FROM = 400e-9


class TrapError(ValueError):
    pass


# READING

def read_columns(path, names, waveform):
    try:
        table = read_waveform(path) if waveform else read_table(path)
    except TuningError as error:
        raise TrapError(str(error)) from error
    if sorted(table) != sorted(names):
        raise TrapError(f"{path}: the columns {' '.join(table)} are not {' '.join(names)}")
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise TrapError(f"{path}: {name} is not finite at every point")
    if len(table[names[0]]) == 0:
        raise TrapError(f"{path}: no rows")
    return table


# RUNNING RING

def running_frequencies(table, path):
    """The running ring's frequency on each input step, 0 where it made no three periods."""
    time, level, phase = table["time"], table["vin"], table["phase"]
    steps = plateaus(time, level)
    if not steps:
        raise TrapError(f"{path}: no input step")
    clocks = edges(time, phase)
    found = []
    for start, end, value in steps:
        try:
            found.append((value, frequency(clocks, start + SETTLE, end)))
        except TuningError:
            found.append((value, 0.0))
    return found


# STOPPED STARTS

def stuck_starts(table):
    """Which starts from the stopped pattern, of either polarity, stay stuck."""
    return (table["periods"] <= 0) | (table["swing"] < RUNNING * table["vhold"])


def trap_figures(table, top):
    stuck_rows = stuck_starts(table)
    stuck = sorted(set(np.round(table["vin"][stuck_rows], 6)))
    figures = [("stopped_starts", len(table["vin"])), ("stuck_starts", int(np.sum(stuck_rows)))]
    if stuck:
        figures += [("trap_vin", stuck[0]), ("trap_margin_mv", (stuck[0] - top) * 1e3)]
    else:
        figures += [("free_up_to_vin", float(np.max(table["vin"])))]
    return figures


# RECOVERY

def recovery_input(table):
    """The input at the first of three full periods after the fall begins, None
    for a ring that already ran before it, and NaN for one that stayed stuck
    down to the end of the fall."""
    time, level, phase = table["time"], table["vin"], table["phase"]
    hold = (time >= FALL_FROM - 3 * SETTLE) & (time <= FALL_FROM)
    if not np.any(hold):
        raise TrapError(f"the recovery run ends before {FALL_FROM * 1e9:.0f} ns")
    swing_needed = RUNNING * np.max(table["vctl"][hold])
    if np.ptp(phase[hold]) >= swing_needed:
        return None
    after = time > FALL_FROM
    times, values = time[after], phase[after]
    crossings = edges(times, values)[0]
    for k in range(len(crossings) - MIN_PERIODS):
        inside = (times >= crossings[k]) & (times <= crossings[k + MIN_PERIODS])
        if np.ptp(values[inside]) >= swing_needed:
            return float(np.interp(crossings[k], time, level))
    return float("nan")


# FIGURES

def analyse(folder):
    folder = Path(folder)
    running_path = folder / "running.data"
    trap_path = folder / "trap.data"
    recovery_path = folder / "recovery.data"
    running = read_columns(running_path, WAVE_COLUMNS, waveform=True)
    starts = read_columns(trap_path, TRAP_COLUMNS, waveform=False)
    recovery = read_columns(recovery_path, WAVE_COLUMNS, waveform=True)
    top = float(np.min(starts["vin"]))
    figures = []
    for value, hertz in running_frequencies(running, running_path):
        figures.append((f"running_{value * 1e3:.0f}mv_mhz", hertz / 1e6))
    figures += trap_figures(starts, top)
    found = recovery_input(recovery)
    if found is None:
        figures.append(("stuck_at_supply", 0))
    elif np.isnan(found):
        figures += [("stuck_at_supply", 1), ("recovered", 0), ("stuck_down_to_vin", float(recovery["vin"][-1]))]
    else:
        figures += [("stuck_at_supply", 1), ("recovered", 1), ("recovery_vin", found)]
    return figures


def main(argv=None):
    return run_post("trap", analyse, (TrapError,), argv)


if __name__ == "__main__":
    sys.exit(main())
