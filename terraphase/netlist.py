from pathlib import Path

from terraphase import ring


def device(name, drain, gate, source, bulk, dev):
    return f"X{name} {drain} {gate} {source} {bulk} {dev.model} w={dev.w:g}u l={dev.l:g}u ng=1 m=1"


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


# FILES

CELLS = {
    "vco_stage": [vco_stage],
    "vco_ring": [vco_stage, vco_startup, vco_ring],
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
