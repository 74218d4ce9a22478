import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from terraphase import model, network, params, spread, tuning

# The design's rppd unit segment, W 0.5 um and L 1.5 um.
SEGMENT = (0.5, 1.5)

# Unit segments of W 0.5 um by length in um, from benches/segments.sp
# (make segments): typ, wcs and bcs at -40, 27 and 125 C. The 1.5 um row is
# also what the segment line of benches/control_pole.sp gave. A short segment
# falls with temperature and a long one rises, because each head's contact
# resistance falls while the body rises (control note).
SEGMENT_LENGTHS = {
    0.5: (400.4, 393.9, 386.1, 425.5, 419.3, 412.0, 375.2, 368.5, 360.2),
    0.75: (526.1, 520.9, 515.6, 563.8, 559.0, 554.5, 488.4, 482.8, 476.8),
    1.0: (651.9, 647.8, 645.2, 702.1, 698.6, 697.0, 601.6, 597.0, 593.4),
    1.5: (903.3, 901.7, 904.3, 978.8, 977.9, 982.0, 827.9, 825.5, 826.6),
    2.0: (1154.8, 1155.6, 1163.4, 1255.4, 1257.2, 1267.1, 1054.2, 1054.1, 1059.8),
    3.0: (1657.7, 1663.4, 1681.6, 1808.6, 1815.8, 1837.1, 1506.9, 1511.1, 1526.2),
    5.0: (2663.6, 2679.1, 2718.1, 2915.1, 2933.0, 2977.2, 2412.1, 2425.2, 2459.0),
    10.0: (5178.3, 5218.1, 5309.2, 5681.3, 5725.9, 5827.4, 4675.4, 4710.3, 4791.0),
}
SEGMENT_KEYS = [(resistors, temp) for resistors in ("typ", "wcs", "bcs") for temp in (-40, 27, 125)]
SEGMENT_OHMS = dict(zip(SEGMENT_KEYS, SEGMENT_LENGTHS[SEGMENT[1]]))

# Rings are measured per process and temperature, at 27 C too for the trim
# point; a corner adds its resistors and supply.
RINGS = {
    "tt": ("tt", 27),
    "ss_cold": ("ss", -40),
    "ss_hot": ("ss", 125),
    "ff_cold": ("ff", -40),
    "ff_hot": ("ff", 125),
    "ss_27": ("ss", 27),
    "ff_27": ("ff", 27),
}

# The code is chosen here, with the corner's process and resistors.
TRIM_TEMP = 27
TRIM_VDD = 1.2


@dataclass(frozen=True)
class Corner:
    process: str
    resistors: str
    temp: int
    vdd: float

    @property
    def ring(self):
        for name, (process, temp) in RINGS.items():
            if (process, temp) == (self.process, self.temp):
                return name
        raise network.NetworkError(f"no ring is measured at {self.process} and {self.temp} C")

    @property
    def segment(self):
        return SEGMENT_OHMS[(self.resistors, self.temp)]

    def ohms(self, length):
        """One unit segment of length um."""
        if length not in SEGMENT_LENGTHS:
            raise network.NetworkError(f"no unit segment of {length} um is measured, only {', '.join(f'{value:g}' for value in SEGMENT_LENGTHS)} um")
        return SEGMENT_LENGTHS[length][SEGMENT_KEYS.index((self.resistors, self.temp))]

    @property
    def trim_point(self):
        return Corner(self.process, self.resistors, TRIM_TEMP, TRIM_VDD)


CORNERS = {
    "tt": Corner("tt", "typ", 27, 1.2),
    "ss_cold": Corner("ss", "wcs", -40, 1.08),
    "ss_hot": Corner("ss", "wcs", 125, 1.08),
    "ff_cold": Corner("ff", "bcs", -40, 1.32),
    "ff_hot": Corner("ff", "bcs", 125, 1.32),
    "ff_hot_low_supply": Corner("ff", "bcs", 125, 1.08),
    "ss_cold_high_supply": Corner("ss", "wcs", -40, 1.32),
    "ss_cold_low_resistors": Corner("ss", "bcs", -40, 1.08),
    "ss_hot_low_resistors": Corner("ss", "bcs", 125, 1.08),
    "ff_cold_high_resistors": Corner("ff", "wcs", -40, 1.32),
    "ff_hot_high_resistors": Corner("ff", "wcs", 125, 1.32),
}
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]

