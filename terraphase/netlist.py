from pathlib import Path

from terraphase import ring


def device(name, drain, gate, source, bulk, dev):
    return f"X{name} {drain} {gate} {source} {bulk} {dev.model} w={dev.w:g}u l={dev.l:g}u ng=1 m=1"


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
    lines = [
        device("MN1", "b", "a", "ns", "vss", design.startup.nmos),
        device("MN2", "ns", "lead", "vss", "vss", design.startup.nmos),
        device("MP1", "b", "a", "ps", "vctl", design.startup.pmos),
        device("MP2", "ps", "lead", "vctl", "vctl", design.startup.pmos),
    ]
    return subckt("vco_startup", ring.STARTUP_PORTS, lines)


def vco_ring(design):
    nets = ring.Nets(design)
    lines = ["* STAGES"]
    for k in range(design.stages):
        a, b = nets.inputs(k)
        lines.append(f"Xstage{k} {a} {b} p{k} n{k} vctl vss vco_stage")
    a, b = nets.inputs(0)
    lines += ["* START-UP", f"Xstartup {a} {b} {nets.lead()} vctl vss vco_startup"]
    return subckt("vco_ring", nets.ports(), lines)


def vco_buffer(design):
    lines = [
        *inverter("P", "phase_n", "p", design.buffer),
        *inverter("N", "phase_p", "n", design.buffer),
    ]
    return subckt("vco_buffer", BUFFER_PORTS, lines)


def control_ports(design):
    return ["vin", "vctl", "vdd", "vss"] if design.control.r2_return == "vdd" else ["vin", "vctl", "vss"]


def vco_control(design):
    control = design.control
    lines = []
    for name, start, count in (("R1", "vin", control.r1_segments), ("R2", control.r2_return, control.r2_segments)):
        nodes = [start] + [f"{name.lower()}_{k}" for k in range(1, count)] + ["vctl"]
        lines.append(f"* {name}")
        lines += [resistor(f"{name}_{k}", nodes[k], nodes[k + 1], control.segment) for k in range(count)]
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
    return ["vin"] + [f"p{k}" for k in count] + [f"n{k}" for k in count] + ["vdd", "vss"]


def vco_core(design):
    count = range(design.stages)
    ring_nets = [f"ring_p{k}" for k in count] + [f"ring_n{k}" for k in count]
    control = " ".join(control_ports(design))
    lines = [
        f"Xcontrol {control} vco_control",
        f"Xring {' '.join(ring_nets)} vctl vss vco_ring",
        "* PHASE BUFFERS",
    ]
    lines += [f"Xbuffer{k} ring_p{k} ring_n{k} p{k} n{k} vctl vss vco_buffer" for k in count]
    return subckt("vco_core", core_ports(design), lines)


# FILES

BUFFER_PORTS = ["phase_p", "phase_n", "p", "n", "vctl", "vss"]

CELLS = {
    "vco_stage": [vco_stage],
    "vco_ring": [vco_stage, vco_startup, vco_ring],
    "vco_buffer": [vco_buffer],
    "vco_control": [vco_control],
    "vco_core": [vco_stage, vco_startup, vco_ring, vco_buffer, vco_control, vco_core],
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
