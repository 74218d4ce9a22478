import copy
from dataclasses import dataclass

import numpy as np

from terraphase import model, spectrum

# EXPECTED SPREAD OF A HALF'S CENTRE
# Mismatch of one half against the other, and the residual error of the
# tuning bench's load: the half note measured the half within 0.5% of the
# tuning bench. The landing error is half the corner's trim step either way.
DRAWS = 12
SIGMA_PCT = 0.3
LOAD_PCT = 0.5
SEED = 20261221

# Points on which a drawn curve is held inside 0 < fVCO < fs/2.
CHECKS = 401


class SpreadError(model.ModelError):
    pass


@dataclass(frozen=True)
class Offset:
    """One half's drawn centre, each term a relative frequency scale."""

    landing: float
    mismatch: float
    load: float

    @property
    def total(self):
        return self.landing + self.mismatch + self.load


@dataclass(frozen=True)
class Cell:
    draw: int
    positive: Offset
    negative: Offset
    amplitude: float
    first_db: float
    median_db: float


@dataclass
class Table:
    cells: list
    worst_first_db: float
    worst_median_db: float


def offsets(step_pct, count=DRAWS, sigma_pct=SIGMA_PCT, load_pct=LOAD_PCT, seed=SEED):
    """count draws, each a pair of independent offsets, P half first."""
    figures = {"the trim step": step_pct, "the mismatch sigma": sigma_pct, "the load bound": load_pct}
    for name, value in figures.items():
        if not np.isfinite(value) or value < 0:
            raise SpreadError(f"{name} of {value} % is no spread")
    if int(count) != count or count < 1:
        raise SpreadError(f"{count} draws make no table")

    # three terms per half
    generator = np.random.default_rng(seed)
    landing = generator.uniform(-0.5, 0.5, (count, 2)) * step_pct / 100
    mismatch = generator.normal(0.0, 1.0, (count, 2)) * sigma_pct / 100
    load = generator.uniform(-1.0, 1.0, (count, 2)) * load_pct / 100
    return [tuple(Offset(landing[k, h], mismatch[k, h], load[k, h]) for h in (0, 1)) for k in range(count)]


def scaled(curve, factor):
    """A copy of a curve whose frequencies are all multiplied by factor."""
    # The fit's coefficients are linear in the measured frequencies, so
    # scaling them scales the curve exactly.
    result = copy.copy(curve)
    result.fit = curve.fit * factor
    return result


def check_inside(curve, low, high, name, fs=spectrum.FS):
    frequency = curve(np.linspace(low, high, CHECKS))
    if np.any(frequency <= 0) or np.any(frequency >= fs / 2):
        raise SpreadError(f"{name} reaches {np.min(frequency) / 1e6:.3f} to {np.max(frequency) / 1e6:.3f} MHz, "
                          f"outside 0 < fVCO < fs/2 = {fs / 2e6:g} MHz")


def table(positive, negative, stages, amplitude, amplitude_step, step_pct, count=DRAWS, sigma_pct=SIGMA_PCT,
          load_pct=LOAD_PCT, seed=SEED, starts=model.STARTS, common_mode=None):
    """Model SNDR over drawn centres of both halves and the amplitude one step either side."""
    if common_mode is None:
        common_mode = positive.centre

    # arguments
    if int(stages) != stages or stages < 1:
        raise SpreadError(f"{stages} phases make no ring")
    if not 0 < amplitude_step < amplitude:
        raise SpreadError(f"an amplitude step of {amplitude_step * 1e3:g} mV leaves no sine one step under {amplitude * 1e3:g} mV")
    reach = amplitude + amplitude_step
    for curve, half in ((positive, "P"), (negative, "N")):
        if common_mode - reach < curve.low - 1e-12 or common_mode + reach > curve.high + 1e-12:
            raise SpreadError(f"a sine of {reach * 1e3:g} mV around {common_mode:.3f} V leaves the {half} half's "
                              f"curve, {curve.low:.3f} to {curve.high:.3f} V")

    amplitudes = [amplitude - amplitude_step, amplitude, amplitude + amplitude_step]
    cells = []
    for draw, (up, down) in enumerate(offsets(step_pct, count, sigma_pct, load_pct, seed)):
        # drawn centres
        drawn = []
        for curve, offset, half in ((positive, up, "P"), (negative, down, "N")):
            moved = scaled(curve, 1 + offset.total)
            check_inside(moved, common_mode - reach, common_mode + reach, f"draw {draw}'s {half} half, scaled by {offset.total:+.4%},")
            drawn.append(moved)

        # amplitude one step either side
        for level in amplitudes:
            values = model.sndr_distribution(drawn[0], drawn[1], level, common_mode, stages, starts)
            cells.append(Cell(draw, up, down, level, float(np.percentile(values, 1)), float(np.median(values))))
    return Table(cells, min(cell.first_db for cell in cells), min(cell.median_db for cell in cells))
