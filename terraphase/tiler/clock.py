from terraphase import netlist
from terraphase.tiler.canvas import COLUMN_GAP, END_STUB, GATE_CONTACT_OFFSET, LONG_WIRE, PAD, nm
from terraphase.tiler.logic import Column, Row, Rows, Side
from terraphase.tiler.readout import supply_strap

# The riser of clk and the vdd strap stand right of the last column, a riser
# slot apart, and the cell ends one pad beyond the strap.
RISER_GAP = 600
STRAP_GAP = 600


def stage_columns(design):
    """Each stage's unit inverters in a row, alternate ones turned so that neighbours share their output."""
    unit = design.clock.unit
    nodes = netlist.clock_nodes(design)
    columns = []
    for k, units in enumerate(design.clock.units):
        gate, output = nodes[k], nodes[k + 1]
        for u in range(units):
            ends = ("vss", output) if u % 2 == 0 else (output, "vss")
            supply = ("vdd", output) if u % 2 == 0 else (output, "vdd")
            columns.append(Column(Side(unit.nmos, gate, *ends), Side(unit.pmos, gate, *supply)))
    return columns


def draw(canvas):
    """The clock buffer of a half, in rows that line up with the slices' so that it abuts the end of the readout row."""
    cell = canvas.layout.create_cell("vco_clock")
    design = canvas.design
    slices = canvas.slice_rows
    columns = stage_columns(design)

    # rows as in the slice
    # Only the row that carries the slices' clock wire holds devices, and the
    # buffer's output takes that wire's track.
    clock_row = next(k for k, row in enumerate(slices.rows) if "clk" in row.full)
    track = slices.rows[clock_row].tracks["clk"]
    length = nm(design.clock.unit.nmos.l)
    last = END_STUB + GATE_CONTACT_OFFSET + (len(columns) - 1) * (length + COLUMN_GAP)
    riser = last + length + RISER_GAP + PAD
    strap = riser + STRAP_GAP + PAD
    width = strap + PAD + END_STUB
    rows = []
    for k, row in enumerate(slices.rows):
        if k == clock_row:
            rows.append(Row(columns, mirrored=row.mirrored, fixed={"sample_clk": track}))
        else:
            rows.append(Row([], mirrored=row.mirrored))
    stack = Rows(canvas, cell, width, rows, slices.track_count)
    if (stack.row_height, stack.track_y) != (slices.row_height, slices.track_y):
        raise RuntimeError("the clock buffer's rows do not line up with the readout slice's")

    # the output reaches the left edge, where the last slice's clock wire ends
    row = rows[clock_row]
    for each in rows:
        stack.route(each, {"clk": [riser], "sample_clk": [0]} if each is row else {})
        stack.draw(each)

    # clk rises on Metal3 to the edge beyond row 0
    y = stack.y(row, stack.track(row, "clk"))
    canvas.via2(cell, riser, y)
    canvas.wire(cell, "Metal3", riser, 0, riser, y, LONG_WIRE)
    supply_strap(stack, "vdd", strap)
    canvas.clock_pins = {"clk": riser, "vdd": strap}
    canvas.clock_width = width
    return cell
