from terraphase import ring
from terraphase.tiler.canvas import LONG_WIRE, RAIL, TAP_OFFSET

# The closure's Metal3 keeps its space from the last stage's n tap.
CLOSURE_PITCH = 650



def draw(canvas, stage, startup):
    cell = canvas.layout.create_cell("vco_ring")
    design = canvas.design
    nets = ring.Nets(design)
    t1, t2, t3 = canvas.tracks
    pitch = CLOSURE_PITCH

    # left closure, start-up device, stages, right closure
    left = 2 * pitch
    canvas.instance(cell, startup, left, 0)
    first = left + canvas.startup_width
    for k in range(design.stages):
        canvas.instance(cell, stage, first + k * canvas.stage_width, 0)
    end = first + design.stages * canvas.stage_width
    width = end + 2 * pitch
    canvas.rails(cell, 0, left)
    canvas.rails(cell, end, width)
    canvas.ring_first = first
    canvas.ring_width = width

    # return wires
    # One return runs below the tracks and one above, so that neither
    # crosses the other and the two lie far apart.
    track = {"p": t1, "n": t2}
    a_net, b_net = nets.inputs(0)
    routes = [(a_net, t1, canvas.return_a, pitch // 2, end + pitch + pitch // 2),
              (b_net, t2, canvas.return_b, pitch + pitch // 2, end + pitch // 2)]
    for net, entry, level, x_left, x_right in routes:
        source = track[net[0]]
        canvas.wire(cell, "Metal2", end, source, x_right, source)
        canvas.via2(cell, x_right, source)
        canvas.wire(cell, "Metal3", x_right, source, x_right, level, LONG_WIRE)
        canvas.wire(cell, "Metal3", x_left, level, x_right, level, LONG_WIRE)
        canvas.wire(cell, "Metal3", x_left, level, x_left, entry, LONG_WIRE)
        canvas.via2(cell, x_left, entry)
        canvas.wire(cell, "Metal2", x_left, entry, left, entry)

    # lead of the start-up device, taken where the phase tap of its node sits
    lead = nets.lead()
    side, k = lead[0], int(lead[1:])
    x_tap = first + (k + 1) * canvas.stage_width - TAP_OFFSET[side]
    tap_track = track[side]
    canvas.via2(cell, x_tap, tap_track)
    canvas.wire(cell, "Metal3", x_tap, tap_track, x_tap, canvas.lead_level, LONG_WIRE)
    x_lead = left + canvas.lead_x
    canvas.wire(cell, "Metal3", x_lead, canvas.lead_level, x_tap, canvas.lead_level, LONG_WIRE)
    canvas.wire(cell, "Metal3", x_lead, canvas.lead_level, x_lead, t3, LONG_WIRE)

    # ports
    last = design.stages - 1
    for k in range(design.stages):
        x = first + (k + 1) * canvas.stage_width
        if k == last:
            x = end + pitch // 40 * 10
        canvas.label(cell, "Metal2", f"p{k}", x, t1)
        canvas.label(cell, "Metal2", f"n{k}", x, t2)
    canvas.label(cell, "Metal4", "stall", left + canvas.stall_x, canvas.stall_y)
    canvas.label(cell, "Metal1", "vss", left // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vctl", left // 2, canvas.height - RAIL // 2)
    return cell
