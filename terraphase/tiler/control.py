from terraphase.tiler.canvas import CONTACT, CONTACT_CENTRE, EDGE, GATE_INSET, PAD, RAIL, STRAP, nm

# rppd PCell: poly from y = 0 to l, Metal1 end pads centred 280 nm beyond it
END_PAD = 280
SEGMENT_SPACE = 400
SALBLOCK_OVERHANG = 20
MARGIN = 600
DECAP_GAP = 1000
ARRAY_BOTTOM = 1500
GATE_PAD = 400


def draw(canvas):
    """R1, R2 and the decoupling capacitor, with a dummy segment at each end of the array."""
    cell = canvas.layout.create_cell("vco_control")
    control = canvas.design.control
    segment = canvas.resistor(control.segment)
    w, l = nm(control.segment.w), nm(control.segment.l)
    pitch = w + SEGMENT_SPACE
    n1, n2 = control.r1_segments, control.r2_segments
    slots = n1 + n2 + 2
    bottom = ARRAY_BOTTOM - END_PAD
    top = ARRAY_BOTTOM + l + END_PAD
    bus = canvas.height - RAIL // 2

    def centre(slot):
        return MARGIN + slot * pitch + w // 2

    for slot in range(slots):
        canvas.instance(cell, segment, MARGIN + slot * pitch, ARRAY_BOTTOM)

    # One implant and one extraction block over the array, so that the gaps
    # between segments leave no notch.
    array = segment.bbox().enlarged(-SALBLOCK_OVERHANG, 0)
    for layer in ("pSD", "EXTBlock"):
        canvas.box(cell, layer, MARGIN + array.left, ARRAY_BOTTOM + array.bottom,
                   MARGIN + (slots - 1) * pitch + array.right, ARRAY_BOTTOM + array.top)

    # dummies tied to vss
    for slot in (0, slots - 1):
        x = centre(slot)
        canvas.wire(cell, "Metal1", x, RAIL // 2, x, top, width=STRAP)

    # chains
    # Each chain enters its first segment at the bottom and turns at alternate ends.
    r1 = [1 + j for j in range(n1)]
    r2 = [n1 + n2 - j for j in range(n2)]
    for chain in (r1, r2):
        for j in range(len(chain) - 1):
            y = top if j % 2 == 0 else bottom
            canvas.wire(cell, "Metal1", centre(chain[j]), y, centre(chain[j + 1]), y)
    ends = [(centre(chain[-1]), top if len(chain) % 2 else bottom) for chain in (r1, r2)]

    # vctl bus
    x_decap = MARGIN + slots * pitch + DECAP_GAP
    decap = canvas.device(control.decap)
    dw, dl = nm(control.decap.w), nm(control.decap.l)
    width = x_decap + dl + 2 * GATE_INSET + MARGIN
    gate_x = x_decap + GATE_INSET + dl // 2
    gate_y = ARRAY_BOTTOM + dw + GATE_PAD
    for x, y in ends + [(gate_x, gate_y)]:
        canvas.via1(cell, x, y)
        canvas.wire(cell, "Metal2", x, y, x, bus)
    canvas.wire(cell, "Metal2", ends[0][0], bus, width, bus)

    # decoupling capacitor, gate on vctl, channel ends on vss
    canvas.instance(cell, decap, x_decap, ARRAY_BOTTOM)
    canvas.box(cell, "GatPoly", x_decap + GATE_INSET, ARRAY_BOTTOM + dw, x_decap + GATE_INSET + dl, gate_y + PAD // 2)
    canvas.square(cell, "Cont", gate_x, gate_y, CONTACT)
    for x in (x_decap + GATE_INSET - CONTACT_CENTRE, x_decap + GATE_INSET + dl + CONTACT_CENTRE):
        canvas.wire(cell, "Metal1", x, RAIL // 2, x, ARRAY_BOTTOM + dw // 2, width=STRAP)
    canvas.vss_rail(cell, 0, width)

    # input and R2 return
    vin_x = centre(r1[0])
    canvas.via1(cell, vin_x, bottom)
    canvas.wire(cell, "Metal2", 0, bottom, vin_x, bottom)
    return_x = centre(r2[0])
    if control.r2_return == "vdd":
        canvas.via1(cell, return_x, bottom)
        canvas.wire(cell, "Metal2", return_x, 0, return_x, bottom)
        canvas.label(cell, "Metal2", "vdd", return_x, EDGE + PAD // 2)
    else:
        canvas.wire(cell, "Metal1", return_x, RAIL // 2, return_x, bottom, width=STRAP)

    canvas.label(cell, "Metal2", "vin", EDGE + PAD // 2, bottom)
    canvas.label(cell, "Metal2", "vctl", width - EDGE - PAD // 2, bus)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.control_width = width
    canvas.control_pins = {"vin": bottom, "vdd": return_x, "vctl": bus}
    return cell
