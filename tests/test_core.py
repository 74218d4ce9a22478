import re

import klayout.db as db
import pytest

from conftest import merged
from terraphase import kit, netlist, params


# BAD INPUT

@pytest.mark.parametrize(
    "case, name, words",
    [
        ("r1_half_segment.toml", "control.r1.segments", "no whole number of unit segments"),
        ("r2_no_segments.toml", "control.r2.segments", "no whole number of unit segments"),
        ("narrow_decap.toml", "control.decap.w", "under the kit's minimum width"),
        ("short_decap.toml", "control.decap.l", "under the kit's minimum length"),
        ("narrow_segment.toml", "control.segment.w", "minimum rppd width"),
        ("guard_inside.toml", "guard.clearance", "inside what it should enclose"),
        ("guard_near_well.toml", "guard.clearance", "closer to the enclosed NWell"),
        ("r2_to_vin.toml", "control.r2_return", "neither vdd nor vss"),
        ("swing_past_supply.toml", "input.swing", "leaves the 0 to 1.2 V supply"),
    ],
)
def test_bad_control_or_guard_is_named(case, name, words):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == name
    assert words in str(error.value)


def test_guard_at_the_well_spacing_is_taken(design_table):
    design_table["guard"]["clearance"] = kit.NWELL_TO_PTAP
    assert params.build(design_table).guard_clearance == kit.NWELL_TO_PTAP


# NETLIST

def test_chains_hold_the_segment_counts(design):
    text = netlist.text(design, "vco_control")
    control = design.control
    assert len(re.findall(r"^XR1_\d+ ", text, re.M)) == control.r1_segments
    assert len(re.findall(r"^XR2_\d+ ", text, re.M)) == control.r2_segments
    assert re.search(r"^XR1_0 vin ", text, re.M)
    assert re.search(rf"^XR1_{control.r1_segments - 1} \S+ vctl ", text, re.M)
    assert re.search(r"^XMC vss vctl vss vss sg13_lv_nmos ", text, re.M)


@pytest.mark.parametrize("case, start", [((), "vdd"), (("r2_to_vss.toml",), "vss")])
def test_r2_returns_where_the_parameter_says(case, start):
    design = params.build(merged(*case))
    text = netlist.text(design, "vco_control")
    assert re.search(rf"^XR2_0 {start} r2_1 ", text, re.M)


def test_buffers_keep_the_sense_of_each_phase(design):
    text = netlist.text(design, "vco_buffer")
    assert "XMNP p phase_n vss" in text
    assert "XMNN n phase_p vss" in text
    core = netlist.text(design, "vco_core")
    assert "Xbuffer3 ring_p3 ring_n3 p3 n3 vctl vss vco_buffer" in core


# LAYOUT

def test_control_array_holds_every_segment_and_two_dummies(design, tiled):
    control = tiled.cells["vco_control"]
    names = [inst.cell.basic_name() for inst in control.each_inst()]
    assert names.count("rppd") == design.control.r1_segments + design.control.r2_segments + 2
    assert names.count("nmos") == 1


def test_guard_ring_encloses_the_core_at_its_clearance(design, tiled):
    layout = tiled.canvas.layout
    core = tiled.cells["vco_core"]
    contents = db.Box()
    for inst in core.each_inst():
        contents += inst.bbox()
    activ = db.Region(core.shapes(layout.layer(*kit.LAYERS["Activ"])))
    rings = list(activ.each_merged())
    assert len(rings) == 1 and rings[0].holes() == 1
    inner = db.Polygon(list(rings[0].each_point_hole(0))).bbox()
    clearance = round(design.guard_clearance * 1000)
    assert inner == contents.enlarged(clearance, clearance)


def test_phase_risers_are_one_length(design, tiled):
    layout = tiled.canvas.layout
    core = tiled.cells["vco_core"]
    metal4 = db.Region(core.shapes(layout.layer(*kit.LAYERS["Metal4"])))
    heights = {polygon.bbox().height() for polygon in metal4.each_merged()}
    assert len(list(metal4.each_merged())) == 2 * design.stages
    assert len(heights) == 1
