from dataclasses import dataclass
from itertools import combinations

import klayout.db as db

from terraphase import netlist
from terraphase.tiler.canvas import CONTACT, EDGE, PAD, RAIL, STACK_PAD, STRAP, nm, wire_box

# RESISTOR ARRAY
# rppd PCell: poly from y = 0 to l, Metal1 end pads centred 280 nm beyond it,
# pSD and EXTBlock 610 nm beyond it. Rows one implant reach apart share one
# implant and one extraction block.
END_PAD = 280
IMPLANT_REACH = 610
SEGMENT_SPACE = 400
SALBLOCK_OVERHANG = 20
ARRAY_LEFT = 1000
ARRAY_BOTTOM = 1500
# An odd count of rows ends the chain on the left, where vin leaves.
ROWS = 3
SPINE = 450

# SWITCHES AND DECOUPLING
# Both are drawn turned by a quarter, so that their gates run along x.
IMPLANT_TO_DEVICE = 600
SWITCH_BOTTOM = 900
SWITCH_SPACE = 600
LANE = 450
LANE_PITCH = 600
BAR_INSET = 100
BAR = 500
BAR_CONTACT = 380
DECAP_CLEARANCE = 300
MARGIN = 600
METAL_SPACE = 210


@dataclass
class Piece:
    name: str
    count: int
    top: str = ""


@dataclass
class Segment:
    piece: Piece
    row: int
    slot: int
    entry: str = "bottom"

    @property
    def exit(self):
        return "top" if self.entry == "bottom" else "bottom"


