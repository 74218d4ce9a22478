import numpy as np
import pytest

from conftest import CASES
from terraphase import tuning

STEP = 0.2e-9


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


def test_ring_that_never_starts_fails():
    time, supply, level, phase = staircase([10e6] * 11)
    with pytest.raises(tuning.TuningError, match="no 3 full periods"):
        tuning.start_time(time, supply, phase * 0.1, 0.8)


@pytest.mark.parametrize("zero, stopped", [(150e-9, 40e-9), (40e-9, 150e-9)])
def test_the_worse_start_is_taken(tmp_path, zero, stopped):
    # The ring runs at 12 MHz from the first rising crossing after its delay;
    # the supply reaches 90% at 0.9 ns in the first run and is up from 0 in the second.
    write_run(tmp_path, delay_zero=zero, delay_stopped=stopped)
    figures, curves = tuning.analyse(tmp_path)
    period = 1 / 12e6
    from_zero = (np.ceil(zero / period) + 3) * period - 0.9e-9
    from_stopped = (np.ceil(stopped / period) + 3) * period
    starts = [value for name, value in figures if name == "start_ns"]
    assert starts == pytest.approx([max(from_zero, from_stopped) * 1e9] * 2, abs=0.5)


# FILES

def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_run(folder, delay_zero=0.0, delay_stopped=0.0):
    frequencies = np.linspace(12e6, 30e6, 11)
    time, supply, level, phase = staircase(frequencies, delay=delay_zero, startup=600e-9)
    write_table(folder / "tuning.data", {"time": time, "vdd": supply, "vin": level, "phase_a": phase, "phase_b": phase})
    time, supply, level, phase = staircase([12e6], delay=delay_stopped, dwell=200e-9)
    supply = np.full_like(time, 1.2)
    write_table(folder / "stopped.data", {"time": time, "vdd": supply, "phase_a": phase, "phase_b": phase})


def test_command_prints_figures_and_writes_curves(tmp_path, capsys):
    write_run(tmp_path)
    assert tuning.main([str(tmp_path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    names = [line.split(" = ")[0] for line in printed]
    assert names.count("fmin_mhz") == 2 and names.count("start_ns") == 2
    curves = (tmp_path / "curves.data").read_text().splitlines()
    assert curves[0] == "vin f_a_mhz f_b_mhz" and len(curves) == 12


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "stopped.data").unlink()
    assert tuning.main([str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path):
    with pytest.raises(tuning.TuningError, match=r"garbled_tuning.data:3:"):
        tuning.read_table(CASES / "garbled_tuning.data")


def test_missing_column_fails(tmp_path):
    write_run(tmp_path)
    text = (tmp_path / "tuning.data").read_text().replace("phase_b", "phase_c", 1)
    (tmp_path / "tuning.data").write_text(text)
    with pytest.raises(tuning.TuningError, match="no column phase_b"):
        tuning.analyse(tmp_path)


# DECK

def deck_parameters():
    from conftest import ROOT

    values = {}
    for line in (ROOT / "benches" / "tuning.sp").read_text().splitlines():
        if line.startswith(".param "):
            for item in line.split()[1:]:
                name, _, value = item.partition("=")
                values[name] = value
    return values


def test_deck_spans_the_full_scale_of_the_parameter_set():
    from conftest import DESIGN
    from terraphase import params

    design = params.load(DESIGN)
    values = deck_parameters()
    assert float(values["vlow"]) == pytest.approx(design.input.lowest)
    assert float(values["vhigh"]) == pytest.approx(design.input.highest)


def test_deck_settles_at_least_as_long_as_the_analysis_skips():
    settle = deck_parameters()["settle"]
    assert settle.endswith("n") and float(settle[:-1]) * 1e-9 >= tuning.SETTLE
