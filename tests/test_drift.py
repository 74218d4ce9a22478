import numpy as np
import pytest

from conftest import CASES, DESIGN
from terraphase import drift, network

MIDDLE = 0.8875


def ring(scale):
    # f = scale * 100 MHz/V * (vctl - 0.3 V) on vctl from 0.35 to 0.65 V.
    vctl = np.linspace(0.35, 0.65, 13)
    current = np.linspace(2e-6, 30e-6, 13)
    return network.Ring(current, vctl, scale * 100e6 * (vctl - 0.3))


# READING

def test_centre_is_read_at_the_middle_input():
    assert drift.centre(CASES / "core_check_three_inputs.figures", MIDDLE) == (24.99, 0.5012)


def test_middle_input_missing_fails():
    with pytest.raises(drift.DriftError, match="no run at the middle input 0.9 V"):
        drift.centre(CASES / "core_check_three_inputs.figures", 0.9)


@pytest.mark.parametrize("text, message", [
    ("vin = 0.8875\nfvco_mhz = fast\n", "could not convert"),
    ("vin = 0.8875\nfvco_mhz 24.9\n", "not a figure line"),
    ("fvco_mhz = 24.9\nvin = 0.8875\n", "before any vin"),
    ("vin = 0.8875\nfvco_mhz = 24.9\n", "no vctl_v"),
])
def test_garbled_figures_fail(tmp_path, text, message):
    path = tmp_path / "core_check.figures"
    path.write_text(text)
    with pytest.raises(drift.DriftError, match=message):
        drift.centre(path, MIDDLE)


def test_missing_figures_fail(tmp_path):
    with pytest.raises(drift.DriftError, match="cannot read"):
        drift.centre(tmp_path / "core_check.figures", MIDDLE)


# SPLIT

def test_split_by_hand():
    # The hot ring runs 1.5 times faster at a fixed vctl and its vctl falls by
    # 25 mV, from 0.5 V: 1.5 * (0.475 - 0.3) / 0.2 = 1.3125 in all, of which
    # 1.3125 / 1.5 = 0.875 comes from the change of vctl.
    rings = {-40: ring(0.8), 27: ring(1.0), 125: ring(1.5)}
    centres = {-40: (0.8 * 100 * 0.21, 0.51), 27: (100 * 0.2, 0.5), 125: (1.5 * 100 * 0.175, 0.475)}
    rows = {row["temp"]: row for row in drift.split(centres, rings, {temp: "run" for temp in rings})}
    assert rows[125]["total"] == pytest.approx(1.3125)
    assert rows[125]["ring"] == pytest.approx(1.5, rel=1e-6)
    assert rows[125]["vctl"] == pytest.approx(0.875, rel=1e-6)
    assert rows[125]["vctl_change_mv"] == pytest.approx(-25.0)
    assert rows[-40]["ring"] == pytest.approx(0.8, rel=1e-6)
    assert rows[27]["total"] == rows[27]["ring"] == 1.0


def test_vctl_outside_the_characteristic_fails():
    with pytest.raises(drift.DriftError, match="outside the characteristic"):
        drift.ring_frequency(ring(1.0), 0.7, "run")


def test_missing_code_fails(tmp_path, capsys):
    assert drift.main([str(tmp_path), "--design", str(DESIGN), "--code", "tt=41", "--code", "ss=14"]) == 1
    assert "no --code for ff" in capsys.readouterr().err


def test_garbled_code_fails(tmp_path, capsys):
    assert drift.main([str(tmp_path), "--design", str(DESIGN), "--code", "nokit=41"]) == 1
    assert "is not PROCESS=CODE" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    arguments = [str(tmp_path), "--design", str(DESIGN), "--code", "tt=41", "--code", "ss=14", "--code", "ff=53"]
    assert drift.main(arguments) == 1
    assert "core_check.figures: cannot read" in capsys.readouterr().err
