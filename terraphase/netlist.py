from pathlib import Path

from terraphase import ring


def device(name, drain, gate, source, bulk, dev):
    return f"X{name} {drain} {gate} {source} {bulk} {dev.model} w={dev.w:g}u l={dev.l:g}u ng={dev.ng} m=1"


def resistor(name, a, b, segment):
    return f"X{name} {a} {b} vss rppd w={segment.w:g}u l={segment.l:g}u b=0 m=1"


def inverter(name, gate, output, pair):
    return [
        device(f"MN{name}", output, gate, "vss", "vss", pair.nmos),
        device(f"MP{name}", output, gate, "vctl", "vctl", pair.pmos),
    ]


def subckt(name, ports, lines):
    return "\n".join([f".subckt {name} {' '.join(ports)}", *lines, ".ends", ""])


# PRIMITIVES

def vco_stage(design):
    lines = [
        "* MAIN INVERTERS",
        *inverter("A", "a", "p", design.main),
        *inverter("B", "b", "n", design.main),
        "* AUXILIARY LATCH",
        *inverter("XP", "n", "p", design.aux),
        *inverter("XN", "p", "n", design.aux),
    ]
    return subckt("vco_stage", ring.STAGE_PORTS, lines)


def vco_startup(design):
    escape = design.escape
    lines = [
        "* STOPPED PATTERN",
        device("MN1", "b", "a", "ns", "vss", design.startup.nmos),
        device("MN2", "ns", "lead", "vss", "vss", design.startup.nmos),
        device("MP1", "b", "a", "ps", "vctl", design.startup.pmos),
        device("MP2", "ps", "lead", "vctl", "vctl", design.startup.pmos),
        "* SYMMETRIC POINT",
        device("MNK", "a", "stall", "vss", "vss", escape.kick),
    ]
    return subckt("vco_startup", ring.STARTUP_PORTS, lines)


def vco_stall(design):
    lines = [device("MPL", "stall", "vss", "vctl", "vctl", design.escape.load)]
    return subckt("vco_stall", STALL_PORTS, lines)


def vco_ring(design):
    nets = ring.Nets(design)
    lines = ["* STAGES"]
    for k in range(design.stages):
        a, b = nets.inputs(k)
        lines.append(f"Xstage{k} {a} {b} p{k} n{k} vctl vss vco_stage")
    a, b = nets.inputs(0)
    lines += ["* START-UP", f"Xstartup {a} {b} {nets.lead()} stall vctl vss vco_startup"]
    return subckt("vco_ring", nets.ports(), lines)


def vco_buffer(design):
    lines = [
        *inverter("P", "phase_n", "p", design.buffer),
        *inverter("N", "phase_p", "n", design.buffer),
        "* STALL SENSE",
        device("MSP", "stall", "phase_p", "vss", "vss", design.escape.sense),
        device("MSN", "stall", "phase_n", "vss", "vss", design.escape.sense),
    ]
    return subckt("vco_buffer", BUFFER_PORTS, lines)


def trim_pins(design, name="trim"):
    return [f"{name}{b}" for b in range(design.control.trim.bits)]


def bank_nodes(design):
    """From vss up to R2's foot; bit b's chain and switch lie between nodes b+1 and b."""
    return ["vss"] + [f"bank{b}" for b in range(1, design.control.trim.bits + 1)]


def control_ports(design):
    return ["vin", "vctl", *trim_pins(design), "vss"]


def chain(name, top, bottom, count, segment):
    nodes = [top] + [f"{name.lower()}_{k}" for k in range(1, count)] + [bottom]
    return [resistor(f"{name}_{k}", nodes[k], nodes[k + 1], segment) for k in range(count)]


def vco_control(design):
    control = design.control
    trim = control.trim
    bank = bank_nodes(design)
    lines = [
        "* R1",
        *chain("R1", "vin", "vctl", control.r1_segments, control.segment),
        "* R2",
        *chain("R2", bank[-1], "vctl", control.r2_segments, control.segment),
        "* TRIM BANK",
    ]
    for b, weight in enumerate(trim.weights):
        lines += chain(f"RT{b}", bank[b + 1], bank[b], weight, control.segment)
        lines.append(device(f"MS{b}", bank[b + 1], f"trim{b}", bank[b], "vss", trim.switch))
    lines += [
        "* DUMMY SEGMENTS",
        resistor("RD0", "vss", "vss", control.segment),
        resistor("RD1", "vss", "vss", control.segment),
        "* DECOUPLING",
        device("MC", "vss", "vctl", "vss", "vss", control.decap),
    ]
    return subckt("vco_control", control_ports(design), lines)


