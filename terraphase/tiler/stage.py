from terraphase.tiler.canvas import COLUMN_GAP, EDGE, END_STUB, GATE_CONTACT_OFFSET, PAD, RAIL, Column


def draw(canvas):
    cell = canvas.layout.create_cell("vco_stage")
    design = canvas.design
    main, aux = design.main, design.aux
    x = END_STUB + GATE_CONTACT_OFFSET
    columns = []
    for inverter, gate, drains in ((main, 0, (0,)), (aux, 2, (0,)), (aux, 0, (2,)), (main, 1, (1, 2))):
        col = Column(x, inverter, gate, drains)
        columns.append(col)
        x = col.gate_right + COLUMN_GAP
    main_a, aux_p, aux_n, main_b = columns
    width = main_b.drain + END_STUB

    for col in columns:
        canvas.column(cell, col)
        canvas.output(cell, col)
        canvas.sources_to_rails(cell, col)
    canvas.rails(cell, 0, width)

    t1, t2, t3 = canvas.tracks
    half = PAD // 2
    canvas.wire(cell, "Metal2", 0, t1, main_a.gate_contact + half, t1)
    canvas.wire(cell, "Metal2", main_a.drain - half, t1, width, t1)
    canvas.wire(cell, "Metal2", 0, t2, main_b.gate_contact + half, t2)
    canvas.wire(cell, "Metal2", main_b.drain - half, t2, width, t2)
    canvas.wire(cell, "Metal2", aux_p.gate_contact - half, t3, main_b.drain + half, t3)

    canvas.label(cell, "Metal2", "a", EDGE, t1)
    canvas.label(cell, "Metal2", "b", EDGE, t2)
    canvas.label(cell, "Metal2", "p", width - EDGE, t1)
    canvas.label(cell, "Metal2", "n", width - EDGE, t2)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", width // 2, canvas.height - RAIL // 2)
    canvas.stage_width = width
    return cell
