import numpy as np
import pytest

from conftest import DESIGN, ROOT, deck_parameters
from terraphase import params, trap

STEP = 0.05e-9


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def starts(rows):
    """trap.data columns from rows of (vin, odd, swing), vhold 0.6 V, 80 ns for three periods where it runs."""
    vin, odd, swing = (np.array(column, dtype=float) for column in zip(*rows))
    periods = np.where(swing > 0.01, 80e-9, 0.0)
    return {"vin": vin, "odd": odd, "vhold": np.full_like(vin, 0.6), "swing": swing, "periods": periods}


def running(levels, frequencies, dwell=200e-9, swing=1.2):
    time = np.arange(0, dwell * len(levels), STEP)
    step = np.minimum((time // dwell).astype(int), len(levels) - 1)
    cycles = np.cumsum(np.asarray(frequencies)[step]) * STEP
    phase = swing / 2 * np.sin(2 * np.pi * cycles)
    return {"time": time, "vin": np.asarray(levels)[step], "phase": phase, "vctl": np.full_like(time, 0.6)}


def recovery(stuck_until, top=1.32, bottom=1.0, fall=2e-6, frequency=40e6):
    """A stuck ring at the top input that starts at stuck_until while the input falls from 400 ns."""
    time = np.arange(0, trap.FALL_FROM + fall + 100e-9, STEP)
    level = np.interp(time, [0, trap.FALL_FROM, trap.FALL_FROM + fall], [top, top, bottom])
    phase = 0.6 * np.sin(2 * np.pi * frequency * (time - stuck_until))
    phase[time < stuck_until] = -1e-4
    return {"time": time, "vin": level, "phase": phase, "vctl": np.full_like(time, 0.6)}


def write_run(folder, rows=None, stuck_until=None):
    rows = rows or [(1.0, 0, 1.2), (1.0, 1, 1.2), (1.02, 0, 1.2), (1.02, 1, 1.2)]
    write_table(folder / "trap.data", starts(rows))
    write_table(folder / "running.data", running([1.0, 1.02], [35e6, 36e6]))
    write_table(folder / "recovery.data", recovery(stuck_until if stuck_until is not None else 0.0))


# STOPPED STARTS

@pytest.mark.parametrize("rows", [
    [(1.12, 0, 1.2), (1.12, 1, 1.2), (1.14, 0, 1e-3), (1.14, 1, 1.2), (1.16, 1, 1e-3)],
    [(1.16, 1, 1e-3), (1.14, 1, 1.2), (1.14, 0, 1e-3), (1.12, 1, 1.2), (1.12, 0, 1.2)],
])
def test_lowest_stuck_input_is_the_trap_in_either_order(rows):
    found = dict(trap.trap_figures(starts(rows), top=1.0))
    assert found["trap_vin"] == pytest.approx(1.14)
    assert found["trap_margin_mv"] == pytest.approx(140.0)
    assert found["stuck_starts"] == 2


@pytest.mark.parametrize("swing, stuck", [(0.59, True), (0.61, False)])
def test_swing_just_under_vctl_counts_as_stuck(swing, stuck):
    found = dict(trap.trap_figures(starts([(1.0, 0, 1.2), (1.1, 0, swing)]), top=1.0))
    assert ("trap_vin" in found) == stuck


def test_start_without_three_periods_is_stuck_whatever_its_swing():
    table = starts([(1.0, 0, 1.2), (1.1, 0, 1.2)])
    table["periods"][1] = 0.0
    assert dict(trap.trap_figures(table, top=1.0))["trap_vin"] == pytest.approx(1.1)


def test_free_ring_reports_the_highest_input():
    found = dict(trap.trap_figures(starts([(1.0, 0, 1.2), (1.32, 1, 1.2)]), top=1.0))
    assert "trap_vin" not in found and found["free_up_to_vin"] == pytest.approx(1.32)


# RUNNING RING

def test_running_frequency_on_each_step():
    table = running([1.0, 1.02, 1.04], [35e6, 36e6, 0.0])
    found = trap.running_frequencies(table, "running.data")
    assert [value for value, hertz in found] == pytest.approx([1.0, 1.02, 1.04])
    assert [hertz for value, hertz in found] == pytest.approx([35e6, 36e6, 0.0], rel=1e-4)


# RECOVERY

def test_recovery_input_is_read_where_the_ring_starts_again():
    # The input falls by 0.32 V in 2 us, so 1.2 us after the fall begins it stands at 1.128 V.
    table = recovery(stuck_until=trap.FALL_FROM + 1.2e-6)
    assert trap.recovery_input(table) == pytest.approx(1.32 - 0.32 * 0.6, abs=2e-3)


def test_running_ring_has_no_recovery():
    assert trap.recovery_input(recovery(stuck_until=0.0)) is None


def test_ring_that_never_starts_again_reads_as_stuck_down_to_the_last_input(tmp_path, capsys):
    assert np.isnan(trap.recovery_input(recovery(stuck_until=10e-6)))
    write_run(tmp_path, stuck_until=10e-6)
    assert trap.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["recovered"] == "0" and float(printed["stuck_down_to_vin"]) == pytest.approx(1.0)
    assert "recovery_vin" not in printed


def test_recovery_run_ending_before_the_fall_fails():
    table = recovery(stuck_until=0.0)
    short = {name: values[table["time"] < 300e-9] for name, values in table.items()}
    with pytest.raises(trap.TrapError, match="ends before 400 ns"):
        trap.recovery_input(short)


# FILES

def test_command_prints_the_figures(tmp_path, capsys):
    write_run(tmp_path, stuck_until=trap.FALL_FROM + 1.2e-6)
    assert trap.main([str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["running_1000mv_mhz"]) == pytest.approx(35.0, rel=1e-4)
    assert printed["stuck_at_supply"] == "1" and float(printed["recovery_vin"]) == pytest.approx(1.128, abs=2e-3)


@pytest.mark.parametrize("name", ["trap.data", "running.data", "recovery.data"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert trap.main([str(tmp_path)]) == 1
    assert f"{name}: cannot read" in capsys.readouterr().err


def test_garbled_line_fails(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "trap.data"
    path.write_text(path.read_text() + "1.04 0 0.6 stuck 0\n")
    assert trap.main([str(tmp_path)]) == 1
    assert "trap.data:6:" in capsys.readouterr().err


def test_wrong_columns_fail(tmp_path, capsys):
    write_run(tmp_path)
    path = tmp_path / "trap.data"
    path.write_text(path.read_text().replace("vhold", "hold", 1))
    assert trap.main([str(tmp_path)]) == 1
    assert "are not" in capsys.readouterr().err


# DECK

def test_deck_holds_the_top_of_the_full_scale_and_the_code():
    design = params.load(DESIGN)
    values = deck_parameters((ROOT / "benches" / "trap.sp").read_text())
    assert float(values["vhigh"]) == pytest.approx(design.input.highest)
    assert int(values["code"]) == design.control.trim.code


def test_deck_staircase_reaches_the_highest_corner_supply():
    text = (ROOT / "benches" / "trap.sp").read_text()
    values = deck_parameters(text)
    steps = text.count("*dwell+edge}")
    # The deck's levels parameter at the highest corner supply.
    assert steps >= int((1.32 - float(values["vhigh"])) / 0.02 + 1e-6)
    assert values["vstep"] == "20m"
