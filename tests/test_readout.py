import numpy as np
import pytest

from terraphase import readout
from terraphase.readout import ReadoutError

PERIOD = 10e-9
EDGES = 1010
SUPPLY = 1.2
CLOCK_EDGE = 50e-12
RAMP = 20e-12
FLIP_RAMP = 10e-12
SWING = 0.2
LEAD = 251e-12
STEP = 2e-12
INSTANT = 20e-12
NOMINAL = 250e-12
PEAK = 5
REACH = 100e-12
LATCH = 40e-12
COUNTER = 100e-12
QUIET = 502


# BEHAVIOURAL SLICE
# Every third flip lands near edge 4m, at -251 ps + 2m ps from it; the others
# land a third of a period from edges 4m + 1 and 4m + 3, and edges 4m + 2 have
# none. Even flips rise and odd ones fall, so the flips near edge 4m rise for
# even m and fall for odd m. The sampler reads a rising flip at rise and a
# falling one at fall from the edge (20 ps for both unless told) and takes
# NOMINAL (1 + peak (1 - |offset - instant| / REACH)) to decide when a flip is
# within REACH of its instant, NOMINAL otherwise. The peak of 1.5 ns lies well
# past the 1 ns deadline, as on the slow phase edges of the bench.

def steps(moments, levels, first, ramp, end):
    """Breakpoints of a waveform that ramps to levels[i] around moments[i], starting at first."""
    levels = np.asarray(levels, dtype=float)
    previous = np.concatenate(([first], levels))[:-1]
    change = levels != previous
    centres = np.asarray(moments, dtype=float)[change]
    times = np.column_stack([centres - ramp / 2, centres + ramp / 2]).ravel()
    values = np.column_stack([previous[change], levels[change]]).ravel()
    last = levels[-1] if len(levels) else first
    return np.concatenate(([0.0], times, [end])), np.concatenate(([first], values, [last]))


def clock_wave(edges, end):
    moments = np.column_stack([edges, edges + PERIOD / 2]).ravel()
    return steps(moments, np.tile([SUPPLY, 0.0], len(edges)), 0.0, CLOCK_EDGE, end)


def slice_run(edges=EDGES, slow=None, flipping=True, rise=INSTANT, fall=INSTANT, peak=PEAK, reads=None):
    """Breakpoints of every column and the clock edges; slow maps an edge to its decision time, reads an edge to the instant its flip is read at."""
    clock = PERIOD * np.arange(1, edges + 1)
    end = clock[-1] + 0.8 * PERIOD

    # flips
    flips = PERIOD - LEAD + np.arange(edges if flipping else 0) * (4 * PERIOD / 3 + STEP / 3)
    flips = flips[flips < clock[-1]]
    owner = np.rint(flips / PERIOD).astype(int) - 1
    offset = flips - clock[owner]

    # sampler
    instant = np.where(np.arange(len(flips)) % 2, fall, rise)
    times = np.full(edges, NOMINAL)
    times[owner] = NOMINAL * (1 + peak * np.clip(1 - np.abs(offset - instant) / REACH, 0, None))
    for edge, time in (slow or {}).items():
        times[edge] = time
    for edge, moment in (reads or {}).items():
        instant[owner == edge] = moment
    resolved = np.isfinite(times)
    read = np.searchsorted(flips - instant, clock) % 2 == 1
    decided = read.copy()
    for k in np.nonzero(~resolved)[0]:
        decided[k] = decided[k - 1] if k else False
    previous = np.concatenate(([False], decided[:-1]))
    settle = clock + np.where(resolved, times, NOMINAL)

    def latch_output(wins):
        moments = np.column_stack([settle, clock + PERIOD / 2 + RAMP / 2]).ravel()
        levels = np.column_stack([np.where(wins, SUPPLY, 0.0), np.zeros(edges)]).ravel()
        return steps(moments, levels, 0.0, RAMP, end)

    signals = {
        "vdd": (np.array([0.0, end]), np.array([SUPPLY, SUPPLY])),
        "clock": clock_wave(clock, end),
        "phase": steps(flips, np.where(np.arange(len(flips)) % 2, -SWING, SWING), -SWING, FLIP_RAMP, end),
        "set": latch_output(resolved & read),
        "reset": latch_output(resolved & ~read),
        "sample": steps(settle + LATCH, decided * SUPPLY, 0.0, RAMP, end),
        "count": steps(settle + LATCH + COUNTER, (decided != previous) * SUPPLY, 0.0, RAMP, end),
    }
    return signals, clock


