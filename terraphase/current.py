import sys
from pathlib import Path

import numpy as np

from terraphase.tuning import MIN_PERIODS, TuningError, column, read_table, run_post

DATA = "current.data"
COLUMNS = ("vin", "span", "idd", "iin", "periods", "fvco", "rise")
INPUTS = ("lowest", "middle", "highest")
DWELL = 1e-6
# A window may end a rounding error short of DWELL when it closes the run.
SHORTFALL = 1e-3


class CurrentError(ValueError):
    pass


# READING

def read(path):
    """One row per input window, every value finite."""
    try:
        table = read_table(path)
        columns = {name: column(table, name, path) for name in COLUMNS}
    except TuningError as error:
        raise CurrentError(str(error)) from error
    windows = len(columns["vin"])
    if windows != len(INPUTS):
        raise CurrentError(f"{path}: {windows} input windows, the bench writes {len(INPUTS)}")
    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise CurrentError(f"{path}: {name} is not finite in every window")
    return columns


# CHECKS

def check(columns):
    """Whole windows at rising inputs, each with currents drawn, MIN_PERIODS whole ring periods and a clock edge."""
    for k, span in enumerate(columns["span"]):
        if span < DWELL * (1 - SHORTFALL):
            raise CurrentError(
                f"the {INPUTS[k]} input's window covers {span * 1e9:.4g} ns of {DWELL * 1e9:g} ns, the run stopped early"
            )
    inputs = columns["vin"]
    if not np.all(np.diff(inputs) > 0):
        listed = ", ".join(f"{value:.4g}" for value in inputs)
        raise CurrentError(f"the inputs {listed} V do not rise from the lowest to the highest")
    for k, vin in enumerate(inputs):
        where = f"at {vin:.4g} V input"
        for name, source in (("idd", "vdd"), ("iin", "vin")):
            if columns[name][k] <= 0:
                raise CurrentError(f"{where} the mean current from {source} is {columns[name][k]:.4g} A, none drawn")
        periods = columns["periods"][k]
        if periods < MIN_PERIODS:
            raise CurrentError(f"{where} the ring makes {periods:g} whole periods, the frequency needs {MIN_PERIODS}")
        if columns["fvco"][k] <= 0:
            raise CurrentError(f"{where} the ring frequency is {columns['fvco'][k]:.4g} Hz")
        if columns["rise"][k] <= 0:
            raise CurrentError(f"{where} no clock rise time was measured ({columns['rise'][k]:.4g} s)")


# FIGURES

def pair(low, middle, high):
    """The pair's current at full scale (one half at each end) and at zero differential input."""
    return low + high, 2 * middle


def figures(columns):
    check(columns)
    found = []
    for name, values in (("idd_ua", columns["idd"]), ("iin_ua", columns["iin"])):
        found += [(name, value * 1e6) for value in pair(*values)]
    found += [("fvco_mhz", value / 1e6) for value in columns["fvco"]]
    found += [("clock_rise_ps", value * 1e12) for value in columns["rise"]]
    found += [("idd_half_ua", value * 1e6) for value in columns["idd"]]
    return found


def analyse(folder):
    path = Path(folder) / DATA
    columns = read(path)
    try:
        return figures(columns)
    except CurrentError as error:
        raise CurrentError(f"{path}: {error}") from error


def main(argv=None):
    return run_post("current", analyse, (CurrentError,), argv)


if __name__ == "__main__":
    sys.exit(main())
