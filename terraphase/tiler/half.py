import klayout.db as db

from terraphase import netlist
from terraphase.tiler import guard
from terraphase.tiler.canvas import LONG_WIRE, PAD, RAIL
from terraphase.tiler.readout import supply_levels

# Space between two ptap rings, and between a ring and a wire that passes it.
RING_GAP = 600
BRIDGE = 1000


def rows_placement(canvas):
    """x of each slice's origin, so that its p and n risers straddle the core's phase wires.

    The slice's inputs stand 80 nm closer together than the core's outputs, so
    each riser sits 40 nm inside its wire and both wires have one shape.
    """
    design = canvas.design
    core, pins = canvas.core_outputs, canvas.slice_pins
    spread = (core["n"] - core["p"]) - (pins["n"] - pins["p"])
    inset = spread // 2
    if spread % 2 or inset + LONG_WIRE // 2 > PAD // 2:
        raise RuntimeError(f"the slice's inputs stand {spread} nm off the core's phase wires, more than one wire can take")
    first = core["p"] + inset - pins["p"]
    return [first + k * canvas.stage_width for k in range(design.stages)]


def bridge(canvas, cell, inner, outer, side):
    """Metal1 from a ptap ring's outer box to the inner box of the ring around it, at the middle of one side."""
    reach = guard.BAND // 2
    if side == "left":
        middle = (inner.bottom + inner.top) // 2
        canvas.box(cell, "Metal1", outer.left - reach, middle - BRIDGE // 2, inner.left + reach, middle + BRIDGE // 2)
    elif side == "top":
        middle = (inner.left + inner.right) // 2
        canvas.box(cell, "Metal1", middle - BRIDGE // 2, inner.top - reach, middle + BRIDGE // 2, outer.top + reach)
    else:
        raise ValueError(f"no bridge on the {side} side")


def draw(canvas, core, readout, clock):
    """The core, the readout row above it with the clock buffer at its left end, each in a ptap ring, inside one more."""
    cell = canvas.layout.create_cell("vco_half")
    design = canvas.design
    half = PAD // 2
    clearance = round(design.guard_clearance * 1000)
    stack = canvas.slice_rows

    # placement
    # The slices are mirrored, so that p and n enter from below and y leaves
    # upwards, and top is the row's upper edge, where each slice's row 0 ends.
    # The buffer is turned by 180 degrees, so that its output meets the first
    # slice's clock wire and its rows still line up.
    canvas.instance(cell, core, 0, 0)
    core_box = core.bbox()
    xs = rows_placement(canvas)
    top = core_box.top + RING_GAP + guard.BAND + clearance + stack.height + LONG_WIRE // 2
    for x in xs:
        canvas.instance(cell, readout, x, top, mirror=True)
    cell.insert(db.CellInstArray(clock.cell_index(), db.Trans(db.Trans.R180, xs[0], top)))
    row_left = xs[0] - canvas.clock_width
    row_right = xs[-1] + canvas.stage_width
    x_clk = xs[0] - canvas.clock_pins["clk"]
    x_strap = xs[0] - canvas.clock_pins["vdd"]

    # phase wires, one shape for every p and every n
    for k, x in enumerate(xs):
        for side in ("p", "n"):
            x_core = canvas.core_outputs[side] + k * canvas.stage_width
            canvas.wire(cell, "Metal3", x_core, core_box.top - PAD, x_core, top - stack.height)

    # readout ring, tied to the vss rails and to the core's ring
    row_box = db.Box(row_left, top - stack.height - LONG_WIRE // 2, row_right, top + LONG_WIRE // 2)
    row_inner = row_box.enlarged(clearance, clearance)
    row_outer = guard.draw(canvas, cell, row_inner)
    for y in supply_levels(stack, "vss"):
        level = top - y
        canvas.box(cell, "Metal1", row_inner.left, level - RAIL // 2, row_left, level + RAIL // 2)
        canvas.box(cell, "Metal1", row_right, level - RAIL // 2, row_inner.right, level + RAIL // 2)
    core_guard = canvas.core_guard
    canvas.box(cell, "Metal1", row_outer.left, core_guard.top - guard.BAND, row_outer.left + BRIDGE, row_outer.bottom + guard.BAND)

    # clk and vdd leave to the left, clk on Metal3 in the readout ring's
    # clearance and vdd on Metal4 at the level of the first vdd rail. The
    # core's vdd rises on Metal2 to meet the buffer's.
    clk_level = top + LONG_WIRE // 2 + clearance // 2
    vdd_level = top - supply_levels(stack, "vdd")[0]
    canvas.wire(cell, "Metal3", x_clk, top, x_clk, clk_level, LONG_WIRE)
    x_core_vdd = canvas.core_vdd
    canvas.wire(cell, "Metal2", x_core_vdd, core_guard.top - 2 * PAD, x_core_vdd, vdd_level)
    canvas.stack(cell, x_core_vdd, vdd_level)

    # outer ring
    contents = cell.bbox()
    outer = guard.draw(canvas, cell, contents.enlarged(clearance, clearance))
    inner = outer.enlarged(-guard.BAND, -guard.BAND)
    bridge(canvas, cell, core_guard, inner, "left")
    bridge(canvas, cell, row_outer, inner, "top")

    # ports
    # vin, the trim pins, clk and vdd leave on the left and the counter bits
    # at the top, each ending on the outer edge of the ring.
    edge = outer.left + half
    vin_y = canvas.control_pins["vin"]
    canvas.wire(cell, "Metal3", edge, vin_y, core_box.left + half, vin_y)
    canvas.label(cell, "Metal3", "vin", edge, vin_y)
    for pin, y in zip(netlist.trim_pins(design), canvas.control_pins["trim"]):
        canvas.wire(cell, "Metal4", edge, y, core_box.left + half, y)
        canvas.label(cell, "Metal4", pin, edge, y)
    canvas.wire(cell, "Metal3", edge, clk_level, x_clk, clk_level)
    canvas.label(cell, "Metal3", "clk", edge, clk_level)
    canvas.wire(cell, "Metal4", edge, vdd_level, x_strap, vdd_level)
    canvas.label(cell, "Metal4", "vdd", edge, vdd_level)
    exits = {f"y{k}": x + canvas.slice_pins["y"] for k, x in enumerate(xs)}
    for pin, x in exits.items():
        canvas.wire(cell, "Metal3", x, top, x, outer.top - LONG_WIRE // 2, LONG_WIRE)
        canvas.label(cell, "Metal3", pin, x, outer.top - half)
    canvas.label(cell, "Metal1", "vss", (outer.left + outer.right) // 20 * 10, outer.bottom + half)
    canvas.half_guard = outer
    canvas.half_pins = {"y": exits, "clk": clk_level, "vdd": vdd_level}
    return cell