def edge_near(offset):
    """The edge whose flip lands nearest offset from it."""
    return 4 * round((offset + LEAD) / STEP)


def invert(signal, start, width):
    """The signal at the opposite rail from start for width, assuming it holds still there."""
    times, values = signal
    corners = np.array([start, start + RAMP, start + width - RAMP, start + width])
    level = np.interp(corners, times, values)
    flipped = np.array([level[0], SUPPLY - level[1], SUPPLY - level[2], level[3]])
    merged = np.concatenate([times, corners])
    order = np.argsort(merged, kind="stable")
    return merged[order], np.concatenate([values, flipped])[order]


def tabulate(signals):
    # Breakpoints of different columns can land a float apart; keep one of them so
    # that the written table still rises.
    time = np.unique(np.concatenate([times for times, values in signals.values()]))
    time = time[np.concatenate(([True], np.diff(time) > 1e-18))]
    table = {"time": time}
    table.update({name: np.interp(time, *signals[name]) for name in readout.COLUMNS[1:]})
    return table


def measured(signals):
    return dict(readout.figures(tabulate(signals)))


def write(folder, signals):
    table = tabulate(signals)
    rows = np.column_stack([table[name] for name in readout.COLUMNS])
    np.savetxt(folder / readout.DATA, rows, fmt="%.12e", header=" ".join(readout.COLUMNS), comments="")


# CLEAN RUN

def test_clean_run_gives_the_hand_figures():
    # The decision passes the 1 ns deadline for |offset - 20 ps| < 40 ps, where
    # 250 ps (1 + 5 (1 - 40 / 100)) = 1 ns, which puts the window at -20 to 60 ps;
    # the sweep's flips at -19 ... 59 ps give 40 uncertain edges. Sample ramps
    # over 20 ps centred at 250 + 40 ps, leaving its rail 8 ps before the
    # centre: 282 ps. 1010 edges judge 1007. Both directions are read at 20 ps:
    # the rising flips at 17 and 21 ps and the falling ones at 19 and 23 ps put
    # the thresholds at 19 and 21 ps, inside the window.
    found = measured(slice_run()[0])
    assert found["bit_errors"] == 0
    assert found["setup_ps"] == pytest.approx(20, abs=2)
    assert found["hold_ps"] == pytest.approx(60, abs=2)
    assert found["window_ps"] == pytest.approx(80, abs=2 * 2)
    assert (found["threshold_rise_ps"], found["threshold_fall_ps"]) == pytest.approx((19, 21))
    assert found["decision_ps"] == pytest.approx(250)
    assert found["sample_move_ps"] == pytest.approx(282)
    assert found["clock_to_q_ps"] == pytest.approx(290)
    assert (found["periods"], found["uncertain_edges"], found["slow_quiet_edges"]) == (1007, 40, 0)


def test_flips_before_the_sampling_instant_are_read_early_and_excused():
    # The flips at 1 ... 19 ps are read at 20 ps, a period before the ideal
    # state has them: ten flips, two wrong counter bits each, all inside the window.
    signals, edges = slice_run()
    table = tabulate(signals)
    bits = readout.changes(readout.states(table["time"], table["phase"], edges))
    wrong = readout.counter_errors(table["time"], table["count"], edges, bits, SUPPLY / 2)
    assert np.count_nonzero(wrong[readout.judged(edges)]) == 20
    assert measured(signals)["bit_errors"] == 0


