from terraphase import netlist
from terraphase.tiler import guard
from terraphase.tiler.buffer import STALL_BUS, STALL_WIDTH
from terraphase.tiler.canvas import EDGE, LONG_WIRE, PAD, TAP_OFFSET

VCTL_TAP = 650


def draw(canvas, control, ring, buffer, stall):
    """Control network, ring and phase buffers inside one ptap guard ring."""
    cell = canvas.layout.create_cell("vco_core")
    design = canvas.design
    t1, t2, t3 = canvas.tracks
    half = PAD // 2

    # placement
    # The buffer row is mirrored onto the ring so that both share the vctl rail.
    x_ring = canvas.control_width
    mirror = canvas.vctl_bottom + canvas.height
    canvas.instance(cell, control, 0, 0)
    canvas.instance(cell, ring, x_ring, 0)
    first = x_ring + canvas.ring_first
    width = canvas.stage_width
    for k in range(design.stages):
        canvas.instance(cell, buffer, first + k * width, mirror, mirror=True)
    x_load = first - canvas.stall_width
    canvas.instance(cell, stall, x_load, mirror, mirror=True)

    # phase risers on Metal4, equal in length for p and n
    ring_track = {"p": t1, "n": t2}
    buffer_track = {"p": mirror - t2, "n": mirror - t1}
    for k in range(design.stages):
        for side in ("p", "n"):
            x = first + (k + 1) * width - TAP_OFFSET[side]
            canvas.stack(cell, x, ring_track[side])
            canvas.wire(cell, "Metal4", x, ring_track[side], x, buffer_track[side], LONG_WIRE)

    # stall bus from the buffers down to the start-up circuit's pad on Metal4
    x_stall = x_ring + canvas.ring_first - canvas.startup_width + canvas.stall_x
    y_bus = mirror - STALL_BUS
    if x_stall < x_load:
        canvas.box(cell, "Metal4", x_stall - half, y_bus - STALL_WIDTH // 2, x_load, y_bus + STALL_WIDTH // 2)
    canvas.wire(cell, "Metal4", x_stall, canvas.stall_y, x_stall, y_bus, LONG_WIRE)

    # vctl from the control network onto the ring's rail
    bus = canvas.control_pins["vctl"]
    canvas.wire(cell, "Metal2", x_ring - half, bus, x_ring + VCTL_TAP, bus)
    canvas.via1(cell, x_ring + VCTL_TAP, bus)

    # guard ring, tied to both vss rails
    contents = cell.bbox()
    clearance = round(design.guard_clearance * 1000)
    inner = contents.enlarged(clearance, clearance)
    outer = guard.draw(canvas, cell, inner)
    ring_end = x_ring + canvas.ring_width
    canvas.box(cell, "Metal1", 0, inner.bottom, ring_end, 0)
    canvas.box(cell, "Metal1", x_load, mirror, first + design.stages * width, inner.top)

    # ports leave through the guard ring
    # vdd stays a port for the half that holds the core, though nothing inside
    # uses it. It leaves at the top left, where the half's readout row leaves room.
    vin_y = canvas.control_pins["vin"]
    canvas.wire(cell, "Metal3", outer.left, vin_y, 0, vin_y)
    canvas.label(cell, "Metal3", "vin", outer.left + half, vin_y)
    for pin, y in zip(netlist.trim_pins(design), canvas.control_pins["trim"]):
        canvas.wire(cell, "Metal4", outer.left, y, 0, y)
        canvas.label(cell, "Metal4", pin, outer.left + half, y)
    vdd_x = outer.left + 2 * PAD
    canvas.wire(cell, "Metal2", vdd_x, outer.top - 2 * PAD, vdd_x, outer.top - half)
    canvas.label(cell, "Metal2", "vdd", vdd_x, outer.top - half)
    canvas.core_guard = outer
    canvas.core_vdd = vdd_x
    canvas.core_outputs = {side: first + x for side, x in canvas.buffer_outputs.items()}
    for k in range(design.stages):
        for side, x in canvas.buffer_outputs.items():
            x_out = first + k * width + x
            canvas.wire(cell, "Metal3", x_out, mirror, x_out, outer.top)
            canvas.label(cell, "Metal3", f"{side}{k}", x_out, outer.top - half)
    canvas.label(cell, "Metal1", "vss", (outer.left + outer.right) // 2, outer.bottom + EDGE + 40)
    return cell
