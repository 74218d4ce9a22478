import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from terraphase.tuning import MIN_PERIODS, TuningError, read_waveform, rising_crossings

DATA = "start_nodes.data"
MIN_STAGES = 3
# The pair's settled swing is its largest value over this last stretch of the
# record, which holds three whole periods of a ring down to 10 MHz.
SETTLED = 400e-9
# A ring whose pair stays under this fraction of vctl at the end of the record
# never escaped.
RUNNING = 0.5
PICTURE_SPAN = 400e-9


class EscapeError(ValueError):
    pass


# READING

def read(path, stall=True):
    """time, vctl, every ring node and the buffered pair p0 - n0, and the stall
    node when stall is set. stall=None takes the file with or without it."""
    try:
        table = read_waveform(path)
    except TuningError as error:
        raise EscapeError(str(error)) from error
    stages = sum(1 for name in table if re.fullmatch(r"ring_p\d+", name))
    nodes = ring_nodes(stages)
    has_stall = "stall" in table if stall is None else stall
    expected = ["time", "vctl", *(["stall"] if has_stall else []), *nodes, "phase"]
    if sorted(table) != sorted(expected) or stages < MIN_STAGES:
        raise EscapeError(f"{path}: the columns {' '.join(table)} are not {' '.join(expected)}")
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise EscapeError(f"{path}: {name} is not finite at every point")
    return table


def ring_nodes(stages):
    return [f"ring_{side}{k}" for side in "pn" for k in range(stages)]


# FIGURES

def settled(table):
    """The pair's settled swing, after checking that the ring runs at the end of the record."""
    time, phase = table["time"], table["phase"]
    start = time[-1] - SETTLED
    if time[0] > start:
        raise EscapeError(f"the record lasts {(time[-1] - time[0]) * 1e9:.1f} ns, the settled swing needs the last {SETTLED * 1e9:g} ns")
    inside = time >= start
    swing = np.max(np.abs(phase[inside]))
    level = np.mean(table["vctl"][inside])
    if swing < RUNNING * level:
        raise EscapeError(
            f"|p0 - n0| reaches {swing * 1e3:.1f} mV in the last {SETTLED * 1e9:g} ns against vctl at {level * 1e3:.1f} mV, "
            "the ring never escaped"
        )
    periods = len(rising_crossings(time[inside], phase[inside])) - 1
    if periods < MIN_PERIODS:
        raise EscapeError(f"the pair makes {max(periods, 0)} whole periods in the last {SETTLED * 1e9:g} ns, a running ring makes {MIN_PERIODS}")
    return swing


def first_reach(time, signal, level):
    """First time signal reaches level, between samples by linear interpolation."""
    reached = np.nonzero(signal >= level)[0]
    if len(reached) == 0:
        return None
    k = reached[0]
    if k == 0:
        return time[0]
    return time[k - 1] + (level - signal[k - 1]) / (signal[k] - signal[k - 1]) * (time[k] - time[k - 1])


def escape_time(table, swing, after=0.0):
    """|p0 - n0| first at half its settled swing, from after on."""
    time = table["time"]
    later = time >= after
    reached = first_reach(time[later], np.abs(table["phase"][later]), swing / 2)
    if reached is None:
        raise EscapeError(f"|p0 - n0| never reaches half its settled swing after {after * 1e9:g} ns")
    return reached


def stall_time(table, after=0.0):
    """The stall node's first pass from below to above half of vctl, from after on."""
    passes = rising_crossings(table["time"], table["stall"] - table["vctl"] / 2)
    passes = passes[passes >= after]
    if len(passes) == 0:
        raise EscapeError(f"the stall node never passes half of vctl from below after {after * 1e9:g} ns")
    return passes[0]


def figures(table, after=0.0, kicked=True):
    # Times count from after, the input's arrival or its return from a dip.
    # A start from the stopped pattern holds the stall node low, and a ring
    # may restart after a dip from the charge its nodes kept, so kicked is off
    # there and the run only counts the stall node's passes.
    swing = settled(table)
    found = [("escape_ns", (escape_time(table, swing, after) - after) * 1e9)]
    if "stall" in table:
        passes = rising_crossings(table["time"], table["stall"] - table["vctl"] / 2)
        if kicked:
            found.append(("stall_ns", (stall_time(table, after) - after) * 1e9))
        found.append(("stall_passes", float(np.count_nonzero(passes >= after))))
    found.append(("settled_swing_mv", swing * 1e3))
    return found