# COUNTER BITS

@pytest.mark.parametrize(
    "edge, later, errors",
    [(QUIET, 0, 1), (edge_near(-11e-12), 0, 0), (edge_near(-11e-12), 1, 0), (edge_near(-11e-12), 2, 1)],
)
def test_one_wrong_counter_bit(edge, later, errors):
    # The flip 11 ps before its edge lies inside the window, so it excuses the
    # period of its edge and the next, not the one after. Its count settles
    # 1.25 ns after the edge, so invert the bit only from 2.5 ns on.
    signals, edges = slice_run()
    signals["count"] = invert(signals["count"], edges[edge + later] + 2.5e-9, 7e-9)
    assert measured(signals)["bit_errors"] == errors


@pytest.mark.parametrize("delay, errors", [(5e-9, 1), (1.95e-9, 1), (1.85e-9, 0), (1e-9, 0)])
def test_count_glitch_counts_from_two_nanoseconds_after_the_edge(delay, errors):
    signals, edges = slice_run()
    signals["count"] = invert(signals["count"], edges[QUIET] + delay, 100e-12)
    assert measured(signals)["bit_errors"] == errors


@pytest.mark.parametrize("bit", [False, True])
def test_counter_check_interpolates_the_ends_of_its_interval(bit):
    # No sample lies inside the read interval; its ends at 0.24 V and 1.2 V
    # are on both sides of half supply.
    time = np.array([0.0, PERIOD])
    wrong = readout.counter_errors(time, np.array([0.0, SUPPLY]), time, np.array([bit, False]), SUPPLY / 2)
    assert wrong.tolist() == [True]


# UNCERTAIN WINDOW

@pytest.mark.parametrize(
    "edge, time, setup, hold, uncertain, quiet",
    [
        (edge_near(-201e-12), 1.001e-9, 201, 59, 41, 0),
        (edge_near(-201e-12), 0.999e-9, 19, 59, 40, 0),
        (edge_near(151e-12), np.inf, 19, 151, 41, 0),
        (QUIET, 1.001e-9, 19, 59, 41, 1),
        (QUIET, 0.999e-9, 19, 59, 40, 0),
    ],
)
def test_decision_deadline(edge, time, setup, hold, uncertain, quiet):
    # 1.001 and 0.999 ns sit either side of the 1 ns deadline; an edge that
    # never resolves is uncertain too, and one without a flip leaves the window alone.
    found = measured(slice_run(slow={edge: time})[0])
    assert found["setup_ps"] == pytest.approx(setup, abs=0.5)
    assert found["hold_ps"] == pytest.approx(hold, abs=0.5)
    assert (found["uncertain_edges"], found["slow_quiet_edges"], found["bit_errors"]) == (uncertain, quiet, 0)


@pytest.mark.parametrize(
    "offsets, low, high",
    [
        ([-5, 30, -40, 10], -40, 30),
        ([10, -40, 30, -5], -40, 30),
        ([10, 30], 10, 30),
        ([30, 10], 10, 30),
        ([-10, -30], -30, -10),
        ([-30, -10], -30, -10),
    ],
)
def test_window_spans_every_offset_not_the_clock_edge(offsets, low, high):
    assert readout.window(np.array(offsets) * 1e-12) == pytest.approx((low * 1e-12, high * 1e-12))


def test_window_of_nothing_fails():
    with pytest.raises(ReadoutError, match="bound the window"):
        readout.window(np.array([]))


@pytest.mark.parametrize("times", [[140, 150, np.inf, 170], [170, np.inf, 150, 140]])
def test_nominal_is_the_median_of_resolved_edges(times):
    assert readout.nominal(np.array(times)) == 150


# READ THRESHOLDS
# Rising flips read early up to -40 ps and falling ones up to +120 ps, every
# decision fast. The rising flips near the edges sweep -251 + 4j ps and the
# falling ones -249 + 4j ps, so the last early reads are at -43 and +119 ps and
# the first late ones at -39 and +123 ps.

