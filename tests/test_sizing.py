import numpy as np
import pytest

from conftest import DESIGN
from terraphase import model, network, params, sizing, spread, tuning

WEIGHTS = (1, 2, 4, 8, 16)
# A code with the bank's margin free on either side.
MIDDLE_CODE = 16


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
                                 {name: sizing.Trimmed(MIDDLE_CODE, 27.0, curves[name]) for name in order})
    assert candidate.worst("fmin") == 14
    assert candidate.worst("fmax") == 30
    assert candidate.worst("error") == pytest.approx(sizing.line_errors(curves["ss_cold"])[0])


@pytest.mark.parametrize("fmin, fits", [(sizing.FMIN, True), (sizing.FMIN - 0.01, False)])
def test_window_floor_just_past_the_limit(fmin, fits):
    curve = np.linspace(fmin, 30, 11)
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, {"tt": sizing.Trimmed(MIDDLE_CODE, 27.0, curve)})
    assert candidate.fits() is fits


@pytest.mark.parametrize("odd, fits", [(0.149, True), (0.151, False)])
def test_odd_part_just_past_the_budget(odd, fits):
    u = np.linspace(-1, 1, 11)
    slope = np.sum(u ** 4) / np.sum(u ** 2)
    # The cubic coefficient that puts the odd part at the given percentage of a span of about 2.
    c = odd / 100 * 2 / (1 - slope - 2 * odd / 100)
    curve = 25 + 5 * (u + c * u ** 3)
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, {"tt": sizing.Trimmed(MIDDLE_CODE, 27.0, curve)})
    assert sizing.odd_errors(curve)[0] == pytest.approx(odd, rel=1e-6)
    assert candidate.fits() is fits


# INPUT

