from terraphase.tiler.canvas import COLUMN_GAP, EDGE, END_STUB, GATE_CONTACT_OFFSET, PAD, RAIL, STRAP, VIA, Column, nm


def draw(canvas):
    cell = canvas.layout.create_cell("vco_startup")
    inverter = canvas.design.startup
    lead = Column(END_STUB + GATE_CONTACT_OFFSET, inverter, 2, ())
    compare = Column(lead.gate_right + COLUMN_GAP, inverter, 0, (1,))
    width = compare.right + EDGE

    canvas.column(cell, lead)
    canvas.column(cell, compare)
    canvas.output(cell, compare)
    canvas.sources_to_rails(cell, lead)

    # series nodes ns and ps join the lead column's drains to the compare column's sources
    wn = nm(inverter.nmos.w)
    wp = nm(inverter.pmos.w)
    for y in (canvas.nmos_bottom + wn // 2, canvas.pmos_top - wp // 2):
        canvas.wire(cell, "Metal1", lead.drain, y, compare.source, y, width=STRAP)

    t1, t2, t3 = canvas.tracks
    canvas.wire(cell, "Metal2", 0, t1, width, t1)
    canvas.wire(cell, "Metal2", 0, t2, width, t2)
    canvas.wire(cell, "Metal2", lead.gate_contact - 100, t3, lead.gate_contact + 100, t3)
    canvas.square(cell, "Via2", lead.gate_contact, t3, VIA)
    canvas.square(cell, "Metal3", lead.gate_contact, t3, PAD)
    canvas.rails(cell, 0, width)

    canvas.label(cell, "Metal2", "a", EDGE, t1)
    canvas.label(cell, "Metal2", "b", EDGE, t2)
    canvas.label(cell, "Metal3", "lead", lead.gate_contact, t3)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", width // 2, canvas.height - RAIL // 2)
    canvas.startup_width = width
    canvas.lead_x = lead.gate_contact
    return cell
