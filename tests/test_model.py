import re

import numpy as np
import pytest

from conftest import CASES
from terraphase import model, spectrum

INPUTS = np.linspace(0.375, 0.575, 11)


def straight(slope=28.4e6, centre=25e6):
    return model.Curve(INPUTS, centre + slope * (INPUTS - 0.475))


def test_ideal_pair_meets_the_quantization_formula_on_a_long_record():
    # Code amplitude A = 4 N df / fs for the pair; the architecture's figure is
    # 10 log10(A^2 / 2) + 56.6 dB for N phases at OSR 50.
    curve = straight()
    amplitude, stages = 0.09, 8
    codes = model.pair_code(curve, curve, amplitude, 0.475, stages, model.start_phases(4), record=65536, signal_bin=192)
    analyses = [spectrum.analyse(code, 192) for code in codes]
    sqnr = 10 * np.log10(sum(a.signal for a in analyses) / sum(a.noise for a in analyses))
    code_amplitude = 4 * stages * 28.4e6 * amplitude / spectrum.FS
    assert sqnr == pytest.approx(10 * np.log10(code_amplitude ** 2 / 2) + 56.6, abs=1.0)


@pytest.mark.xfail(strict=True, reason="listed miss: with both halves centred exactly on fs/4 the ideal quantizer leaves almost no noise between its tones, and the floor's slope reads near 0")
def test_ideal_pair_at_a_quarter_of_the_clock_is_first_order_shaped():
    curve = straight()
    assert model.slope(curve, curve, 0.09, 0.475, 8, starts=4) == pytest.approx(20, abs=1)


@pytest.mark.parametrize("centre", [24.37e6, 25.3e6, 26.1e6])
def test_ideal_pair_off_a_quarter_of_the_clock_is_first_order_shaped(centre):
    curve = straight(centre=centre)
    assert model.slope(curve, curve, 0.09, 0.475, 8, starts=4) == pytest.approx(20, abs=1)


def test_counts_follow_the_ring_frequency():
    curve = straight(slope=0.0, centre=25e6)
    counts = model.half_counts(curve, np.full(8 * 1024 + 1, 0.475), 0.1, 8)
    assert counts.mean() == pytest.approx(2 * 8 * 25e6 / spectrum.FS, rel=1e-3)


@pytest.mark.parametrize("centre, fails", [(49.9e6, False), (50.1e6, True)])
def test_ring_just_past_half_the_clock_is_refused(centre, fails):
    curve = straight(slope=0.0, centre=centre)
    vin = np.full(8 * 64 + 1, 0.475)
    if fails:
        with pytest.raises(model.ModelError, match="fs/2"):
            model.half_counts(curve, vin, 0.0, 8)
    else:
        model.half_counts(curve, vin, 0.0, 8)


def test_curve_scaled_by_two_moves_the_signal_by_six_decibels():
    one = model.pair_code(straight(), straight(), 0.05, 0.475, 8, model.start_phases(1))[0]
    two = model.pair_code(straight(56.8e6), straight(56.8e6), 0.05, 0.475, 8, model.start_phases(1))[0]
    ratio = spectrum.analyse(two, 3).signal / spectrum.analyse(one, 3).signal
    assert 10 * np.log10(ratio) == pytest.approx(6.02, abs=0.3)


@pytest.mark.parametrize("order", [1, -1])
def test_first_percentile_is_the_low_tail(order, monkeypatch):
    values = np.linspace(40, 60, 300)[::order]
    monkeypatch.setattr(model, "sndr_distribution", lambda *args, **kwargs: values)
    assert model.model_sndr(None, None, 0.09, 0.475, 8) == pytest.approx(np.percentile(values, 1))
    assert model.model_sndr(None, None, 0.09, 0.475, 8) < 41


def test_curve_file_round_trip(tmp_path):
    lines = ["vin f_a_mhz f_b_mhz"] + [f"{v:.4f} {25 + 28.4 * (v - 0.475):.6f} {25.1 + 28.4 * (v - 0.475):.6f}" for v in INPUTS]
    (tmp_path / "curves.data").write_text("\n".join(lines) + "\n")
    positive, negative = model.read_curves(tmp_path / "curves.data")
    assert positive(0.475) == pytest.approx(25e6, rel=1e-6)
    assert negative(0.475) == pytest.approx(25.1e6, rel=1e-6)


def test_missing_curve_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.read_curves(tmp_path / "curves.data")


def test_garbled_curve_file_fails():
    with pytest.raises(model.ModelError, match="garbled_curves.data:4"):
        model.read_curves(CASES / "garbled_curves.data")


def test_short_curve_file_fails(tmp_path):
    (tmp_path / "curves.data").write_text("vin f_a_mhz f_b_mhz\n0.4 25 25\n")
    with pytest.raises(model.ModelError, match="1 points"):
        model.read_curves(tmp_path / "curves.data")


@pytest.mark.parametrize("value, code", [(20.9, 0), (21.1, 1), (19.1, 0), (18.9, 1)])
def test_slope_check_just_inside_and_past_its_limits(value, code, monkeypatch, tmp_path, capsys):
    lines = ["vin f_a_mhz f_b_mhz"] + [f"{v:.4f} {25 + 28.4 * (v - 0.475):.6f} {25 + 28.4 * (v - 0.475):.6f}" for v in INPUTS]
    (tmp_path / "curves.data").write_text("\n".join(lines) + "\n")
    monkeypatch.setattr(model, "slope", lambda *args, **kwargs: value)
    assert model.main([str(tmp_path / "curves.data"), "--slope"]) == code
    assert f"noise_slope_db = {value:.4g}" in capsys.readouterr().out


# SINE MEAN

def test_sine_mean_of_a_straight_curve_is_its_centre():
    assert model.sine_mean(straight(), 0.08, 0.475) == pytest.approx(25e6, rel=1e-9)


def test_sine_mean_of_a_bent_curve_by_hand():
    # f = 25 MHz + 400 MHz/V^2 (v - 0.475)^2: the mean of a^2 sin^2 is a^2 / 2,
    # so a 0.08 V sine adds 400e6 x 0.0032 = 1.28 MHz.
    bent = model.Curve(INPUTS, 25e6 + 400e6 * (INPUTS - 0.475) ** 2)
    assert model.sine_mean(bent, 0.08, 0.475) == pytest.approx(26.28e6, rel=1e-6)


def test_main_prints_the_median_beside_the_first_percentile(tmp_path, capsys):
    lines = ["vin f_a_mhz f_b_mhz"] + [f"{v:.4f} {25 + 28.4 * (v - 0.475):.6f} {25.5 + 28.4 * (v - 0.475):.6f}" for v in INPUTS]
    (tmp_path / "curves.data").write_text("\n".join(lines) + "\n")
    design = tmp_path / "design.toml"
    text = (CASES.parent.parent / "designs" / "vco_adc.toml").read_text()
    design.write_text(re.sub(r"(?m)^common_mode = .*$", "common_mode = 0.475", text))
    assert model.main([str(tmp_path / "curves.data"), "--design", str(design)]) == 0
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(found["model_median_db"]) >= float(found["model_sndr_db"])
    assert float(found["sine_mean_a_mhz"]) == pytest.approx(25.0, rel=1e-6)
    assert float(found["sine_mean_b_mhz"]) == pytest.approx(25.5, rel=1e-6)
