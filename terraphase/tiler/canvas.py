from dataclasses import dataclass

import klayout.db as db

from terraphase import kit

# RULES IN NM
# Pads on contacts and vias are square so that one size serves every layer.
PAD = 300
CONTACT = 160
VIA = 190
GATE_CONTACT_OFFSET = 300
CONTACT_ENCLOSURE = 70
TAP_IMPLANT_ENCLOSURE = 30
STRAP = 160
COLUMN_GAP = 980
TRACK_PITCH = 520
RAIL = 600
TAP = 300
TAP_PITCH = 400
ROW_SPACE = 300
TRACK_CLEARANCE = 340
NWELL_MARGIN = 310
NWELL_TAP_ENCLOSURE = 300
EDGE = 110
END_STUB = 360
PSD_ENCLOSURE = 300
LONG_WIRE = 200
STACK_PAD = 500

# Phase taps, from a stage's right edge: p on the first track, n on the second.
# The two stay a via pad and a Metal4 space apart.
TAP_OFFSET = {"p": 700, "n": 150}

# PCell geometry: gate 340 nm inside Activ, contact rows centred 190 nm from the gate
GATE_INSET = 340
CONTACT_CENTRE = 190

# A device under 0.3 um wide comes with Activ widened to 0.3 um at its
# contacts, and its gate then sits 370 nm inside.
NARROW_GATE_INSET = 370
CONTACT_INSET = 150


def nm(um):
    return int(round(um * 1000))


def wire_box(x0, y0, x1, y1, width):
    # Square ends, so that two wires meeting at a corner leave no notch.
    half = width // 2
    if y0 == y1:
        return min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half
    if x0 == x1:
        return x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half
    raise ValueError("wires run straight")


@dataclass
class Column:
    """One gate through both device rows, placed with its gate's left edge at x."""

    x: int
    inverter: object
    gate_track: int
    drain_tracks: tuple

    @property
    def length(self):
        return nm(self.inverter.nmos.l)

    @property
    def gate_right(self):
        return self.x + self.length

    @property
    def gate_contact(self):
        return self.x - GATE_CONTACT_OFFSET

    @property
    def drain(self):
        return self.gate_right + CONTACT_CENTRE

    @property
    def source(self):
        return self.x - CONTACT_CENTRE

    @property
    def right(self):
        return self.drain + PAD // 2


