import klayout.db as db

from terraphase import netlist
from terraphase.tiler import guard
from terraphase.tiler.canvas import PAD
from terraphase.tiler.half import BRIDGE, RING_GAP

# clk and vdd of the two halves join on risers left of the halves, clk on
# Metal3 nearer them and vdd on Metal4 beyond it.
JOIN_PITCH = 900

# The bar carries a strip of each metal up to Metal4, tied down to it every
# SHIELD_PITCH. Without them the two rings' closure wires, about 3 um apart on
# Metal3 across the bar, coupled 0.31 fF, thirty times the partition check's
# bound.
SHIELD_PITCH = 10000


def draw(canvas, half):
    """Two halves, the n half mirrored below the p half, their cores facing each other across a ptap bar."""
    cell = canvas.layout.create_cell("vco_adc")
    design = canvas.design
    box = canvas.half_guard
    pins = canvas.half_pins
    middle = box.bottom - RING_GAP - guard.BAND // 2
    span = 2 * middle

    def below(y):
        return span - y

    # halves
    canvas.instance(cell, half, 0, 0)
    canvas.instance(cell, half, 0, span, mirror=True)

    # guard bar between the halves, tied to both outer rings
    bar = db.Box(box.left, middle - guard.BAND // 2, box.right, middle + guard.BAND // 2)
    guard.bar(canvas, cell, bar)
    for layer in ("Metal2", "Metal3", "Metal4"):
        canvas.box(cell, layer, bar.left, bar.bottom, bar.right, bar.top)
    for x in range(bar.left + SHIELD_PITCH // 2, bar.right, SHIELD_PITCH):
        canvas.via1(cell, x, middle)
        canvas.via2(cell, x, middle)
        canvas.via3(cell, x, middle)
    centre = (box.left + box.right) // 20 * 10
    reach = guard.BAND // 2
    canvas.box(cell, "Metal1", centre - BRIDGE // 2, below(box.bottom + reach), centre + BRIDGE // 2, box.bottom + reach)

    # clk and vdd of both halves
    half_width = PAD // 2
    joins = {"clk": ("Metal3", box.left - JOIN_PITCH), "vdd": ("Metal4", box.left - 2 * JOIN_PITCH)}
    for net, (layer, x) in joins.items():
        y = pins[net]
        for level in (y, below(y)):
            canvas.wire(cell, layer, box.left + half_width, level, x, level)
        canvas.wire(cell, layer, x, y, x, below(y))
        canvas.label(cell, layer, net, x, middle)
    canvas.label(cell, "Metal1", "vss", centre, middle)

    # pins of the halves under the pair's names
    vin_y = canvas.control_pins["vin"]
    edge = box.left + half_width
    for side, flip in (("p", lambda y: y), ("n", below)):
        canvas.label(cell, "Metal3", f"vin_{side}", edge, flip(vin_y))
        for pin, y in zip(netlist.trim_pins(design, f"trim_{side}"), canvas.control_pins["trim"]):
            canvas.label(cell, "Metal4", pin, edge, flip(y))
        for k in range(design.stages):
            x = pins["y"][f"y{k}"]
            canvas.label(cell, "Metal3", f"y{side}{k}", x, flip(box.top - half_width))
    return cell
