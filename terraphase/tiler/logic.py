from dataclasses import dataclass, field

from terraphase.tiler.canvas import (
    COLUMN_GAP,
    CONTACT,
    CONTACT_CENTRE,
    EDGE,
    END_STUB,
    GATE_CONTACT_OFFSET,
    GATE_INSET,
    NWELL_MARGIN,
    NWELL_TAP_ENCLOSURE,
    PAD,
    PSD_ENCLOSURE,
    RAIL,
    ROW_SPACE,
    STRAP,
    TAP,
    TAP_IMPLANT_ENCLOSURE,
    TRACK_CLEARANCE,
    TRACK_PITCH,
    nm,
)

RAILS = {"nmos": "vss", "pmos": "vdd"}
METAL2_SPACE = 210
MIN_SPAN = 500


@dataclass
class Side:
    """One transistor of a column: its gate and its left and right terminals."""

    device: object
    gate: str
    left: str
    right: str


@dataclass
class Column:
    """A gate through both device rows; the gate pads sit on one side and the terminal straps pass on the other."""

    nmos: Side = None
    pmos: Side = None
    pad: str = "left"

    @property
    def free(self):
        return "right" if self.pad == "left" else "left"

    def sides(self):
        return [(kind, side) for kind, side in (("nmos", self.nmos), ("pmos", self.pmos)) if side]


@dataclass
class Row:
    """A row of columns between a vss rail and a vdd rail; a mirrored row has its vss rail on top."""

    columns: list
    mirrored: bool = False
    y0: int = 0
    full: tuple = ()
    fixed: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)


