from terraphase.tiler.canvas import (
    COLUMN_GAP, EDGE, END_STUB, GATE_CONTACT_OFFSET, PAD, RAIL, STACK_PAD, STRAP, TAP_OFFSET, VIA, Column, nmos, single,
)

# The stall bus runs on Metal4 through the NMOS row, where no riser reaches,
# and abuts from buffer to buffer. It crosses the buffers' Metal2 inputs and
# Metal3 outputs there without meeting them.
STALL_BUS = 1200
STALL_WIDTH = 200


def draw(canvas):
    """Two phase buffers at the stage pitch, drawn upright and placed mirrored above the ring."""
    cell = canvas.layout.create_cell("vco_buffer")
    inverter = canvas.design.buffer
    width = canvas.stage_width
    t1, t2, t3 = canvas.tracks

    # The ring's p tap lands on the second track and its n tap on the first,
    # so that after mirroring both Metal4 risers have the same length.
    # The first gate sits 100 nm further in than in a stage, so that its input
    # pad keeps the Metal2 space to the neighbour's n landing.
    to_p = Column(END_STUB + GATE_CONTACT_OFFSET + 100, inverter, 0, (2,))
    to_n = Column(to_p.gate_right + COLUMN_GAP, inverter, 1, (2,))
    for col in (to_p, to_n):
        canvas.column(cell, col)
        canvas.output(cell, col)
        canvas.sources_to_rails(cell, col)
    canvas.rails(cell, 0, width)

    # inputs from the ring
    half = PAD // 2
    land_p = width - TAP_OFFSET["p"]
    land_n = width - TAP_OFFSET["n"]
    canvas.wire(cell, "Metal2", to_n.gate_contact, t2, land_p, t2)
    canvas.wire(cell, "Metal2", to_p.gate_contact, t1, land_n, t1)
    for x, y in ((land_p, t2), (land_n, t1)):
        canvas.stack(cell, x, y)

    # stall sense, one device on each phase, gates on the input wires
    sense_p = single(canvas, to_n.gate_right + COLUMN_GAP, canvas.design.escape.sense)
    sense_n = single(canvas, sense_p.gate_right + COLUMN_GAP, canvas.design.escape.sense)
    for sense, track in ((sense_p, t2), (sense_n, t1)):
        middle = nmos(canvas, cell, sense, track, top=True)
        canvas.via1(cell, sense.gate_contact, track)
        canvas.wire(cell, "Metal1", sense.drain, middle, sense.drain, STALL_BUS, width=STRAP)
        canvas.tower(cell, sense.drain, STALL_BUS)
    canvas.box(cell, "Metal4", 0, STALL_BUS - STALL_WIDTH // 2, width, STALL_BUS + STALL_WIDTH // 2)

    # outputs leave on Metal3 across the vss rail
    for col in (to_p, to_n):
        canvas.square(cell, "Via2", col.drain, t3, VIA)
        canvas.box(cell, "Metal2", col.drain - STACK_PAD // 2, t3 - half, col.drain + STACK_PAD // 2, t3 + half)
        canvas.wire(cell, "Metal3", col.drain, t3, col.drain, 0)

    canvas.label(cell, "Metal2", "phase_p", land_p, t2)
    canvas.label(cell, "Metal2", "phase_n", land_n, t1)
    canvas.label(cell, "Metal3", "p", to_p.drain, EDGE + half)
    canvas.label(cell, "Metal3", "n", to_n.drain, EDGE + half)
    canvas.label(cell, "Metal4", "stall", EDGE + half, STALL_BUS)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", width // 2, canvas.height - RAIL // 2)
    canvas.buffer_outputs = {"p": to_p.drain, "n": to_n.drain}
    return cell