def analyse(folder, stall=True, after=0.0, kicked=True):
    path = Path(folder) / DATA
    table = read(path, stall)
    try:
        return figures(table, after, kicked)
    except EscapeError as error:
        raise EscapeError(f"{path}: {error}") from error


# PICTURE

def plot(runs, path, span=PICTURE_SPAN):
    """One column per run of (label, folder): the ring nodes above, vctl and the stall node below."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    tables = [(label, read(Path(folder) / DATA, stall=None)) for label, folder in runs]
    figure, axes = plt.subplots(2, len(tables), figsize=(4.8 * len(tables), 5.6), dpi=120, sharex=True, sharey="row", squeeze=False)
    for column, (label, table) in enumerate(tables):
        time = table["time"]
        shown = time <= span
        nanoseconds = time[shown] * 1e9
        nodes, supplies = axes[0, column], axes[1, column]
        stages = sum(1 for name in table if name.startswith("ring_p"))
        colours = plt.cm.viridis(np.linspace(0, 0.9, stages))

        # ring nodes and the symmetric point
        for k in range(stages):
            nodes.plot(nanoseconds, table[f"ring_p{k}"][shown], color=colours[k], linewidth=0.7)
            nodes.plot(nanoseconds, table[f"ring_n{k}"][shown], color=colours[k], linewidth=0.7, linestyle="--")
        nodes.plot(nanoseconds, table["vctl"][shown] / 2, color="black", linewidth=1.0, linestyle=":", label="vctl / 2")
        nodes.set_title(label, fontsize=9)
        nodes.legend(fontsize=7, loc="upper right")

        # control and stall nodes
        supplies.plot(nanoseconds, table["vctl"][shown], color="tab:blue", linewidth=0.9, label="vctl")
        supplies.plot(nanoseconds, table["vctl"][shown] / 2, color="black", linewidth=1.0, linestyle=":", label="vctl / 2")
        if "stall" in table:
            supplies.plot(nanoseconds, table["stall"][shown], color="tab:red", linewidth=0.9, label="stall")
        supplies.legend(fontsize=7, loc="upper right")
        supplies.set_xlabel("time (ns)")

        # escape
        try:
            escape = escape_time(table, settled(table))
        except EscapeError:
            escape = None
        if escape is not None and escape <= span:
            for axis in (nodes, supplies):
                axis.axvline(escape * 1e9, color="grey", linewidth=0.8)
            nodes.annotate(f"escape {escape * 1e9:.0f} ns", (escape * 1e9, 0), xytext=(4, 4), textcoords="offset points", fontsize=7)
        for axis in (nodes, supplies):
            axis.grid(True, linewidth=0.3)
    axes[0, 0].set_ylabel("ring nodes, p solid, n dashed (V)")
    axes[1, 0].set_ylabel("V")
    figure.tight_layout()
    figure.savefig(path, metadata={"Software": "terraphase.escape"})


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.escape")
    parser.add_argument("action", choices=("figures", "plot"))
    parser.add_argument("folders", nargs="*", help="run folders, one for figures")
    parser.add_argument("--no-stall", action="store_true", help="a core from before commit b294084, which has no stall node")
    parser.add_argument("--label", action="append", default=[], help="title of each run's column in the picture")
    parser.add_argument("--picture", help="PNG that plot writes")
    parser.add_argument("--span", type=float, default=PICTURE_SPAN * 1e9, help="time shown, in ns")
    parser.add_argument("--after", type=float, default=0.0, help="ns at which the input arrives or returns")
    parser.add_argument("--kick-optional", action="store_true",
                        help="a start that may leave without the kick, from the stopped pattern or after a dip")
    args = parser.parse_args(argv)
    folders = args.folders or [os.environ.get("SIGNOFF_DIR", ".")]
    try:
        if args.action == "plot":
            if not args.picture:
                raise EscapeError("plot needs --picture")
            if len(args.label) != len(folders):
                raise EscapeError(f"{len(args.label)} labels for {len(folders)} runs")
            plot(list(zip(args.label, folders)), args.picture, args.span * 1e-9)
            return 0
        if len(folders) != 1:
            raise EscapeError(f"figures reads one run folder, not {len(folders)}")
        if not 0 <= args.after:
            raise EscapeError(f"--after {args.after} ns lies before the record")
        found = analyse(folders[0], stall=not args.no_stall, after=args.after * 1e-9, kicked=not args.kick_optional)
    except EscapeError as error:
        print(f"escape: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