# WINDOW
# fmin at 13.5 MHz is the start-up floor of the architecture's window budget.
# A corner or crossing given its own floor takes it in place of FMIN. The
# default floors are those of the start from 0 V before the start-up circuit
# freed the ring (tuning note, section Start-up floor), and --floor replaces
# them all. fmax at 42.5 MHz keeps 2.5 MHz from the row. The odd part's 0.15%
# of span is the linearity budget.
FMIN = 13.5
START_FLOORS = {"ss_cold": 18.5, "ff_cold": 15.5}
FMAX = 42.5
ERROR = 0.75
ODD = 0.15

# The search must land within the window at every trim point, and a step of
# twice the window lets it land there wherever the target falls.
WINDOW = 3.0

# Codes left free at each end of the bank at every corner and crossing, for
# parts slower or faster than the corner's models.
CODE_MARGIN = 4

# Highest input of a candidate's full scale.
TOP = 1.0

# TRAP
# A ring started from the stopped pattern sticks at the hot corners once its
# input, and so its frequency, is high enough (architecture, section Delay
# stage and ring). A ceiling at a corner bounds the frequency that the ring
# would run at TRAP_MARGIN above the top of the full scale.
TRAP_MARGIN = 0.05

# Trim targets of the scan. The stretch row fvco_mid asks for 22.5 to 27.5 MHz
# at tt, which --target-max 27.5 keeps.
TARGETS = [24.0, 25.0, 26.0, 27.0, 27.5, 28.0, 29.0, 30.0]

# SPREAD TABLE
# Phases of the reported candidates' tables, and the amplitude grid's step of
# terraphase.study. The sine keeps the design's share of the half-range.
PHASES = [8, 10, 12, 16]
AMPLITUDE_STEP = 0.01


@dataclass(frozen=True)
class Network:
    """R1 from vin, R2 in segments above a binary bank whose high bits short their chains."""

    r1: int
    r2: int
    weights: tuple
    r2_return: str = "vss"
    r1_length: float = SEGMENT[1]
    r2_length: float = SEGMENT[1]

    @property
    def lengths(self):
        """Segment lengths of R1, and of R2 with its bank."""
        return (self.r1_length, self.r2_length)

    @property
    def codes(self):
        return 2 ** len(self.weights)

    def r2_segments(self, code):
        shorted = sum(weight for b, weight in enumerate(self.weights) if code >> b & 1)
        return self.r2 + sum(self.weights) - shorted


def smooth(x, y, at):
    """Monotone cubic Hermite interpolation (Fritsch and Carlson) of a measured characteristic."""
    h = np.diff(x)
    d = np.diff(y) / h
    m = np.zeros_like(y)
    m[1:-1] = np.where(d[:-1] * d[1:] > 0, 2 / (1 / np.where(d[:-1] == 0, np.inf, d[:-1]) + 1 / np.where(d[1:] == 0, np.inf, d[1:])), 0)
    m[0], m[-1] = d[0], d[-1]
    k = np.clip(np.searchsorted(x, at) - 1, 0, len(h) - 1)
    u = (at - x[k]) / h[k]
    return ((2 * u ** 3 - 3 * u ** 2 + 1) * y[k] + (u ** 3 - 2 * u ** 2 + u) * h[k] * m[k]
            + (-2 * u ** 3 + 3 * u ** 2) * y[k + 1] + (u ** 3 - u ** 2) * h[k] * m[k + 1])


@dataclass
class Trimmed:
    code: int
    trimmed_mhz: float
    curve: np.ndarray
    step_pct: float = 0.0
    above_mhz: float = np.nan

    @property
    def span(self):
        return self.curve[-1] - self.curve[0]