SKEWED = {"rise": -40e-12, "fall": 120e-12, "peak": 0}


def test_late_sampling_instant_is_no_error():
    # Both directions read at +40 ps and every decision is fast: the rising
    # flips' last early read is at 37 ps and first late one at 41 ps, the
    # falling ones' at 39 and 43 ps, so the thresholds sit at 39 and 41 ps and
    # the window lies wholly after the clock edge, with a negative setup. The
    # flips between the edge and 39 ps are read early, as the window's middle
    # says they should be.
    found = measured(slice_run(rise=40e-12, fall=40e-12, peak=0)[0])
    assert (found["threshold_rise_ps"], found["threshold_fall_ps"]) == pytest.approx((39, 41))
    assert (found["setup_ps"], found["hold_ps"], found["window_ps"]) == pytest.approx((-39, 41, 2))
    assert found["bit_errors"] == 0


@pytest.mark.parametrize("fall, fails", [(245e-12, False), (260e-12, True)])
def test_window_past_the_sweep_fails(fall, fails):
    # The sweep's falling flips end at 251 ps: a threshold past them is no measurement.
    signals = slice_run(rise=-40e-12, fall=fall, peak=0)[0]
    if fails:
        with pytest.raises(ReadoutError, match="end of the sweep"):
            measured(signals)
    else:
        assert measured(signals)["threshold_fall_ps"] == pytest.approx(245, abs=2)


def test_thresholds_differ_by_direction():
    # Ten rising flips at -39 ... -3 ps are read late and thirty falling ones at
    # 3 ... 119 ps early, two wrong counter bits each, all inside -41 to 121 ps.
    signals, edges = slice_run(**SKEWED)
    table = tabulate(signals)
    bits = readout.changes(readout.states(table["time"], table["phase"], edges))
    wrong = readout.counter_errors(table["time"], table["count"], edges, bits, SUPPLY / 2)
    assert np.count_nonzero(wrong[readout.judged(edges)]) == 80
    found = measured(signals)
    assert found["threshold_rise_ps"] == pytest.approx(-40, abs=2)
    assert found["threshold_fall_ps"] == pytest.approx(120, abs=2)
    assert (found["threshold_rise_ps"], found["threshold_fall_ps"]) == pytest.approx((-41, 121))
    assert (found["setup_ps"], found["hold_ps"], found["window_ps"]) == pytest.approx((41, 121, 162))
    assert (found["uncertain_edges"], found["bit_errors"]) == (0, 0)


@pytest.mark.parametrize(
    "offset, time, hold, errors",
    [(201e-12, NOMINAL, 121, 2), (101e-12, NOMINAL, 121, 2), (201e-12, 1.5e-9, 201, 0), (101e-12, 1.5e-9, 121, 0)],
)
def test_early_read_past_the_threshold_is_an_error(offset, time, hold, errors):
    # One rising flip read 50 ps after its offset sets the counter bits of its
    # period and the next a period early. At 101 ps it lies inside the window
    # that the falling threshold opens and is still not excused; on a slow edge
    # the deadline excuses it.
    edge = edge_near(offset)
    found = measured(slice_run(**SKEWED, reads={edge: offset + 50e-12}, slow={edge: time})[0])
    assert found["threshold_rise_ps"] == pytest.approx(-41)
    assert found["hold_ps"] == pytest.approx(hold)
    assert found["bit_errors"] == errors


def test_first_late_read_sets_the_threshold():
    # Reading the rising flip at -47 ps late moves the threshold to -49 ps; the
    # early read at -43 ps beyond it lands its counter bits right.
    found = measured(slice_run(**SKEWED, reads={edge_near(-47e-12): -50e-12})[0])
    assert found["threshold_rise_ps"] == pytest.approx(-49)
    assert (found["setup_ps"], found["bit_errors"]) == (pytest.approx(49), 0)


