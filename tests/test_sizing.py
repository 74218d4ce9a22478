import numpy as np
import pytest

from terraphase import network, sizing


def rings(bend=0.0):
    # A ring whose vctl rises linearly with its current, the same at every process and temperature.
    current = np.linspace(2e-6, 40e-6, 20)
    vctl = 0.4 + 5e3 * current
    frequency = 1.6e12 * current * (1 - bend * current / 40e-6)
    return {name: network.Ring(current, vctl, frequency) for name in sizing.RINGS}


def test_linear_ring_gives_straight_curves():
    study = sizing.Study(rings())
    inputs = np.linspace(0.4, 0.6, 11)
    curves = study.curves(6, 7, "vdd", inputs)
    for curve in curves.values():
        assert sizing.line_errors(curve)[0] == pytest.approx(0.0, abs=1e-6)


def test_curve_matches_the_network_solution():
    ring = rings()["tt"]
    study = sizing.Study({"tt": ring})
    segment = sizing.SEGMENT_OHMS[("typ", 27)]
    curve = study.curves(6, 7, "vdd", [0.5])["tt"][0, 0]
    current = network.ring_current(ring, 0.5, 6 * segment, 7 * segment, 1.2)
    assert curve == pytest.approx(ring.frequency_at(current) / 1e6, rel=1e-4)


def test_line_errors_agree_with_the_tuning_analysis():
    x = np.linspace(-1, 1, 11)
    curve = 20 + 5 * (x + 0.02 * x ** 2)
    assert sizing.line_errors(curve[None, :])[0] == pytest.approx(0.6, rel=1e-9)


def test_window_keeps_fmin_and_drops_a_design_just_below_it():
    # With R1 and R2 fixed, the input plateau sets fmin; the scan keeps only designs at or above FMIN.
    study = sizing.Study(rings())
    found = sizing.scan(study, "vdd", [6], [7], np.round(np.arange(0.2, 0.9001, 0.025), 3))
    assert found
    for error, span, r1, r2, low, high in found:
        curves = study.curves(r1, r2, "vdd", np.linspace(low, high, 11))
        assert min(c[0, 0] for c in curves.values()) >= sizing.FMIN
        assert max(c[0, -1] for c in curves.values()) <= sizing.FMAX


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_sets_the_error(order):
    # One ring bent, the others straight, in either order of the dictionary.
    bent = rings(bend=0.2)
    straight = rings()
    names = list(sizing.RINGS)[::order]
    mixed = {name: (bent if name == names[0] else straight)[name] for name in names}
    study = sizing.Study(mixed)
    grid = np.array([0.45, 0.55])
    found = sizing.scan(study, "vdd", [6], [7], grid)
    assert len(found) == 1
    error = found[0][0]
    curves = study.curves(6, 7, "vdd", np.linspace(0.45, 0.55, 11))
    per_corner = {name: sizing.line_errors(curve)[0] for name, curve in curves.items()}
    bent_corners = [name for name, corner in sizing.CORNERS.items() if corner.ring == names[0]]
    assert error == pytest.approx(max(per_corner[name] for name in bent_corners))
    assert error > 10 * max(per_corner[name] for name in per_corner if name not in bent_corners)


def test_missing_characteristic_run_fails(tmp_path, capsys):
    assert sizing.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err
