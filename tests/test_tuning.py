import shutil
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, DESIGN, ROOT, deck_parameters as parameters
from terraphase import netlist, params, tuning

STEP = 0.2e-9

# The search cases in tests/cases are written for this trim, so that they
# stand apart from the parameter set's values.
TRIM = SimpleNamespace(weights=(1, 2, 4, 8, 16), bits=5, codes=32, target_mhz=27.0, window_pct=3.0)


# SYNTHETIC WAVEFORMS

def staircase(frequencies, dwell=400e-9, startup=300e-9, swing=0.8, ramp=1e-9, delay=0.0):
    """Supply ramp, then one input plateau per frequency, with a ring that starts after delay."""
    time = np.arange(0, startup + dwell * len(frequencies), STEP)
    supply = np.clip(time / ramp, 0, 1) * 1.2
    level = np.full_like(time, 0.3)
    phase_rate = np.zeros_like(time)
    for k, f in enumerate(frequencies):
        begin = startup + k * dwell if k else 0.0
        inside = time >= begin
        level[inside] = 0.3 + 0.06 * k
        phase_rate[inside] = f
    cycles = np.cumsum(phase_rate) * STEP
    phase = swing / 2 * np.sin(2 * np.pi * cycles)
    phase[time < delay] = 0.0
    return time, supply, level, phase


def quadratic(a2, points=11, low=10e6, high=30e6):
    x = np.linspace(-1, 1, points)
    span = high - low
    f = (low + high) / 2 + span / 2 * (x + a2 * x ** 2)
    return x, f


# LINE ERROR

def test_quadratic_term_gives_the_hand_error_on_eleven_points():
    # On 11 evenly spaced points the mean of x^2 is 0.4, so the end residual
    # of (span / 2) a2 x^2 from its line is 0.6 (span / 2) a2 = 0.3 a2 span.
    x, f = quadratic(0.02)
    assert tuning.line_error(x, f) == pytest.approx(100 * 0.3 * 0.02, rel=1e-9)


def test_quadratic_term_tends_to_a2_over_three_of_the_span():
    x, f = quadratic(0.02, points=2001)
    assert tuning.line_error(x, f) == pytest.approx(100 * 0.02 / 3, rel=2e-3)


def test_straight_curve_has_no_error():
    x, f = quadratic(0.0)
    assert tuning.line_error(x, f) == pytest.approx(0.0, abs=1e-9)


def test_error_just_past_the_row_reads_past_it():
    # 0.75% of span is the row; a2 = 0.026 gives 0.78% on 11 points.
    x, f = quadratic(0.026)
    assert tuning.line_error(x, f) > 0.75
    x, f = quadratic(0.024)
    assert tuning.line_error(x, f) < 0.75


def test_falling_curve_is_refused():
    x, f = quadratic(0.0)
    with pytest.raises(tuning.TuningError, match="does not rise"):
        tuning.line_error(x, f[::-1])


# ODD PART

def cubic(a1, a2, a3, points=11):
    x = np.linspace(-1, 1, points)
    return x, 20e6 + a1 * x + a2 * x ** 2 + a3 * x ** 3


def test_cubic_term_gives_the_hand_odd_part():
    # On 11 points sum(x^4) / sum(x^2) = 3.1328 / 4.4 = 0.712, so x^3 leaves
    # 1 - 0.712 = 0.288 of a3 at the ends. The span is 2 (a1 + a3) = 21 MHz.
    x, f = cubic(10e6, 0.0, 0.5e6)
    assert tuning.odd_error(x, f) == pytest.approx(100 * 0.288 * 0.5e6 / 21e6, rel=1e-9)


def test_quadratic_term_has_no_odd_part():
    # The mean of x^2 is 0.4, so x^2 leaves 0.6 of a2 at the ends of its line.
    x, f = cubic(10e6, 0.4e6, 0.0)
    assert tuning.line_error(x, f) == pytest.approx(100 * 0.6 * 0.4e6 / 20e6, rel=1e-9)
    assert tuning.odd_error(x, f) == pytest.approx(0.0, abs=1e-9)


