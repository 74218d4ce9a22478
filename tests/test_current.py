import math
import re
import shutil
import tomllib

import pytest

from conftest import CASES, DESIGN, ROOT, deck_parameters as parameters
from terraphase import current, netlist, params

DECK = ROOT / "benches" / "current.sp"


def case(folder, name):
    shutil.copy(CASES / name, folder / current.DATA)
    return folder


def printed(folder, capsys):
    assert current.main([str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    found = {}
    for line in lines:
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return [line.split(" = ")[0] for line in lines], found


# PAIR SUMS

def test_sums_of_the_halves_against_a_hand_calculation(tmp_path, capsys):
    # idd 38, 40 and 43.5 uA: full scale 38 + 43.5 = 81.5, zero 2 * 40 = 80.
    # iin 25.5, 31 and 36.25 uA: full scale 61.75, zero 62.
    # A doubled end (76 or 87, 51 or 72.5) or the middle in place of an end
    # (78 or 83.5, 56.5 or 67.25) reads apart from both.
    names, found = printed(case(tmp_path, "current_full_larger.data"), capsys)
    assert found["idd_ua"] == pytest.approx([81.5, 80.0])
    assert found["iin_ua"] == pytest.approx([61.75, 62.0])
    assert found["idd_half_ua"] == pytest.approx([38.0, 40.0, 43.5])
    assert found["fvco_mhz"] == pytest.approx([29.0, 37.5, 45.5])
    assert found["clock_rise_ps"] == pytest.approx([142.0, 143.0, 144.0])


@pytest.mark.parametrize("name, idd, iin", [
    # full scale above zero for idd and below it for iin, then the other way
    ("current_full_larger.data", [81.5, 80.0], [61.75, 62.0]),
    # idd 36, 41 and 44.5 uA; iin 26, 30.5 and 36.5 uA
    ("current_zero_larger.data", [80.5, 82.0], [62.5, 61.0]),
])
def test_full_scale_comes_first_whichever_is_larger(tmp_path, capsys, name, idd, iin):
    names, found = printed(case(tmp_path, name), capsys)
    assert found["idd_ua"] == pytest.approx(idd)
    assert found["iin_ua"] == pytest.approx(iin)


def test_figures_print_in_order(tmp_path, capsys):
    names, found = printed(case(tmp_path, "current_full_larger.data"), capsys)
    assert names == ["idd_ua"] * 2 + ["iin_ua"] * 2 + ["fvco_mhz"] * 3 + ["clock_rise_ps"] * 3 + ["idd_half_ua"] * 3


def test_folder_comes_from_the_signoff_run(tmp_path, capsys, monkeypatch):
    case(tmp_path, "current_full_larger.data")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert current.main([]) == 0
    assert capsys.readouterr().out.startswith("idd_ua = 81.5\n")


# FAILURES

def failure(folder, capsys):
    assert current.main([str(folder)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("current: ") and str(folder / current.DATA) in error
    return error


def test_missing_file_fails(tmp_path, capsys):
    assert "cannot read" in failure(tmp_path, capsys)


def test_empty_file_fails(tmp_path, capsys):
    (tmp_path / current.DATA).write_text("")
    assert "empty" in failure(tmp_path, capsys)


@pytest.mark.parametrize("name, message", [
    ("current_garbled.data", r"current\.data:3: could not convert"),
    ("current_short_row.data", r"current\.data:3: 6 fields where the header names 7"),
    ("current_missing_window.data", "2 input windows, the bench writes 3"),
    ("current_inputs_out_of_order.data", "do not rise from the lowest to the highest"),
    ("current_not_finite.data", "idd is not finite"),
    ("current_zero_input_current.data", "at 0.88 V input the mean current from vin is 0 A, none drawn"),
    ("current_negative_supply_current.data", "at 0.975 V input the mean current from vdd is -4.35e-05 A, none drawn"),
    ("current_two_periods.data", "at 0.785 V input the ring makes 2 whole periods, the frequency needs 3"),
    ("current_stopped_early.data", "the highest input's window covers 620 ns of 1000 ns, the run stopped early"),
    ("current_no_clock_edge.data", "at 0.88 V input no clock rise time was measured"),
])
def test_bad_data_fails(tmp_path, capsys, name, message):
    assert re.search(message, failure(case(tmp_path, name), capsys))


def test_missing_column_fails(tmp_path, capsys):
    text = (CASES / "current_full_larger.data").read_text().replace("iin", "input", 1)
    (tmp_path / current.DATA).write_text(text)
    assert "no column iin" in failure(tmp_path, capsys)


def test_three_whole_periods_are_enough(tmp_path, capsys):
    names, found = printed(case(tmp_path, "current_three_periods.data"), capsys)
    assert found["fvco_mhz"][0] == pytest.approx(29.0)


@pytest.mark.parametrize("span, whole", [(0.9991e-6, True), (0.9989e-6, False)])
def test_window_short_by_more_than_a_nanosecond_fails(tmp_path, capsys, span, whole):
    text = (CASES / "current_full_larger.data").read_text().replace("0.975 1e-06 ", f"0.975 {span} ")
    (tmp_path / current.DATA).write_text(text)
    if whole:
        assert printed(tmp_path, capsys)[1]["idd_ua"] == pytest.approx([81.5, 80.0])
    else:
        assert "the highest input's window covers 998.9 ns" in failure(tmp_path, capsys)


def test_smallest_current_drawn_passes(tmp_path, capsys):
    text = (CASES / "current_zero_input_current.data").read_text().replace(" 0 37 ", " 1e-12 37 ")
    assert "1e-12" in text
    (tmp_path / current.DATA).write_text(text)
    names, found = printed(tmp_path, capsys)
    assert found["iin_ua"] == pytest.approx([61.75, 2e-6])


# DECK

def deck_parameters():
    return parameters(DECK.read_text())


@pytest.fixture(scope="module")
def design():
    return params.load(DESIGN)


def test_deck_spans_the_full_scale_of_the_parameter_set(design):
    values = deck_parameters()
    assert float(values["vlow"]) == pytest.approx(design.input.lowest)
    assert float(values["vhigh"]) == pytest.approx(design.input.highest)
    assert values["vmid"] == "{(vlow+vhigh)/2}"


def test_deck_holds_the_code_of_the_parameter_set(design):
    text = DECK.read_text()
    assert int(deck_parameters()["code"]) == design.control.trim.code
    for pin in netlist.trim_pins(design):
        b = int(pin[4:])
        assert re.search(rf"^Vtrim{b} {pin} 0 {{vdd\*bit\(code, {b}\)}}$", text, re.M), f"no source drives {pin} from bit {b}"


def test_bit_function_gives_the_binary_digits(design):
    match = re.search(r"^\.func bit\(value, k\) \{(.*)\}$", DECK.read_text(), re.M)
    assert match
    expression = match.group(1).replace("pow", "math.pow").replace("floor", "math.floor")
    for code in range(design.control.trim.codes):
        digits = [eval(expression, {"math": math, "value": code, "k": k}) for k in range(design.control.trim.bits)]
        assert digits == [(code >> k) & 1 for k in range(design.control.trim.bits)]


def test_deck_takes_the_ports_of_the_half(design):
    instance = next(line.split() for line in DECK.read_text().splitlines() if line.startswith("Xdut "))
    assert instance[-1] == "vco_half"
    assert ["vss" if node == "0" else node for node in instance[1:-1]] == netlist.half_ports(design)


def test_deck_loads_every_output(design):
    text = DECK.read_text()
    for pin in netlist.output_pins(design):
        assert re.search(rf"^C\S+ {pin} 0 {{load}}$", text, re.M), f"{pin} carries no counter load"


def test_deck_averages_over_the_window_of_the_post():
    dwell = deck_parameters()["dwell"]
    assert dwell.endswith("u") and float(dwell[:-1]) * 1e-6 == pytest.approx(current.DWELL)


def test_deck_settles_three_time_constants_of_the_control_pole():
    # The pole lies above 20 MHz, so its time constant is under 8 ns.
    settle = deck_parameters()["settle"]
    assert settle.endswith("n") and float(settle[:-1]) * 1e-9 >= 3 / (2 * math.pi * 20e6)


def test_dead_time_stays_inside_half_a_period_of_the_fastest_ring():
    # The fvco_max row stops the ring at 45 MHz, where the pair stays below
    # zero for about 11 ns. Half of that leaves room for an uneven duty cycle.
    limits = tomllib.loads((ROOT / "signoff" / "vco_adc.limits.toml").read_text())
    fastest = next(row["max"] for row in limits["spec"] if row["name"] == "fvco_max") * 1e6
    dead = deck_parameters()["dead"]
    assert dead.endswith("n") and float(dead[:-1]) * 1e-9 < 1 / (2 * fastest) / 2


def test_deck_writes_the_columns_that_the_post_reads():
    header = re.search(rf'^echo "(.*)" > {re.escape(current.DATA)}$', DECK.read_text(), re.M)
    assert header and tuple(header.group(1).split()) == current.COLUMNS


def test_deck_settings_change_by_one_expression_each():
    # The Makefile's corner-% recipe edits the deck with sed.
    text = DECK.read_text()
    assert len(re.findall(r"^\.option reltol=\S+$", text, re.M)) == 1 and text.count("reltol=") == 1
    assert len(re.findall(r"^\.param tmax=\S+$", text, re.M)) == 1 and text.count("tmax=") == 1
    assert len(re.findall(r"^\.option trtol=\S+$", text, re.M)) == 1 and text.count("trtol=") == 1