def core_ports(design):
    count = range(design.stages)
    return ["vin"] + [f"p{k}" for k in count] + [f"n{k}" for k in count] + trim_pins(design) + ["vdd", "vss"]


def vco_core(design):
    count = range(design.stages)
    ring_nets = [f"ring_p{k}" for k in count] + [f"ring_n{k}" for k in count]
    control = " ".join(control_ports(design))
    lines = [
        f"Xcontrol {control} vco_control",
        f"Xring {' '.join(ring_nets)} stall vctl vss vco_ring",
        "* PHASE BUFFERS AND THE STALL NODE'S LOAD",
        "Xstall stall vctl vss vco_stall",
    ]
    lines += [f"Xbuffer{k} ring_p{k} ring_n{k} p{k} n{k} stall vctl vss vco_buffer" for k in count]
    return subckt("vco_core", core_ports(design), lines)


# READOUT SLICE

def nmos(name, drain, gate, source, dev):
    return device(f"MN{name}", drain, gate, source, "vss", dev)


def pmos(name, drain, gate, source, dev):
    return device(f"MP{name}", drain, gate, source, "vdd", dev)


def hold_flop(design):
    hold = design.readout.hold
    lines = [
        "* INPUT LATCH",
        pmos("1", "a", "d", "vdd", hold.pmos),
        pmos("2", "x", "clk", "a", hold.pmos),
        nmos("1", "x", "d", "vss", hold.nmos),
        "* PRECHARGED STAGE",
        pmos("3", "y", "clk", "vdd", hold.pmos),
        nmos("2", "y", "x", "b", hold.nmos),
        nmos("3", "b", "clk", "vss", hold.nmos),
        "* OUTPUT STAGE",
        pmos("4", "qb", "y", "vdd", hold.pmos),
        nmos("4", "qb", "clk", "c", hold.nmos),
        nmos("5", "c", "y", "vss", hold.nmos),
    ]
    return subckt("hold_flop", HOLD_PORTS, lines)


def dff_pair(design):
    readout = design.readout
    lines = [
        "* CLOCK",
        nmos("CK", "clkb", "clk", "vss", readout.clock.nmos),
        pmos("CK", "clkb", "clk", "vdd", readout.clock.pmos),
        "* STRONGARM LATCH",
        pmos("T", "tail", "clkb", "vdd", readout.tail),
        pmos("IP", "xp", "p", "tail", readout.input),
        pmos("IN", "xn", "n", "tail", readout.input),
        pmos("LR", "reset", "set", "xp", readout.latch.pmos),
        pmos("LS", "set", "reset", "xn", readout.latch.pmos),
        nmos("LR", "reset", "set", "vss", readout.latch.nmos),
        nmos("LS", "set", "reset", "vss", readout.latch.nmos),
        nmos("RR", "reset", "clkb", "vss", readout.reset),
        nmos("RS", "set", "clkb", "vss", readout.reset),
        nmos("RP", "xp", "clkb", "vss", readout.reset),
        nmos("RN", "xn", "clkb", "vss", readout.reset),
        "* SR LATCH",
        pmos("Q1", "q1", "q1b", "sq", readout.nor.pmos),
        pmos("Q2", "sq", "reset", "vdd", readout.nor.pmos),
        nmos("Q1", "q1", "q1b", "vss", readout.nor.nmos),
        nmos("Q2", "q1", "reset", "vss", readout.nor.nmos),
        pmos("B1", "q1b", "q1", "sb", readout.nor.pmos),
        pmos("B2", "sb", "set", "vdd", readout.nor.pmos),
        nmos("B1", "q1b", "q1", "vss", readout.nor.nmos),
        nmos("B2", "q1b", "set", "vss", readout.nor.nmos),
        "* HOLD FLIP-FLOP",
        "Xhold q1 clk q2b vdd vss hold_flop",
    ]
    return subckt("dff_pair", PAIR_PORTS, lines)


