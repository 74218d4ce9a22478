import argparse
import re
import sys
from pathlib import Path

import numpy as np

from terraphase import network, params, sizing, tuning

TEMPS = (-40, 27, 125)
REFERENCE = 27

# The resistors of each process's corners, whose runs the core_check folders
# name. The supply is the Makefile's and does not enter the split.
PROCESSES = {"tt": "typ", "ss": "wcs", "ff": "bcs"}

FIGURE = re.compile(r"^([a-z_]+) = (\S+)$")


class DriftError(ValueError):
    pass


# READING

def centre(path, middle):
    """fvco_mhz and vctl_v of a core_check run at the input middle."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DriftError(f"{path}: cannot read ({error.strerror})") from error
    runs = []
    for number, line in enumerate(lines, start=1):
        match = FIGURE.match(line.strip())
        if not match:
            raise DriftError(f"{path}:{number}: not a figure line: {line!r}")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError as error:
            raise DriftError(f"{path}:{number}: {error}") from error
        if name == "vin":
            runs.append({"vin": value})
        elif runs:
            runs[-1][name] = value
        else:
            raise DriftError(f"{path}:{number}: {name} before any vin")
    for run in runs:
        if abs(run["vin"] - middle) < 1e-6:
            missing = [name for name in ("fvco_mhz", "vctl_v") if name not in run]
            if missing:
                raise DriftError(f"{path}: no {' '.join(missing)} at {middle} V")
            return run["fvco_mhz"], run["vctl_v"]
    raise DriftError(f"{path}: no run at the middle input {middle} V")


def ring_frequency(ring, vctl, path):
    """The ring's frequency in MHz at vctl, from its measured characteristic."""
    if not ring.vctl[0] <= vctl <= ring.vctl[-1]:
        raise DriftError(f"{path}: vctl {vctl:.4f} V lies outside the characteristic's {ring.vctl[0]:.4f} to {ring.vctl[-1]:.4f} V")
    return float(sizing.smooth(ring.vctl, ring.frequency, np.array([vctl]))[0]) / 1e6


def read_ring(folder):
    try:
        return sizing.read_rings({"ring": folder})["ring"]
    except (tuning.TuningError, network.NetworkError) as error:
        raise DriftError(f"{folder}: {error}") from error


# SPLIT

def split(centres, rings, paths):
    """Per temperature the centre over its 27 C value, split into the ring's own
    drift at the 27 C vctl and the rest, which the change of vctl gives."""
    f_ref, vctl_ref = centres[REFERENCE]
    rows = []
    for temp in TEMPS:
        f, vctl = centres[temp]
        own = ring_frequency(rings[temp], vctl_ref, paths[temp]) / ring_frequency(rings[REFERENCE], vctl_ref, paths[REFERENCE])
        total = f / f_ref
        rows.append({
            "temp": temp, "fmid_mhz": f, "vctl_v": vctl, "total": total,
            "ring": own, "vctl": total / own, "vctl_change_mv": (vctl - vctl_ref) * 1e3,
        })
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.drift")
    parser.add_argument("runs", help="folder holding the core_check and characteristic runs")
    parser.add_argument("--design", default="designs/vco_adc.toml")
    parser.add_argument("--code", action="append", default=[], metavar="PROCESS=CODE", help="held code of a process")
    args = parser.parse_args(argv)
    try:
        design = params.load(args.design)
        held = {}
        for text in args.code:
            process, _, value = text.partition("=")
            if process not in PROCESSES or not value.isdigit():
                raise DriftError(f"--code {text!r} is not PROCESS=CODE with PROCESS one of {' '.join(PROCESSES)}")
            held[process] = int(value)
        missing = [process for process in PROCESSES if process not in held]
        if missing:
            raise DriftError(f"no --code for {' '.join(missing)}")
        runs = Path(args.runs)
        middle = design.input.common_mode
        print("process temp fmid_mhz vctl_v total ring vctl vctl_change_mv")
        for process, resistors in PROCESSES.items():
            centres, rings, paths = {}, {}, {}
            for temp in TEMPS:
                run = runs / f"core_check_extracted_{process}_{temp}_{resistors}_{held[process]}"
                centres[temp] = centre(run / "core_check.figures", middle)
                paths[temp] = runs / f"characteristic_{process}_{temp}_typ_1.2"
                rings[temp] = read_ring(paths[temp])
            for row in split(centres, rings, paths):
                print(f"{process} {row['temp']} {row['fmid_mhz']:.3f} {row['vctl_v']:.4f} {row['total']:.4f} "
                      f"{row['ring']:.4f} {row['vctl']:.4f} {row['vctl_change_mv']:.1f}")
    except (DriftError, params.ParameterError) as error:
        print(f"drift: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