class Canvas:
    def __init__(self, design):
        self.design = design
        kit.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = kit.TECHNOLOGY
        self.layers = {name: self.layout.layer(*spec) for name, spec in kit.LAYERS.items()}
        self.devices = {}
        self._rows()

    # DEVICE ROWS

    def _rows(self):
        design = self.design
        inverters = [design.main, design.aux, design.startup, design.buffer]
        self.nmos_bottom = RAIL + ROW_SPACE
        self.nmos_top = self.nmos_bottom + max(nm(i.nmos.w) for i in inverters)
        self.tracks = [self.nmos_top + TRACK_CLEARANCE + k * TRACK_PITCH for k in range(3)]
        self.pmos_bottom = self.tracks[-1] + TRACK_CLEARANCE
        self.pmos_top = self.pmos_bottom + max(nm(i.pmos.w) for i in inverters)
        self.nwell_bottom = self.pmos_bottom - NWELL_MARGIN
        self.vctl_bottom = self.pmos_top + ROW_SPACE
        self.height = self.vctl_bottom + RAIL
        # Metal3 levels of the long wires: the return into a below the
        # tracks, the return into b above them, the start-up lead between.
        self.return_a = RAIL + ROW_SPACE
        self.return_b = self.pmos_top - ROW_SPACE
        self.lead_level = self.tracks[0] - TRACK_PITCH

    def device(self, dev, narrow=False):
        key = (dev.kind, dev.w, dev.l, dev.ng)
        if key not in self.devices:
            parameters = {"model": dev.model, "w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": str(dev.ng)}
            self.devices[key] = self.layout.create_cell(dev.kind, kit.LIBRARY, parameters)
        cell = self.devices[key]
        inset, _ = self.outline(dev)
        expected = (GATE_INSET, NARROW_GATE_INSET) if narrow else (GATE_INSET,)
        if inset not in expected:
            raise RuntimeError(f"the kit's {dev.kind} PCell puts its gate {inset} nm into Activ, the tiler expects {GATE_INSET} nm")
        return cell

    def outline(self, dev):
        """The gate's inset into Activ and the Activ's height of a device's PCell."""
        cell = self.devices[(dev.kind, dev.w, dev.l, dev.ng)]
        activ = cell.bbox_per_layer(self.layers["Activ"])
        return cell.bbox_per_layer(self.layers["GatPoly"]).left - activ.left, activ.height()

    def resistor(self, segment):
        key = ("rppd", segment.w, segment.l)
        if key not in self.devices:
            parameters = {"w": f"{segment.w:g}u", "l": f"{segment.l:g}u", "b": "0", "ps": "0.18u"}
            self.devices[key] = self.layout.create_cell("rppd", kit.LIBRARY, parameters)
        return self.devices[key]

    # SHAPES

    def box(self, cell, layer, x0, y0, x1, y1):
        cell.shapes(self.layers[layer]).insert(db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, cell, layer, x, y, size):
        half = size // 2
        self.box(cell, layer, x - half, y - half, x + size - half, y + size - half)

    def via1(self, cell, x, y):
        self.square(cell, "Metal1", x, y, PAD)
        self.square(cell, "Via1", x, y, VIA)
        self.square(cell, "Metal2", x, y, PAD)

    def via2(self, cell, x, y):
        self.square(cell, "Metal2", x, y, PAD)
        self.square(cell, "Via2", x, y, VIA)
        self.square(cell, "Metal3", x, y, PAD)

    def via3(self, cell, x, y):
        self.square(cell, "Metal3", x, y, PAD)
        self.square(cell, "Via3", x, y, VIA)
        self.square(cell, "Metal4", x, y, PAD)

    def stack(self, cell, x, y):
        # Metal3 between two stacked vias is widened to the left along the
        # track to reach the minimum area, clear of the closure at the ring's end.
        self.via2(cell, x, y)
        self.via3(cell, x, y)
        self.box(cell, "Metal3", x + PAD // 2 - STACK_PAD, y - PAD // 2, x + PAD // 2, y + PAD // 2)

    def tower(self, cell, x, y):
        # Metal1 up to Metal4, with Metal2 and Metal3 widened to their minimum area.
        self.via1(cell, x, y)
        self.box(cell, "Metal2", x + PAD // 2 - STACK_PAD, y - PAD // 2, x + PAD // 2, y + PAD // 2)
        self.stack(cell, x, y)

    def instance(self, cell, child, x, y, mirror=False):
        trans = db.Trans(db.Trans.M0, x, y) if mirror else db.Trans(x, y)
        cell.insert(db.CellInstArray(child.cell_index(), trans))

    def wire(self, cell, layer, x0, y0, x1, y1, width=PAD):
        self.box(cell, layer, *wire_box(x0, y0, x1, y1, width))

    def label(self, cell, layer, text, x, y):
        self.square(cell, f"{layer}.pin", x, y, 200)
        cell.shapes(self.layers[f"{layer}.text"]).insert(db.Text(text, x, y))

    # RAILS AND TAPS

    def rails(self, cell, start, end):
        self.vss_rail(cell, start, end)
        self.vctl_rail(cell, start, end)

    def tap_positions(self, start, end):
        margin = NWELL_TAP_ENCLOSURE + CONTACT_ENCLOSURE + CONTACT // 2
        return range(start + margin, end - margin + 1, TAP_PITCH)

    def vss_rail(self, cell, start, end):
        self.box(cell, "Metal1", start, 0, end, RAIL)
        middle = RAIL // 2
        self.box(cell, "Activ", start + EDGE, middle - TAP // 2, end - EDGE, middle + TAP // 2)
        self.box(cell, "pSD", start, middle - TAP // 2 - TAP_IMPLANT_ENCLOSURE, end, middle + TAP // 2 + TAP_IMPLANT_ENCLOSURE)
        for x in self.tap_positions(start, end):
            self.square(cell, "Cont", x, middle, CONTACT)

    def vctl_rail(self, cell, start, end, taps=True):
        # Without taps for a cell whose rail lands on the ring's, whose taps
        # lie on another pitch.
        self.box(cell, "Metal1", start, self.vctl_bottom, end, self.height)
        self.box(cell, "pSD", start, self.pmos_bottom - PSD_ENCLOSURE, end, self.pmos_top + PSD_ENCLOSURE)
        self.box(cell, "NWell", start, self.nwell_bottom, end, self.height + NWELL_TAP_ENCLOSURE)
        if not taps:
            return
        top = self.vctl_bottom + RAIL // 2
        inset = NWELL_TAP_ENCLOSURE
        self.box(cell, "Activ", start + inset, top - TAP // 2, end - inset, top + TAP // 2)
        for x in self.tap_positions(start, end):
            self.square(cell, "Cont", x, top, CONTACT)

    # COLUMNS

    def column(self, cell, col):
        inv = col.inverter
        activ_left = col.x - GATE_INSET
        wn = nm(inv.nmos.w)
        pmos_y = self.pmos_top - nm(inv.pmos.w)
        self.instance(cell, self.device(inv.nmos), activ_left, self.nmos_bottom)
        self.instance(cell, self.device(inv.pmos), activ_left, pmos_y)

        # gate strip and pad
        self.box(cell, "GatPoly", col.x, self.nmos_bottom + wn, col.gate_right, pmos_y)
        y = self.tracks[col.gate_track]
        self.box(cell, "GatPoly", col.gate_contact - PAD // 2, y - PAD // 2, col.x, y + PAD // 2)
        self.square(cell, "Cont", col.gate_contact, y, CONTACT)
        self.via1(cell, col.gate_contact, y)

    def output(self, cell, col):
        # The strap's square end stays on the PMOS drain, clear of the gate pads below the row.
        wn = nm(col.inverter.nmos.w)
        pmos_y = self.pmos_top - nm(col.inverter.pmos.w)
        self.wire(cell, "Metal1", col.drain, self.nmos_bottom + wn // 2, col.drain, pmos_y + STRAP // 2, width=STRAP)
        for track in col.drain_tracks:
            self.via1(cell, col.drain, self.tracks[track])

    def sources_to_rails(self, cell, col):
        wn = nm(col.inverter.nmos.w)
        pmos_y = self.pmos_top - nm(col.inverter.pmos.w)
        self.wire(cell, "Metal1", col.source, RAIL // 2, col.source, self.nmos_bottom + wn // 2, width=STRAP)
        self.wire(cell, "Metal1", col.source, pmos_y + STRAP // 2, col.source, self.height - RAIL // 2, width=STRAP)


# SINGLE DEVICES
# Columns of one device in one row, for circuits that are no inverter.

@dataclass
class Single:
    """One device in one row, with its gate's left edge at x."""

    x: int
    device: object
    inset: int
    height: int

    @property
    def gate_right(self):
        return self.x + nm(self.device.l)

    @property
    def gate_contact(self):
        return self.x - GATE_CONTACT_OFFSET

    @property
    def drain(self):
        return self.gate_right + self.inset - CONTACT_INSET

    @property
    def source(self):
        return self.x - self.inset + CONTACT_INSET

    @property
    def right(self):
        return self.drain + PAD // 2


def single(canvas, x, device):
    canvas.device(device, narrow=True)
    return Single(x, device, *canvas.outline(device))


def gate_pad(canvas, cell, single, y, strip_from):
    # The poly runs from the device's end to a pad left of the gate at y.
    x = single.x
    width = min(nm(single.device.l), 2 * PAD // 3)
    canvas.box(cell, "GatPoly", x, strip_from, x + width, y + (PAD // 2 if y > strip_from else -PAD // 2))
    canvas.box(cell, "GatPoly", single.gate_contact - PAD // 2, y - PAD // 2, x + width, y + PAD // 2)
    canvas.square(cell, "Cont", single.gate_contact, y, CONTACT)
    canvas.square(cell, "Metal1", single.gate_contact, y, PAD)


def nmos(canvas, cell, single, gate_y, top=False):
    # At the top of the row the gate reaches the tracks on a short strip.
    bottom = canvas.nmos_top - single.height if top else canvas.nmos_bottom
    canvas.instance(cell, canvas.device(single.device, narrow=True), single.x - single.inset, bottom)
    gate_pad(canvas, cell, single, gate_y, bottom + single.height)
    middle = bottom + single.height // 2
    canvas.wire(cell, "Metal1", single.source, RAIL // 2, single.source, middle, width=STRAP)
    return middle
