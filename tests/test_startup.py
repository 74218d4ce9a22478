import re
import tomllib

import klayout.db as db
import pytest

from conftest import CASES, DESIGN, ROOT, merged
from terraphase import kit, netlist, params, ring

N12 = ROOT / "designs" / "vco_adc_n12.toml"
DECK = ROOT / "benches" / "ring_start.sp"


# BAD INPUT

@pytest.mark.parametrize(
    "case, name, words",
    [
        ("weak_startup_nmos.toml", "startup.nmos.w", "under the main inverter's 3"),
        ("weak_startup_pmos.toml", "startup.pmos.w", "under the main inverter's 6"),
        ("strong_load.toml", "startup.load.l", "over half a sense device's"),
        ("long_sense.toml", "startup.load.l", "over half a sense device's"),
        ("narrow_sense.toml", "startup.sense.w", "under the kit's minimum width"),
        ("short_sense.toml", "startup.sense.l", "under the kit's minimum length"),
        ("narrow_load.toml", "startup.load.w", "under the kit's minimum width"),
        ("short_load.toml", "startup.load.l", "under the kit's minimum length"),
        ("narrow_kick.toml", "startup.kick.w", "under the kit's minimum width"),
        ("short_kick.toml", "startup.kick.l", "under the kit's minimum length"),
        ("kick_not_a_table.toml", "startup.kick.w", "missing from the parameter set"),
        ("sense_text.toml", "startup.sense.w", "expected a length"),
    ],
)
def test_bad_start_up_is_named(case, name, words):
    with pytest.raises(params.ParameterError) as error:
        params.build(merged(case))
    assert error.value.name == name
    assert str(error.value).startswith(name)
    assert words in str(error.value)


def test_missing_kick_is_named(design_table):
    del design_table["startup"]["kick"]
    with pytest.raises(params.ParameterError) as error:
        params.build(design_table)
    assert error.value.name == "startup.kick.w"
    assert "missing from the parameter set" in str(error.value)


def taken(design, part):
    return {"nmos": design.startup.nmos, "pmos": design.startup.pmos, **vars(design.escape)}[part]


# Each refused ratio above has its neighbour on the 10 nm grid taken here.
@pytest.mark.parametrize(
    "case",
    ["startup_nmos_inside.toml", "startup_pmos_inside.toml", "load_inside.toml", "load_at_margin.toml", "kick_at_minimum.toml"],
)
def test_start_up_just_inside_its_limits_is_taken(case):
    design = params.build(merged(case))
    changes = tomllib.loads((CASES / case).read_text())["startup"]
    for part, size in changes.items():
        device = taken(design, part)
        assert (device.w, device.l) == (size["w"], size["l"])


def test_design_c_element_is_twice_the_main_inverter():
    # At the main inverter's strength the series pair lost to stage 7 at ss,
    # 125 C and high vctl, and the ring stayed in the stopped pattern.
    design = params.load(DESIGN)
    for side in ("nmos", "pmos"):
        assert params.strength(getattr(design.startup, side)) == pytest.approx(2 * params.strength(getattr(design.main, side)))


def test_equal_strength_at_another_length_is_taken():
    design = params.build(merged("startup_equal_shorter.toml"))
    assert design.startup.nmos.l == 0.4


# NETLIST

@pytest.fixture(
    scope="module",
    params=[lambda: params.load(DESIGN), lambda: params.build(merged("ring7_straight.toml")), lambda: params.load(N12)],
    ids=["ring8", "ring7", "ring12"],
)
def design(request):
    return request.param()


def subcircuit(text, cell):
    """The ports and element lines of one subcircuit, comments left out."""
    match = re.search(rf"^\.subckt {cell} (.*)\n((?:.*\n)*?)\.ends$", text, re.M)
    assert match, f"no subcircuit {cell}"
    lines = [line for line in match.group(2).splitlines() if line and not line.startswith("*")]
    return match.group(1).split(), lines


def transistors(lines):
    """Each device by name, as drain, gate, source, bulk, model, w and l."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"X(M\w+) (\S+) (\S+) (\S+) (\S+) (\S+) w=(\S+)u l=(\S+)u ng=1 m=1", line)
        assert match, f"not a single-finger device: {line}"
        name, *nodes, model, w, l = match.groups()
        found[name] = (*nodes, model, float(w), float(l))
    return found


def wired(drain, gate, source, bulk, device):
    return (drain, gate, source, bulk, device.model, device.w, device.l)


def instances(text, lines):
    """Each instance by name, its cell's ports to the nets it is given."""
    found = {}
    for line in lines:
        name, *nets, cell = line.split()
        ports, _ = subcircuit(text, cell)
        assert len(nets) == len(ports), f"{name} gives {len(nets)} nets to the {len(ports)} ports of {cell}"
        found[name] = dict(zip(ports, nets))
    return found


