from terraphase.tiler.canvas import (
    COLUMN_GAP, EDGE, END_STUB, GATE_CONTACT_OFFSET, PAD, RAIL, STACK_PAD, STRAP, VIA, Column, gate_pad, nm, nmos, single,
)
from terraphase.tiler.buffer import STALL_BUS, STALL_WIDTH

# The kick's gate takes the stall node from Metal4 below the tracks, so that
# neither its poly nor its pads pass under a or b.
KICK_GATE = 1750


def draw(canvas):
    cell = canvas.layout.create_cell("vco_startup")
    design = canvas.design
    inverter = design.startup
    escape = design.escape
    t1, t2, t3 = canvas.tracks

    # STOPPED PATTERN
    lead = Column(END_STUB + GATE_CONTACT_OFFSET, inverter, 2, ())
    compare = Column(lead.gate_right + COLUMN_GAP, inverter, 0, (1,))
    canvas.column(cell, lead)
    canvas.column(cell, compare)
    canvas.output(cell, compare)
    canvas.sources_to_rails(cell, lead)

    # series nodes ns and ps join the lead column's drains to the compare column's sources
    wn = nm(inverter.nmos.w)
    wp = nm(inverter.pmos.w)
    for y in (canvas.nmos_bottom + wn // 2, canvas.pmos_top - wp // 2):
        canvas.wire(cell, "Metal1", lead.drain, y, compare.source, y, width=STRAP)

    # SYMMETRIC POINT
    # The buffers' sense devices hold the stall node low while the ring runs.
    # When none of them conducts, the load beside the buffers lifts it and
    # the kick pulls a to vss.
    kick = single(canvas, compare.gate_right + COLUMN_GAP, escape.kick)
    width = kick.right + EDGE
    middle = nmos(canvas, cell, kick, KICK_GATE)
    canvas.wire(cell, "Metal1", kick.drain, middle, kick.drain, t1, width=STRAP)
    canvas.via1(cell, kick.drain, t1)
    canvas.tower(cell, kick.gate_contact, KICK_GATE)
    canvas.box(cell, "Metal4", kick.gate_contact - PAD // 2, KICK_GATE - PAD // 2, kick.gate_contact + PAD // 2, KICK_GATE + STACK_PAD - PAD // 2)

    canvas.wire(cell, "Metal2", 0, t1, width, t1)
    canvas.wire(cell, "Metal2", 0, t2, width, t2)
    canvas.wire(cell, "Metal2", lead.gate_contact - 100, t3, lead.gate_contact + 100, t3)
    canvas.square(cell, "Via2", lead.gate_contact, t3, VIA)
    canvas.square(cell, "Metal3", lead.gate_contact, t3, PAD)
    canvas.rails(cell, 0, width)

    canvas.label(cell, "Metal2", "a", EDGE, t1)
    canvas.label(cell, "Metal2", "b", EDGE, t2)
    canvas.label(cell, "Metal3", "lead", lead.gate_contact, t3)
    canvas.label(cell, "Metal4", "stall", kick.gate_contact, KICK_GATE)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", width // 2, canvas.height - RAIL // 2)
    canvas.startup_width = width
    canvas.lead_x = lead.gate_contact
    canvas.stall_x = kick.gate_contact
    canvas.stall_y = KICK_GATE
    return cell


def draw_load(canvas):
    """The stall node's load, drawn upright like a buffer and placed mirrored beside them."""
    cell = canvas.layout.create_cell("vco_stall")
    load = single(canvas, END_STUB + GATE_CONTACT_OFFSET, canvas.design.escape.load)
    width = load.right + EDGE

    # gate tied down onto the vss rail, source up to vctl, drain down to the stall bus
    load_y = canvas.pmos_top - load.height
    canvas.instance(cell, canvas.device(load.device, narrow=True), load.x - load.inset, load_y)
    gate_pad(canvas, cell, load, RAIL + PAD // 2, load_y)
    middle = load_y + load.height // 2
    canvas.wire(cell, "Metal1", load.source, middle, load.source, canvas.height - RAIL // 2, width=STRAP)
    canvas.wire(cell, "Metal1", load.drain, middle, load.drain, STALL_BUS, width=STRAP)
    canvas.tower(cell, load.drain, STALL_BUS)
    canvas.box(cell, "Metal4", 0, STALL_BUS - STALL_WIDTH // 2, width, STALL_BUS + STALL_WIDTH // 2)
    canvas.vss_rail(cell, 0, width)
    canvas.vctl_rail(cell, 0, width, taps=False)

    canvas.label(cell, "Metal4", "stall", EDGE + PAD // 2, STALL_BUS)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", width // 2, canvas.height - RAIL // 2)
    canvas.stall_width = width
    return cell
