from terraphase.tiler.canvas import EDGE, LONG_WIRE, PAD, RAIL, STACK_PAD
from terraphase.tiler.logic import Column, Row, Rows, Side

TRACKS = 6
RISER_CLEARANCE = 600
PORTS_UP = ("p", "n")
PORTS_DOWN = ("y",)

# Each input lies beside the latch output it faces, p beside reset and n
# beside set, and the clock and the tail take the outer tracks. A first layout
# with the tail next to reset put 0.9 fF between them and moved the sampler's
# threshold by about 250 ps at tt.
SENSE_TRACKS = {"clkb": 0, "p": 1, "reset": 2, "set": 3, "n": 4, "tail": 5}

# Riser slots lie in mirror pairs about the middle of the sense row. The latch
# outputs and the inputs take a mirror pair each, and the two clocks share the
# middle slot, clk below the clock inverter and clkb above it.
SLOTS = (-1800, -1200, -600, 0, 600, 1200, 1800)
FIXED_RISERS = {"reset": -1200, "set": 1200, "p": -600, "n": 600, "clk": 0, "clkb": 0}
SUPPLY_STRAPS = {"vss": -2400, "vdd": 2400}


def rows(design):
    r = design.readout
    counter, hold, nor, latch = r.counter, r.hold, r.nor, r.latch

    # XOR
    xor = Row([
        Column(Side(counter.nmos, "q1", "y", "da"), Side(counter.pmos, "q1", "vdd", "ua")),
        Column(Side(counter.nmos, "q2b", "vss", "db"), Side(counter.pmos, "q2b", "ua", "y")),
        Column(Side(counter.nmos, "q2", "vss", "da"), Side(counter.pmos, "q2", "y", "ub")),
        Column(Side(counter.nmos, "q1b", "db", "y"), Side(counter.pmos, "q1b", "ub", "vdd")),
    ])

    # HOLD OUTPUT AND SECOND SAMPLE
    output = Row([
        Column(Side(hold.nmos, "hold_y", "vss", "hold_c"), Side(hold.pmos, "hold_y", "vdd", "q2b")),
        Column(Side(hold.nmos, "clk", "hold_c", "q2b")),
        Column(Side(counter.nmos, "q2b", "vss", "q2"), Side(counter.pmos, "q2b", "vdd", "q2")),
    ], mirrored=True)

    # HOLD INPUT
    hold_input = Row([
        Column(Side(hold.nmos, "q1", "vss", "hold_x"), Side(hold.pmos, "q1", "vdd", "hold_a")),
        Column(Side(hold.nmos, "clk", "vss", "hold_b"), Side(hold.pmos, "clk", "hold_a", "hold_x")),
        Column(Side(hold.nmos, "hold_x", "hold_b", "hold_y")),
        Column(None, Side(hold.pmos, "clk", "vdd", "hold_y")),
    ], full=("clk",))

    # SR LATCH
    # Mirrored about the middle column, so that set and reset see one load.
    sr = Row([
        Column(Side(nor.nmos, "q1b", "q1", "vss"), Side(nor.pmos, "q1b", "q1", "sq"), pad="right"),
        Column(Side(nor.nmos, "reset", "q1", "vss"), Side(nor.pmos, "reset", "sq", "vdd"), pad="right"),
        Column(),
        Column(Side(nor.nmos, "set", "vss", "q1b"), Side(nor.pmos, "set", "vdd", "sb")),
        Column(Side(nor.nmos, "q1", "vss", "q1b"), Side(nor.pmos, "q1", "sb", "q1b")),
    ], mirrored=True, fixed={"q1": 0, "reset": 1, "set": 2, "q1b": 3})

    # CLOCK AND OUTPUT RESETS
    clock = Row([
        Column(),
        Column(Side(r.reset, "clkb", "vss", "reset")),
        Column(Side(r.clock.nmos, "clk", "vss", "clkb"), Side(r.clock.pmos, "clk", "vdd", "clkb")),
        Column(Side(r.reset, "clkb", "set", "vss"), pad="right"),
    ], fixed={"clk": 0, "reset": 1, "set": 1, "clkb": 2})

    # STRONGARM LATCH
    # Mirrored about the tail device, with the pads on the inner side of each
    # half, so that set and reset, and xp and xn, are drawn alike.
    sense = Row([
        Column(Side(latch.nmos, "set", "reset", "vss"), Side(latch.pmos, "set", "reset", "xp"), pad="right"),
        Column(Side(r.reset, "clkb", "xp", "vss"), Side(r.input, "p", "xp", "tail"), pad="right"),
        Column(None, Side(r.tail, "clkb", "tail", "vdd")),
        Column(Side(r.reset, "clkb", "vss", "xn"), Side(r.input, "n", "tail", "xn")),
        Column(Side(latch.nmos, "reset", "vss", "set"), Side(latch.pmos, "reset", "xn", "set")),
    ], mirrored=True, fixed=SENSE_TRACKS)
    return [xor, output, hold_input, sr, clock, sense]


def nets_of(row):
    found = set()
    for col in row.columns:
        for kind, side in col.sides():
            found.update((side.gate, side.left, side.right))
    return found - {"vdd", "vss"}


def middle(stack):
    sense = stack.rows[-1].columns
    left = stack.terminals(stack.gate_x(0), sense[0].pmos)["left"]
    right = stack.terminals(stack.gate_x(len(sense) - 1), sense[-1].pmos)["right"]
    return (left + right) // 2


