import re

import klayout.db as db
import pytest

from conftest import DESIGN, merged
from terraphase import kit, netlist, params, tiler

TEXT_LAYERS = {spec for name, spec in kit.LAYERS.items() if name.endswith(".text")}


def subckt_ports(text, cell):
    match = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    assert match, f"no subcircuit {cell}"
    return match.group(1).split()


def layout_ports(path, cell):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    names = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in TEXT_LAYERS:
            names += [shape.text_string for shape in top.shapes(index).each() if shape.is_text()]
    return names


@pytest.fixture(scope="module", params=[(), ("ring7_straight.toml",), ("trim_three_bits.toml",)], ids=["ring8", "ring7", "trim3"])
def built(request, tmp_path_factory):
    design = params.build(merged(*request.param))
    folder = tmp_path_factory.mktemp("views")
    netlist.write(design, folder)
    tiler.Tiler(design).write(folder)
    return folder


@pytest.mark.parametrize("cell", list(netlist.CELLS))
def test_netlist_and_layout_agree_on_ports(built, cell):
    ports = subckt_ports((built / f"{cell}.spice").read_text(), cell)
    labels = layout_ports(built / f"{cell}.gds", cell)
    assert sorted(labels) == sorted(ports)
    assert len(set(labels)) == len(labels)


# Neither cell has a file of its own, so both are read from the core's.
@pytest.mark.parametrize("cell", ["vco_startup", "vco_stall"])
def test_start_up_cells_agree_on_ports(built, cell):
    ports = subckt_ports((built / "vco_core.spice").read_text(), cell)
    labels = layout_ports(built / "vco_core.gds", cell)
    assert sorted(labels) == sorted(ports)
    assert len(set(labels)) == len(labels)


def test_ring_netlist_holds_every_stage_and_one_start_up_device():
    design = params.load(DESIGN)
    text = netlist.text(design, "vco_ring")
    assert len(re.findall(r"^Xstage\d+ ", text, re.M)) == design.stages
    assert len(re.findall(r"^Xstartup ", text, re.M)) == 1