class Study:
    def __init__(self, rings, points=2000):
        self.dense = {}
        self.inputs = {}
        self.middles = {}
        for name, ring in rings.items():
            current = np.linspace(ring.current[0], ring.current[-1], points)
            self.dense[name] = (current, smooth(ring.current, ring.vctl, current), smooth(ring.current, ring.frequency, current))

    def frequencies(self, corner, r1_segments, r2_segments, r2_return, inputs, lengths=(SEGMENT[1], SEGMENT[1])):
        """Frequency in MHz at each input; NaN where the ring was not measured."""
        key = (corner, r1_segments, r2_segments, r2_return, lengths)
        if key not in self.inputs:
            current, vctl, _ = self.dense[corner.ring]
            vreturn = corner.vdd if r2_return == "vdd" else 0.0
            r1, r2 = r1_segments * corner.ohms(lengths[0]), r2_segments * corner.ohms(lengths[1])
            vin = vctl + r1 * (current - (vreturn - vctl) / r2)
            if np.any(np.diff(vin) <= 0):
                raise network.NetworkError(f"the input does not rise with the ring current at {corner.process}, {corner.temp} C")
            self.inputs[key] = vin
        return np.interp(inputs, self.inputs[key], self.dense[corner.ring][2], left=np.nan, right=np.nan) / 1e6

    def code(self, corner, net, middle, target):
        """The code whose trim-point frequency at mid-scale lies nearest the target, and that frequency."""
        point = corner.trim_point
        key = (point, net, middle)
        if key not in self.middles:
            self.middles[key] = np.array([self.frequencies(point, net.r1, net.r2_segments(code), net.r2_return, [middle], net.lengths)[0]
                                          for code in range(net.codes)])
        found = self.middles[key]
        if not np.any(np.isfinite(found)):
            raise network.NetworkError(f"no code puts the ring inside its measured range at {point.process}, {point.resistors}")
        code = int(np.nanargmin(np.abs(found - target)))
        return code, found[code]

    def step(self, corner, net, middle, code):
        """The larger frequency step to a neighbouring code at the trim point, in percent."""
        point = corner.trim_point
        found = self.middles[(point, net, middle)]
        neighbours = [found[k] for k in (code - 1, code + 1) if 0 <= k < net.codes]
        return 100 * max(abs(f - found[code]) for f in neighbours) / found[code]

    def trimmed(self, net, low, high, target, corners=CORNERS):
        """Each corner's curve with the code chosen at its trim point and held."""
        inputs = np.linspace(low, high, tuning.STEPS)
        result = {}
        for name, corner in corners.items():
            code, frequency = self.code(corner, net, (low + high) / 2, target)
            curve = self.frequencies(corner, net.r1, net.r2_segments(code), net.r2_return, inputs, net.lengths)
            above = self.frequencies(corner, net.r1, net.r2_segments(code), net.r2_return, [high + TRAP_MARGIN], net.lengths)[0]
            result[name] = Trimmed(code, frequency, curve, self.step(corner, net, (low + high) / 2, code), above)
        return result


class SizingError(ValueError):
    pass