def test_quadratic_term_leaves_the_odd_part_of_a_cubic():
    x, f = cubic(10e6, 0.4e6, 0.5e6)
    assert tuning.odd_error(x, f) == pytest.approx(100 * 0.288 * 0.5e6 / 21e6, rel=1e-9)
    assert tuning.line_error(x, f) > tuning.odd_error(x, f)


@pytest.mark.parametrize("inner, outer, expected", [
    # Pairs at x = 0.4 and x = 1 moved apart by inner and outer (MHz). The line
    # through the origin takes s = 2 (0.4 inner + outer) / 4.4.
    # s = 0.0272727: 0.1 - 0.4 s = 0.0890909 at x = 0.4, span 20.04 MHz
    (0.1e6, 0.02e6, 100 * 0.0890909 / 20.04),
    # s = 0.0490909: 0.1 - s = 0.0509091 at x = 1, span 20.2 MHz
    (0.02e6, 0.1e6, 100 * 0.0509091 / 20.2),
])
def test_the_largest_odd_residue_is_taken_wherever_it_lies(inner, outer, expected):
    x, f = cubic(10e6, 0.0, 0.0)
    f[[7, 10]] += [inner, outer]
    f[[3, 0]] -= [inner, outer]
    assert tuning.odd_error(x, f) == pytest.approx(expected, rel=1e-5)


def test_odd_part_needs_a_middle_point():
    x, f = cubic(10e6, 0.0, 0.0, points=10)
    with pytest.raises(tuning.TuningError, match="no middle point"):
        tuning.odd_error(x, f)


# FREQUENCY AND PERIODS

def test_frequency_over_whole_periods():
    time = np.arange(0, 1e-6, STEP)
    phase = np.sin(2 * np.pi * 12.5e6 * time - 0.3)
    assert tuning.frequency(tuning.edges(time, phase), 100e-9, 900e-9) == pytest.approx(12.5e6, rel=1e-5)


def test_three_whole_periods_are_enough_and_two_are_not():
    time = np.arange(0, 1e-6, STEP)
    phase = np.sin(2 * np.pi * 10e6 * time - 0.3)
    clocks = tuning.edges(time, phase)
    first = min(clock[0] for clock in clocks)
    assert tuning.frequency(clocks, first - 1e-9, first + 300e-9 + 1e-9) == pytest.approx(10e6, rel=1e-5)
    with pytest.raises(tuning.TuningError, match="2 whole periods"):
        tuning.frequency(clocks, first - 1e-9, first + 300e-9 - 1e-9)


@pytest.mark.parametrize("shift", [0.0, 1.0])
def test_the_edge_with_more_whole_periods_is_taken(shift):
    # A window of 3.2 periods holds 4 edges of one kind and 3 of the other,
    # with the falling edge first or last.
    time = np.arange(0, 1e-6, STEP)
    phase = np.sin(2 * np.pi * 10e6 * time + np.pi * shift)
    clocks = tuning.edges(time, phase)
    assert tuning.frequency(clocks, 95e-9, 415e-9) == pytest.approx(10e6, rel=1e-5)


def test_asymmetric_wave_keeps_its_frequency():
    time = np.arange(0, 1e-6, STEP)
    phase = np.sin(2 * np.pi * 10e6 * time) + 0.4
    assert tuning.frequency(tuning.edges(time, phase), 0.0, 1e-6) == pytest.approx(10e6, rel=1e-5)


def test_curve_from_a_staircase():
    frequencies = np.linspace(12e6, 30e6, 11)
    time, supply, level, phase = staircase(frequencies)
    result = tuning.curve(time, level, phase, after=0.0)
    assert np.allclose(result.frequencies, frequencies, rtol=2e-4)
    assert result.fmid == pytest.approx(frequencies[5], rel=2e-4)