def risers(stack):
    """One Metal3 riser per net that joins rows or leaves the slice, each on a slot clear of the others' spans."""
    wanted = {}
    for index, row in enumerate(stack.rows):
        for net in nets_of(row):
            wanted.setdefault(net, []).append(index)
    spans = {}
    for net, indices in wanted.items():
        if len(indices) > 1 or net in PORTS_UP or net in PORTS_DOWN:
            spans[net] = indices
    centre = middle(stack)
    slots = [centre + offset for offset in SLOTS]
    taken = {x: [] for x in slots}
    placed = {}
    for net in sorted(spans, key=lambda n: (n not in FIXED_RISERS, -(max(spans[n]) - min(spans[n])), n)):
        indices = spans[net]
        low = stack.rows[min(indices)]
        high = stack.rows[max(indices)]
        y_low = min(reach(stack, low, net))
        y_high = max(reach(stack, high, net))
        if net in PORTS_UP:
            # Each input riser runs on past its track through the whole
            # channel, so that p and n cross set and reset alike.
            y_low = min(stack.y(low, y) for y in stack.track_y)
            y_high = stack.height
        if net in PORTS_DOWN:
            y_low = 0
        mean = sum(pin_x(stack, stack.rows[k], net) for k in indices) / len(indices)
        choices = [centre + FIXED_RISERS[net]] if net in FIXED_RISERS else sorted(slots, key=lambda s: (abs(s - mean), s))
        for x in choices:
            if all(y_low > b + RISER_CLEARANCE or y_high < a - RISER_CLEARANCE for a, b in taken[x]):
                taken[x].append((y_low, y_high))
                placed[net] = (x, indices, y_low, y_high)
                break
        else:
            raise RuntimeError(f"no riser slot is free for {net}")
    return placed


def reach(stack, row, net):
    """Heights that a riser may need in a row: its fixed track, or the whole channel."""
    if net in row.fixed:
        return [stack.y(row, stack.track_y[row.fixed[net]])]
    return [stack.y(row, y) for y in stack.track_y]


def pin_x(stack, row, net):
    xs = []
    for index, col in enumerate(row.columns):
        x = stack.gate_x(index)
        for kind, side in col.sides():
            if side.gate == net:
                xs.append(x)
            for end in ("left", "right"):
                if getattr(side, end) == net:
                    xs.append(stack.terminals(x, side)[end])
    return sum(xs) / len(xs)


def supply_levels(stack, net):
    """Heights of the rails of one supply, bottom to top."""
    if net == "vss":
        levels = {stack.y(row, RAIL // 2) for row in stack.rows}
    else:
        levels = {stack.y(row, stack.row_height - RAIL // 2) for row in stack.rows}
    return sorted(levels)


def supply_strap(stack, net, x):
    """A Metal4 strap joining every rail of one supply at x.

    The Metal2 and Metal3 pads of each stack stand 500 nm tall inside the rail
    to reach the minimum area.
    """
    canvas, cell = stack.canvas, stack.cell
    half = PAD // 2
    levels = supply_levels(stack, net)
    for y in levels:
        canvas.via1(cell, x, y)
        canvas.via2(cell, x, y)
        canvas.via3(cell, x, y)
        canvas.box(cell, "Metal2", x - half, y - STACK_PAD // 2, x + half, y + STACK_PAD // 2)
        canvas.box(cell, "Metal3", x - half, y - STACK_PAD // 2, x + half, y + STACK_PAD // 2)
    canvas.wire(cell, "Metal4", x, levels[0], x, levels[-1])


def draw(canvas):
    cell = canvas.layout.create_cell("readout")
    design = canvas.design
    width = canvas.stage_width
    stack = Rows(canvas, cell, width, rows(design), TRACKS)

    placed = risers(stack)
    for index, row in enumerate(stack.rows):
        extra = {net: [x] for net, (x, indices, _, _) in placed.items() if index in indices}
        stack.route(row, extra)
        stack.draw(row)

    # risers
    for net, (x, indices, y_low, y_high) in placed.items():
        canvas.wire(cell, "Metal3", x, y_low, x, y_high, LONG_WIRE)
        for k in indices:
            row = stack.rows[k]
            canvas.via2(cell, x, stack.y(row, stack.track(row, net)))

    half = PAD // 2

    # supply straps
    # The rails of each supply join on a Metal4 strap beyond the outer riser slots.
    for net, offset in SUPPLY_STRAPS.items():
        supply_strap(stack, net, middle(stack) + offset)

    # ports
    for net in PORTS_UP:
        canvas.label(cell, "Metal3", net, placed[net][0], stack.height - half)
    for net in PORTS_DOWN:
        canvas.label(cell, "Metal3", net, placed[net][0], half)
    clock_row = next(row for row in stack.rows if "clk" in row.full)
    canvas.slice_rows = stack
    canvas.slice_pins = {net: placed[net][0] for net in PORTS_UP + PORTS_DOWN}
    canvas.label(cell, "Metal2", "clk", EDGE + half, stack.y(clock_row, stack.track(clock_row, "clk")))
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.label(cell, "Metal1", "vdd", width // 2, stack.y(stack.rows[0], stack.row_height - RAIL // 2))
    return cell