def line_errors(curves):
    """Line error in percent of span for each row of an array of 11-point curves."""
    curves = np.atleast_2d(curves)
    steps = curves.shape[1]
    u = np.linspace(0, 1, steps)
    basis = np.vstack([np.ones(steps), u]).T
    residual = curves - curves @ (basis @ np.linalg.pinv(basis)).T
    span = curves[:, -1] - curves[:, 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        return 100 * np.max(np.abs(residual), axis=1) / np.where(span > 0, span, np.nan)


def odd_errors(curves):
    """The odd part's distance from its own line through the middle, in percent of span, per row."""
    curves = np.atleast_2d(curves)
    u = np.linspace(-1, 1, curves.shape[1])
    odd = (curves - curves[:, ::-1]) / 2
    slope = odd @ u / (u @ u)
    span = curves[:, -1] - curves[:, 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        return 100 * np.max(np.abs(odd - slope[:, None] * u), axis=1) / np.where(span > 0, span, np.nan)


@dataclass(frozen=True)
class Check:
    figure: str
    corner: str
    value: float
    limit: float
    upper: bool

    @property
    def met(self):
        # NaN, a ring outside its measured range, meets nothing.
        return bool(self.value <= self.limit if self.upper else self.value >= self.limit)

    @property
    def margin(self):
        """Distance from the limit as a share of it, negative when missed."""
        return (self.limit - self.value if self.upper else self.value - self.limit) / abs(self.limit)


@dataclass
class Candidate:
    net: Network
    low: float
    high: float
    target: float
    corners: dict

    @property
    def span(self):
        return self.corners["tt"].span

    @property
    def smallest_span(self):
        missing = [name for name in LOCKED if name not in self.corners]
        if missing:
            raise SizingError(f"the candidate has no curve at {', '.join(missing)}")
        return min(self.corners[name].span for name in LOCKED)

    def worst(self, figure):
        curves = np.array([trimmed.curve for trimmed in self.corners.values()])
        if figure == "fmin":
            return np.min(curves[:, 0])
        if figure == "fmax":
            return np.max(curves[:, -1])
        return np.max((line_errors if figure == "error" else odd_errors)(curves))

    def checks(self, fmin=FMIN, fmax=FMAX, error=ERROR, odd=ODD, window=WINDOW, floors=None, ceilings=None):
        """Every figure against its limit at every corner and crossing of the candidate."""
        floors = floors or {}
        ceilings = ceilings or {}
        unknown = sorted((set(floors) | set(ceilings)) - set(self.corners))
        if unknown:
            raise SizingError(f"a floor or ceiling is given at {', '.join(unknown)}, where the candidate has no curve")
        found = []
        for name, trimmed in self.corners.items():
            curve = trimmed.curve
            with np.errstate(invalid="ignore"):
                found += [
                    Check("fmin", name, curve[0], floors.get(name, fmin), False),
                    Check("fmax", name, curve[-1], fmax, True),
                    Check("error", name, line_errors(curve)[0], error, True),
                    Check("odd", name, odd_errors(curve)[0], odd, True),
                    Check("landing", name, 100 * abs(trimmed.trimmed_mhz - self.target) / self.target, window, True),
                    Check("step", name, trimmed.step_pct, 2 * window, True),
                    Check("codes", name, min(trimmed.code, self.net.codes - 1 - trimmed.code), CODE_MARGIN, False),
                ]
                if name in ceilings:
                    found.append(Check("trap", name, trimmed.above_mhz, ceilings[name], True))
        return found

    def fits(self, fmin=FMIN, fmax=FMAX, error=ERROR, odd=ODD, window=WINDOW, floors=None, ceilings=None):
        return all(check.met for check in self.checks(fmin, fmax, error, odd, window, floors, ceilings))


def scaled(counts, length):
    """Segment counts of length um nearest the resistance of counts of the 1.5 um segment at tt."""
    ratio = CORNERS["tt"].ohms(SEGMENT[1]) / CORNERS["tt"].ohms(length)
    return sorted({max(1, round(count * ratio)) for count in counts})


def scan(study, weights, r1_range, r2_range, grid, widths, targets, r2_return="vss", lengths=((SEGMENT[1], SEGMENT[1]),)):
    """Every network, input range and target on the grid whose curves lie inside the measured rings.
    R1 and R2 are counted in 1.5 um segments and scaled to each pair of lengths."""
    found = []
    nets = [Network(r1, r2, tuple(weights), r2_return, r1_length, r2_length)
            for r1_length, r2_length in lengths
            for r1 in scaled(r1_range, r1_length) for r2 in scaled(r2_range, r2_length)]
    for net in nets:
        for target in targets:
            for low in grid:
                for width in widths:
                    try:
                        corners = study.trimmed(net, low, low + width, target)
                    except network.NetworkError:
                        continue
                    candidate = Candidate(net, low, low + width, target, corners)
                    if all(np.all(np.isfinite(trimmed.curve)) for trimmed in corners.values()):
                        found.append(candidate)
    return found


def model_sndr(candidate, stages, amplitude, corners=LOCKED):
    """Model SNDR at each corner, both halves on that corner's trimmed curve."""
    result = {}
    for name in corners:
        trimmed = candidate.corners[name]
        curve = model.Curve(np.linspace(candidate.low, candidate.high, tuning.STEPS), trimmed.curve * 1e6)
        result[name] = model.model_sndr(curve, curve, amplitude, (candidate.low + candidate.high) / 2, stages)
    return result


def spread_tables(candidate, amplitude, amplitude_step=AMPLITUDE_STEP, phases=PHASES, count=spread.DRAWS, corners=LOCKED):
    """The spread table per corner and number of phases, both halves on that corner's curve before the draws."""
    inputs = np.linspace(candidate.low, candidate.high, tuning.STEPS)
    tables = {}
    for name in corners:
        trimmed = candidate.corners[name]
        curve = model.Curve(inputs, trimmed.curve * 1e6)
        for stages in phases:
            tables[name, stages] = spread.table(curve, curve, stages, amplitude, amplitude_step, trimmed.step_pct, count)
    return tables


# CHOICE

def choose(found, floors, span="smallest", top=TOP, odd=ODD, ceilings=None):
    """The fitting candidate of the widest smallest locked-corner span, or of the widest tt span; None if none fits."""
    if span not in ("smallest", "tt"):
        raise SizingError(f"no choice by the {span} span")
    fitting = [candidate for candidate in found if candidate.high <= top + 1e-9 and candidate.fits(odd=odd, floors=floors, ceilings=ceilings)]
    if not fitting:
        return None
    return max(fitting, key=lambda candidate: candidate.smallest_span if span == "smallest" else candidate.span)


def tightest(candidate, floors, count=3, odd=ODD, ceilings=None):
    """The figures nearest their limits, each margin a share of its limit."""
    return sorted(candidate.checks(odd=odd, floors=floors, ceilings=ceilings), key=lambda check: check.margin)[:count]


def blockers(found, best, floors, top=TOP, odd=ODD, ceilings=None):
    """The misses of the candidates wider than the best that miss the fewest figures, counted per figure and corner."""
    wider = [candidate for candidate in found
             if candidate.high <= top + 1e-9 and (best is None or candidate.smallest_span > best.smallest_span)]
    misses = [[check for check in candidate.checks(odd=odd, floors=floors, ceilings=ceilings) if not check.met] for candidate in wider]
    misses = [missed for missed in misses if missed]
    if not misses:
        return 0, []
    fewest = min(len(missed) for missed in misses)
    tally = {}
    for missed in misses:
        if len(missed) == fewest:
            for check in missed:
                tally[check.figure, check.corner] = tally.get((check.figure, check.corner), 0) + 1
    return fewest, sorted(tally.items(), key=lambda item: (-item[1], item[0]))


def grid_edges(candidate, axes):
    """The scanned axes on whose first or last value the candidate sits."""
    values = {"R1": candidate.net.r1, "R2": candidate.net.r2, "lowest input": candidate.low,
              "input range": candidate.high - candidate.low, "target": candidate.target}
    found = []
    for name, axis in axes.items():
        if len(axis) > 1 and np.isclose(values[name], min(axis)):
            found.append(f"{name} at the grid's least, {min(axis):g}")
        elif len(axis) > 1 and np.isclose(values[name], max(axis)):
            found.append(f"{name} at the grid's greatest, {max(axis):g}")
    return found


# INPUT AND REPORT

def read_floors(texts, option="--floor", high=FMAX):
    """Floors, or ceilings, given as CORNER=MHZ, one per corner or crossing."""
    floors = {}
    for text in texts:
        name, sign, value = text.partition("=")
        name = name.strip()
        if not sign or name not in CORNERS:
            raise SizingError(f"{option} {text!r} is not CORNER=MHZ with a corner or crossing of {', '.join(CORNERS)}")
        if name in floors:
            raise SizingError(f"{option} gives {name} twice")
        try:
            floor = float(value)
        except ValueError:
            raise SizingError(f"{option} {text!r} holds no frequency in MHz") from None
        if not 0 < floor < high:
            raise SizingError(f"{option} {text!r} lies outside 0 to {high} MHz")
        floors[name] = floor
    return floors


def read_lengths(texts):
    """Pairs of segment lengths given as R1:R2 in um."""
    pairs = []
    for text in texts:
        first, sign, second = text.partition(":")
        try:
            pair = (float(first), float(second))
        except ValueError:
            raise SizingError(f"--lengths {text!r} is not R1:R2 in um") from None
        if not sign or any(length not in SEGMENT_LENGTHS for length in pair):
            raise SizingError(f"--lengths {text!r} is not R1:R2 with lengths of {', '.join(f'{value:g}' for value in SEGMENT_LENGTHS)} um")
        pairs.append(pair)
    return pairs


def read_rings(folders):
    rings = {}
    for name, folder in folders.items():
        table = tuning.read_waveform(Path(folder) / "tuning.data")
        after = tuning.supply_time(table["time"], table["vdd"]) + 350e-9
        rings[name] = network.measured_ring(table, after)
    return rings


def describe(candidate):
    net = candidate.net
    smallest = min(LOCKED, key=lambda name: candidate.corners[name].span)
    lines = [f"R1 {net.r1} of {net.r1_length:g} um, R2 {net.r2} of {net.r2_length:g} um, bank {list(net.weights)}, R2 to {net.r2_return}, "
             f"input {candidate.low:.3f} to {candidate.high:.3f} V, target {candidate.target:g} MHz: "
             f"tt span {candidate.span:.2f} MHz, smallest span {candidate.smallest_span:.2f} MHz at {smallest}, "
             f"fmin {candidate.worst('fmin'):.2f}, fmax {candidate.worst('fmax'):.2f}, "
             f"error {candidate.worst('error'):.3f} %, odd {candidate.worst('odd'):.3f} %"]
    for name, trimmed in candidate.corners.items():
        curve = trimmed.curve
        lines.append(f"  {name}: code {trimmed.code} at {trimmed.trimmed_mhz:.2f} MHz, step {trimmed.step_pct:.1f} %, span {trimmed.span:.2f} MHz, "
                     f"fmin {curve[0]:.2f} fmid {curve[tuning.STEPS // 2]:.2f} fmax {curve[-1]:.2f} MHz, "
                     f"error {line_errors(curve)[0]:.3f} %, odd {odd_errors(curve)[0]:.3f} %, "
                     f"odd per MHz {odd_errors(curve)[0] / trimmed.span:.4f}")
    return "\n".join(lines)


def describe_tables(tables, phases=PHASES, corners=LOCKED):
    lines = []
    for stages in phases:
        worst = min(tables[name, stages].worst_first_db for name in corners)
        median = min(tables[name, stages].worst_median_db for name in corners)
        lines.append(f"  spread at N = {stages}: " + ", ".join(
            f"{name} {tables[name, stages].worst_first_db:.1f} / {tables[name, stages].worst_median_db:.1f}" for name in corners)
            + f", worst {worst:.1f} / {median:.1f} dB")
    return "\n".join(lines)


def describe_check(check):
    unit = {"fmin": " MHz", "fmax": " MHz", "trap": " MHz", "codes": " codes"}.get(check.figure, " %")
    return (f"{check.figure} at {check.corner} {check.value:.3f}{unit} against {check.limit:g}{unit}, "
            f"margin {100 * check.margin:.1f} % of the limit")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.sizing")
    parser.add_argument("runs", help="folder holding one characteristic run per process and temperature")
    parser.add_argument("--design", default="designs/vco_adc.toml")
    parser.add_argument("--stages", type=int, default=8, help="phases of the design's model SNDR")
    parser.add_argument("--floor", action="append", default=[], metavar="CORNER=MHZ",
                        help="fmin floor at one corner or crossing; any --floor replaces every default floor")
    parser.add_argument("--draws", type=int, default=spread.DRAWS, help="draws of the halves' centres in each spread table")
    parser.add_argument("--target-max", type=float, default=TARGETS[-1], help="highest trim target of the scan, in MHz")
    parser.add_argument("--odd", type=float, default=ODD, help="bound on every odd part, in percent of span")
    parser.add_argument("--ceiling", action="append", default=[], metavar="CORNER=MHZ",
                        help="bound on the ring's frequency 50 mV above the top of the full scale at one corner or crossing")
    parser.add_argument("--lengths", action="append", default=[], metavar="R1:R2",
                        help="segment lengths in um of R1 and of R2 with its bank; the design's own by default")
    args = parser.parse_args(argv)
    folders = {name: Path(args.runs) / f"characteristic_{process}_{temp}_typ_1.2" for name, (process, temp) in RINGS.items()}
    try:
        if not (TARGETS[0] <= args.target_max and 0 < args.odd <= ODD):
            raise SizingError(f"--target-max {args.target_max} MHz under {TARGETS[0]} MHz, or --odd {args.odd} % outside 0 to {ODD} %")
        floors = read_floors(args.floor) if args.floor else dict(START_FLOORS)
        ceilings = read_floors(args.ceiling, "--ceiling", params.FS_MHZ / 2)
        design = params.load(args.design)
        if design.control.segment.w != SEGMENT[0] or design.control.segment.l not in SEGMENT_LENGTHS:
            raise params.ParameterError("control.segment", f"the study holds segments {SEGMENT[0]} um wide and "
                                        f"{', '.join(f'{value:g}' for value in SEGMENT_LENGTHS)} um long only")
        lengths = read_lengths(args.lengths) or [(design.control.segment.l, design.control.segment.l)]
        rings = read_rings(folders)
    except (SizingError, tuning.TuningError, network.NetworkError, params.ParameterError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, ring in rings.items():
        print(f"ring {name}: " + ", ".join(f"{i * 1e6:.2f} uA {v:.4f} V {f / 1e6:.2f} MHz" for i, v, f in zip(ring.current, ring.vctl, ring.frequency)))
    study = Study(rings)
    control = design.control
    weights = control.trim.weights
    net = Network(control.r1_segments, control.r2_segments, weights, control.r2_return, control.segment.l, control.segment.l)
    chosen = Candidate(net, design.input.lowest, design.input.highest, control.trim.target_mhz,
                       study.trimmed(net, design.input.lowest, design.input.highest, control.trim.target_mhz))
    print("DESIGN")
    print(describe(chosen))
    print("  model SNDR at N = %d: " % args.stages + ", ".join(
        f"{name} {value:.1f} dB" for name, value in model_sndr(chosen, args.stages, design.input.sine_amplitude).items()))
    try:
        print(f"  sine {design.input.sine_amplitude * 1e3:.1f} mV, {AMPLITUDE_STEP * 1e3:g} mV either side, {args.draws} draws of each half's centre, "
              f"worst 1st percentile / worst median")
        print(describe_tables(spread_tables(chosen, design.input.sine_amplitude, count=args.draws)))
    except model.ModelError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print("ACROSS THE CODES AT TT")
    inputs = np.linspace(design.input.lowest, design.input.highest, tuning.STEPS)
    for code in range(net.codes):
        curve = study.frequencies(CORNERS["tt"], net.r1, net.r2_segments(code), net.r2_return, inputs, net.lengths)
        if np.all(np.isfinite(curve)):
            print(f"  code {code}: fmid {curve[tuning.STEPS // 2]:.2f} MHz, span {curve[-1] - curve[0]:.2f} MHz, "
                  f"error {line_errors(curve)[0]:.3f} %, odd {odd_errors(curve)[0]:.3f} %")

    print("SCAN")
    axes = {"R1": list(range(8, 17)), "R2": [control.r2_segments], "lowest input": np.round(np.arange(0.5, 0.9001, 0.025), 3),
            "input range": np.round(np.arange(0.15, 0.3001, 0.025), 3), "target": [t for t in TARGETS if t <= args.target_max + 1e-9]}
    found = scan(study, weights, axes["R1"], axes["R2"], axes["lowest input"], axes["input range"], axes["target"], lengths=lengths)
    print(f"  {len(found)} candidates inside the measured rings; limits fmin {FMIN} MHz"
          + "".join(f", {name} at least {floor:g} MHz" for name, floor in floors.items())
          + "".join(f", {name} at most {ceiling:g} MHz {TRAP_MARGIN * 1e3:g} mV above the top" for name, ceiling in ceilings.items())
          + f", fmax {FMAX} MHz, error {ERROR} %, odd {args.odd} %, landing {WINDOW} %, step {2 * WINDOW} %, input at most {TOP} V, target at most {args.target_max:g} MHz")

    # Both choices keep the design's sine as a share of the half-range.
    share = design.input.sine_amplitude / design.input.swing
    best = choose(found, floors, "smallest", odd=args.odd, ceilings=ceilings)
    widest = choose(found, floors, "tt", odd=args.odd, ceilings=ceilings)
    try:
        for title, candidate in (("WIDEST SMALLEST CORNER SPAN", best), ("WIDEST TT SPAN", widest)):
            print(title)
            if candidate is None:
                print("  none fits")
                continue
            if title == "WIDEST TT SPAN" and candidate is best:
                print("  the same candidate")
                continue
            amplitude = share * (candidate.high - candidate.low) / 2
            print(describe(candidate))
            print(f"  sine {amplitude * 1e3:.1f} mV, {AMPLITUDE_STEP * 1e3:g} mV either side, {args.draws} draws of each half's centre, "
                  f"worst 1st percentile / worst median")
            print(describe_tables(spread_tables(candidate, amplitude, count=args.draws)))
    except model.ModelError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1

    print("WHAT BINDS")
    if best is not None:
        for check in tightest(best, floors, odd=args.odd, ceilings=ceilings):
            print(f"  nearest its limit: {describe_check(check)}")
        if np.isclose(best.high, TOP):
            print(f"  at its limit: the highest input, {TOP} V")
        for edge in grid_edges(best, axes):
            print(f"  on the grid's edge: {edge}")
    fewest, tally = blockers(found, best, floors, odd=args.odd, ceilings=ceilings)
    if not tally:
        print("  no wider candidate on the grid")
    else:
        print(f"  wider candidates missing {fewest} figure{'s' if fewest > 1 else ''}: "
              + ", ".join(f"{figure} at {corner} in {count}" for (figure, corner), count in tally))
    return 0


if __name__ == "__main__":
    sys.exit(main())
