import numpy as np
import pytest

from terraphase import spectrum

N = 1024
BIN = 3


def sine(amplitude=1.0, k=BIN, n=N, phase=0.3):
    return amplitude * np.sin(2 * np.pi * k * np.arange(n) / n + phase)


def shaped(order, n=65536, seed=1):
    noise = np.random.default_rng(seed).random(n) - 0.5
    for _ in range(order):
        noise = np.diff(np.concatenate([[0.0], noise]))
    return noise


# SNDR

def test_offset_leaves_the_sndr_unchanged():
    code = sine(8) + shaped(1, N)
    plain = spectrum.analyse(code, BIN).sndr_db
    assert spectrum.analyse(code + 4.5, BIN).sndr_db == pytest.approx(plain, abs=1e-9)


def test_doubled_noise_costs_three_decibels():
    noise = shaped(1, N)
    base = spectrum.analyse(sine(8) + noise, BIN)
    doubled = spectrum.analyse(sine(8) + np.sqrt(2) * noise, BIN)
    assert base.sndr_db - doubled.sndr_db == pytest.approx(3.01, abs=0.01)


def test_signal_fills_three_bins_under_the_window():
    analysis = spectrum.analyse(sine(8) + 1e-6 * shaped(0, N), BIN)
    assert analysis.signal == pytest.approx((8 / 2) ** 2 * N ** 2 * 0.375, rel=1e-6)


def test_signal_outside_the_band_is_refused():
    with pytest.raises(spectrum.SpectrumError, match="outside the band"):
        spectrum.analyse(sine(8, k=40) + shaped(1, N), 40)


@pytest.mark.parametrize("code", [np.zeros(8), np.array([1.0, np.nan] * 512)])
def test_short_or_garbled_record_is_refused(code):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.analyse(code, BIN)


# HARMONICS AND SFDR

def test_harmonic_of_the_wrong_sign_is_told_apart():
    base = sine(8) + 1e-3 * shaped(1, N)
    x = 2 * np.pi * BIN * np.arange(N) / N + 0.3
    plus = spectrum.analyse(base + 0.05 * np.sin(3 * x), BIN)
    minus = spectrum.analyse(base - 0.05 * np.sin(3 * x), BIN)
    assert plus.harmonics[3] == pytest.approx(minus.harmonics[3], rel=1e-2)
    assert abs(plus.phasors[3] + minus.phasors[3]) < 0.05 * abs(plus.phasors[3])


@pytest.mark.parametrize("second, third", [(0.04, 0.01), (0.01, 0.04)])
def test_sfdr_takes_the_larger_spur(second, third):
    x = 2 * np.pi * BIN * np.arange(N) / N + 0.3
    code = sine(8) + second * np.sin(2 * x) + third * np.sin(3 * x) + 1e-4 * shaped(1, N)
    analysis = spectrum.analyse(code, BIN)
    assert analysis.sfdr_db == pytest.approx(20 * np.log10(8 / max(second, third)), abs=0.1)


# SHAPING

@pytest.mark.parametrize("order, inside", [(0, False), (1, True), (2, False)])
def test_only_first_order_shaping_lies_in_the_row(order, inside):
    code = sine(100, k=192, n=65536) + shaped(order)
    figure = spectrum.analyse(code, 192).shaping_db
    assert (15 <= figure <= 27) == inside


def test_white_and_first_order_shaping_read_as_the_architecture_says():
    white = spectrum.analyse(sine(100, k=192, n=65536) + shaped(0), 192).shaping_db
    first = spectrum.analyse(sine(100, k=192, n=65536) + shaped(1), 192).shaping_db
    assert white == pytest.approx(7.0, abs=0.5)
    assert first == pytest.approx(21.0, abs=1.0)


def test_noise_slope_of_first_order_shaping():
    powers = [spectrum.power(shaped(1, seed=seed)) for seed in range(4)]
    assert spectrum.noise_slope(powers, 192, 65536) == pytest.approx(20, abs=1)


# FIGURE OF MERIT

def test_schreier_figure_by_hand():
    # 60 dB at 1 MHz and 100 uW: 60 + 10 log10(1e6 / 1e-4) = 160 dB
    assert spectrum.schreier_db(60, 100e-6) == pytest.approx(160.0)


def test_no_power_gives_no_figure():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.schreier_db(60, 0)


def test_a_tone_in_the_fit_range_leaves_the_floor_slope():
    # The median of each band ignores a discrete tone that a mean would follow.
    tone = 30 * np.sin(2 * np.pi * 2000 * np.arange(65536) / 65536)
    powers = [spectrum.power(shaped(1, seed=seed) + tone) for seed in range(4)]
    assert spectrum.noise_slope(powers, 192, 65536) == pytest.approx(20, abs=1)