class Rows:
    def __init__(self, canvas, cell, width, rows, track_count):
        self.canvas = canvas
        self.cell = cell
        self.width = width
        self.rows = rows
        self.track_count = track_count
        sides = [(kind, side) for row in rows for col in row.columns for kind, side in col.sides()]
        self.length = max(nm(side.device.l) for _, side in sides)
        widest = {kind: max(nm(side.device.w) for k, side in sides if k == kind) for kind in RAILS}
        self.nmos_bottom = RAIL + ROW_SPACE
        self.nmos_top = self.nmos_bottom + widest["nmos"]
        self.track_y = [self.nmos_top + TRACK_CLEARANCE + k * TRACK_PITCH for k in range(track_count)]
        self.pmos_bottom = self.track_y[-1] + TRACK_CLEARANCE
        self.pmos_top = self.pmos_bottom + widest["pmos"]
        self.row_height = self.pmos_top + ROW_SPACE + RAIL
        # Rows share their rails, so each starts one rail short of the last one's top.
        pitch = self.row_height - RAIL
        for k, row in enumerate(rows):
            row.y0 = k * pitch + (self.row_height if row.mirrored else 0)
        self.height = len(rows) * pitch + RAIL

    # FRAME

    def y(self, row, local):
        return row.y0 - local if row.mirrored else row.y0 + local

    def box(self, row, layer, x0, y0, x1, y1):
        self.canvas.box(self.cell, layer, x0, self.y(row, y0), x1, self.y(row, y1))

    def wire(self, row, layer, x0, y0, x1, y1, width=PAD):
        self.canvas.wire(self.cell, layer, x0, self.y(row, y0), x1, self.y(row, y1), width)

    def via1(self, row, x, y):
        self.canvas.via1(self.cell, x, self.y(row, y))

    def track(self, row, net):
        return self.track_y[row.tracks[net]]

    # COLUMN GEOMETRY

    def gate_x(self, index):
        return END_STUB + GATE_CONTACT_OFFSET + index * (self.length + COLUMN_GAP)

    def terminals(self, x, side):
        length = nm(side.device.l)
        return {"left": x - CONTACT_CENTRE, "right": x + length + CONTACT_CENTRE}

    def pad_x(self, x, col):
        length = nm((col.nmos or col.pmos).device.l)
        return x - GATE_CONTACT_OFFSET if col.pad == "left" else x + length + GATE_CONTACT_OFFSET

    def device_span(self, kind, side):
        w = nm(side.device.w)
        if kind == "nmos":
            return self.nmos_bottom, self.nmos_bottom + w
        return self.pmos_top - w, self.pmos_top

    # PINS AND CONSTRAINTS

    def links(self, row):
        """Right terminals joined in the device row to the next column's left terminal."""
        found = []
        for index in range(len(row.columns) - 1):
            here, there = row.columns[index], row.columns[index + 1]
            for kind in ("nmos", "pmos"):
                a, b = getattr(here, kind), getattr(there, kind)
                if a and b and a.right == b.left and a.right != RAILS[kind]:
                    found.append((index, kind))
        return found

    def collect(self, row, extra):
        """Channel pins of each net, and the track order that the columns demand.

        Terminals joined in Metal1 (a strap through both devices of a column,
        or a link to the next column) form one group, and a net goes into the
        channel only when it has more than one group, a gate or a riser here.
        """
        parent = {}

        def find(key):
            while parent.setdefault(key, key) != key:
                key = parent[key]
            return key

        def join(a, b):
            parent[find(a)] = find(b)

        terminals = {}
        gates = {}
        for index, col in enumerate(row.columns):
            x = self.gate_x(index)
            for kind, side in col.sides():
                gates.setdefault(side.gate, []).append(self.pad_x(x, col))
                for end in ("left", "right"):
                    net = getattr(side, end)
                    if net != RAILS[kind]:
                        terminals[(index, kind, end)] = net
                        find((index, kind, end))
            if self.through(col):
                join((index, "nmos", col.free), (index, "pmos", col.free))
        row.links = self.links(row)
        for index, kind in row.links:
            join((index, kind, "right"), (index + 1, kind, "left"))

        groups = {}
        for key, net in terminals.items():
            groups.setdefault(net, {}).setdefault(find(key), []).append(key)
        endpoints = {}
        for net, members in groups.items():
            count = len(members) + len(gates.get(net, [])) + len(extra.get(net, []))
            if count < 2:
                continue
            for keys in members.values():
                # A terminal on the free side is preferred: one on the pad side must clear its own gate pad.
                keys.sort(key=lambda k: (k[2] != row.columns[k[0]].free, k[1] != "nmos", k[0]))
                endpoints[keys[0]] = net

        pins = {net: list(xs) for net, xs in gates.items()}
        for net, xs in extra.items():
            pins.setdefault(net, []).extend(xs)
        for (index, kind, end), net in endpoints.items():
            col = row.columns[index]
            side = getattr(col, kind)
            pins.setdefault(net, []).append(self.terminals(self.gate_x(index), side)[end])

        below = []
        apart = []
        bridges = []
        for index, col in enumerate(row.columns):
            if col.nmos and col.pmos and col.nmos.gate != col.pmos.gate:
                below.append((col.nmos.gate, col.pmos.gate))
            for kind, side in col.sides():
                net = endpoints.get((index, kind, col.pad))
                if net:
                    below.append((net, side.gate) if kind == "nmos" else (side.gate, net))
            n_net = endpoints.get((index, "nmos", col.free))
            p_net = endpoints.get((index, "pmos", col.free))
            if n_net and p_net and n_net != p_net:
                below.append((n_net, p_net))
            # Pads that face each other across one gap take tracks of their own,
            # or merge into one pad where they carry one net.
            if index + 1 < len(row.columns) and col.pad == "right" and row.columns[index + 1].pad == "left":
                for mine in col.sides():
                    for theirs in row.columns[index + 1].sides():
                        if mine[1].gate != theirs[1].gate:
                            apart.append((mine[1].gate, theirs[1].gate))
                        else:
                            bridges.append((index, mine[1].gate))
        row.endpoints = endpoints
        row.apart = apart
        row.bridges = sorted(set(bridges))
        return pins, below

    def through(self, col):
        free = col.free
        return bool(col.nmos and col.pmos and getattr(col.nmos, free) == getattr(col.pmos, free))

    # TRACKS

    def route(self, row, extra):
        """Give every channel net a track: nets on one track keep the Metal2 space, and columns keep their order."""
        pins, below = self.collect(row, extra)
        spans = {}
        for net, xs in pins.items():
            low, high = min(xs) - PAD // 2, max(xs) + PAD // 2
            # A span of one pad is stretched to the Metal2 minimum area.
            grow = -(-max(0, MIN_SPAN - (high - low)) // 10) * 5
            spans[net] = (low - grow, high + grow)
        for net in row.full:
            spans[net] = (0, self.width)
        nets = sorted(spans, key=lambda n: (n not in row.fixed, spans[n][0] - spans[n][1], n))
        assignment = {}

        def fits(net, track):
            low, high = spans[net]
            for other, used in assignment.items():
                if used != track:
                    continue
                o_low, o_high = spans[other]
                if low < o_high + METAL2_SPACE and o_low < high + METAL2_SPACE:
                    return False
            for lower, upper in below:
                if lower == net and upper in assignment and not track < assignment[upper]:
                    return False
                if upper == net and lower in assignment and not assignment[lower] < track:
                    return False
            for a, b in row.apart:
                other = b if a == net else a if b == net else None
                if other in assignment and assignment[other] == track:
                    return False
            return True

        def search(k):
            if k == len(nets):
                return True
            choices = [row.fixed[nets[k]]] if nets[k] in row.fixed else range(self.track_count)
            for track in choices:
                if fits(nets[k], track):
                    assignment[nets[k]] = track
                    if search(k + 1):
                        return True
                    del assignment[nets[k]]
            return False

        if not search(0):
            raise RuntimeError(f"no track order fits the row of {', '.join(sorted(spans))} in {self.track_count} tracks")
        row.tracks = assignment
        row.spans = spans

    # DRAWING

    def draw(self, row):
        canvas = self.canvas
        for index, col in enumerate(row.columns):
            x = self.gate_x(index)
            for kind, side in col.sides():
                bottom = self.device_span(kind, side)[0]
                canvas.instance(self.cell, canvas.device(side.device), x - GATE_INSET, self.y(row, bottom), mirror=row.mirrored)
            if col.sides():
                self.gates(row, index, col, x)
                self.straps(row, index, col, x)
        for index, net in row.bridges:
            y = self.track(row, net)
            left = self.pad_x(self.gate_x(index), row.columns[index])
            right = self.pad_x(self.gate_x(index + 1), row.columns[index + 1])
            self.box(row, "GatPoly", left, y - PAD // 2, right, y + PAD // 2)
            self.box(row, "Metal1", left, y - PAD // 2, right, y + PAD // 2)
        for index, kind in row.links:
            a = getattr(row.columns[index], kind)
            b = getattr(row.columns[index + 1], kind)
            here = self.terminals(self.gate_x(index), a)["right"]
            there = self.terminals(self.gate_x(index + 1), b)["left"]
            low = min(nm(a.device.w), nm(b.device.w))
            level = self.nmos_bottom + low // 2 if kind == "nmos" else self.pmos_top - low // 2
            self.wire(row, "Metal1", here, level, there, level, STRAP)
        for net, track in row.tracks.items():
            low, high = row.spans[net]
            y = self.track_y[track]
            self.box(row, "Metal2", low, y - PAD // 2, high, y + PAD // 2)
        self.rails(row)

    def gates(self, row, index, col, x):
        length = nm((col.nmos or col.pmos).device.l)
        shared = col.nmos and col.pmos and col.nmos.gate == col.pmos.gate
        pads = []
        if shared:
            n_top = self.device_span("nmos", col.nmos)[1]
            p_bottom = self.device_span("pmos", col.pmos)[0]
            self.box(row, "GatPoly", x, n_top, x + length, p_bottom)
            pads.append(self.track(row, col.nmos.gate))
        else:
            if col.nmos:
                n_top = self.device_span("nmos", col.nmos)[1]
                y = self.track(row, col.nmos.gate)
                self.box(row, "GatPoly", x, n_top, x + length, y + PAD // 2)
                pads.append(y)
            if col.pmos:
                p_bottom = self.device_span("pmos", col.pmos)[0]
                y = self.track(row, col.pmos.gate)
                self.box(row, "GatPoly", x, y - PAD // 2, x + length, p_bottom)
                pads.append(y)
        contact = self.pad_x(x, col)
        edge = x if col.pad == "left" else x + length
        # A pad merged into the last column's pad reaches Metal2 through that one's via.
        merged = {self.track(row, net) for left, net in row.bridges if left == index - 1}
        for y in pads:
            self.box(row, "GatPoly", contact - PAD // 2 if col.pad == "left" else edge, y - PAD // 2, edge if col.pad == "left" else contact + PAD // 2, y + PAD // 2)
            self.canvas.square(self.cell, "Cont", contact, self.y(row, y), CONTACT)
            if y in merged:
                self.box(row, "Metal1", contact - PAD // 2, y - PAD // 2, contact + PAD // 2, y + PAD // 2)
            else:
                self.via1(row, contact, y)

    def straps(self, row, index, col, x):
        for kind, side in col.sides():
            bottom, top = self.device_span(kind, side)
            middle = (bottom + top) // 2
            ends = self.terminals(x, side)
            for end in ("left", "right"):
                net = getattr(side, end)
                tx = ends[end]
                if net == RAILS[kind]:
                    rail = RAIL // 2 if kind == "nmos" else self.row_height - RAIL // 2
                    self.wire(row, "Metal1", tx, rail, tx, middle, STRAP)
                elif (index, kind, end) in row.endpoints:
                    y = self.track(row, net)
                    self.wire(row, "Metal1", tx, middle, tx, y, STRAP)
                    self.via1(row, tx, y)
        if self.through(col):
            tx = self.terminals(x, col.nmos)[col.free]
            n_middle = sum(self.device_span("nmos", col.nmos)) // 2
            p_middle = sum(self.device_span("pmos", col.pmos)) // 2
            self.wire(row, "Metal1", tx, n_middle, tx, p_middle, STRAP)

    def rails(self, row):
        canvas = self.canvas
        cell = self.cell
        width = self.width
        top = self.row_height

        # vss rail and its substrate ties
        self.box(row, "Metal1", 0, 0, width, RAIL)
        middle = RAIL // 2
        self.box(row, "Activ", EDGE, middle - TAP // 2, width - EDGE, middle + TAP // 2)
        self.box(row, "pSD", 0, middle - TAP // 2 - TAP_IMPLANT_ENCLOSURE, width, middle + TAP // 2 + TAP_IMPLANT_ENCLOSURE)
        for x in canvas.tap_positions(0, width):
            canvas.square(cell, "Cont", x, self.y(row, middle), CONTACT)

        # vdd rail, its well ties and the PMOS implant
        self.box(row, "Metal1", 0, top - RAIL, width, top)
        self.box(row, "pSD", 0, self.pmos_bottom - PSD_ENCLOSURE, width, self.pmos_top + PSD_ENCLOSURE)
        middle = top - RAIL // 2
        inset = NWELL_TAP_ENCLOSURE
        self.box(row, "Activ", inset, middle - TAP // 2, width - inset, middle + TAP // 2)
        self.box(row, "NWell", 0, self.pmos_bottom - NWELL_MARGIN, width, middle + TAP // 2 + NWELL_TAP_ENCLOSURE)
        for x in canvas.tap_positions(0, width):
            canvas.square(cell, "Cont", x, self.y(row, middle), CONTACT)