@pytest.mark.parametrize(
    "offsets, early, expected",
    [
        ([-30, -10, 20, 40], [True, True, False, False], 5),
        ([40, 20, -10, -30], [False, False, True, True], 5),
        ([-30, -10, 20, 40], [True, False, True, False], -20),
        ([40, 20, -10, -30], [False, True, False, True], -20),
        ([-30, -10, 20], [False, True, True], -30),
        ([20, -10, -30], [True, True, False], -30),
        ([-30, 40, -10], [True, True, True], 40),
        ([40, -10, -30], [True, True, True], 40),
        ([-30], [True], -30),
    ],
)
def test_threshold_of_one_direction(offsets, early, expected):
    # Midpoint of the last early and first late read; the first offset when
    # that is late, the largest when none is.
    offsets = np.array(offsets) * 1e-12
    assert readout.flip_threshold(offsets, np.array(early), "rising") == pytest.approx(expected * 1e-12)


def test_direction_without_flips_fails():
    with pytest.raises(ReadoutError, match="no falling phase flip"):
        readout.flip_threshold(np.array([]), np.array([], dtype=bool), "falling")


# SAMPLE TIMING

@pytest.mark.parametrize("delays", [(80e-12, 100e-12, 120e-12), (120e-12, 100e-12, 80e-12)])
def test_sample_timing_in_either_order(delays):
    # Sample rises, falls and rises on 20 ps ramps centred at the delays; it
    # leaves its rail 8 ps before a centre, so the least move is 72 ps.
    moments = PERIOD * np.arange(1, 4)
    rising = np.array([True, False, True])
    time, sample = steps(moments + np.array(delays), rising * SUPPLY, 0.0, RAMP, 4 * PERIOD)
    assert readout.sample_move(time, sample, moments, rising, SUPPLY, PERIOD) == pytest.approx(72e-12)
    assert readout.clock_to_q(time, sample, moments, rising, SUPPLY / 2, PERIOD) == pytest.approx(100e-12)


# COUNTER TIMING

@pytest.mark.parametrize("delays", [(300e-12, 900e-12), (900e-12, 300e-12)])
def test_valid_time_is_the_latest_settling_in_either_order(delays):
    # The count rises and falls on 20 ps ramps centred at the delays and
    # enters the 10% band 8 ps after a centre, so the latest is 908 ps.
    moments = PERIOD * np.arange(1, 4)
    time, count = steps(moments[:2] + np.array(delays), [SUPPLY, 0.0], 0.0, RAMP, 4 * PERIOD)
    assert readout.valid_time(time, count, moments, [0, 1], SUPPLY) == pytest.approx(908e-12)


@pytest.mark.parametrize("level, valid", [(0.91, 0.0), (0.89, PERIOD)])
def test_a_count_just_inside_and_outside_the_band_at_the_next_edge(level, valid):
    moments = PERIOD * np.arange(1, 3)
    time = np.array([0.0, moments[0] + 100e-12, 3 * PERIOD])
    count = np.array([level, level, level]) * SUPPLY
    assert readout.valid_time(time, count, moments, [0], SUPPLY) == pytest.approx(valid)


def test_clean_run_count_is_valid_after_its_slowest_decision():
    # The slowest decision is 250 ps (1 + 5 (1 - 1 / 100)) = 1487.5 ps, and the
    # count enters its band 148 ps after the decision.
    found = measured(slice_run()[0])
    assert found["valid_ps"] <= 1487.5 + 148 + 1e-6 and found["valid_ps"] > 398


# FAILURES