def test_staircase_with_a_short_plateau_fails():
    frequencies = np.linspace(5e6, 30e6, 11)
    time, supply, level, phase = staircase(frequencies, dwell=300e-9)
    with pytest.raises(tuning.TuningError, match="whole periods"):
        tuning.curve(time, level, phase, after=0.0)


def test_staircase_with_a_missing_plateau_fails():
    time, supply, level, phase = staircase(np.linspace(12e6, 30e6, 10))
    with pytest.raises(tuning.TuningError, match="10 input plateaus"):
        tuning.curve(time, level, phase, after=0.0)


# START-UP

def test_start_is_three_periods_after_the_supply():
    time, supply, level, phase = staircase([10e6] * 11, delay=0.0)
    start = tuning.start_time(time, supply, phase, settled_swing=0.8)
    first = tuning.rising_crossings(time, phase)[0]
    assert start == pytest.approx(first + 300e-9 - 0.9e-9, abs=1e-9)


def test_late_ring_starts_later():
    time, supply, level, phase = staircase([10e6] * 11, delay=0.0)
    early = tuning.start_time(time, supply, phase, 0.8)
    time, supply, level, phase = staircase([10e6] * 11, delay=120e-9)
    late = tuning.start_time(time, supply, phase, 0.8)
    assert late == pytest.approx(early + 100e-9, abs=1e-9)


def test_small_swing_periods_do_not_count():
    time, supply, level, phase = staircase([10e6] * 11)
    phase = np.where(time < 250e-9, phase * 0.3, phase)
    start = tuning.start_time(time, supply, phase, 0.8)
    assert start > 250e-9 + 300e-9 - 100e-9


@pytest.mark.parametrize("grown", [0.55, 0.95])
def test_first_counted_period_reports_its_swing(grown):
    # The first period after the delay grows to a fraction of the settled swing of 0.8 V peak to peak.
    time, supply, level, phase = staircase([10e6] * 11, delay=120e-9)
    first = tuning.rising_crossings(time, phase)[0]
    phase = np.where(time < first + 100e-9, phase * grown, phase)
    start, swing = tuning.counted_periods(time, supply, phase, 0.8)
    assert swing == pytest.approx(grown, abs=0.02)
    assert start == pytest.approx(first + 300e-9 - 0.9e-9, abs=1e-9)


def test_period_under_half_swing_is_not_the_first_counted():
    time, supply, level, phase = staircase([10e6] * 11, delay=120e-9)
    first = tuning.rising_crossings(time, phase)[0]
    phase = np.where(time < first + 100e-9, phase * 0.45, phase)
    start, swing = tuning.counted_periods(time, supply, phase, 0.8)
    assert swing == pytest.approx(1.0, abs=0.02)
    assert start == pytest.approx(first + 400e-9 - 0.9e-9, abs=1e-9)


def test_ring_that_never_starts_fails():
    time, supply, level, phase = staircase([10e6] * 11)
    with pytest.raises(tuning.TuningError, match="no 3 full periods"):
        tuning.start_time(time, supply, phase * 0.1, 0.8)


@pytest.mark.parametrize("zero, stopped", [(150e-9, 40e-9), (40e-9, 150e-9)])
def test_the_worse_start_is_taken(tmp_path, zero, stopped):
    # The ring runs at 12 MHz from the first rising crossing after its delay;
    # the supply reaches 90% at 0.9 ns in the first run and is up from 0 in the second.
    write_run(tmp_path, delay_zero=zero, delay_stopped=stopped)
    figures, curves = tuning.analyse(tmp_path, TRIM)
    period = 1 / 12e6
    from_zero = (np.ceil(zero / period) + 3) * period - 0.9e-9
    from_stopped = (np.ceil(stopped / period) + 3) * period
    starts = [value for name, value in figures if name == "start_ns"]
    assert starts == pytest.approx([max(from_zero, from_stopped) * 1e9] * 2, abs=0.5)
    zero_starts = [value for name, value in figures if name == "start_zero_ns"]
    stopped_starts = [value for name, value in figures if name == "start_stopped_ns"]
    assert zero_starts == pytest.approx([from_zero * 1e9] * 2, abs=0.5)
    assert stopped_starts == pytest.approx([from_stopped * 1e9] * 2, abs=0.5)


