import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from terraphase import network, params, tuning

# One rppd unit segment (W 0.5 um, L 12 um) in the kit's model, from the
# segment line of benches/control_pole.sp, by resistor corner and temperature.
SEGMENT_OHMS = {
    ("typ", 27): 6233.8,
    ("wcs", -40): 6787.7,
    ("wcs", 125): 6967.5,
    ("bcs", -40): 5580.7,
    ("bcs", 125): 5723.8,
}

# Rings are measured per process and temperature; a corner adds its resistors and supply.
RINGS = {"tt": ("tt", 27), "ss_cold": ("ss", -40), "ss_hot": ("ss", 125), "ff_cold": ("ff", -40), "ff_hot": ("ff", 125)}


@dataclass(frozen=True)
class Corner:
    ring: str
    resistors: str
    temp: int
    vdd: float

    @property
    def segment(self):
        return SEGMENT_OHMS[(self.resistors, self.temp)]


CORNERS = {
    "tt": Corner("tt", "typ", 27, 1.2),
    "ss_cold": Corner("ss_cold", "wcs", -40, 1.08),
    "ss_hot": Corner("ss_hot", "wcs", 125, 1.08),
    "ff_cold": Corner("ff_cold", "bcs", -40, 1.32),
    "ff_hot": Corner("ff_hot", "bcs", 125, 1.32),
    "ff_hot_low_supply": Corner("ff_hot", "bcs", 125, 1.08),
    "ss_cold_high_supply": Corner("ss_cold", "wcs", -40, 1.32),
    "ss_cold_low_resistors": Corner("ss_cold", "bcs", -40, 1.08),
    "ss_hot_low_resistors": Corner("ss_hot", "bcs", 125, 1.08),
    "ff_cold_high_resistors": Corner("ff_cold", "wcs", -40, 1.32),
    "ff_hot_high_resistors": Corner("ff_hot", "wcs", 125, 1.32),
}

# WINDOW
# fmin at 14 MHz leaves the start-up row about 85 ns for the ring to start
# before its three periods; fmax at 42.5 MHz keeps 2.5 MHz from the row.
FMIN = 14.0
FMAX = 42.5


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


class Study:
    def __init__(self, rings, points=2000):
        self.dense = {}
        for name, ring in rings.items():
            current = np.linspace(ring.current[0], ring.current[-1], points)
            self.dense[name] = (current, smooth(ring.current, ring.vctl, current), smooth(ring.current, ring.frequency, current))

    def curves(self, r1_segments, r2_segments, r2_return, inputs):
        """Tuning curves in MHz for rows of input points, per corner; NaN where the ring was not measured."""
        inputs = np.atleast_2d(inputs)
        result = {}
        for name, corner in CORNERS.items():
            if corner.ring not in self.dense:
                continue
            current, vctl, frequency = self.dense[corner.ring]
            vreturn = corner.vdd if r2_return == "vdd" else 0.0
            r1, r2 = r1_segments * corner.segment, r2_segments * corner.segment
            vin = vctl + r1 * (current - (vreturn - vctl) / r2)
            if np.any(np.diff(vin) <= 0):
                raise network.NetworkError(f"the input does not rise with the ring current at {name}")
            f = np.interp(inputs, vin, frequency, left=np.nan, right=np.nan) / 1e6
            result[name] = f
        return result


def line_errors(curves):
    """Line error in percent of span for each row of an array of 11-point curves."""
    steps = curves.shape[1]
    u = np.linspace(0, 1, steps)
    basis = np.vstack([np.ones(steps), u]).T
    residual = curves - curves @ (basis @ np.linalg.pinv(basis)).T
    span = curves[:, -1] - curves[:, 0]
    with np.errstate(invalid="ignore", divide="ignore"):
        return 100 * np.max(np.abs(residual), axis=1) / np.where(span > 0, span, np.nan)


def scan(study, r2_return, r1_range, r2_range, grid):
    """Every network and input range on the grid that keeps fmin and fmax in the window at every corner."""
    pairs = np.array([(low, high) for low in grid for high in grid if high - low > 1e-9])
    inputs = pairs[:, :1] + (pairs[:, 1:] - pairs[:, :1]) * np.linspace(0, 1, tuning.STEPS)
    found = []
    for r1 in r1_range:
        for r2 in r2_range:
            curves = study.curves(r1, r2, r2_return, inputs)
            fmin = np.min([c[:, 0] for c in curves.values()], axis=0)
            fmax = np.max([c[:, -1] for c in curves.values()], axis=0)
            error = np.max([line_errors(c) for c in curves.values()], axis=0)
            keep = np.isfinite(fmin) & np.isfinite(fmax) & np.isfinite(error) & (fmin >= FMIN) & (fmax <= FMAX)
            typical = curves["tt"]
            for k in np.nonzero(keep)[0]:
                found.append((error[k], typical[k, -1] - typical[k, 0], r1, r2, pairs[k, 0], pairs[k, 1]))
    return found


def read_rings(folders):
    rings = {}
    for name, folder in folders.items():
        table = tuning.read_waveform(Path(folder) / "tuning.data")
        after = tuning.supply_time(table["time"], table["vdd"]) + 350e-9
        rings[name] = network.measured_ring(table, after)
    return rings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.sizing")
    parser.add_argument("runs", help="folder holding one characteristic run per process and temperature")
    parser.add_argument("--design", default="designs/vco_adc.toml")
    args = parser.parse_args(argv)
    folders = {name: Path(args.runs) / f"characteristic_{process}_{temp}_typ_1.2" for name, (process, temp) in RINGS.items()}
    try:
        rings = read_rings(folders)
    except (tuning.TuningError, network.NetworkError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    for name, ring in rings.items():
        print(f"ring {name}: " + ", ".join(f"{i * 1e6:.2f} uA {v:.4f} V {f / 1e6:.2f} MHz" for i, v, f in zip(ring.current, ring.vctl, ring.frequency)))
    study = Study(rings)
    design = params.load(args.design)
    control = design.control
    inputs = np.linspace(design.input.lowest, design.input.highest, tuning.STEPS)
    for name, curve in study.curves(control.r1_segments, control.r2_segments, control.r2_return, inputs).items():
        curve = curve[0]
        error = line_errors(curve[None, :])[0]
        print(f"design {name}: fmin {curve[0]:.2f} fmid {curve[tuning.STEPS // 2]:.2f} fmax {curve[-1]:.2f} MHz, error {error:.3f} %")
    grid = np.round(np.arange(0.2, 0.9001, 0.025), 3)
    for r2_return in ("vdd", "vss"):
        found = scan(study, r2_return, range(1, 16), list(range(2, 41)) + [100, 100000], grid)
        for limit in (0.5, 0.55, 0.6, 0.65, 0.75):
            for least_range in (0.1, 0.15, 0.2):
                fitting = [row for row in found if row[0] <= limit and row[5] - row[4] >= least_range - 1e-9]
                if not fitting:
                    print(f"{r2_return} error {limit} range {least_range}: none")
                    continue
                error, span, r1, r2, low, high = max(fitting, key=lambda row: row[1])
                print(f"{r2_return} error {limit} range {least_range}: span {span:.2f} MHz at error {error:.3f}, R1 {r1} R2 {r2} segments, {low:.3f} to {high:.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