def test_missing_file_fails(tmp_path, capsys):
    assert readout.main([str(tmp_path)]) == 1
    assert capsys.readouterr().err.startswith("readout: ")
    with pytest.raises(ReadoutError, match="cannot read"):
        readout.analyse(tmp_path)


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda lines: [lines[0].replace("count", "counter")] + lines[1:], "no column count"),
        (lambda lines: lines[:2] + ["x" + lines[2]] + lines[3:], r"readout\.data:3:"),
        (lambda lines: lines[:2] + [lines[3], lines[2]] + lines[4:], "time does not rise"),
    ],
)
def test_unreadable_table_fails(tmp_path, edit, message):
    write(tmp_path, slice_run(edges=20)[0])
    path = tmp_path / readout.DATA
    path.write_text("\n".join(edit(path.read_text().splitlines())) + "\n")
    with pytest.raises(ReadoutError, match=message):
        readout.analyse(tmp_path)


@pytest.mark.parametrize("shift, garbled", [(0.15e-9, True), (0.05e-9, False)])
def test_clock_period_more_than_one_percent_off_fails(shift, garbled):
    # Moving one edge by 0.15 ns puts two spacings 1.5% off, by 0.05 ns 0.5%.
    edges = PERIOD * np.arange(1, 12)
    edges[5] += shift
    time, clock = clock_wave(edges, 12 * PERIOD)
    if garbled:
        with pytest.raises(ReadoutError, match="garbled clock"):
            readout.clock_edges(time, clock, SUPPLY / 2)
    else:
        found, period = readout.clock_edges(time, clock, SUPPLY / 2)
        assert found == pytest.approx(edges) and period == pytest.approx(PERIOD)


@pytest.mark.parametrize("second, crowded", [(15e-9, True), (22e-9, False)])
def test_two_flips_in_one_period_fail(second, crowded):
    edges = PERIOD * np.arange(1, 5)
    time, phase = steps([12e-9, second], [SWING, -SWING], -SWING, FLIP_RAMP, 5 * PERIOD)
    if crowded:
        with pytest.raises(ReadoutError, match="two phase flips"):
            readout.flips(time, phase, edges)
    else:
        found, rising = readout.flips(time, phase, edges)
        assert found == pytest.approx([12e-9, second]) and rising.tolist() == [True, False]


@pytest.mark.parametrize("start", [-SWING, SWING])
def test_flip_direction_follows_the_phase(start):
    edges = PERIOD * np.arange(1, 5)
    time, phase = steps([12e-9, 22e-9, 32e-9], [-start, start, -start], start, FLIP_RAMP, 5 * PERIOD)
    found, rising = readout.flips(time, phase, edges)
    assert found == pytest.approx([12e-9, 22e-9, 32e-9])
    assert rising.tolist() == [start < 0, start > 0, start < 0]


def test_fewer_than_a_thousand_judged_periods_fail():
    assert len(readout.judged(PERIOD * np.arange(1003))) == 1000
    with pytest.raises(ReadoutError, match="999 judged"):
        readout.judged(PERIOD * np.arange(1002))


def test_sampler_that_rarely_resolves_fails():
    # Two edges in three never resolve.
    signals = slice_run(slow={k: np.inf for k in range(EDGES) if k % 3})[0]
    with pytest.raises(ReadoutError, match="resolves on"):
        measured(signals)
    with pytest.raises(ReadoutError, match="fewer than half"):
        readout.nominal(np.array([140e-12, np.inf, np.inf]))
    assert readout.nominal(np.array([140e-12, np.inf])) == 140e-12


def test_run_without_a_decision_change_fails():
    with pytest.raises(ReadoutError, match="no decision changed"):
        measured(slice_run(flipping=False)[0])


# COMMAND

def test_command_prints_the_figures_in_order(tmp_path, capsys):
    write(tmp_path, slice_run()[0])
    assert readout.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in printed] == [
        "bit_errors", "window_ps", "setup_ps", "hold_ps", "threshold_rise_ps", "threshold_fall_ps", "decision_ps",
        "sample_move_ps", "clock_to_q_ps", "periods", "uncertain_edges", "slow_quiet_edges", "valid_ps",
    ]
    # periods is tenth now that the two thresholds follow hold_ps.
    assert printed[0] == "bit_errors = 0" and printed[9] == "periods = 1007"
