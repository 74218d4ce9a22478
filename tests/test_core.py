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
        ("short_segment.toml", "control.segment.l", "minimum rppd length"),
        ("guard_inside.toml", "guard.clearance", "inside what it should enclose"),
        ("guard_near_well.toml", "guard.clearance", "closer to the enclosed NWell"),
        ("r2_to_vin.toml", "control.r2_return", "neither vdd nor vss"),
        ("r2_to_vdd.toml", "control.r2_return", "must be vss"),
        ("swing_past_supply.toml", "input.swing", "leaves the 0 to 1.2 V supply"),
        ("trim_code_past.toml", "control.trim.code", "outside the 6-bit codes 0 to 63"),
        ("trim_code_negative.toml", "control.trim.code", "outside the 6-bit codes 0 to 63"),
        ("trim_half_weight.toml", "control.trim.weights[1]", "no whole number of unit segments"),
        ("trim_not_binary.toml", "control.trim.weights[2]", "the bank is binary"),
        ("narrow_switch.toml", "control.trim.switch.w", "under the kit's minimum width"),
        ("short_switch.toml", "control.trim.switch.l", "under the kit's minimum length"),
        ("switch_fingers_off_grid.toml", "control.trim.switch.ng", "off the 10 nm drawing grid"),
        ("switch_no_fingers.toml", "control.trim.switch.ng", "at least one"),
        ("target_at_half_rate.toml", "control.trim.target_mhz", "outside 0 < fVCO < fs/2"),
        ("target_zero.toml", "control.trim.target_mhz", "outside 0 < fVCO < fs/2"),
    ],
)
def test_bad_control_or_guard_is_named(case, name, words):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == name
    assert str(error.value).startswith(name)
    assert words in str(error.value)


def test_guard_at_the_well_spacing_is_taken(design_table):
    design_table["guard"]["clearance"] = kit.NWELL_TO_PTAP
    assert params.build(design_table).guard_clearance == kit.NWELL_TO_PTAP


# Each refused case above has its neighbour just inside the limit here.
@pytest.mark.parametrize(
    "field, value",
    [
        ("code", 0),
        ("code", 63),
        ("target_mhz", 0.1),
        ("target_mhz", 49.9),
    ],
)
def test_trim_just_inside_its_limits_is_taken(design_table, field, value):
    design_table["control"]["trim"][field] = value
    assert getattr(params.build(design_table).control.trim, field) == value


def test_segment_at_the_kit_minimum_length_is_taken(design_table):
    design_table["control"]["segment"]["l"] = 0.5
    assert params.build(design_table).control.segment.l == 0.5


def test_switch_at_the_kit_minimum_is_taken(design_table):
    design_table["control"]["trim"]["switch"] = {"w": 0.15, "l": 0.13}
    switch = params.build(design_table).control.trim.switch
    assert (switch.w, switch.l, switch.ng) == (0.15, 0.13, 1)


def test_switch_fingers_on_the_grid_are_taken(design_table):
    design_table["control"]["trim"]["switch"]["ng"] = 8
    assert params.build(design_table).control.trim.switch.ng == 8


def test_three_bit_bank_is_taken():
    trim = params.build(merged("trim_three_bits.toml")).control.trim
    assert (trim.weights, trim.bits, trim.codes, trim.code) == ((1, 2, 4), 3, 8, 5)


# NETLIST

def test_chains_hold_the_segment_counts(design):
    text = netlist.text(design, "vco_control")
    control = design.control
    assert len(re.findall(r"^XR1_\d+ ", text, re.M)) == control.r1_segments
    assert len(re.findall(r"^XR2_\d+ ", text, re.M)) == control.r2_segments
    assert re.search(r"^XR1_0 vin ", text, re.M)
    assert re.search(rf"^XR1_{control.r1_segments - 1} \S+ vctl ", text, re.M)
    assert re.search(r"^XMC vss vctl vss vss sg13_lv_nmos ", text, re.M)