def test_start_up_holds_the_c_element_and_the_kick(design):
    ports, lines = subcircuit(netlist.text(design, "vco_ring"), "vco_startup")
    startup, kick = design.startup, design.escape.kick
    assert ports == ["a", "b", "lead", "stall", "vctl", "vss"]
    assert transistors(lines) == {
        "MN1": wired("b", "a", "ns", "vss", startup.nmos),
        "MN2": wired("ns", "lead", "vss", "vss", startup.nmos),
        "MP1": wired("b", "a", "ps", "vctl", startup.pmos),
        "MP2": wired("ps", "lead", "vctl", "vctl", startup.pmos),
        "MNK": wired("a", "stall", "vss", "vss", kick),
    }


def test_ring_takes_stall_to_the_start_up_circuit(design):
    text = netlist.text(design, "vco_ring")
    ports, lines = subcircuit(text, "vco_ring")
    nets = ring.Nets(design)
    a, b = nets.inputs(0)
    assert "stall" in ports
    assert instances(text, lines)["Xstartup"] == {"a": a, "b": b, "lead": nets.lead(), "stall": "stall", "vctl": "vctl", "vss": "vss"}


def test_buffer_senses_each_phase_onto_stall(design):
    ports, lines = subcircuit(netlist.text(design, "vco_core"), "vco_buffer")
    sense = design.escape.sense
    on_stall = {name: nodes for name, nodes in transistors(lines).items() if "stall" in nodes[:4]}
    assert ports == ["phase_p", "phase_n", "p", "n", "stall", "vctl", "vss"]
    assert on_stall == {
        "MSP": wired("stall", "phase_p", "vss", "vss", sense),
        "MSN": wired("stall", "phase_n", "vss", "vss", sense),
    }


def test_stall_load_lifts_stall_from_vctl(design):
    ports, lines = subcircuit(netlist.text(design, "vco_core"), "vco_stall")
    assert ports == ["stall", "vctl", "vss"]
    assert transistors(lines) == {"MPL": wired("stall", "vss", "vctl", "vctl", design.escape.load)}


def test_core_ties_stall_between_ring_buffers_and_load(design):
    text = netlist.text(design, "vco_core")
    ports, lines = subcircuit(text, "vco_core")
    joined = instances(text, lines)
    expected = ["Xring", "Xstall", *(f"Xbuffer{k}" for k in range(design.stages))]
    on_stall = [name for name, pins in joined.items() if "stall" in pins.values()]
    assert sorted(on_stall) == sorted(expected)
    assert all(joined[name]["stall"] == "stall" for name in expected)
    assert "stall" not in ports


# LAYOUT

def test_stall_pins_lie_on_one_metal4_shape(design, tiled):
    layout = tiled.canvas.layout
    core = tiled.cells["vco_core"]
    pins = []
    labels = core.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal4.text"]))
    while not labels.at_end():
        shape = labels.shape()
        if shape.is_text() and shape.text_string == "stall":
            pins.append((labels.cell().name, (labels.trans() * shape.text.trans).disp))
        labels.next()
    cells = sorted(name for name, _ in pins)
    assert cells == sorted(["vco_ring", "vco_startup", "vco_stall"] + ["vco_buffer"] * design.stages)

    metal4 = db.Region(core.begin_shapes_rec(layout.layer(*kit.LAYERS["Metal4"]))).merged()
    holding = [polygon for polygon in metal4.each() if any(polygon.inside(db.Point(p.x, p.y)) for _, p in pins)]
    assert len(holding) == 1
    assert all(holding[0].inside(db.Point(p.x, p.y)) for _, p in pins)


# RING START DECK

def deck_instances(cell):
    found = re.findall(rf"^(X\S+) (.*) {cell}$", DECK.read_text(), re.M)
    return {name: ["vss" if net == "0" else net for net in nets.split()] for name, nets in found}


def test_ring_start_deck_takes_the_core_netlist():
    includes = re.findall(r"^\.include (\S+)$", DECK.read_text(), re.M)
    assert includes == ["vco_core.spice"]


def test_ring_start_ring_has_its_real_stall_node():
    design = params.load(DESIGN)
    assert deck_instances("vco_ring") == {"Xring": ring.Nets(design).ports()}
    assert deck_instances("vco_stall") == {"Xstall": netlist.STALL_PORTS}
    buffers = deck_instances("vco_buffer")
    assert sorted(buffers) == sorted(f"Xbuffer{k}" for k in range(design.stages))
    for k in range(design.stages):
        pins = dict(zip(netlist.BUFFER_PORTS, buffers[f"Xbuffer{k}"]))
        assert (pins["phase_p"], pins["phase_n"], pins["stall"], pins["vctl"], pins["vss"]) == (f"p{k}", f"n{k}", "stall", "vctl", "vss")


def test_ring_start_bare_stages_stay_off_stall():
    bare = deck_instances("vco_stage")
    assert len(bare) == 8
    assert all("stall" not in nets and "vctl" not in nets for nets in bare.values())
