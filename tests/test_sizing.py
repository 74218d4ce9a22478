import numpy as np
import pytest

from conftest import DESIGN
from terraphase import network, params, sizing, tuning

WEIGHTS = (1, 2, 4, 8, 16)


def rings(bend=0.0, names=sizing.RINGS):
    # A ring whose vctl rises linearly with its current, the same at every process and temperature.
    current = np.linspace(2e-6, 40e-6, 20)
    vctl = 0.4 + 5e3 * current
    frequency = 1.6e12 * current * (1 - bend * current / 40e-6)
    return {name: network.Ring(current, vctl, frequency) for name in names}


def straight():
    return sizing.Study(rings())


# NETWORK

@pytest.mark.parametrize("code, segments", [(0, 6 + 31), (1, 6 + 30), (16, 6 + 15), (31, 6)])
def test_high_bits_short_their_chains(code, segments):
    assert sizing.Network(7, 6, WEIGHTS).r2_segments(code) == segments


def test_curve_matches_the_network_solution():
    ring = rings()["tt"]
    study = sizing.Study({"tt": ring})
    corner = sizing.CORNERS["tt"]
    frequency = study.frequencies(corner, 7, 20, "vss", [0.8])[0]
    current = network.ring_current(ring, 0.8, 7 * corner.segment, 20 * corner.segment, 0.0)
    assert frequency == pytest.approx(ring.frequency_at(current) / 1e6, rel=1e-4)


def test_linear_ring_gives_straight_curves():
    result = straight().trimmed(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0)
    for trimmed in result.values():
        assert sizing.line_errors(trimmed.curve)[0] == pytest.approx(0.0, abs=1e-6)
        assert sizing.odd_errors(trimmed.curve)[0] == pytest.approx(0.0, abs=1e-6)


# TRIM

def test_code_lies_nearest_the_target():
    study = straight()
    net = sizing.Network(7, 6, WEIGHTS)
    corner = sizing.CORNERS["tt"]
    code, frequency = study.code(corner, net, 0.8625, 27.0)
    every = [study.frequencies(corner, 7, net.r2_segments(c), "vss", [0.8625])[0] for c in range(net.codes)]
    assert abs(frequency - 27.0) == pytest.approx(min(abs(f - 27.0) for f in every))
    assert frequency == pytest.approx(every[code])


@pytest.mark.parametrize("shift", [-0.2, 0.2])
def test_nearest_of_two_neighbours_in_both_orders(shift):
    # Put the target a little to either side of the middle between two codes' frequencies.
    study = straight()
    net = sizing.Network(7, 6, WEIGHTS)
    corner = sizing.CORNERS["tt"]
    low, high = (study.frequencies(corner, 7, net.r2_segments(c), "vss", [0.8625])[0] for c in (11, 10))
    target = (low + high) / 2 + shift * (high - low)
    code, _ = study.code(corner, net, 0.8625, target)
    assert code == (10 if shift > 0 else 11)


def test_code_is_chosen_at_27_c_and_held_at_the_corner():
    # Rings that differ only at -40 C: the code follows the 27 C ring, the curve the cold one.
    cold = rings(names=["ss_cold"])["ss_cold"]
    fast = network.Ring(cold.current, cold.vctl, 1.2 * cold.frequency)
    measured = rings() | {"ss_cold": fast}
    net = sizing.Network(7, 6, WEIGHTS)
    plain = sizing.Study(rings()).trimmed(net, 0.75, 0.975, 27.0)
    changed = sizing.Study(measured).trimmed(net, 0.75, 0.975, 27.0)
    assert changed["ss_cold"].code == plain["ss_cold"].code
    assert changed["ss_cold"].curve == pytest.approx(1.2 * plain["ss_cold"].curve)


def test_a_target_no_code_reaches_fails():
    study = straight()
    with pytest.raises(network.NetworkError, match="no code"):
        study.code(sizing.CORNERS["tt"], sizing.Network(7, 6, WEIGHTS), 5.0, 27.0)


# FIGURES

def test_line_and_odd_errors_agree_with_the_tuning_analysis():
    x = np.linspace(-1, 1, 11)
    curve = 20 + 5 * (x + 0.02 * x ** 2 + 0.01 * x ** 3)
    assert sizing.line_errors(curve)[0] == pytest.approx(tuning.line_error(x, curve), rel=1e-9)
    assert sizing.odd_errors(curve)[0] == pytest.approx(tuning.odd_error(x, curve), rel=1e-9)


