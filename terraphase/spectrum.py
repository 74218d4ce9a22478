from dataclasses import dataclass

import numpy as np

FS = 100e6
BAND = 1e6
HARMONICS = range(2, 6)
SHAPING_LOW = (1e6, 5e6)
SHAPING_HIGH = (5e6, 25e6)


class SpectrumError(ValueError):
    pass


@dataclass
class Analysis:
    sndr_db: float
    sfdr_db: float
    shaping_db: float
    signal: float
    noise: float
    harmonics: dict
    phasors: dict


def transform(code):
    """One-sided spectrum of a code, mean removed before a periodic Hann window."""
    code = np.asarray(code, dtype=float)
    if code.ndim != 1 or len(code) < 16:
        raise SpectrumError(f"a record of {code.size} samples is too short")
    if not np.all(np.isfinite(code)):
        raise SpectrumError("the record holds a value that is not a number")
    n = len(code)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(n) / n)
    return np.fft.rfft((code - code.mean()) * window)


def power(code):
    return np.abs(transform(code)) ** 2


def bins_between(n, low, high, fs=FS):
    """Bins whose frequency lies above low and at or below high."""
    frequencies = np.arange(n // 2 + 1) * fs / n
    return np.nonzero((frequencies > low) & (frequencies <= high))[0]


def alias(k, n):
    k = k % n
    return n - k if k > n // 2 else k


def group(k, n):
    """The three bins that a coherent tone fills under a Hann window."""
    return {alias(k + d, n) for d in (-1, 0, 1)}


def analyse(code, signal_bin, fs=FS, band=BAND):
    spectrum = transform(code)
    p = np.abs(spectrum) ** 2
    n = len(code)
    if not 2 <= signal_bin < n // 2 - 1:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the record's spectrum")
    in_band = set(bins_between(n, 0, band, fs))
    signal_bins = group(signal_bin, n)
    if not signal_bins <= in_band:
        raise SpectrumError(f"signal bin {signal_bin} lies outside the band")
    signal = p[sorted(signal_bins)].sum()
    rest = sorted(in_band - signal_bins)
    noise = p[rest].sum()
    if noise <= 0:
        raise SpectrumError("no noise in the band")

    harmonics = {}
    phasors = {}
    groups = []
    taken = set(signal_bins)
    for h in HARMONICS:
        bins = group(h * signal_bin, n) - signal_bins
        harmonics[h] = p[sorted(bins)].sum()
        # The centre bin's phase against the signal's tells a harmonic's sign.
        centre = spectrum[alias(h * signal_bin, n)]
        phasors[h] = centre / spectrum[signal_bin] ** h * abs(spectrum[signal_bin]) ** (h - 1)
        taken |= bins
        if bins & in_band:
            groups.append(p[sorted(bins & in_band)].sum())
    groups += [p[k] for k in rest if k not in taken]
    sfdr = 10 * np.log10(signal / max(groups))

    low = [k for k in bins_between(n, *SHAPING_LOW, fs) if k not in taken]
    high = [k for k in bins_between(n, *SHAPING_HIGH, fs) if k not in taken]
    if not low or not high:
        raise SpectrumError("the record is too short for the shaping figure")
    shaping = 10 * np.log10(p[high].sum() / p[low].sum())
    return Analysis(10 * np.log10(signal / noise), sfdr, shaping, signal, noise, harmonics, phasors)


def schreier_db(sndr_db, power_w, band=BAND):
    if not power_w > 0:
        raise SpectrumError(f"a power of {power_w} W gives no figure of merit")
    return sndr_db + 10 * np.log10(band / power_w)


def noise_slope(powers, signal_bin, n, low=1e6, high=10e6, fs=FS, bands=20):
    """Slope in dB per decade of the noise floor between low and high.

    The spectrum, averaged over records, is cut into bands of equal width in
    log frequency, and each band's level is the median of its bins. A
    quantizer's error on a sine holds discrete tones, which a mean would follow.
    """
    mean = np.mean(np.atleast_2d(powers), axis=0)
    taken = group(signal_bin, n)
    for h in HARMONICS:
        taken |= group(h * signal_bin, n)
    edges = np.logspace(np.log10(low), np.log10(high), bands + 1)
    centres, levels = [], []
    for lower, upper in zip(edges[:-1], edges[1:]):
        bins = [k for k in bins_between(n, lower, upper, fs) if k not in taken]
        if not bins:
            raise SpectrumError("the record is too short for the noise slope")
        level = np.median(mean[bins])
        if not level > 0:
            raise SpectrumError(f"no noise between {lower / 1e6:.3g} and {upper / 1e6:.3g} MHz")
        centres.append(np.sqrt(lower * upper))
        levels.append(10 * np.log10(level))
    slope, _ = np.polyfit(np.log10(centres), levels, 1)
    return slope


def mean_square(summed, n):
    """Mean square in the code's units of bin powers summed from a Hann-windowed record of n points.

    A coherent tone of amplitude a fills its three bins with 3 a^2 n^2 / 32,
    and white noise of variance s^2 fills the one-sided spectrum with
    3 s^2 n^2 / 16, so both come out as the time-domain mean square.
    """
    return summed * 16 / (3 * n * n)


def band_power(code, low, high, signal_bin, fs=FS):
    """Mean square of the code's noise between low and high, the signal and harmonics 2 to 5 removed."""
    p = power(code)
    n = len(code)
    taken = group(signal_bin, n)
    for h in HARMONICS:
        taken |= group(h * signal_bin, n)
    bins = [k for k in bins_between(n, low, high, fs) if k not in taken]
    if not bins:
        raise SpectrumError(f"no bin lies between {low / 1e6:.3g} and {high / 1e6:.3g} MHz")
    return mean_square(p[bins].sum(), n)


def write(path, code, fs=FS):
    """Frequency and power of every bin, in dB of the code's mean square."""
    n = len(code)
    p = mean_square(power(code), n)
    frequencies = np.arange(n // 2 + 1) * fs / n
    with np.errstate(divide="ignore"):
        levels = 10 * np.log10(p)
    np.savetxt(path, np.column_stack([frequencies, levels]), fmt="%.6g", header="frequency level_db", comments="")
