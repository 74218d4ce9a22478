import math
import re
import shutil

import numpy as np
import pytest

from conftest import CASES, DESIGN, ROOT, deck_parameters as parameters
from terraphase import escape, netlist, params, spacing

SPACING_DECK = ROOT / "benches" / "phase_spacing.sp"
START_DECK = ROOT / "benches" / "start_nodes.sp"

# A ring of 8 stages at 31.25 MHz, so that the ideal step is 2 ns.
STAGES = 8
PERIOD = 32e-9
STEP = PERIOD / (2 * STAGES)
EDGE = 100e-12
SWING = 0.5
FIRST = 1e-9


@pytest.fixture(scope="module")
def design():
    return params.load(DESIGN)


# SYNTHETIC RING
# Every phase is a trapezoid whose edges last EDGE. The rows hold every corner
# of every phase, so each pair is linear between rows and its crossings read
# back exactly.

def corners(rises, falls):
    points = [(t - EDGE / 2, 0.0) for t in rises] + [(t + EDGE / 2, SWING) for t in rises]
    points += [(t - EDGE / 2, SWING) for t in falls] + [(t + EDGE / 2, 0.0) for t in falls]
    return sorted(points)


def ring(folder, periods=24, moves=None, late_n=None, glitch=None):
    """A ring at exact spacing; moves shifts a pair's edge, (sense, k) to seconds,
    late_n shifts every edge of n_k alone, k to seconds, and glitch puts a
    300 ps dip into stage k's pair in its first high half period."""
    moves, late_n = moves or {}, late_n or {}
    end = FIRST + periods * PERIOD + PERIOD / 2
    count = np.arange(-1, periods + 2)
    waves = {}
    for k in range(STAGES):
        start = FIRST + (k * (PERIOD / 2 + STEP)) % PERIOD
        rises = start + count * PERIOD + moves.get(("rise", k), 0.0)
        falls = start + PERIOD / 2 + count * PERIOD + moves.get(("fall", k), 0.0)
        p_rises, p_falls = list(rises), list(falls)
        n_rises, n_falls = list(falls + late_n.get(k, 0.0)), list(rises + late_n.get(k, 0.0))
        if glitch == k:
            dip = rises[2] + PERIOD / 4
            p_falls.append(dip)
            p_rises.append(dip + 300e-12)
            n_rises.append(dip)
            n_falls.append(dip + 300e-12)
        waves[f"p{k}"] = corners(p_rises, p_falls)
        waves[f"n{k}"] = corners(n_rises, n_falls)
    # Corners of different phases that meet differ in the last bits, so the rows sit on a 1 fs grid.
    grid = np.unique(np.round([0.0, end, *(t for points in waves.values() for t, _ in points if 0 < t < end)], 15))
    columns = {"time": np.array(grid)}
    for name in [f"p{k}" for k in range(STAGES)] + [f"n{k}" for k in range(STAGES)]:
        times, levels = zip(*waves[name])
        columns[name] = np.interp(grid, times, levels)
    write(folder / spacing.DATA, columns)
    return folder


def write(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.15g}" for value in row) for row in rows) + "\n")