def xor_counter(design):
    counter = design.readout.counter
    lines = [
        "* SECOND SAMPLE",
        nmos("I", "q2", "q2b", "vss", counter.nmos),
        pmos("I", "q2", "q2b", "vdd", counter.pmos),
        "* XOR",
        pmos("A1", "ua", "q1", "vdd", counter.pmos),
        pmos("A2", "y", "q2b", "ua", counter.pmos),
        pmos("B1", "ub", "q1b", "vdd", counter.pmos),
        pmos("B2", "y", "q2", "ub", counter.pmos),
        nmos("A1", "y", "q1", "da", counter.nmos),
        nmos("A2", "da", "q2", "vss", counter.nmos),
        nmos("B1", "y", "q1b", "db", counter.nmos),
        nmos("B2", "db", "q2b", "vss", counter.nmos),
    ]
    return subckt("xor_counter", COUNTER_PORTS, lines)


def readout(design):
    lines = [
        "Xpair p n clk q1 q1b q2b vdd vss dff_pair",
        "Xcounter q1 q1b q2b y vdd vss xor_counter",
    ]
    return subckt("readout", READOUT_PORTS, lines)


# HALF AND PAIR

def clock_nodes(design):
    """From the half's clk pin to the row's clock wire, one node after each stage."""
    count = len(design.clock.units)
    return ["clk"] + [f"clk_stage{k}" for k in range(1, count)] + ["sample_clk"]


def vco_clock(design):
    unit = design.clock.unit
    nodes = clock_nodes(design)
    lines = []
    for k, units in enumerate(design.clock.units):
        lines.append(f"* STAGE {k}")
        for u in range(units):
            lines += [
                nmos(f"{k}_{u}", nodes[k + 1], nodes[k], "vss", unit.nmos),
                pmos(f"{k}_{u}", nodes[k + 1], nodes[k], "vdd", unit.pmos),
            ]
    return subckt("vco_clock", CLOCK_PORTS, lines)


def output_pins(design, name="y"):
    return [f"{name}{k}" for k in range(design.stages)]


def half_ports(design):
    return ["vin", "clk", *trim_pins(design), *output_pins(design), "vdd", "vss"]


def vco_half(design):
    count = range(design.stages)
    phases = [f"p{k}" for k in count] + [f"n{k}" for k in count]
    lines = [
        f"Xcore vin {' '.join(phases)} {' '.join(trim_pins(design))} vdd vss vco_core",
        "Xclock clk sample_clk vdd vss vco_clock",
        "* READOUT ROW",
    ]
    lines += [f"Xslice{k} p{k} n{k} sample_clk y{k} vdd vss readout" for k in count]
    return subckt("vco_half", half_ports(design), lines)


def adc_ports(design):
    return [
        "vin_p", "vin_n", "clk",
        *trim_pins(design, "trim_p"), *trim_pins(design, "trim_n"),
        *output_pins(design, "yp"), *output_pins(design, "yn"),
        "vdd", "vss",
    ]


def vco_adc(design):
    lines = []
    for side in ("p", "n"):
        trims = " ".join(trim_pins(design, f"trim_{side}"))
        outputs = " ".join(output_pins(design, f"y{side}"))
        lines.append(f"X{side} vin_{side} clk {trims} {outputs} vdd vss vco_half")
    return subckt("vco_adc", adc_ports(design), lines)


# FILES

BUFFER_PORTS = ["phase_p", "phase_n", "p", "n", "stall", "vctl", "vss"]
STALL_PORTS = ["stall", "vctl", "vss"]
HOLD_PORTS = ["d", "clk", "qb", "vdd", "vss"]
PAIR_PORTS = ["p", "n", "clk", "q1", "q1b", "q2b", "vdd", "vss"]
COUNTER_PORTS = ["q1", "q1b", "q2b", "y", "vdd", "vss"]
READOUT_PORTS = ["p", "n", "clk", "y", "vdd", "vss"]
CLOCK_PORTS = ["clk", "sample_clk", "vdd", "vss"]

CORE = [vco_stage, vco_startup, vco_ring, vco_buffer, vco_stall, vco_control, vco_core]
SLICE = [hold_flop, dff_pair, xor_counter, readout]

CELLS = {
    "vco_stage": [vco_stage],
    "vco_ring": [vco_stage, vco_startup, vco_ring],
    "vco_buffer": [vco_buffer],
    "vco_control": [vco_control],
    "vco_core": CORE,
    "readout": SLICE,
    "vco_half": [*CORE, *SLICE, vco_clock, vco_half],
    "vco_adc": [*CORE, *SLICE, vco_clock, vco_half, vco_adc],
}


def text(design, cell):
    parts = [writer(design) for writer in CELLS[cell]]
    return "\n".join(parts)


def write(design, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(f"* {cell}, written by terraphase from the parameter set {design.name}\n" + text(design, cell))
        written.append(path)
    return written