@pytest.mark.parametrize("zero_top, stopped_top", [(250e-9, 60e-9), (60e-9, 250e-9)])
def test_a_late_start_at_the_highest_input_sets_the_start(tmp_path, zero_top, stopped_top):
    # At 30 MHz each start ends three periods after its first rising crossing.
    write_run(tmp_path, delay_zero_top=zero_top, delay_stopped_top=stopped_top)
    figures, curves = tuning.analyse(tmp_path, TRIM)
    period = 1 / 30e6
    from_zero = (np.ceil(zero_top / period) + 3) * period - 0.9e-9
    from_stopped = (np.ceil(stopped_top / period) + 3) * period
    found = dict(figures)
    assert found["start_zero_top_ns"] == pytest.approx(from_zero * 1e9, abs=0.5)
    assert found["start_stopped_top_ns"] == pytest.approx(from_stopped * 1e9, abs=0.5)
    assert found["start_ns"] == pytest.approx(max(from_zero, from_stopped) * 1e9, abs=0.5)


def test_ring_stuck_at_the_highest_input_fails(tmp_path):
    write_run(tmp_path)
    table = tuning.read_waveform(tmp_path / "stopped_top.data")
    table["phase_b"] = table["phase_b"] * 1e-3
    write_table(tmp_path / "stopped_top.data", table)
    with pytest.raises(tuning.TuningError, match="no 3 full periods"):
        tuning.analyse(tmp_path, TRIM)


# FILES

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_search(folder, trim, held=2):
    """One search run per code 0 to bits, the held code on the target and the others 1% a code from it."""
    codes = np.arange(trim.bits + 1)
    frequencies = trim.target_mhz * 1e6 * (1 + 0.01 * (held - codes))
    write_table(folder / "search.data", {"run": codes + 1, "code_a": codes, "f_a": frequencies, "code_b": codes, "f_b": frequencies})
    write_held(folder, held, held)


def write_held(folder, code_a, code_b):
    (folder / "held.data").write_text(f"code_a code_b\n{code_a} {code_b}\n")


def write_start(path, frequency, delay, ramped):
    """One start of both instances, the supply ramped from 0 V or up from the start."""
    time, supply, level, phase = staircase([frequency], delay=delay, dwell=200e-9)
    if not ramped:
        supply = np.full_like(time, 1.2)
    write_table(path, {"time": time, "vdd": supply, "phase_a": phase, "phase_b": phase})


def write_run(folder, delay_zero=0.0, delay_stopped=0.0, trim=TRIM, delay_zero_top=0.0, delay_stopped_top=0.0):
    write_search(folder, trim)
    frequencies = np.linspace(12e6, 30e6, 11)
    time, supply, level, phase = staircase(frequencies, delay=delay_zero, startup=600e-9)
    write_table(folder / "tuning.data", {"time": time, "vdd": supply, "vin": level, "phase_a": phase, "phase_b": phase})
    write_start(folder / "stopped.data", 12e6, delay_stopped, ramped=False)
    write_start(folder / "start_top.data", 30e6, delay_zero_top, ramped=True)
    write_start(folder / "stopped_top.data", 30e6, delay_stopped_top, ramped=False)


def test_command_prints_figures_and_writes_curves(tmp_path, capsys):
    design = params.load(DESIGN)
    write_run(tmp_path, trim=design.control.trim)
    assert tuning.main([str(tmp_path), "--design", str(DESIGN)]) == 0
    printed = capsys.readouterr().out.splitlines()
    figures = [line.split(" = ") for line in printed]
    names = [name for name, value in figures]
    for name in ("trim_code", "trim_mhz", "trim_offset_pct", "trim_spread_pct", "fmin_mhz", "error_pct", "odd_pct", "start_ns"):
        assert names.count(name) == 2
    assert [float(value) for name, value in figures if name == "trim_mhz"] == pytest.approx([design.control.trim.target_mhz] * 2)
    curves = (tmp_path / "curves.data").read_text().splitlines()
    assert curves[0] == "vin f_a_mhz f_b_mhz" and len(curves) == 12