def chain_nodes(text, name):
    """The nodes of chain name in order, from the first segment's first node."""
    lines = re.findall(rf"^X{name}_(\d+) (\S+) (\S+) vss rppd ", text, re.M)
    lines.sort(key=lambda line: int(line[0]))
    for (_, _, end), (_, start, _) in zip(lines, lines[1:]):
        assert end == start, f"{name} breaks between {end} and {start}"
    return [lines[0][1]] + [end for _, _, end in lines]


@pytest.mark.parametrize("case", [(), ("trim_three_bits.toml",)], ids=["design", "bank3"])
def test_bank_chains_hold_their_weights_between_the_bank_nodes(case):
    design = params.build(merged(*case))
    text = netlist.text(design, "vco_control")
    bank = ["vss"] + [f"bank{b}" for b in range(1, design.control.trim.bits + 1)]
    for b, weight in enumerate(design.control.trim.weights):
        nodes = chain_nodes(text, f"RT{b}")
        assert len(nodes) == weight + 1
        assert (nodes[0], nodes[-1]) == (bank[b + 1], bank[b])


@pytest.mark.parametrize("case", [(), ("trim_three_bits.toml",)], ids=["design", "bank3"])
def test_one_switch_per_bit_across_its_chain(case):
    design = params.build(merged(*case))
    text = netlist.text(design, "vco_control")
    switch = design.control.trim.switch
    found = re.findall(r"^XMS(\d+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+) l=(\S+) ng=(\d+) ", text, re.M)
    assert len(found) == design.control.trim.bits
    bank = ["vss"] + [f"bank{b}" for b in range(1, design.control.trim.bits + 1)]
    for b, drain, gate, source, bulk, model, w, l, ng in found:
        b = int(b)
        assert (drain, gate, source, bulk) == (bank[b + 1], f"trim{b}", bank[b], "vss")
        assert (model, w, l, int(ng)) == (switch.model, f"{switch.w:g}u", f"{switch.l:g}u", switch.ng)


@pytest.mark.parametrize("case", [(), ("trim_three_bits.toml",)], ids=["design", "bank3"])
def test_r2_ends_on_the_top_bank_node(case):
    design = params.build(merged(*case))
    nodes = chain_nodes(netlist.text(design, "vco_control"), "R2")
    assert len(nodes) == design.control.r2_segments + 1
    assert (nodes[0], nodes[-1]) == (f"bank{design.control.trim.bits}", "vctl")


def test_trim_pins_sit_before_the_supplies():
    design = params.build(merged("trim_three_bits.toml"))
    assert netlist.control_ports(design) == ["vin", "vctl", "trim0", "trim1", "trim2", "vss"]
    assert netlist.core_ports(design)[-5:] == ["trim0", "trim1", "trim2", "vdd", "vss"]


def test_buffers_keep_the_sense_of_each_phase(design):
    text = netlist.text(design, "vco_buffer")
    assert "XMNP p phase_n vss" in text
    assert "XMNN n phase_p vss" in text
    core = netlist.text(design, "vco_core")
    assert "Xbuffer3 ring_p3 ring_n3 p3 n3 stall vctl vss vco_buffer" in core


# LAYOUT

def test_control_array_holds_every_segment_and_two_dummies(design, tiled):
    control = tiled.cells["vco_control"]
    names = [inst.cell.basic_name() for inst in control.each_inst()]
    segments = design.control.r1_segments + design.control.r2_segments + sum(design.control.trim.weights)
    assert names.count("rppd") == segments + 2
    assert names.count("nmos") == design.control.trim.bits + 1