def test_odd_part_of_a_cubic_by_hand():
    # f = u + c u^3 on 11 points: the slope of u^3's line is sum(u^4) / sum(u^2),
    # 3.1328 / 4.4 = 0.712, and its residue is largest at u = 1, where it is
    # 1 - 0.712 = 0.288. The span is 2 (1 + c).
    u = np.linspace(-1, 1, 11)
    c = 0.01
    slope = np.sum(u ** 4) / np.sum(u ** 2)
    assert slope == pytest.approx(0.712)
    expected = 100 * c * (1 - slope) / (2 * (1 + c))
    assert sizing.odd_errors(u + c * u ** 3)[0] == pytest.approx(expected, rel=1e-9)
    assert sizing.odd_errors(u + c * u ** 2)[0] == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("first", ["tt", "ss_cold"])
def test_worst_corner_sets_the_figures(first):
    curves = {"tt": np.linspace(20, 30, 11), "ss_cold": np.linspace(14, 25, 11) + 0.2 * np.sin(np.linspace(0, np.pi, 11))}
    order = [first] + [name for name in curves if name != first]
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0,
                                 {name: sizing.Trimmed(0, 27.0, curves[name]) for name in order})
    assert candidate.worst("fmin") == 14
    assert candidate.worst("fmax") == 30
    assert candidate.worst("error") == pytest.approx(sizing.line_errors(curves["ss_cold"])[0])


@pytest.mark.parametrize("fmin, fits", [(sizing.FMIN, True), (sizing.FMIN - 0.01, False)])
def test_window_floor_just_past_the_limit(fmin, fits):
    curve = np.linspace(fmin, 30, 11)
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, {"tt": sizing.Trimmed(0, 27.0, curve)})
    assert candidate.fits() is fits


@pytest.mark.parametrize("odd, fits", [(0.149, True), (0.151, False)])
def test_odd_part_just_past_the_budget(odd, fits):
    u = np.linspace(-1, 1, 11)
    slope = np.sum(u ** 4) / np.sum(u ** 2)
    # The cubic coefficient that puts the odd part at the given percentage of a span of about 2.
    c = odd / 100 * 2 / (1 - slope - 2 * odd / 100)
    curve = 25 + 5 * (u + c * u ** 3)
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, {"tt": sizing.Trimmed(0, 27.0, curve)})
    assert sizing.odd_errors(curve)[0] == pytest.approx(odd, rel=1e-6)
    assert candidate.fits() is fits


# INPUT

def test_missing_characteristic_run_fails(tmp_path, capsys):
    assert sizing.main([str(tmp_path), "--design", str(DESIGN)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_design_segment_must_be_the_studied_one(design_table, tmp_path, capsys):
    design_table["control"]["segment"]["l"] = 3.0
    path = tmp_path / "design.toml"
    path.write_text(_toml(design_table))
    assert sizing.main([str(tmp_path), "--design", str(path)]) == 1
    assert "control.segment" in capsys.readouterr().err


def test_parameter_set_uses_the_studied_segment():
    segment = params.load(DESIGN).control.segment
    assert (segment.w, segment.l) == sizing.SEGMENT


def _toml(table, prefix=""):
    lines = []
    plain = {key: value for key, value in table.items() if not isinstance(value, dict)}
    if plain and prefix:
        lines.append(f"[{prefix}]")
    for key, value in plain.items():
        lines.append(f"{key} = {_value(value)}")
    for key, value in table.items():
        if isinstance(value, dict):
            lines.append(_toml(value, f"{prefix}.{key}" if prefix else key))
    return "\n".join(lines)


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, list):
        return "[" + ", ".join(_value(v) for v in value) + "]"
    return repr(value)


@pytest.mark.parametrize("first", ["ss_cold", "ff_cold"])
def test_start_floor_holds_at_its_own_corner_only(first):
    # ss_cold just under its floor fails; ff_cold at the same fmin passes its lower floor.
    curves = {"ss_cold": np.linspace(18.49, 30, 11), "ff_cold": np.linspace(18.49, 30, 11)}
    order = [first] + [name for name in curves if name != first]
    corners = {name: sizing.Trimmed(0, 27.0, curves[name]) for name in order}
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, corners)
    assert candidate.fits(floors=sizing.START_FLOORS) is False
    assert candidate.fits(floors={"ff_cold": sizing.START_FLOORS["ff_cold"]}) is True
