import argparse
import sys

import numpy as np

from terraphase import params, spectrum, tuning

RECORD = 1024
SIGNAL_BIN = 3
STARTS = 300
SEED = 20261220
SUBSTEPS = 8
DEGREE = 3


class ModelError(ValueError):
    pass


class Curve:
    """A half's tuning curve as a smooth fit through its measured points."""

    def __init__(self, inputs, frequencies):
        inputs = np.asarray(inputs, dtype=float)
        frequencies = np.asarray(frequencies, dtype=float)
        if len(inputs) != tuning.STEPS or len(frequencies) != tuning.STEPS:
            raise ModelError(f"a tuning curve needs {tuning.STEPS} points")
        if np.any(np.diff(inputs) <= 0) or not np.all(np.isfinite(frequencies)):
            raise ModelError("the curve's inputs must rise and its frequencies be numbers")
        self.low, self.high = inputs[0], inputs[-1]
        self.centre = (self.low + self.high) / 2
        self.scale = (self.high - self.low) / 2
        self.fit = np.polyfit((inputs - self.centre) / self.scale, frequencies, DEGREE)

    def __call__(self, vin):
        return np.polyval(self.fit, (vin - self.centre) / self.scale)


CURVE_COLUMNS = ["vin", "f_a_mhz", "f_b_mhz"]


def read_curves(path):
    try:
        table = tuning.read_table(path)
    except tuning.TuningError as error:
        raise ModelError(str(error)) from error
    if list(table) != CURVE_COLUMNS:
        raise ModelError(f"{path}: the header is not '{' '.join(CURVE_COLUMNS)}'")
    inputs = table["vin"]
    if len(inputs) != tuning.STEPS:
        raise ModelError(f"{path}: {len(inputs)} points, a curve has {tuning.STEPS}")
    return Curve(inputs, table["f_a_mhz"] * 1e6), Curve(inputs, table["f_b_mhz"] * 1e6)


def half_counts(curve, vin, start_phase, stages, fs=spectrum.FS):
    """Edges counted in each clock period by one half, from its input at SUBSTEPS points per period."""
    frequency = curve(vin)
    if np.any(frequency <= 0) or np.any(frequency >= fs / 2):
        raise ModelError("the ring leaves 0 < fVCO < fs/2, where a 1-bit counter per phase fails")
    # Trapezoid sums of the frequency over each sub-step give the phase in cycles.
    increments = (frequency[:-1] + frequency[1:]) / 2 / (fs * SUBSTEPS)
    phase = start_phase + np.concatenate([[0.0], np.cumsum(increments)])
    edges = np.floor(2 * stages * phase[::SUBSTEPS])
    return np.diff(edges)


def pair_code(positive, negative, amplitude, common_mode, stages, starts, record=RECORD, signal_bin=SIGNAL_BIN, fs=spectrum.FS):
    """Pair codes, one record per pair of start phases."""
    samples = record * SUBSTEPS + 1
    t = np.arange(samples) / (fs * SUBSTEPS)
    sine = amplitude * np.sin(2 * np.pi * signal_bin / record * fs * t)
    codes = []
    for phase_p, phase_n in starts:
        up = half_counts(positive, common_mode + sine, phase_p, stages, fs)
        down = half_counts(negative, common_mode - sine, phase_n, stages, fs)
        codes.append(up - down)
    return np.array(codes)


def start_phases(count, seed=SEED):
    return np.random.default_rng(seed).random((count, 2))


def sndr_distribution(positive, negative, amplitude, common_mode, stages, count=STARTS, seed=SEED):
    codes = pair_code(positive, negative, amplitude, common_mode, stages, start_phases(count, seed))
    return np.array([spectrum.analyse(code, SIGNAL_BIN).sndr_db for code in codes])


def model_sndr(positive, negative, amplitude, common_mode, stages, count=STARTS, seed=SEED):
    """The 1st percentile of the SNDR over start phases."""
    return np.percentile(sndr_distribution(positive, negative, amplitude, common_mode, stages, count, seed), 1)


def sine_mean(curve, amplitude, common_mode, points=RECORD):
    """A half's ring frequency averaged over whole periods of the sine, as the sndr record's counts give it."""
    return float(np.mean(curve(common_mode + amplitude * np.sin(2 * np.pi * np.arange(points) / points))))


def slope(positive, negative, amplitude, common_mode, stages, starts=8, record=65536, seed=SEED):
    # Bin 3 of 1024 is bin 192 of 65536, the same tone.
    signal_bin = SIGNAL_BIN * record // RECORD
    codes = pair_code(positive, negative, amplitude, common_mode, stages, start_phases(starts, seed), record, signal_bin)
    powers = [spectrum.power(code) for code in codes]
    return spectrum.noise_slope(powers, signal_bin, record)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="terraphase.model")
    parser.add_argument("curves", help="curves.data of a tuning run")
    parser.add_argument("--design", default="designs/vco_adc.toml")
    parser.add_argument("--slope", action="store_true", help="fit the noise slope instead")
    args = parser.parse_args(argv)
    try:
        design = params.load(args.design)
        positive, negative = read_curves(args.curves)
        amplitude = design.input.sine_amplitude
        if args.slope:
            value = slope(positive, negative, amplitude, design.input.common_mode, design.stages)
            print(f"noise_slope_db = {value:.4g}")
            return 0 if abs(value - 20) <= 1 else 1
        values = sndr_distribution(positive, negative, amplitude, design.input.common_mode, design.stages)
    except (ModelError, spectrum.SpectrumError, tuning.TuningError, params.ParameterError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    print(f"model_sndr_db = {np.percentile(values, 1):.4g}")
    print(f"model_median_db = {np.median(values):.4g}")

    # The sndr bench's counts give each ring's mean over the sine, which the
    # curve's bend moves off fmid.
    for name, curve in (("a", positive), ("b", negative)):
        print(f"sine_mean_{name}_mhz = {sine_mean(curve, amplitude, design.input.common_mode) / 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
