import re

import pytest

from conftest import ROOT, merged
from terraphase import netlist, params
from terraphase.tiler import Tiler

AREA_LIMIT_UM2 = 20000
N16 = ROOT / "designs" / "vco_adc_n16.toml"


# BAD INPUT

@pytest.mark.parametrize(
    "case, name, words",
    [
        ("half_seven_slices.toml", "half.slices", "7 readout slices on a ring of 8 stages"),
        ("pair_halves_differ.toml", "pair.halves", "the n half has 12 stages against 8"),
        ("clock_weak.toml", "half.clock.units[1]", "drives 4.90 times its own input"),
        ("clock_past.toml", "half.clock.units[1]", "drives 4.36 times its own input"),
        ("clock_first_stage_past.toml", "half.clock.units[0]", "drives 6.00 times its own input"),
        ("clock_three_stages.toml", "half.clock.units", "3 stages invert the clock"),
        ("clock_no_units.toml", "half.clock.units", "expected unit counts per stage"),
        ("clock_half_unit.toml", "half.clock.units[1]", "no whole number of unit inverters"),
    ],
)
def test_bad_half_or_pair_is_named(case, name, words):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == name
    assert str(error.value).startswith(name)
    assert words in str(error.value)


def test_clock_just_inside_its_fanout_is_taken():
    # Ten units carry eight slices at 3.92, nine (above) at 4.36.
    design = params.build(merged("clock_inside.toml"))
    assert params.fanouts(design.clock, design.slices) == pytest.approx([10 / 3, 8 * 4.9 / 10])


def test_design_clock_fanouts(design):
    assert params.fanouts(design.clock, design.slices) == pytest.approx([4.0, 8 * 4.9 / 12])


def test_sixteen_phases_come_from_the_base_set():
    design = params.load(N16)
    assert (design.name, design.stages, design.slices, design.clock.units) == ("vco_adc_n16", 16, 16, (5, 20))
    assert design.control.segment.l == 0.75
    assert design.control.r1_segments == params.load(ROOT / "designs" / "vco_adc.toml").control.r1_segments


def test_missing_base_is_named(tmp_path):
    path = tmp_path / "orphan.toml"
    path.write_text('base = "nothing_here.toml"\n')
    with pytest.raises(params.ParameterError) as error:
        params.load(path)
    assert "nothing_here.toml" in error.value.name


def test_base_that_is_no_name_is_refused(tmp_path):
    path = tmp_path / "numbered.toml"
    path.write_text("base = 3\n")
    with pytest.raises(params.ParameterError) as error:
        params.load(path)
    assert error.value.name == "base"


# NETLIST

def test_half_reads_every_phase_with_one_slice(design):
    text = netlist.text(design, "vco_half")
    slices = re.findall(r"^Xslice(\d+) (p\d+) (n\d+) sample_clk (y\d+) vdd vss readout$", text, re.M)
    assert [(int(k), p, n, y) for k, p, n, y in slices] == [(k, f"p{k}", f"n{k}", f"y{k}") for k in range(8)]
    assert "Xclock clk sample_clk vdd vss vco_clock" in text


def test_clock_buffer_keeps_the_clock_polarity(design):
    text = netlist.text(design, "vco_half")
    body = re.search(r"^\.subckt vco_clock .*?^\.ends", text, re.M | re.S).group(0)
    assert len(re.findall(r"^XMN0_\d+ clk_stage1 clk vss vss ", body, re.M)) == 3
    assert len(re.findall(r"^XMP1_\d+ sample_clk clk_stage1 vdd vdd ", body, re.M)) == 12


def test_pair_shares_only_supplies_and_clock(design):
    text = netlist.text(design, "vco_adc")
    halves = re.findall(r"^X([pn]) (.*) vco_half$", text, re.M)
    assert [side for side, _ in halves] == ["p", "n"]
    p_nets, n_nets = (set(nets.split()) for _, nets in halves)
    assert p_nets & n_nets == {"clk", "vdd", "vss"}


# LAYOUT

@pytest.fixture(scope="module")
def sixteen():
    tiler = Tiler(params.load(N16))
    tiler.build()
    return tiler


def area_um2(cell):
    box = cell.dbbox()
    return box.width() * box.height()


def test_pair_at_sixteen_phases_stays_inside_the_area_row(sixteen):
    assert area_um2(sixteen.cells["vco_adc"]) < AREA_LIMIT_UM2


def test_pair_at_eight_phases_stays_inside_the_area_row(tiled):
    assert area_um2(tiled.cells["vco_adc"]) < AREA_LIMIT_UM2


def test_every_slice_input_lands_on_its_phase_wire(tiled):
    # Each slice's p and n risers lie inside the core's output wires, so every
    # phase wire is one shape of one length.
    canvas = tiled.canvas
    half = tiled.cells["vco_half"]
    slices = [inst for inst in half.each_inst() if inst.cell.name == "readout"]
    assert len(slices) == 8
    for inst in slices:
        k = round((inst.trans.disp.x - slices[0].trans.disp.x) / canvas.stage_width)
        for side in ("p", "n"):
            riser = inst.trans.disp.x + canvas.slice_pins[side]
            wire = canvas.core_outputs[side] + k * canvas.stage_width
            assert abs(riser - wire) <= 40
