import re

import klayout.db as db
import pytest

from terraphase import kit, netlist, params
from terraphase.tiler.logic import Column, Row, Rows, Side

TRANSISTORS = 40


# BAD INPUT

def test_missing_readout_is_named(design_table):
    del design_table["readout"]["counter"]
    with pytest.raises(params.ParameterError) as error:
        params.build(design_table)
    assert error.value.name == "readout.counter.nmos.w"


# NETLIST

def flat_devices(design):
    text = netlist.text(design, "readout")
    counts = {}
    for name in ("hold_flop", "dff_pair", "xor_counter"):
        body = re.search(rf"^\.subckt {name} .*?^\.ends", text, re.M | re.S).group(0)
        counts[name] = len(re.findall(r"^XM", body, re.M))
    return counts


def test_slice_counts_forty_transistors(design):
    counts = flat_devices(design)
    assert counts == {"hold_flop": 9, "dff_pair": 21, "xor_counter": 10}
    assert sum(counts.values()) == TRANSISTORS


def test_sampler_sets_when_p_is_above_n(design):
    # A PMOS input conducts more with the lower gate, so input n drives the set side.
    text = netlist.text(design, "readout")
    assert "XMPIN xn n tail vdd " in text
    assert "XMPLS set reset xn vdd " in text
    assert "XMPQ2 sq reset vdd vdd " in text
    assert "XMNQ2 q1 reset vss vss " in text


def test_counter_compares_this_sample_with_the_last(design):
    text = netlist.text(design, "readout")
    assert "Xhold q1 clk q2b vdd vss hold_flop" in text
    assert "Xcounter q1 q1b q2b y vdd vss xor_counter" in text


# LAYOUT

def test_slice_sits_at_the_stage_pitch(tiled):
    width = tiled.cells["readout"].bbox().width()
    assert width == tiled.canvas.stage_width


def test_slice_draws_every_transistor(tiled):
    names = [inst.cell.basic_name() for inst in tiled.cells["readout"].each_inst()]
    assert names.count("nmos") + names.count("pmos") == TRANSISTORS


def test_supply_rails_meet_on_metal4(tiled):
    layout = tiled.canvas.layout
    metal4 = db.Region(tiled.cells["readout"].shapes(layout.layer(*kit.LAYERS["Metal4"])))
    assert len(list(metal4.each_merged())) == 2


# ROUTER
# A left terminal sits beside its own gate pad, so its track must lie on the
# far side of the gate's track from its device.

def route_case(tiled, tracks):
    design = tiled.canvas.design
    nmos, pmos = design.readout.latch.nmos, design.readout.latch.pmos
    row = Row([
        Column(Side(nmos, "g", "a", "vss"), Side(pmos, "g", "b", "vdd")),
        Column(Side(nmos, "a", "vss", "b")),
    ])
    cell = tiled.canvas.layout.create_cell(f"route_case_{tracks}")
    rows = Rows(tiled.canvas, cell, 6300, [row], tracks)
    rows.route(row, {"g": [3000]})
    return row


def test_left_terminal_takes_a_track_below_its_gate(tiled):
    row = route_case(tiled, 3)
    assert row.tracks["a"] < row.tracks["g"] < row.tracks["b"]


def test_row_without_room_is_refused(tiled):
    with pytest.raises(RuntimeError, match="no track order fits"):
        route_case(tiled, 2)