def spacing_figures(folder, capsys):
    assert spacing.main([str(folder)]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def spacing_failure(folder, capsys):
    assert spacing.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("spacing: ") and str(folder / spacing.DATA) in error
    return error


# SPACING FIGURES

def test_exact_ring_reads_zero(tmp_path, capsys):
    found = spacing_figures(ring(tmp_path), capsys)
    edges = [value for name, value in found.items() if re.fullmatch(r"spacing_(rise|fall)_\d_ps", name)]
    assert len(edges) == 2 * STAGES
    assert max(abs(value) for value in edges) < 0.1
    assert found["spacing_worst_ps"] < 0.1 and found["spacing_rms_ps"] < 0.1


def test_frequency_is_one_over_the_period(tmp_path, capsys):
    # 1 / 32 ns = 31.25 MHz
    assert spacing_figures(ring(tmp_path), capsys)["spacing_freq_mhz"] == pytest.approx(31.25, abs=1e-6)


def test_figures_print_in_order(tmp_path, capsys):
    assert spacing.main([str(ring(tmp_path))]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    edges = [f"spacing_{sense}_{k}_ps" for k in range(STAGES) for sense in ("rise", "fall")]
    assert names == ["spacing_freq_mhz", "spacing_worst_ps", "spacing_worst_pct", "spacing_rms_ps", *edges]


def test_one_moved_edge_reads_back(tmp_path, capsys):
    # Stage 3's rise 64 ps late: the mean of the 16 edges is 4 ps, so the edge
    # reads 60 ps and every other -4 ps. rms = sqrt((60^2 + 15 * 4^2) / 16) =
    # sqrt(240) = 15.49 ps, and 60 ps is 3% of the 2 ns step.
    found = spacing_figures(ring(tmp_path, moves={("rise", 3): 64e-12}), capsys)
    assert found["spacing_rise_3_ps"] == pytest.approx(60.0, abs=0.01)
    assert found["spacing_fall_3_ps"] == pytest.approx(-4.0, abs=0.01)
    assert found["spacing_rise_0_ps"] == pytest.approx(-4.0, abs=0.01)
    assert found["spacing_worst_ps"] == pytest.approx(60.0, abs=0.01)
    assert found["spacing_worst_pct"] == pytest.approx(3.0, abs=1e-3)
    assert found["spacing_rms_ps"] == pytest.approx(math.sqrt(240), abs=0.01)


@pytest.mark.parametrize("rise, fall, worst_edge", [
    # +40 and -25 ps: the mean is 15/16 ps, so 39.0625 and -25.9375 ps
    (40e-12, -25e-12, "spacing_rise_2_ps"),
    # +25 and -40 ps: the mean is -15/16 ps, so 25.9375 and -39.0625 ps
    (25e-12, -40e-12, "spacing_fall_5_ps"),
])
def test_larger_of_two_moved_edges_is_the_worst(tmp_path, capsys, rise, fall, worst_edge):
    found = spacing_figures(ring(tmp_path, moves={("rise", 2): rise, ("fall", 5): fall}), capsys)
    mean = (rise + fall) / (2 * STAGES)
    assert found["spacing_rise_2_ps"] == pytest.approx((rise - mean) * 1e12, abs=0.01)
    assert found["spacing_fall_5_ps"] == pytest.approx((fall - mean) * 1e12, abs=0.01)
    assert found["spacing_worst_ps"] == pytest.approx(39.0625, abs=0.01)
    assert abs(found[worst_edge]) == pytest.approx(39.0625, abs=0.01)


@pytest.mark.parametrize("periods, whole", [(20, True), (19, False)])
def test_twenty_whole_periods_are_needed(tmp_path, capsys, periods, whole):
    folder = ring(tmp_path, periods=periods)
    if whole:
        assert spacing_figures(folder, capsys)["spacing_worst_ps"] < 0.1
    else:
        assert "the ring makes 19 whole periods in the hold, the spacing needs 20" in spacing_failure(folder, capsys)


def test_stopped_ring_fails(tmp_path, capsys):
    columns = {"time": np.array([0.0, 1e-9, 2e-9])}
    for name in [f"p{k}" for k in range(STAGES)] + [f"n{k}" for k in range(STAGES)]:
        columns[name] = np.full(3, SWING / 2)
    write(tmp_path / spacing.DATA, columns)
    assert "the ring makes 0 whole periods" in spacing_failure(tmp_path, capsys)


# ANTIPHASE

def test_ring_with_p_and_n_a_quarter_period_apart_fails(tmp_path, capsys):
    folder = ring(tmp_path, late_n={k: PERIOD / 4 for k in range(STAGES)})
    error = spacing_failure(folder, capsys)
    assert "stage 0: n0 falls 8000.0 ps from p0's rise on average" in error and "not in antiphase" in error


@pytest.mark.parametrize("late, inside", [(0.995 * STEP, True), (1.005 * STEP, False)])
def test_n_may_fall_up_to_one_step_from_p(tmp_path, capsys, late, inside):
    folder = ring(tmp_path, late_n={3: late})
    if inside:
        assert spacing.main([str(folder)]) == 0
    else:
        assert "stage 3: n3 falls 2010.0 ps from p3's rise" in spacing_failure(folder, capsys)


@pytest.mark.parametrize("late", [-1.005 * STEP, 1.005 * STEP])
def test_early_n_fails_like_a_late_one(tmp_path, capsys, late):
    assert "stage 6: n6 falls 2010.0 ps" in spacing_failure(ring(tmp_path, late_n={6: late}), capsys)


def test_extra_crossing_fails(tmp_path, capsys):
    assert "edge rise 4 crosses 25 times in 24 whole periods" in spacing_failure(ring(tmp_path, glitch=4), capsys)


# SPACING INPUT

def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in spacing_failure(tmp_path, capsys)


@pytest.mark.parametrize("name, message", [
    ("spacing_empty.data", "empty"),
    ("spacing_garbled.data", r"spacing\.data:4: could not convert"),
    ("spacing_short_row.data", r"spacing\.data:3: 16 fields where the header names 17"),
    ("spacing_missing_column.data", "are not time and the phases"),
    ("spacing_not_finite.data", "p7 is not finite"),
    ("spacing_time_falls.data", "time does not rise"),
])
def test_bad_file_fails(tmp_path, capsys, name, message):
    shutil.copy(CASES / name, tmp_path / spacing.DATA)
    assert re.search(message, spacing_failure(tmp_path, capsys))


# SYNTHETIC START
# vctl rises to 0.6 V in 5 ns. |p0 - n0| leaves 0 at 100 ns and reaches 0.4 V
# at 110 ns, so half of a 0.6 V settled swing falls at 107.5 ns. The stall
# node rises from 10 to 40 ns and passes vctl / 2 at 25 ns.

VCTL = 0.6
END = 1000e-9
ESCAPE = 107.5e-9


def start(folder, high=0.6, low=0.6, period=100e-9, sign=1, bump=0.0, stall=True, stall_rise=(10e-9, 40e-9)):
    ns = 1e-9
    phase = [(0.0, 0.0), (100 * ns, 0.0), (110 * ns, sign * 0.4), (111 * ns, sign * high)]
    if bump:
        phase[1:1] = [(45 * ns, 0.0), (50 * ns, bump), (55 * ns, 0.0)]
    centre = 110 * ns + period / 2
    level = sign * high
    while centre < END:
        after = -low if level > 0 else high
        phase += [(centre - 0.5 * ns, level), (centre + 0.5 * ns, after)]
        level = after
        centre += period / 2
    # Every corner lies on the 0.5 ns grid.
    time = np.arange(round(END / (0.5 * ns)) + 1) * 0.5 * ns
    vctl = np.interp(time, [0, 5 * ns], [0, VCTL])
    columns = {"time": time, "vctl": vctl}
    if stall:
        columns["stall"] = np.interp(time, [0, stall_rise[0], stall_rise[1], 120 * ns, 200 * ns], [0, 0, VCTL, VCTL, 0])
    for name in escape.ring_nodes(STAGES):
        columns[name] = vctl / 2
    columns["phase"] = np.interp(time, *zip(*phase))
    write(folder / escape.DATA, columns)
    return folder


def escape_figures(folder, capsys, *options):
    assert escape.main(["figures", str(folder), *options]) == 0
    return {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def escape_failure(folder, capsys, *options):
    assert escape.main(["figures", str(folder), *options]) == 1
    error = capsys.readouterr().err
    assert error.startswith("escape: ") and str(folder / escape.DATA) in error
    return error


# START FIGURES

def test_known_escape_and_stall_times(tmp_path, capsys):
    found = escape_figures(start(tmp_path), capsys)
    assert found["escape_ns"] == pytest.approx(107.5, abs=1e-6)
    assert found["stall_ns"] == pytest.approx(25.0, abs=1e-6)
    assert found["settled_swing_mv"] == pytest.approx(600.0, abs=1e-6)
    assert list(found) == ["escape_ns", "stall_ns", "stall_passes", "settled_swing_mv"]
    assert found["stall_passes"] == 1


@pytest.mark.parametrize("sign", [1, -1])
def test_escape_counts_either_sign_of_the_pair(tmp_path, capsys, sign):
    assert escape_figures(start(tmp_path, sign=sign), capsys)["escape_ns"] == pytest.approx(107.5, abs=1e-6)


@pytest.mark.parametrize("high, low", [(0.6, 0.5), (0.5, 0.6)])
def test_settled_swing_is_the_larger_peak(tmp_path, capsys, high, low):
    # The pair reaches 0.4 V at 110 ns, so half of 0.6 V is reached at 107.5 ns.
    found = escape_figures(start(tmp_path, high=high, low=low), capsys)
    assert found["settled_swing_mv"] == pytest.approx(600.0, abs=1e-6)
    assert found["escape_ns"] == pytest.approx(107.5, abs=1e-6)


@pytest.mark.parametrize("bump, escaped", [(0.299, 107.5), (0.301, 45 + 5 * 0.3 / 0.301)])
def test_escape_is_the_first_reach_of_half_the_swing(tmp_path, capsys, bump, escaped):
    # The figure prints six digits.
    assert escape_figures(start(tmp_path, bump=bump), capsys)["escape_ns"] == pytest.approx(escaped, abs=1e-4)


def test_first_of_two_stall_passes_counts(tmp_path, capsys):
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    again = (table["time"] > 300e-9) & (table["time"] < 320e-9)
    table["stall"][again] = VCTL
    write(path, table)
    assert escape_figures(folder, capsys)["stall_ns"] == pytest.approx(25.0, abs=1e-6)


def test_core_without_stall_node_gives_the_escape(tmp_path, capsys):
    found = escape_figures(start(tmp_path, stall=False), capsys, "--no-stall")
    assert list(found) == ["escape_ns", "settled_swing_mv"]
    assert found["escape_ns"] == pytest.approx(107.5, abs=1e-6)


@pytest.mark.parametrize("after, escaped, stalled", [(100.0, 7.5, 230.25), (20.0, 87.5, 5.0)])
def test_times_count_from_the_input_arrival(tmp_path, capsys, after, escaped, stalled):
    # A second stall pass at 330.25 ns is the first one after 100 ns.
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    table["stall"] = np.where((table["time"] > 330e-9) & (table["time"] < 350e-9), VCTL, table["stall"])
    write(path, table)
    found = escape_figures(folder, capsys, "--after", str(after))
    assert found["escape_ns"] == pytest.approx(escaped, abs=1e-4)
    assert found["stall_ns"] == pytest.approx(stalled, abs=0.3)


def test_stall_node_that_rose_only_before_the_arrival_fails(tmp_path, capsys):
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    table["stall"] = np.where(table["time"] > 200e-9, 0.0, table["stall"])
    write(path, table)
    assert "never passes half of vctl from below after 200 ns" in escape_failure(folder, capsys, "--after", "200")


def test_arrival_before_the_record_is_refused(tmp_path, capsys):
    assert escape.main(["figures", str(start(tmp_path)), "--after", "-5"]) == 1
    assert "before the record" in capsys.readouterr().err


def test_stopped_start_counts_the_stall_passes_only(tmp_path, capsys):
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    table["stall"] = np.zeros_like(table["stall"])
    write(path, table)
    found = escape_figures(folder, capsys, "--kick-optional")
    assert list(found) == ["escape_ns", "stall_passes", "settled_swing_mv"]
    assert found["stall_passes"] == 0 and found["escape_ns"] == pytest.approx(107.5, abs=1e-6)


# START FAILURES

def test_ring_that_never_escapes_fails(tmp_path, capsys):
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    table["phase"] = 0.005 * np.sin(2 * np.pi * table["time"] / 100e-9)
    write(path, table)
    assert "|p0 - n0| reaches 5.0 mV in the last 400 ns against vctl at 600.0 mV, the ring never escaped" in escape_failure(folder, capsys)


@pytest.mark.parametrize("amplitude, running", [(0.301, True), (0.299, False)])
def test_settled_pair_needs_half_of_vctl(tmp_path, capsys, amplitude, running):
    folder = start(tmp_path, high=amplitude, low=amplitude)
    if running:
        assert escape_figures(folder, capsys)["settled_swing_mv"] == pytest.approx(301.0, abs=1e-6)
    else:
        assert "the ring never escaped" in escape_failure(folder, capsys)


@pytest.mark.parametrize("period, running", [(100e-9, True), (130e-9, False)])
def test_settled_pair_needs_three_whole_periods(tmp_path, capsys, period, running):
    # Rising crossings at 110 ns plus whole periods: 610 to 910 ns at 100 ns,
    # 630, 760 and 890 ns at 130 ns, in the last 400 ns from 600 ns.
    folder = start(tmp_path, period=period)
    if running:
        assert escape.main(["figures", str(folder)]) == 0
    else:
        assert "the pair makes 2 whole periods in the last 400 ns, a running ring makes 3" in escape_failure(folder, capsys)


def test_stall_node_that_never_rises_fails(tmp_path, capsys):
    folder = start(tmp_path, stall_rise=(10e-9, 40e-9))
    path = folder / escape.DATA
    table = escape.read(path)
    table["stall"] = np.zeros_like(table["time"])
    write(path, table)
    assert "the stall node never passes half of vctl from below" in escape_failure(folder, capsys)


def test_record_shorter_than_the_settled_stretch_fails(tmp_path, capsys):
    folder = start(tmp_path)
    path = folder / escape.DATA
    table = escape.read(path)
    write(path, {name: values[table["time"] <= 350e-9] for name, values in table.items()})
    assert "the record lasts 350.0 ns, the settled swing needs the last 400 ns" in escape_failure(folder, capsys)


@pytest.mark.parametrize("stall, options", [(False, []), (True, ["--no-stall"])])
def test_stall_column_must_match_the_core(tmp_path, capsys, stall, options):
    assert "are not time vctl" in escape_failure(start(tmp_path, stall=stall), capsys, *options)


def test_missing_start_file_fails(tmp_path, capsys):
    assert "cannot read" in escape_failure(tmp_path, capsys)


@pytest.mark.parametrize("name, message", [
    ("start_nodes_empty.data", "empty"),
    ("start_nodes_garbled.data", r"start_nodes\.data:4: could not convert"),
    ("start_nodes_short_row.data", r"start_nodes\.data:3: 19 fields where the header names 20"),
])
def test_bad_start_file_fails(tmp_path, capsys, name, message):
    shutil.copy(CASES / name, tmp_path / escape.DATA)
    assert re.search(message, escape_failure(tmp_path, capsys))


def test_plot_needs_a_label_per_run(tmp_path, capsys):
    assert escape.main(["plot", str(tmp_path), "--picture", str(tmp_path / "start.png")]) == 1
    assert "0 labels for 1 runs" in capsys.readouterr().err


# DECKS

@pytest.mark.parametrize("deck", [SPACING_DECK, START_DECK])
def test_deck_runs_the_ports_code_and_input_of_the_parameter_set(design, deck):
    text = deck.read_text()
    values = parameters(text)
    assert int(values["code"]) == design.control.trim.code
    assert float(values["vin"]) == pytest.approx(design.input.common_mode)
    instance = re.search(r"^Xa (.*) vco_core$", text, re.M)
    assert instance and ["vss" if node == "0" else node for node in instance.group(1).split()] == netlist.core_ports(design)
    for pin in netlist.trim_pins(design):
        b = int(pin[4:])
        assert re.search(rf"^Vtrim{b} {pin} 0 {{vdd\*bit\(code, {b}\)}}$", text, re.M), f"{deck.name} does not drive {pin} from bit {b}"


@pytest.mark.parametrize("deck", [SPACING_DECK, START_DECK])
def test_deck_loads_every_buffered_phase(design, deck):
    text = deck.read_text()
    assert parameters(text)["load"] == "2.5f"
    for k in range(design.stages):
        for side in "pn":
            assert re.search(rf"^C\S+ {side}{k} 0 {{load}}$", text, re.M), f"{deck.name}: {side}{k} carries no load"


@pytest.mark.parametrize("deck", [SPACING_DECK, START_DECK])
def test_bit_function_gives_the_binary_digits(design, deck):
    match = re.search(r"^\.func bit\(value, k\) \{(.*)\}$", deck.read_text(), re.M)
    assert match
    expression = match.group(1).replace("pow", "math.pow").replace("floor", "math.floor")
    for code in range(design.control.trim.codes):
        digits = [eval(expression, {"math": math, "value": code, "k": k}) for k in range(design.control.trim.bits)]
        assert digits == [(code >> k) & 1 for k in range(design.control.trim.bits)]


@pytest.mark.parametrize("deck", [SPACING_DECK, START_DECK])
def test_code_and_input_change_by_one_expression_each(deck):
    # The run recipe sets both by sed on their own .param lines.
    text = deck.read_text()
    assert len(re.findall(r"^\.param code=\d+$", text, re.M)) == 1
    assert len(re.findall(r"^\.param vin=[0-9.]+$", text, re.M)) == 1


def test_spacing_deck_writes_the_phases_that_the_post_reads(design):
    written = re.search(rf"^wrdata {re.escape(spacing.DATA)} (.*)$", SPACING_DECK.read_text(), re.M)
    assert written and written.group(1).split() == [f"{side}{k}" for side in "pn" for k in range(design.stages)]


def test_spacing_hold_gives_twenty_periods_at_20_mhz():
    hold = parameters(SPACING_DECK.read_text())["hold"]
    assert hold.endswith("u") and float(hold[:-1]) * 1e-6 * 20e6 >= spacing.MIN_PERIODS + 1


def test_start_deck_writes_the_nodes_that_the_figures_read(design):
    text = START_DECK.read_text()
    written = re.findall(rf"^\s*wrdata {re.escape(escape.DATA)} (.*)$", text, re.M)
    nodes = escape.ring_nodes(design.stages)
    assert [line.split() for line in written] == [["vctl", "stall", *nodes, "phase"], ["vctl", *nodes, "phase"]]
    for name in nodes:
        assert re.search(rf"^let {name} = v\(xa\.{name}\)$", text, re.M), f"{name} is not the core's node"


def test_start_deck_outlasts_the_picture_and_the_settled_stretch():
    stop = parameters(START_DECK.read_text())["stop"]
    assert stop.endswith("u") and float(stop[:-1]) * 1e-6 >= escape.PICTURE_SPAN + escape.SETTLED
