import math
import re

import pytest

from conftest import DESIGN, ROOT, deck_parameters as parameters
from terraphase import netlist, params

BENCHES = ROOT / "benches"
HELD = ["core_check.sp", "control_pole.sp", "phase_swing.sp"]


def deck(name):
    return (BENCHES / name).read_text()


def microns(value):
    assert value.endswith("u"), value
    return float(value[:-1])


def instance_ports(text, cell):
    match = re.search(rf"^X\S+ (.*) {cell}$", text, re.M)
    assert match, f"no {cell} instance"
    return ["vss" if node == "0" else node for node in match.group(1).split()]


@pytest.fixture(scope="module")
def design():
    return params.load(DESIGN)


# PORTS AND TRIM CODE

@pytest.mark.parametrize("name, cell", [("core_check.sp", "vco_core"), ("control_pole.sp", "vco_control"), ("phase_swing.sp", "vco_core")])
def test_deck_takes_the_ports_of_the_netlist(design, name, cell):
    ports = netlist.core_ports(design) if cell == "vco_core" else netlist.control_ports(design)
    assert instance_ports(deck(name), cell) == ports


@pytest.mark.parametrize("name", HELD)
def test_deck_holds_the_code_of_the_parameter_set(design, name):
    text = deck(name)
    assert int(parameters(text)["code"]) == design.control.trim.code
    for pin in netlist.trim_pins(design):
        b = int(pin[4:])
        assert re.search(rf"^Vtrim{b} {pin} 0 {{vdd\*bit\(code, {b}\)}}$", text, re.M), f"{name} does not drive {pin} from bit {b}"


@pytest.mark.parametrize("name", HELD)
def test_bit_function_gives_the_binary_digits(design, name):
    match = re.search(r"^\.func bit\(value, k\) \{(.*)\}$", deck(name), re.M)
    assert match
    expression = match.group(1).replace("pow", "math.pow").replace("floor", "math.floor")
    for code in range(design.control.trim.codes):
        digits = [eval(expression, {"math": math, "value": code, "k": k}) for k in range(design.control.trim.bits)]
        assert digits == [(code >> k) & 1 for k in range(design.control.trim.bits)]


# INPUT LEVELS

@pytest.mark.parametrize("name", ["core_check.sp", "control_pole.sp"])
def test_swept_levels_lie_inside_the_full_scale(design, name):
    levels = [float(level) for level in re.search(r"^foreach level (.*)$", deck(name), re.M).group(1).split()]
    lowest, highest = design.input.lowest, design.input.highest
    assert all(lowest - 1e-9 <= level <= highest + 1e-9 for level in levels)
    assert min(levels) == pytest.approx(lowest) and max(levels) == pytest.approx(highest)


def test_core_check_holds_the_middle_too(design):
    levels = [float(level) for level in re.search(r"^foreach level (.*)$", deck("core_check.sp"), re.M).group(1).split()]
    assert design.input.common_mode in [pytest.approx(level) for level in levels]


def test_phase_swing_runs_at_the_lowest_input(design):
    assert float(parameters(deck("phase_swing.sp"))["vlow"]) == pytest.approx(design.input.lowest)


# SIZES

def test_control_pole_segment_is_the_unit_segment(design):
    match = re.search(r"^Xsegment segment 0 0 rppd w=(\S+) l=(\S+) ", deck("control_pole.sp"), re.M)
    assert (microns(match.group(1)), microns(match.group(2))) == (design.control.segment.w, design.control.segment.l)


def test_switch_deck_sizes_are_the_parameter_set(design):
    values = parameters(deck("trim_switch.sp"))
    switch, segment = design.control.trim.switch, design.control.segment
    assert (microns(values["switch_w"]), microns(values["switch_l"]), int(values["switch_ng"])) == (switch.w, switch.l, switch.ng)
    assert (microns(values["segment_w"]), microns(values["segment_l"])) == (segment.w, segment.l)


# CHARACTERISTIC

def test_characteristic_holds_code_zero_and_the_whole_r2(design):
    text = deck("characteristic.sp")
    values = parameters(text)
    control = design.control
    assert int(values["r2_segments"]) == control.r2_segments + sum(control.trim.weights)
    assert (microns(values["segment_w"]), microns(values["segment_l"])) == (control.segment.w, control.segment.l)
    ports = instance_ports(text, "vco_core")
    assert len(ports) == len(netlist.core_ports(design))
    trims = [ports[netlist.core_ports(design).index(pin)] for pin in netlist.trim_pins(design)]
    assert trims == ["vss"] * control.trim.bits


# EMPTY RUNS
# A hand-run deck whose run failed must stop with an error status, never print
# a zero. Each measured vector starts at 0 so that a failed measure leaves a
# value that the guard below it refuses.

GUARDED = {
    "clock_skew.sp": ["arrival"],
    "phase_load.sp": ["charge_p", "charge_n"],
    "clock_load.sp": ["slice_rise", "unit_rise"],
    "half_cost.sp": ["first", "second", "last"],
}


@pytest.mark.parametrize("name", sorted(GUARDED))
def test_hand_run_deck_stops_on_an_empty_run(name):
    text = deck(name)
    for vector in GUARDED[name]:
        start = text.find(f"let {vector} = 0\n")
        measure = text.find(f"meas tran {vector} ")
        assert 0 <= start < measure, f"{name}: {vector} is not set to 0 before its measure"
    last_measure = max(text.find(f"meas tran {vector} ") for vector in GUARDED[name])
    guard = re.search(r"^\s*if .*\n\s*echo \"\w+: [^\"]+\"\n\s*quit 1\n\s*end$", text[last_measure:], re.M)
    assert guard, f"{name}: no guard with quit 1 after its measures"
