import re
import sys
from pathlib import Path

import numpy as np

from terraphase.tuning import TuningError, read_waveform, rising_crossings, run_post

DATA = "spacing.data"
MIN_PERIODS = 20
MIN_STAGES = 3
# A stage's n must fall within one ideal step of its p's rise. A running ring
# at tt already keeps n up to 0.38 of a step behind p, because each buffered
# phase rises and falls through different devices. A ring whose p and n run a
# quarter period apart lies N/2 steps out.
ANTIPHASE = 1.0
SENSES = ("rise", "fall")


class SpacingError(ValueError):
    pass


# READING

def read(path):
    """Time and the buffered phases p0 to p(N-1) and n0 to n(N-1), N from the header."""
    try:
        table = read_waveform(path)
    except TuningError as error:
        raise SpacingError(str(error)) from error
    stages = sum(1 for name in table if re.fullmatch(r"p\d+", name))
    expected = ["time"] + [f"{side}{k}" for side in "pn" for k in range(stages)]
    if sorted(table) != sorted(expected) or stages < MIN_STAGES:
        raise SpacingError(f"{path}: the columns {' '.join(table)} are not time and the phases p0 to p(N-1), n0 to n(N-1) of a ring")
    for name, values in table.items():
        if not np.all(np.isfinite(values)):
            raise SpacingError(f"{path}: {name} is not finite at every point")
    time = table["time"]
    return time, [(table[f"p{k}"], table[f"n{k}"]) for k in range(stages)]


# CROSSINGS

def crossings(time, signal, sense):
    return rising_crossings(time, signal if sense == "rise" else -signal)


def middle(signal):
    return (np.max(signal) + np.min(signal)) / 2


def period(time, pairs):
    """Stage 0's rising crossings, which bound the whole periods, and their mean period."""
    p, n = pairs[0]
    reference = crossings(time, p - n, "rise")
    whole = len(reference) - 1
    if whole < MIN_PERIODS:
        raise SpacingError(f"the ring makes {max(whole, 0)} whole periods in the hold, the spacing needs {MIN_PERIODS}")
    return reference, (reference[-1] - reference[0]) / whole


def check_antiphase(time, pairs, step):
    """Each stage's n falls where its p rises, each phase taken at the middle of its own swing."""
    for k, (p, n) in enumerate(pairs):
        rises = crossings(time, p - middle(p), "rise")
        falls = crossings(time, n - middle(n), "fall")
        if len(rises) == 0 or len(falls) == 0:
            raise SpacingError(f"stage {k}: p{k} or n{k} makes no edge through the middle of its swing")
        index = np.searchsorted(falls, rises)
        before = falls[np.clip(index - 1, 0, len(falls) - 1)] - rises
        after = falls[np.clip(index, 0, len(falls) - 1)] - rises
        # Distances and not signed offsets, so that falls on both sides of a rise cannot cancel.
        gap = np.mean(np.minimum(np.abs(before), np.abs(after)))
        if gap > ANTIPHASE * step:
            raise SpacingError(
                f"stage {k}: n{k} falls {gap * 1e12:.1f} ps from p{k}'s rise on average, more than {ANTIPHASE:g} "
                f"step of {step * 1e12:.1f} ps, so p and n are not in antiphase"
            )


# SPACING

def ideal(k, sense, period, stages):
    """Stage k's edge after stage 0's rising one: k (T/2 + T/(2N)), and T/2 more for a falling one."""
    step = period / (2 * stages)
    return (k * (period / 2 + step) + (period / 2 if sense == "fall" else 0.0)) % period


def wrap(offset, period):
    return (offset + period / 2) % period - period / 2


def mean_offset(found, reference, place, period, name):
    """An edge's mean distance from its ideal place, one crossing in each whole period."""
    inside = found[(found >= reference[0]) & (found < reference[-1])]
    whole = len(reference) - 1
    if len(inside) != whole:
        raise SpacingError(f"edge {name} crosses {len(inside)} times in {whole} whole periods")
    before = reference[np.searchsorted(reference, inside, side="right") - 1]
    return np.mean(wrap(inside - before - place, period))


def offsets(time, pairs):
    """Every edge's mean offset from its ideal place, less the mean of all edges, and the period."""
    stages = len(pairs)
    reference, mean_period = period(time, pairs)
    check_antiphase(time, pairs, mean_period / (2 * stages))
    found = {}
    for k, (p, n) in enumerate(pairs):
        for sense in SENSES:
            place = ideal(k, sense, mean_period, stages)
            found[sense, k] = mean_offset(crossings(time, p - n, sense), reference, place, mean_period, f"{sense} {k}")
    common = np.mean(list(found.values()))
    return {edge: value - common for edge, value in found.items()}, mean_period


# FIGURES

def figures(time, pairs):
    edges, mean_period = offsets(time, pairs)
    values = np.array(list(edges.values()))
    worst = np.max(np.abs(values))
    step = mean_period / (2 * len(pairs))
    found = [
        ("spacing_freq_mhz", 1e-6 / mean_period),
        ("spacing_worst_ps", worst * 1e12),
        ("spacing_worst_pct", 100 * worst / step),
        ("spacing_rms_ps", np.sqrt(np.mean(values**2)) * 1e12),
    ]
    found += [(f"spacing_{sense}_{k}_ps", value * 1e12) for (sense, k), value in edges.items()]
    return found


def analyse(folder):
    path = Path(folder) / DATA
    time, pairs = read(path)
    try:
        return figures(time, pairs)
    except SpacingError as error:
        raise SpacingError(f"{path}: {error}") from error


def main(argv=None):
    return run_post("spacing", analyse, (SpacingError,), argv)


if __name__ == "__main__":
    sys.exit(main())