@pytest.mark.parametrize("name", ["stopped.data", "start_top.data", "stopped_top.data", "search.data", "held.data"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path, trim=params.load(DESIGN).control.trim)
    (tmp_path / name).unlink()
    assert tuning.main([str(tmp_path), "--design", str(DESIGN)]) == 1
    assert f"{name}: cannot read" in capsys.readouterr().err


def test_missing_design_fails(tmp_path, capsys):
    write_run(tmp_path)
    assert tuning.main([str(tmp_path), "--design", str(tmp_path / "none.toml")]) == 1
    assert "cannot read the parameter file" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match=r"garbled_tuning.data:3:"):
        tuning.read_table(CASES / "garbled_tuning.data")


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "tuning.data").read_text().replace("phase_b", "phase_c", 1)
    (tmp_path / "tuning.data").write_text(text)
    with pytest.raises(tuning.TuningError, match="no column phase_b"):
        tuning.analyse(tmp_path, TRIM)


# TRIM SEARCH

def search_case(folder, case, code_a, code_b):
    shutil.copy(CASES / case, folder / "search.data")
    write_held(folder, code_a, code_b)
    searches = tuning.read_search(folder, TRIM)
    return [tuning.held_reading(name, searches[name], TRIM).offset_pct for name in tuning.INSTANCES]


@pytest.mark.parametrize("case, code_a, offset", [
    ("search_inside_high.data", 20, 2.99),
    ("search_inside_low.data", 21, -2.99),
])
def test_search_just_inside_the_window_holds(tmp_path, case, code_a, offset):
    offsets = search_case(tmp_path, case, code_a, 20)
    assert offsets == pytest.approx([offset, 100 * (27.2 - 27) / 27], abs=1e-4)


@pytest.mark.parametrize("case, code_a, offset", [
    ("search_past_high.data", 20, r"\+3\.01%"),
    ("search_past_low.data", 21, r"-3\.01%"),
])
def test_search_just_past_the_window_fails(tmp_path, case, code_a, offset):
    with pytest.raises(tuning.TuningError, match=rf"instance a: .*{offset} .*control\.trim\.window_pct"):
        search_case(tmp_path, case, code_a, 20)


def test_nearer_code_is_held_whichever_side_it_lies(tmp_path):
    # Instance a: code 20 is 0.3 MHz and 21 0.5 MHz from the target; instance b the other way.
    offsets = search_case(tmp_path, "search_nearest.data", 20, 21)
    assert offsets == pytest.approx([100 * 0.3 / 27, -100 * 0.3 / 27], rel=1e-6)


@pytest.mark.parametrize("code_a, code_b, wrong", [(21, 21, "a: the held code 21"), (20, 20, "b: the held code 20")])
def test_farther_code_fails(tmp_path, code_a, code_b, wrong):
    with pytest.raises(tuning.TuningError, match=f"{wrong} .* is nearer the target"):
        search_case(tmp_path, "search_nearest.data", code_a, code_b)


def test_code_read_twice_past_the_spread_bound_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match=r"instance a: code 20 reads 27\.0300 to 27\.0800 MHz, a spread of 0\.1852%"):
        search_case(tmp_path, "search_read_twice.data", 20, 20)