class Routes:
    """Metal2 and Metal3 drawn by net.

    check() stops the build where the wiring of two nets would come closer
    than the kit allows, so that a parameter set the planner misjudges never
    reaches LVS as a short."""

    def __init__(self, canvas, cell):
        self.canvas = canvas
        self.cell = cell
        self.shapes = {}

    def box(self, net, layer, x0, y0, x1, y1):
        self.canvas.box(self.cell, layer, x0, y0, x1, y1)
        if layer in ("Metal2", "Metal3"):
            region = self.shapes.setdefault((net, layer), db.Region())
            region.insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def wire(self, net, layer, x0, y0, x1, y1, width=PAD):
        self.box(net, layer, *wire_box(x0, y0, x1, y1, width))

    def pad(self, net, layer, x, y):
        self.box(net, layer, x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def via1(self, net, x, y):
        self.canvas.via1(self.cell, x, y)
        self.pad(net, "Metal2", x, y)

    def via2(self, net, x, y):
        self.canvas.via2(self.cell, x, y)
        self.pad(net, "Metal2", x, y)
        self.pad(net, "Metal3", x, y)

    def check(self):
        for (a, layer_a), (b, layer_b) in combinations(self.shapes, 2):
            if a == b or layer_a != layer_b:
                continue
            near = self.shapes[(a, layer_a)].sized(METAL_SPACE - 1)
            if not near.interacting(self.shapes[(b, layer_b)]).is_empty():
                raise RuntimeError(f"vco_control: the {layer_a} of {a} and {b} come closer than {METAL_SPACE} nm in this parameter set's array")


# ARRANGEMENT

def pieces(design):
    """The chain from vss to vin with a dummy segment at each end."""
    control = design.control
    weights = control.trim.weights
    nodes = netlist.bank_nodes(design) + ["vctl", "vin"]
    chains = [Piece(f"RT{b}", weight) for b, weight in enumerate(weights)]
    chains += [Piece("R2", control.r2_segments), Piece("R1", control.r1_segments)]
    for piece, node in zip(chains, nodes[1:]):
        piece.top = node
    return chains


def fold(chains, rows=ROWS):
    """Whole chains into rows in chain order, the widest row as narrow as can be."""
    def width(group, extra):
        return sum(piece.count for piece in group) + extra

    best = None
    for cuts in combinations(range(1, len(chains)), rows - 1):
        bounds = (0, *cuts, len(chains))
        groups = [chains[bounds[k]:bounds[k + 1]] for k in range(rows)]
        widest = max(width(group, (k == 0) + (k == rows - 1)) for k, group in enumerate(groups))
        if best is None or widest < best[0]:
            best = (widest, groups)
    return best[1]


def walk(groups):
    """Every segment with its row, slot and the end that the chain enters by."""
    dummy = Piece("dummy", 1)
    rows = [list(group) for group in groups]
    rows[0].insert(0, dummy)
    rows[-1].append(dummy)
    segments = []
    start = 0
    for r, row in enumerate(rows):
        step = -1 if r % 2 == 0 else 1
        slot = start
        for piece in row:
            for _ in range(piece.count):
                segments.append(Segment(piece, r, slot))
                slot += step
        start = slot - step

    # entry ends: the chain climbs, so a new row is entered from below
    previous = None
    for segment in segments:
        if segment.piece.name == "dummy":
            continue
        if previous is not None and previous.row == segment.row:
            segment.entry = previous.exit
        previous = segment

    lowest = min(segment.slot for segment in segments)
    for segment in segments:
        segment.slot -= lowest
    return segments


# DRAWING

def draw(canvas):
    """R1, R2 and the trim bank in one folded array of unit segments, the bank's switches beside it, the decoupling capacitor above it."""
    cell = canvas.layout.create_cell("vco_control")
    design = canvas.design
    control = design.control
    trim = control.trim
    routes = Routes(canvas, cell)
    bank = netlist.bank_nodes(design)
    pins = netlist.trim_pins(design)
    unit = canvas.resistor(control.segment)
    w, l = nm(control.segment.w), nm(control.segment.l)
    pitch = w + SEGMENT_SPACE
    row_pitch = l + 2 * IMPLANT_REACH
    segments = walk(fold(pieces(design)))
    rows = max(segment.row for segment in segments) + 1
    bus = canvas.height - RAIL // 2

    def left(slot):
        return ARRAY_LEFT + slot * pitch

    def centre(slot):
        return left(slot) + w // 2

    def row_y(row):
        return ARRAY_BOTTOM + row * row_pitch

    def pad_y(segment, side):
        y = row_y(segment.row)
        return y - END_PAD if side == "bottom" else y + l + END_PAD

    # segments, with one implant and one extraction block per row
    array = unit.bbox().enlarged(-SALBLOCK_OVERHANG, 0)
    for segment in segments:
        canvas.instance(cell, unit, left(segment.slot), row_y(segment.row))
    for row in range(rows):
        slots = [segment.slot for segment in segments if segment.row == row]
        for layer in ("pSD", "EXTBlock"):
            canvas.box(cell, layer, left(min(slots)) + array.left, row_y(row) + array.bottom,
                       left(max(slots)) + array.right, row_y(row) + array.top)
    array_right = max(left(segment.slot) for segment in segments) + array.right
    array_top = row_y(rows - 1) + array.top

    # chain joints
    # Joints inside a row are Metal1 bars between end pads. A row is left by
    # its last end pad and the next row entered at its bottom, over Metal1
    # from a top pad and over Metal2 from a bottom pad. A node may be tapped
    # at either pad of its joint.
    plan = Plan()
    chain = [segment for segment in segments if segment.piece.name != "dummy"]
    points = {}
    for here, there in zip(chain, chain[1:]):
        x0, x1 = centre(here.slot), centre(there.slot)
        y0 = pad_y(here, here.exit)
        node = here.piece.top if here.piece is not there.piece else None
        if here.row == there.row:
            canvas.wire(cell, "Metal1", x0, y0, x1, y0)
            if node:
                points[node] = [(x0, y0), (x1, y0)]
            continue
        y1 = pad_y(there, "bottom")
        if here.exit == "top":
            canvas.wire(cell, "Metal1", x0, y0, x1, y1)
        else:
            routes.via1(node, x0, y0)
            routes.via1(node, x1, y1)
            routes.wire(node, "Metal2", x0, y0, x1, y1)
            plan.vertical(node, x0, y0, y1)
        points[node] = [(x0, y0), (x1, y1)]
    last = chain[-1]
    points["vin"] = [(centre(last.slot), pad_y(last, last.exit))]

    # dummies and the vss end
    # The first dummy and the bank's vss end drop onto the rail, the last
    # dummy and the capacitor reach it along a spine on the left.
    first, final = segments[0], segments[-1]
    canvas.wire(cell, "Metal1", centre(first.slot), RAIL // 2, centre(first.slot), pad_y(first, "top"), width=STRAP)
    x = centre(chain[0].slot)
    canvas.wire(cell, "Metal1", x, RAIL // 2, x, pad_y(chain[0], "bottom"), width=STRAP)
    x = centre(final.slot)
    canvas.wire(cell, "Metal1", x, pad_y(final, "bottom"), x, pad_y(final, "top"), width=STRAP)
    canvas.wire(cell, "Metal1", SPINE, pad_y(final, "bottom"), x, pad_y(final, "bottom"))

    # SWITCH COLUMN
    # Switch b sits above switch b-1, so that bit 0 meets vss at the rail.
    # Every bank node has a Metal2 lane of its own across the fingers.
    switch = canvas.device(trim.switch)
    geometry = turned(canvas, switch)
    column = array_right + IMPLANT_TO_DEVICE
    lanes = [column + LANE + n * LANE_PITCH for n in range(trim.bits + 1)]
    gate_x = column + geometry.finger + BAR_CONTACT
    riser_left = gate_x + PAD // 2 - STACK_PAD
    if lanes[-1] + PAD // 2 + METAL_SPACE > min(riser_left, column + geometry.finger - PAD // 2):
        raise RuntimeError(f"vco_control: {trim.bits + 1} bank lanes do not fit on switch fingers of {geometry.finger} nm")
    height = geometry.height + SWITCH_SPACE
    bottoms = [SWITCH_BOTTOM + b * height for b in range(trim.bits)]
    reach = {n: [] for n in range(trim.bits + 1)}
    for b, bottom in enumerate(bottoms):
        cell.insert(db.CellInstArray(switch.cell_index(), db.Trans(db.Trans.R90, column + geometry.finger, bottom)))
        for k, strip in enumerate(geometry.strips):
            n = b + k % 2
            routes.via1(bank[n], lanes[n], bottom + strip)
            reach[n].append(bottom + strip)

        # gate bar and the riser to the trim wire
        middle = bottom + geometry.height // 2
        low = min(bottom + geometry.gates[0][0], middle - CONTACT // 2 - 70)
        high = max(bottom + geometry.gates[-1][1], middle + CONTACT // 2 + 70)
        canvas.box(cell, "GatPoly", column + geometry.finger + BAR_INSET, low, column + geometry.finger + BAR_INSET + BAR, high)
        canvas.square(cell, "Cont", gate_x, middle, CONTACT)
        net = pins[b]
        routes.via1(net, gate_x, middle)
        routes.via2(net, gate_x, middle)
        canvas.via3(cell, gate_x, middle)
        for layer in ("Metal2", "Metal3"):
            routes.box(net, layer, riser_left, middle - PAD // 2, gate_x + PAD // 2, middle + PAD // 2)
        plan.level(net, riser_left + PAD // 2, gate_x, middle)
        canvas.wire(cell, "Metal4", 0, middle, gate_x, middle)
        canvas.label(cell, "Metal4", net, EDGE + PAD // 2, middle)

    # DECOUPLING
    # The capacitor lies above the array with its gate contact on the right.
    # Its gate contact sits over a pad column, where vctl drops to its level.
    decap = canvas.device(control.decap)
    cap = turned(canvas, decap)
    cap_bottom = array_top + DECAP_CLEARANCE
    cap_slot = -(-(ARRAY_LEFT + cap.finger + BAR_CONTACT - centre(0)) // pitch)
    cap_left = centre(cap_slot) - BAR_CONTACT - cap.finger
    cell.insert(db.CellInstArray(decap.cell_index(), db.Trans(db.Trans.R90, cap_left + cap.finger, cap_bottom)))
    gate_low, gate_high = cap.gates[0]
    canvas.box(cell, "GatPoly", cap_left + cap.finger + BAR_INSET, cap_bottom + gate_low,
               cap_left + cap.finger + BAR_INSET + BAR, cap_bottom + gate_high)
    cap_gate = (centre(cap_slot), cap_bottom + (gate_low + gate_high) // 2)
    canvas.square(cell, "Cont", *cap_gate, CONTACT)
    for strip in cap.strips:
        canvas.wire(cell, "Metal1", SPINE, cap_bottom + strip, cap_left + cap.finger // 2, cap_bottom + strip, width=STRAP)
    canvas.wire(cell, "Metal1", SPINE, RAIL // 2, SPINE, cap_bottom + cap.strips[-1])

    # WAYS OUT OF THE ARRAY
    # Each node climbs or drops on Metal2 at a pad of its joint to the free
    # Metal3 level nearest it, and runs along that level to its lane or to the
    # left edge for vin. vctl's level reaches from the capacitor's gate column,
    # where the capacitor drops onto it, across the switch column to a Metal2
    # stub at the ring's vctl rail.
    levels = (RAIL + PAD, array_top)
    x_stub = gate_x + PAD + METAL_SPACE
    width = x_stub + PAD // 2 + MARGIN
    x_vin, y_vin, vin_level = plan.route("vin", points["vin"], (0,), levels)
    draw_route(routes, "vin", x_vin, y_vin, vin_level, 0)

    x_vctl, y_vctl, crossing = plan.route("vctl", points["vctl"], (cap_gate[0], x_stub), levels, drop=cap_gate)
    draw_route(routes, "vctl", x_vctl, y_vctl, crossing, x_stub)
    routes.wire("vctl", "Metal3", cap_gate[0], crossing, x_vctl, crossing)
    routes.via2("vctl", cap_gate[0], crossing)
    routes.wire("vctl", "Metal2", cap_gate[0], crossing, cap_gate[0], cap_gate[1])
    routes.via1("vctl", *cap_gate)
    routes.via2("vctl", x_stub, crossing)
    routes.wire("vctl", "Metal2", x_stub, crossing, x_stub, bus)
    routes.wire("vctl", "Metal2", x_stub, bus, width, bus)

    for n in range(trim.bits, 0, -1):
        net = bank[n]
        x, y, level = plan.route(net, points[net], (lanes[n],), levels)
        draw_route(routes, net, x, y, level, lanes[n])
        routes.via2(net, lanes[n], level)
        reach[n].append(level)

    # bank lanes, with the vss lane on the rail
    reach[0].append(RAIL // 2)
    routes.via1("vss", lanes[0], RAIL // 2)
    for n, ys in reach.items():
        routes.wire(bank[n], "Metal2", lanes[n], min(ys), lanes[n], max(ys))
    routes.check()

    canvas.vss_rail(cell, 0, width)
    canvas.label(cell, "Metal3", "vin", EDGE + PAD // 2, vin_level)
    canvas.label(cell, "Metal2", "vctl", width - EDGE - PAD // 2, bus)
    canvas.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
    canvas.control_width = width
    canvas.control_pins = {
        "vin": vin_level,
        "vctl": bus,
        "trim": [bottom + geometry.height // 2 for bottom in bottoms],
    }
    return cell


def draw_route(routes, net, x, y, level, destination):
    routes.via1(net, x, y)
    low, high = stub(y, level)
    routes.wire(net, "Metal2", x, low, x, high)
    routes.via2(net, x, level)
    routes.wire(net, "Metal3", x, level, destination, level)


def stub(y, level):
    """The Metal2 span of a climb, stretched to the minimum area when the climb is short."""
    middle = (y + level) // 2
    half = (STACK_PAD - PAD) // 2
    return min(y, level, middle - half), max(y, level, middle + half)


class Plan:
    """Metal2 over the array as spans in y at a pad's x, Metal3 as levels over a span in x, both by net."""

    def __init__(self):
        self.verticals = {}
        self.levels = []

    def vertical(self, net, x, y0, y1):
        self.verticals.setdefault(x, []).append((min(y0, y1), max(y0, y1), net))

    def level(self, net, x0, x1, y):
        self.levels.append((min(x0, x1), max(x0, x1), y, net))

    def vertical_free(self, net, x, low, high):
        reach = PAD + METAL_SPACE
        return all(other == net or high + reach <= a or b + reach <= low for a, b, other in self.verticals.get(x, []))

    def level_free(self, net, x0, x1, y):
        reach = PAD + METAL_SPACE
        return all(other == net or abs(y - level) >= reach or x1 + reach <= a or b + reach <= x0
                   for a, b, level, other in self.levels)

    def route(self, net, starts, ends, levels, drop=None):
        """The pad and the level nearest it whose climb and run are free, taken for net.

        The run covers the start and every x in ends. A drop is a further
        Metal2 from a point above down to the level."""
        best = None
        for x, y in starts:
            for level in sorted(range(levels[0], levels[1] + 1, 10), key=lambda level: abs(level - y)):
                low, high = stub(y, level)
                x0, x1 = min(x, *ends), max(x, *ends)
                free = self.vertical_free(net, x, low, high) and self.level_free(net, x0, x1, level)
                if free and drop is not None:
                    free = self.vertical_free(net, drop[0], level, drop[1])
                if free:
                    if best is None or abs(level - y) < abs(best[2] - best[1]):
                        best = (x, y, level, low, high, x0, x1)
                    break
        if best is None:
            raise RuntimeError(f"vco_control: {net} finds no free way out of this parameter set's array")
        x, y, level, low, high, x0, x1 = best
        self.vertical(net, x, low, high)
        self.level(net, x0, x1, level)
        if drop is not None:
            self.vertical(net, drop[0], level, drop[1])
        return x, y, level


@dataclass
class Turned:
    """A transistor PCell seen after a quarter turn: finger length along x, strips and gates as levels in y."""

    finger: int
    height: int
    strips: list
    gates: list


def turned(canvas, device):
    def spans(layer):
        region = db.Region(device.begin_shapes_rec(canvas.layers[layer]))
        return sorted((box.left, box.right) for box in (polygon.bbox() for polygon in region.each_merged()))

    activ = device.bbox_per_layer(canvas.layers["Activ"])
    strips = [(a + b) // 2 for a, b in spans("Metal1")]
    return Turned(activ.height(), activ.width(), strips, spans("GatPoly"))
