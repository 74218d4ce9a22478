import numpy as np
import pytest

from terraphase import model, spread

INPUTS = np.linspace(0.785, 0.975, 11)
MIDDLE = 0.88
STARTS = 100


def straight(centre=27e6, span=12.8e6):
    return model.Curve(INPUTS, centre + span * (INPUTS - MIDDLE) / (INPUTS[-1] - INPUTS[0]))


# TABLE

def test_worst_cells_of_an_ideal_pair_against_its_nominal_model():
    curve = straight()
    table = spread.table(curve, curve, 8, 0.08, 0.01, 1.6, count=2, starts=STARTS)
    assert len(table.cells) == 2 * 3
    assert table.worst_first_db == min(cell.first_db for cell in table.cells)
    assert table.worst_median_db == min(cell.median_db for cell in table.cells)

    # The draws move the cells both ways by a few dB, never by tens.
    nominal = model.model_sndr(curve, curve, 0.08, MIDDLE, 8, count=STARTS)
    centred = [cell.first_db for cell in table.cells if cell.amplitude == 0.08]
    assert all(value != nominal for value in centred)
    assert all(abs(value - nominal) < 3.0 for value in centred)


def test_no_spread_gives_the_nominal_model():
    curve = straight()
    table = spread.table(curve, curve, 8, 0.08, 0.01, 0.0, count=1, sigma_pct=0.0, load_pct=0.0, starts=STARTS)
    for cell in table.cells:
        values = model.sndr_distribution(curve, curve, cell.amplitude, MIDDLE, 8, count=STARTS)
        assert cell.positive.total == 0 and cell.negative.total == 0
        assert cell.first_db == np.percentile(values, 1)
        assert cell.median_db == np.median(values)
    assert [cell.amplitude for cell in table.cells] == pytest.approx([0.07, 0.08, 0.09])


def test_fixed_seed_gives_the_same_table_twice():
    curve = straight()
    first = spread.table(curve, curve, 8, 0.08, 0.01, 3.9, count=1, starts=20)
    second = spread.table(curve, curve, 8, 0.08, 0.01, 3.9, count=1, starts=20)
    assert first == second
    other = spread.table(curve, curve, 8, 0.08, 0.01, 3.9, count=1, starts=20, seed=spread.SEED + 1)
    assert other.cells[0].positive != first.cells[0].positive


# DRAWS

def test_draws_stay_inside_their_bounds():
    pairs = spread.offsets(3.9, count=2000, sigma_pct=0.3, load_pct=0.5)
    halves = [offset for pair in pairs for offset in pair]
    landing = np.array([offset.landing for offset in halves])
    mismatch = np.array([offset.mismatch for offset in halves])
    load = np.array([offset.load for offset in halves])
    assert np.all(np.abs(landing) <= 0.0195) and np.max(np.abs(landing)) > 0.019
    assert np.all(np.abs(load) <= 0.005) and np.max(np.abs(load)) > 0.0049
    assert np.std(mismatch) == pytest.approx(0.003, rel=0.1)
    assert all(offset.total == offset.landing + offset.mismatch + offset.load for offset in halves)


def test_halves_are_drawn_apart():
    pairs = spread.offsets(1.6, count=200)
    positive = np.array([p.total for p, _ in pairs])
    negative = np.array([n.total for _, n in pairs])
    assert np.all(positive != negative)
    assert abs(np.corrcoef(positive, negative)[0, 1]) < 0.2


def test_zero_bounds_draw_nothing():
    for pair in spread.offsets(0.0, count=5, sigma_pct=0.0, load_pct=0.0):
        assert all(offset.total == 0 for offset in pair)


def test_scaled_curve_scales_its_frequencies():
    curve = straight()
    moved = spread.scaled(curve, 1.02)
    assert moved(INPUTS) == pytest.approx(1.02 * curve(INPUTS), rel=1e-12)
    assert curve(INPUTS) == pytest.approx(straight()(INPUTS), rel=1e-12)


# LIMITS

def near_half_the_clock():
    # 49.75 MHz at the top of the sine's reach, 0.88 V + 90 mV.
    reach = MIDDLE + 0.09
    return model.Curve(INPUTS, 49.75e6 + 100e6 * (INPUTS - reach)), reach


@pytest.mark.parametrize("factor, inside", [(1.005, True), (1.0051, False)])
def test_scaled_curve_just_inside_and_just_past_half_the_clock(factor, inside):
    curve, reach = near_half_the_clock()
    moved = spread.scaled(curve, factor)
    if inside:
        spread.check_inside(moved, 2 * MIDDLE - reach, reach, "the P half")
    else:
        with pytest.raises(spread.SpreadError, match="fs/2"):
            spread.check_inside(moved, 2 * MIDDLE - reach, reach, "the P half")


def test_draw_that_takes_a_curve_past_half_the_clock_fails():
    curve, _ = near_half_the_clock()
    spread.table(curve, curve, 8, 0.08, 0.01, 0.0, count=1, sigma_pct=0.0, load_pct=0.0, starts=4)
    with pytest.raises(spread.SpreadError, match="draw .* scaled by"):
        spread.table(curve, curve, 8, 0.08, 0.01, 0.0, count=12, sigma_pct=0.0, load_pct=5.0, starts=4)


@pytest.mark.parametrize("change, message", [
    ({"amplitude_step": 0.08}, "amplitude step"),
    ({"amplitude_step": 0.0}, "amplitude step"),
    ({"amplitude": 0.1}, "leaves the P half"),
    ({"step_pct": -1.0}, "trim step"),
    ({"step_pct": float("nan")}, "trim step"),
    ({"sigma_pct": -0.3}, "sigma"),
    ({"load_pct": float("inf")}, "load"),
    ({"count": 0}, "draws"),
    ({"count": 1.5}, "draws"),
    ({"stages": 0}, "phases"),
])
def test_garbled_arguments_fail(change, message):
    curve = straight()
    arguments = {"stages": 8, "amplitude": 0.08, "amplitude_step": 0.01, "step_pct": 1.6, "count": 1, "sigma_pct": 0.3, "load_pct": 0.5}
    arguments.update(change)
    with pytest.raises(spread.SpreadError, match=message):
        spread.table(curve, curve, starts=4, **arguments)