@pytest.mark.parametrize("name", tuning.INSTANCES)
def test_code_read_twice_just_past_the_spread_bound_fails_in_either_order(tmp_path, name):
    # Code 20 reads 27.0300 then 27.0436 MHz for instance a and the other way for b.
    shutil.copy(CASES / "search_spread_past.data", tmp_path / "search.data")
    write_held(tmp_path, 20, 20)
    searches = tuning.read_search(tmp_path, TRIM)
    with pytest.raises(tuning.TuningError, match=rf"instance {name}: code 20 reads 27\.0300 to 27\.0436 MHz, a spread of 0\.0504%"):
        tuning.held_reading(name, searches[name], TRIM)


def test_code_read_twice_inside_the_bound_counts_by_its_nearer_reading(tmp_path):
    # Code 20 reads 27.0300 then 27.0432 MHz for instance a and the other way
    # for b; the held code's own other reading is no rival.
    offsets = search_case(tmp_path, "search_spread_inside.data", 20, 20)
    assert offsets == pytest.approx([100 * 0.03 / 27] * 2, rel=1e-6)


@pytest.mark.parametrize("name", tuning.INSTANCES)
def test_other_code_nearer_than_a_code_read_twice_fails(tmp_path, name):
    text = (CASES / "search_spread_inside.data").read_text().replace("5 21 2.65000E+07 21 2.65000E+07", "5 21 2.70290E+07 21 2.70290E+07")
    (tmp_path / "search.data").write_text(text)
    write_held(tmp_path, 20, 20)
    searches = tuning.read_search(tmp_path, TRIM)
    with pytest.raises(tuning.TuningError, match=f"{name}: the held code 20 runs at 27.0300 MHz, code 21 at 27.0290 MHz is nearer"):
        tuning.held_reading(name, searches[name], TRIM)


def test_sample_18_search_holds_its_code(tmp_path):
    # Runs 4 to 7 of instance a as issue 26 gives them for sample 18 on
    # b23ef91, with b reading code 44 in the other order. Runs 1 to 3 keep the
    # codes that the search order fixes, with frequencies written here.
    trim = SimpleNamespace(weights=(1, 2, 4, 8, 16, 32), bits=6, codes=64, target_mhz=27.0, window_pct=3.0)
    shutil.copy(CASES / "search_sample18.data", tmp_path / "search.data")
    write_held(tmp_path, 44, 44)
    searches = tuning.read_search(tmp_path, trim)
    offsets = [tuning.held_reading(name, searches[name], trim).offset_pct for name in tuning.INSTANCES]
    assert offsets == pytest.approx([100 * 0.0699 / 27] * 2, rel=1e-6)


def test_held_code_that_was_never_measured_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match="held code 19 was not measured"):
        search_case(tmp_path, "search_nearest.data", 19, 21)


def test_code_out_of_range_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match=r"search.data: code 32 .* 0 to 31 of control\.trim\.weights"):
        search_case(tmp_path, "search_code_range.data", 20, 20)


@pytest.mark.parametrize("code", [-1, 32, 20.5])
def test_held_code_out_of_range_fails(tmp_path, code):
    with pytest.raises(tuning.TuningError, match=r"held.data: code .* control\.trim\.weights"):
        search_case(tmp_path, "search_nearest.data", code, 21)


@pytest.mark.parametrize("text, message", [
    ("code_a code_b\n2x 21\n", r"held.data:2:"),
    ("code_a code_b\n20 21\n20 21\n", "2 rows, one held code per instance"),
    ("code_a\n20\n", "no column code_b"),
])
def test_garbled_held_codes_fail(tmp_path, text, message):
    shutil.copy(CASES / "search_nearest.data", tmp_path / "search.data")
    (tmp_path / "held.data").write_text(text)
    with pytest.raises(tuning.TuningError, match=message):
        tuning.read_search(tmp_path, TRIM)


def test_search_with_a_run_short_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match="5 search runs, a search of 5 bits makes 6"):
        search_case(tmp_path, "search_short.data", 20, 21)


def test_garbled_search_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match=r"search.data:4:"):
        search_case(tmp_path, "garbled_search.data", 20, 20)


def test_missing_search_fails(tmp_path):
    write_held(tmp_path, 20, 20)
    with pytest.raises(tuning.TuningError, match="search.data: cannot read"):
        tuning.read_search(tmp_path, TRIM)