def test_missing_characteristic_run_fails(tmp_path, capsys):
    assert sizing.main([str(tmp_path), "--design", str(DESIGN)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_design_segment_must_be_a_studied_one(design_table, tmp_path, capsys):
    design_table["control"]["segment"]["l"] = 2.5
    path = tmp_path / "design.toml"
    path.write_text(_toml(design_table))
    assert sizing.main([str(tmp_path), "--design", str(path)]) == 1
    assert "control.segment" in capsys.readouterr().err


def test_parameter_set_uses_the_studied_segment():
    segment = params.load(DESIGN).control.segment
    assert (segment.w, segment.l) == sizing.SEGMENT


# SEGMENT LENGTHS

def test_the_design_segment_row_is_the_segment_table():
    for key, ohms in sizing.SEGMENT_OHMS.items():
        assert sizing.SEGMENT_LENGTHS[sizing.SEGMENT[1]][sizing.SEGMENT_KEYS.index(key)] == ohms


def test_short_segments_fall_and_long_ones_rise_with_temperature():
    hot, cold = sizing.CORNERS["ss_hot"], sizing.CORNERS["ss_cold"]
    assert hot.ohms(0.5) < cold.ohms(0.5)
    assert hot.ohms(10.0) > cold.ohms(10.0)


def test_hand_value_of_a_segment():
    # 260 Ohm a square over 3 squares and two heads of about 35 Ohm um over 0.5 um.
    assert sizing.CORNERS["tt"].ohms(1.5) == pytest.approx(3 * 260 + 2 * 70, rel=0.03)


def test_unmeasured_length_fails():
    with pytest.raises(network.NetworkError, match="no unit segment of 2.5 um"):
        sizing.CORNERS["tt"].ohms(2.5)


def test_counts_scale_to_the_same_resistance():
    counts = sizing.scaled([10, 15], 0.5)
    assert counts == [round(10 * 901.7 / 393.9), round(15 * 901.7 / 393.9)]
    assert sizing.scaled([10], 1.5) == [10]


def test_long_r1_slows_the_hot_ring_against_the_cold():
    # R1 of the same tt resistance in 10 um and in 0.5 um segments: the long one
    # rises with temperature, so the hot ring runs slower against the cold one.
    study = straight()
    ratios = []
    for length, count in ((10.0, 1), (0.5, 13)):
        net = sizing.Network(count, 6, WEIGHTS, "vss", length, 1.5)
        hot = study.frequencies(sizing.CORNERS["ss_hot"], net.r1, 20, "vss", [0.8], net.lengths)[0]
        cold = study.frequencies(sizing.CORNERS["ss_cold"], net.r1, 20, "vss", [0.8], net.lengths)[0]
        ratios.append(hot / cold)
    assert ratios[0] < ratios[1]


@pytest.mark.parametrize("text", ["1.5", "1.5:2.5", "one:1.5", "1.5:"])
def test_garbled_lengths_fail(text):
    with pytest.raises(sizing.SizingError, match="--lengths"):
        sizing.read_lengths([text])


def test_lengths_read_in_order():
    assert sizing.read_lengths(["10:0.5", "1.5:1.5"]) == [(10.0, 0.5), (1.5, 1.5)]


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
    corners = {name: sizing.Trimmed(MIDDLE_CODE, 27.0, curves[name]) for name in order}
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, corners)
    assert candidate.fits(floors=sizing.START_FLOORS) is False
    assert candidate.fits(floors={"ff_cold": sizing.START_FLOORS["ff_cold"]}) is True


# CHOICE BY THE SMALLEST CORNER SPAN

def candidate(spans=None, fmin=18.0, r1=13, changed=None):
    # Straight curves from fmin at every corner and crossing, 14 MHz wide unless named.
    spans = spans or {}
    corners = {name: sizing.Trimmed(MIDDLE_CODE, 27.0, np.linspace(fmin, fmin + spans.get(name, 14.0), 11), 1.6) for name in sizing.CORNERS}
    for name, curve in (changed or {}).items():
        corners[name] = sizing.Trimmed(MIDDLE_CODE, 27.0, curve, 1.6)
    return sizing.Candidate(sizing.Network(r1, 12, WEIGHTS), 0.8, 1.0, 27.0, corners)


@pytest.mark.parametrize("first", ["ss_hot", "ff_hot"])
def test_smallest_span_over_the_locked_corners(first):
    spans = {first: 11.0, "ff_hot" if first == "ss_hot" else "ss_hot": 12.0, "ff_hot_low_supply": 9.0}
    assert candidate(spans).smallest_span == 11.0


def test_smallest_span_needs_every_locked_corner():
    partial = candidate()
    del partial.corners["ss_hot"]
    with pytest.raises(sizing.SizingError, match="ss_hot"):
        partial.smallest_span


@pytest.mark.parametrize("order", [0, 1])
def test_smallest_and_tt_span_disagree_in_both_orders(order):
    # The first is wider at tt, the second at its smallest corner.
    wide_tt = candidate({"tt": 20.0, "ss_hot": 12.0}, r1=11)
    wide_smallest = candidate({"tt": 18.0, "ss_hot": 14.0}, r1=12)
    found = [wide_tt, wide_smallest] if order == 0 else [wide_smallest, wide_tt]
    assert sizing.choose(found, {}, "smallest") is wide_smallest
    assert sizing.choose(found, {}, "tt") is wide_tt


def test_choice_by_an_unknown_span_fails():
    with pytest.raises(sizing.SizingError, match="middle"):
        sizing.choose([candidate()], {}, "middle")


@pytest.mark.parametrize("fmin, fits", [(14.5, True), (14.49, False)])
def test_given_floor_just_met_and_just_missed(fmin, fits):
    chosen = candidate(changed={"ss_cold": np.linspace(fmin, 28.0, 11)})
    assert chosen.fits(floors={"ss_cold": 14.5}) is fits
    assert (sizing.choose([chosen], {"ss_cold": 14.5}) is chosen) is fits


@pytest.mark.parametrize("corner, fits", [("ss_cold", True), ("tt", False)])
def test_floor_under_fmin_holds_at_its_own_corner_only(corner, fits):
    # 13.0 MHz meets a floor of 12 at ss_cold, but FMIN (13.5) everywhere else.
    chosen = candidate(changed={corner: np.linspace(13.0, 28.0, 11)})
    assert chosen.fits(floors={"ss_cold": 12.0}) is fits


def test_floor_at_a_corner_the_candidate_lacks_fails():
    partial = candidate()
    del partial.corners["ff_cold_high_resistors"]
    with pytest.raises(sizing.SizingError, match="ff_cold_high_resistors"):
        partial.fits(floors={"ff_cold_high_resistors": 14.0})


@pytest.mark.parametrize("order", [0, 1])
def test_crossing_that_misses_a_row_excludes_the_candidate(order):
    # The wider candidate runs over fmax at one crossing only.
    over = candidate({name: 16.0 for name in sizing.LOCKED}, changed={"ss_hot_low_resistors": np.linspace(26.6, 42.6, 11)})
    kept = candidate({name: 15.0 for name in sizing.LOCKED})
    found = [over, kept] if order == 0 else [kept, over]
    missed = [check for check in over.checks() if not check.met]
    assert [(check.figure, check.corner) for check in missed] == [("fmax", "ss_hot_low_resistors")]
    assert sizing.choose(found, {}) is kept
    assert sizing.choose(found, {}, "tt") is kept


def test_input_over_the_top_excludes_the_candidate():
    high = candidate({name: 16.0 for name in sizing.LOCKED})
    high.high = sizing.TOP + 0.025
    kept = candidate()
    assert sizing.choose([high, kept], {}) is kept
    assert sizing.choose([high], {}) is None


# WHAT BINDS

@pytest.mark.parametrize("order", [0, 1])
def test_tightest_figure_first_in_both_orders(order):
    # fmax at ss_hot sits 0.1 MHz from its limit, the floor at ss_cold 0.2 MHz.
    chosen = candidate(changed={"ss_hot": np.linspace(28.4, 42.4, 11), "ss_cold": np.linspace(14.7, 28.7, 11)})
    if order:
        chosen.corners = dict(reversed(chosen.corners.items()))
    first, second = sizing.tightest(chosen, {"ss_cold": 14.5}, count=2)
    assert (first.figure, first.corner) == ("fmax", "ss_hot")
    assert (second.figure, second.corner) == ("fmin", "ss_cold")
    assert first.margin == pytest.approx(0.1 / 42.5)


def test_blockers_count_the_misses_of_wider_candidates():
    best = candidate()
    low = candidate({name: 15.0 for name in sizing.LOCKED}, changed={"ff_cold": np.linspace(13.0, 28.0, 11)})
    twice = candidate({name: 16.0 for name in sizing.LOCKED},
                      changed={"ff_cold": np.linspace(13.0, 29.0, 11), "tt": np.linspace(18.0, 42.6, 11)})
    narrow = candidate({name: 13.0 for name in sizing.LOCKED}, changed={"tt": np.linspace(18.0, 42.6, 11)})
    fewest, tally = sizing.blockers([best, low, twice, narrow], best, {"ff_cold": 14.0})
    assert fewest == 1
    assert tally == [(("fmin", "ff_cold"), 1)]


def test_grid_edges_name_the_first_and_last_values():
    axes = {"R1": [11, 12, 13], "lowest input": [0.75, 0.8], "input range": [0.15, 0.2, 0.25], "target": [26.0, 27.0, 28.0]}
    edges = sizing.grid_edges(candidate(r1=11), axes)
    assert edges == ["R1 at the grid's least, 11", "lowest input at the grid's greatest, 0.8"]
    axes["lowest input"] = [0.75, 0.8, 0.85]
    assert sizing.grid_edges(candidate(r1=12), axes) == []


def test_curve_outside_the_measured_ring_fits_nothing():
    curve = np.linspace(18.0, 32.0, 11)
    curve[0] = np.nan
    assert candidate(changed={"ss_hot": curve}).fits() is False


# FLOORS ON THE COMMAND LINE

def test_floors_read_per_corner_and_crossing():
    floors = sizing.read_floors(["ss_cold=14.5", "ff_cold=14.0", "ss_cold_low_resistors=13.9"])
    assert floors == {"ss_cold": 14.5, "ff_cold": 14.0, "ss_cold_low_resistors": 13.9}


@pytest.mark.parametrize("texts, message", [
    (["ss_cold"], "CORNER=MHZ"),
    (["ss_cold="], "no frequency"),
    (["ss_cold=fast"], "no frequency"),
    (["ss_warm=14.5"], "CORNER=MHZ"),
    (["=14.5"], "CORNER=MHZ"),
    (["ss_cold=0"], "outside"),
    (["ss_cold=-14.5"], "outside"),
    (["ss_cold=nan"], "outside"),
    (["ss_cold=42.5"], "outside"),
    (["ss_cold=14.5", "ss_cold=14.0"], "twice"),
])
def test_garbled_floors_are_refused(texts, message):
    with pytest.raises(sizing.SizingError, match=message):
        sizing.read_floors(texts)


def test_garbled_floor_fails_the_command(tmp_path, capsys):
    assert sizing.main([str(tmp_path), "--design", str(DESIGN), "--floor", "ss_cold:14.5"]) == 1
    assert "--floor" in capsys.readouterr().err


# SPREAD TABLES

def test_spread_table_of_a_candidate_runs_on_its_corner_curve_and_step():
    chosen = candidate()
    chosen.corners["tt"].step_pct = 2.5
    tables = sizing.spread_tables(chosen, 0.08, phases=[8], count=1, corners=["tt"])
    curve = model.Curve(np.linspace(0.8, 1.0, 11), chosen.corners["tt"].curve * 1e6)
    assert tables["tt", 8] == spread.table(curve, curve, 8, 0.08, sizing.AMPLITUDE_STEP, 2.5, 1)


@pytest.mark.parametrize("code, fits", [(4, True), (3, False), (27, True), (28, False)])
def test_code_keeps_its_margin_at_both_ends_of_the_bank(code, fits):
    curve = np.linspace(18.0, 32.0, 11)
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, {"tt": sizing.Trimmed(code, 27.0, curve)})
    assert candidate.fits() is fits


@pytest.mark.parametrize("above, fits", [(38.09, True), (38.11, False), (float("nan"), False)])
def test_trap_ceiling_just_met_and_just_missed(above, fits):
    # A ring outside its measured range above the full scale meets no ceiling.
    curve = np.linspace(24.0, 36.0, 11)
    corners = {"ss_hot": sizing.Trimmed(MIDDLE_CODE, 27.0, curve, 1.0, above)}
    candidate = sizing.Candidate(sizing.Network(7, 6, WEIGHTS), 0.75, 0.975, 27.0, corners)
    assert candidate.fits(ceilings={"ss_hot": 38.1}) is fits
    assert candidate.fits() is True


@pytest.mark.parametrize("text", ["ss_hot", "ss_hot=fast", "nokit=38", "ss_hot=60", "ss_hot=0"])
def test_garbled_ceiling_is_refused(text):
    with pytest.raises(sizing.SizingError, match="--ceiling"):
        sizing.read_floors([text], "--ceiling", 50.0)