@pytest.mark.parametrize("case", [(), ("trim_three_bits.toml",)], ids=["design", "bank3"])
def test_array_keeps_each_chain_in_one_row_with_dummies_at_its_ends(case):
    from terraphase.tiler import control

    design = params.build(merged(*case))
    segments = control.walk(control.fold(control.pieces(design)))
    rows = {}
    for segment in segments:
        rows.setdefault(segment.piece.name, set()).add(segment.row)
    assert all(len(found) == 1 for name, found in rows.items() if name != "dummy")
    assert segments[0].piece.name == segments[-1].piece.name == "dummy"
    assert [segment.piece.name for segment in segments].count("dummy") == 2
    # neighbours in the chain are neighbours on the die
    for here, there in zip(segments, segments[1:]):
        assert abs(here.slot - there.slot) == (1 if here.row == there.row else 0)


# DRC and LVS passed on these sets with the 2.5 um segment of an earlier try,
# outside the tests (core note, section Layout).
@pytest.mark.parametrize("bits, r1, r2", [(1, 1, 1), (3, 1, 10), (4, 2, 20), (6, 9, 15)])
def test_control_follows_other_banks_and_chains(design_table, bits, r1, r2):
    from terraphase.tiler import Tiler

    design_table["control"]["trim"]["weights"] = [2 ** b for b in range(bits)]
    design_table["control"]["trim"]["code"] = 0
    design_table["control"]["r1"]["segments"] = r1
    design_table["control"]["r2"]["segments"] = r2
    design = params.build(design_table)
    tiler = Tiler(design)
    control = tiler.build()["vco_control"]
    names = [inst.cell.basic_name() for inst in control.each_inst()]
    assert names.count("rppd") == r1 + r2 + 2 ** bits - 1 + 2
    assert names.count("nmos") == bits + 1
    layout = tiler.canvas.layout
    labels = [shape.text_string for name, spec in kit.LAYERS.items() if name.endswith(".text")
              for shape in control.shapes(layout.layer(*spec)).each()]
    assert sorted(labels) == sorted(netlist.control_ports(design))


def test_trim_pins_leave_through_the_guard_ring(design, tiled):
    layout = tiled.canvas.layout
    core = tiled.cells["vco_core"]
    ring = next(db.Region(core.shapes(layout.layer(*kit.LAYERS["Activ"]))).each_merged())
    outer, inner = ring.bbox(), db.Polygon(list(ring.each_point_hole(0))).bbox()
    texts = {shape.text_string: shape.text.trans.disp for shape in core.shapes(layout.layer(*kit.LAYERS["Metal4.text"])).each()}
    assert sorted(texts) == [f"trim{b}" for b in range(design.control.trim.bits)]
    for position in texts.values():
        assert outer.left <= position.x < inner.left
        assert inner.bottom < position.y < inner.top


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
    # The trim wires leave on Metal4 too, left of the ring.
    ring = db.Box(tiled.canvas.control_width, core.bbox().bottom, core.bbox().right, core.bbox().top)
    metal4 = (db.Region(core.shapes(layout.layer(*kit.LAYERS["Metal4"]))) & db.Region(ring)).merged()

    # The stall drop is Metal4 too, on the kick's gate pad below the tracks.
    pin = stall_pin(tiled)
    drop = metal4.interacting(db.Region(db.Box(pin, pin).enlarged(1, 1)))
    risers = metal4 - drop
    assert drop.count() == 1
    heights = {polygon.bbox().height() for polygon in risers.each()}
    assert risers.count() == 2 * design.stages
    assert len(heights) == 1


def stall_pin(tiled):
    """The ring's stall pin in the core, where the drop meets the kick's gate."""
    layout = tiled.canvas.layout
    ring = next(inst for inst in tiled.cells["vco_core"].each_inst() if inst.cell.name == "vco_ring")
    labels = tiled.cells["vco_ring"].shapes(layout.layer(*kit.LAYERS["Metal4.text"]))
    found = [shape.text.trans.disp for shape in labels.each() if shape.text_string == "stall"]
    assert len(found) == 1
    return ring.trans * db.Point(found[0].x, found[0].y)