def test_search_without_a_frequency_column_fails(tmp_path):
    text = (CASES / "search_nearest.data").read_text().replace("f_b", "frequency_b", 1)
    (tmp_path / "search.data").write_text(text)
    write_held(tmp_path, 20, 21)
    with pytest.raises(tuning.TuningError, match="no column f_b"):
        tuning.read_search(tmp_path, TRIM)


# DECK

DECK = ROOT / "benches" / "tuning.sp"


def deck_parameters():
    return parameters(DECK.read_text())


def test_deck_spans_the_full_scale_of_the_parameter_set():
    design = params.load(DESIGN)
    values = deck_parameters()
    assert float(values["vlow"]) == pytest.approx(design.input.lowest)
    assert float(values["vhigh"]) == pytest.approx(design.input.highest)


def test_deck_settles_at_least_as_long_as_the_analysis_skips():
    settle = deck_parameters()["settle"]
    assert settle.endswith("n") and float(settle[:-1]) * 1e-9 >= tuning.SETTLE


def test_deck_searches_for_the_target_of_the_parameter_set():
    trim = params.load(DESIGN).control.trim
    values = deck_parameters()
    assert float(values["target"]) == pytest.approx(trim.target_mhz * 1e6)


def test_deck_measures_every_code_inside_the_window():
    # A search run reads a ring under slowest as 0 Hz.
    trim = params.load(DESIGN).control.trim
    slowest = float(deck_parameters()["slowest"])
    assert slowest < trim.target_mhz * 1e6 * (1 - trim.window_pct / 100)


def test_deck_searches_every_bit_of_the_parameter_set():
    trim = params.load(DESIGN).control.trim
    loops = [line.split()[2:] for line in DECK.read_text().splitlines() if line.startswith("foreach weight ")]
    assert loops == [[str(weight) for weight in reversed(trim.weights)] + ["0"]]


def test_deck_wires_each_trim_pin_of_vco_core():
    design = params.load(DESIGN)
    lines = DECK.read_text().splitlines()
    ports = netlist.core_ports(design)
    for name in tuning.INSTANCES:
        instance = next(line.split() for line in lines if line.startswith(f"X{name} "))
        assert instance[-1] == "vco_core" and len(instance) - 2 == len(ports)
        pins = dict(zip(ports, instance[1:-1]))
        for bit in range(design.control.trim.bits):
            source = next(line.split(None, 3) for line in lines if line.startswith(f"Vt{name}{bit} "))
            assert source[1:3] == [pins[f"trim{bit}"], "0"]
            assert source[3] == f"{{vdd*bit(code_{name}, {bit})}}"


# SECOND CALCULATION

SWEEP = ROOT / "benches" / "trim_sweep.sp"


def test_sweep_runs_the_search_conditions_of_the_parameter_set():
    design = params.load(DESIGN)
    values = parameters(SWEEP.read_text())
    assert float(values["vmid"]) == pytest.approx(design.input.common_mode)
    assert float(values["target"]) == pytest.approx(design.control.trim.target_mhz * 1e6)


def test_sweep_covers_every_code_and_trim_pin():
    design = params.load(DESIGN)
    lines = SWEEP.read_text().splitlines()
    loops = [line.split()[2:] for line in lines if line.startswith("foreach level ")]
    assert loops == [[str(code) for code in range(design.control.trim.codes)]]
    instance = next(line.split() for line in lines if line.startswith("Xcore "))
    ports = netlist.core_ports(design)
    assert instance[-1] == "vco_core" and len(instance) - 2 == len(ports)
    pins = dict(zip(ports, instance[1:-1]))
    for bit in range(design.control.trim.bits):
        source = next(line.split(None, 3) for line in lines if line.startswith(f"Vt{bit} "))
        assert source[1:] == [pins[f"trim{bit}"], "0", f"{{vdd*bit(code, {bit})}}"]
