from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from terraphase import kit, ring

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

# PCell geometry: gate 340 nm inside Activ, contact rows centred 190 nm from the gate
GATE_INSET = 340
CONTACT_CENTRE = 190


def nm(um):
    return int(round(um * 1000))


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


class Tiler:
    def __init__(self, design):
        self.design = design
        kit.load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = kit.TECHNOLOGY
        self.layers = {name: self.layout.layer(*spec) for name, spec in kit.LAYERS.items()}
        self.devices = {}
        self.cells = {}
        self._rows()

    # DEVICE ROWS

    def _rows(self):
        inverters = [self.design.main, self.design.aux, self.design.startup]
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

    def device(self, dev):
        key = (dev.kind, dev.w, dev.l)
        if key not in self.devices:
            parameters = {"model": dev.model, "w": f"{dev.w:g}u", "l": f"{dev.l:g}u", "ng": "1"}
            cell = self.layout.create_cell(dev.kind, kit.LIBRARY, parameters)
            inset = cell.bbox_per_layer(self.layers["GatPoly"]).left - cell.bbox_per_layer(self.layers["Activ"]).left
            if inset != GATE_INSET:
                raise RuntimeError(f"the kit's {dev.kind} PCell puts its gate {inset} nm into Activ, the tiler expects {GATE_INSET} nm")
            self.devices[key] = cell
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

    def wire(self, cell, layer, x0, y0, x1, y1, width=PAD):
        # Square ends, so that two wires meeting at a corner leave no notch.
        half = width // 2
        if y0 == y1:
            self.box(cell, layer, min(x0, x1) - half, y0 - half, max(x0, x1) + half, y0 + half)
        elif x0 == x1:
            self.box(cell, layer, x0 - half, min(y0, y1) - half, x0 + half, max(y0, y1) + half)
        else:
            raise ValueError("wires run straight")

    def label(self, cell, layer, text, x, y):
        self.square(cell, f"{layer}.pin", x, y, 200)
        cell.shapes(self.layers[f"{layer}.text"]).insert(db.Text(text, x, y))

    # RAILS AND TAPS

    def rails(self, cell, start, end):
        self.box(cell, "Metal1", start, 0, end, RAIL)
        self.box(cell, "Metal1", start, self.vctl_bottom, end, self.height)
        middle = RAIL // 2
        self.box(cell, "Activ", start + EDGE, middle - TAP // 2, end - EDGE, middle + TAP // 2)
        self.box(cell, "pSD", start, middle - TAP // 2 - TAP_IMPLANT_ENCLOSURE, end, middle + TAP // 2 + TAP_IMPLANT_ENCLOSURE)
        self.box(cell, "pSD", start, self.pmos_bottom - PSD_ENCLOSURE, end, self.pmos_top + PSD_ENCLOSURE)
        top = self.vctl_bottom + RAIL // 2
        inset = NWELL_TAP_ENCLOSURE
        self.box(cell, "Activ", start + inset, top - TAP // 2, end - inset, top + TAP // 2)
        self.box(cell, "NWell", start, self.nwell_bottom, end, self.height + NWELL_TAP_ENCLOSURE)
        margin = inset + CONTACT_ENCLOSURE + CONTACT // 2
        for x in range(start + margin, end - margin + 1, TAP_PITCH):
            self.square(cell, "Cont", x, middle, CONTACT)
            self.square(cell, "Cont", x, top, CONTACT)

    # COLUMNS

    def column(self, cell, col):
        inv = col.inverter
        activ_left = col.x - GATE_INSET
        wn = nm(inv.nmos.w)
        pmos_y = self.pmos_top - nm(inv.pmos.w)
        cell.insert(db.CellInstArray(self.device(inv.nmos).cell_index(), db.Trans(activ_left, self.nmos_bottom)))
        cell.insert(db.CellInstArray(self.device(inv.pmos).cell_index(), db.Trans(activ_left, pmos_y)))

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

    # CELLS

    def stage(self):
        if "vco_stage" in self.cells:
            return self.cells["vco_stage"]
        cell = self.layout.create_cell("vco_stage")
        main, aux = self.design.main, self.design.aux
        x = END_STUB + GATE_CONTACT_OFFSET
        columns = []
        for inverter, gate, drains in ((main, 0, (0,)), (aux, 2, (0,)), (aux, 0, (2,)), (main, 1, (1, 2))):
            col = Column(x, inverter, gate, drains)
            columns.append(col)
            x = col.gate_right + COLUMN_GAP
        main_a, aux_p, aux_n, main_b = columns
        width = main_b.drain + END_STUB

        for col in columns:
            self.column(cell, col)
            self.output(cell, col)
            self.sources_to_rails(cell, col)
        self.rails(cell, 0, width)

        t1, t2, t3 = self.tracks
        half = PAD // 2
        self.wire(cell, "Metal2", 0, t1, main_a.gate_contact + half, t1)
        self.wire(cell, "Metal2", main_a.drain - half, t1, width, t1)
        self.wire(cell, "Metal2", 0, t2, main_b.gate_contact + half, t2)
        self.wire(cell, "Metal2", main_b.drain - half, t2, width, t2)
        self.wire(cell, "Metal2", aux_p.gate_contact - half, t3, main_b.drain + half, t3)

        self.label(cell, "Metal2", "a", EDGE, t1)
        self.label(cell, "Metal2", "b", EDGE, t2)
        self.label(cell, "Metal2", "p", width - EDGE, t1)
        self.label(cell, "Metal2", "n", width - EDGE, t2)
        self.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
        self.label(cell, "Metal1", "vctl", width // 2, self.height - RAIL // 2)
        self.cells["vco_stage"] = cell
        self.stage_width = width
        return cell

    def startup(self):
        if "vco_startup" in self.cells:
            return self.cells["vco_startup"]
        cell = self.layout.create_cell("vco_startup")
        inverter = self.design.startup
        lead = Column(END_STUB + GATE_CONTACT_OFFSET, inverter, 2, ())
        compare = Column(lead.gate_right + COLUMN_GAP, inverter, 0, (1,))
        width = compare.right + EDGE

        self.column(cell, lead)
        self.column(cell, compare)
        self.output(cell, compare)
        self.sources_to_rails(cell, lead)

        # series nodes ns and ps join the lead column's drains to the compare column's sources
        wn = nm(inverter.nmos.w)
        wp = nm(inverter.pmos.w)
        for y in (self.nmos_bottom + wn // 2, self.pmos_top - wp // 2):
            self.wire(cell, "Metal1", lead.drain, y, compare.source, y, width=STRAP)

        t1, t2, t3 = self.tracks
        self.wire(cell, "Metal2", 0, t1, width, t1)
        self.wire(cell, "Metal2", 0, t2, width, t2)
        self.wire(cell, "Metal2", lead.gate_contact - 100, t3, lead.gate_contact + 100, t3)
        self.square(cell, "Via2", lead.gate_contact, t3, VIA)
        self.square(cell, "Metal3", lead.gate_contact, t3, PAD)
        self.rails(cell, 0, width)

        self.label(cell, "Metal2", "a", EDGE, t1)
        self.label(cell, "Metal2", "b", EDGE, t2)
        self.label(cell, "Metal3", "lead", lead.gate_contact, t3)
        self.label(cell, "Metal1", "vss", width // 2, RAIL // 2)
        self.label(cell, "Metal1", "vctl", width // 2, self.height - RAIL // 2)
        self.cells["vco_startup"] = cell
        self.startup_width = width
        self.lead_x = lead.gate_contact
        return cell

    def ring(self):
        stage = self.stage()
        startup = self.startup()
        cell = self.layout.create_cell("vco_ring")
        design = self.design
        nets = ring.Nets(design)
        t1, t2, t3 = self.tracks
        pitch = 600

        # left closure, start-up device, stages, right closure
        left = 2 * pitch
        cell.insert(db.CellInstArray(startup.cell_index(), db.Trans(left, 0)))
        first = left + self.startup_width
        for k in range(design.stages):
            cell.insert(db.CellInstArray(stage.cell_index(), db.Trans(first + k * self.stage_width, 0)))
        end = first + design.stages * self.stage_width
        width = end + 2 * pitch
        self.rails(cell, 0, left)
        self.rails(cell, end, width)

        # return wires
        # One return runs below the tracks and one above, so that neither
        # crosses the other and the two lie far apart.
        track = {"p": t1, "n": t2}
        last = design.stages - 1
        a_net, b_net = nets.inputs(0)
        routes = [(a_net, t1, self.return_a, pitch // 2, end + pitch + pitch // 2),
                  (b_net, t2, self.return_b, pitch + pitch // 2, end + pitch // 2)]
        for net, entry, level, x_left, x_right in routes:
            source = track[net[0]]
            self.wire(cell, "Metal2", end, source, x_right, source)
            self.via2(cell, x_right, source)
            self.wire(cell, "Metal3", x_right, source, x_right, level, LONG_WIRE)
            self.wire(cell, "Metal3", x_left, level, x_right, level, LONG_WIRE)
            self.wire(cell, "Metal3", x_left, level, x_left, entry, LONG_WIRE)
            self.via2(cell, x_left, entry)
            self.wire(cell, "Metal2", x_left, entry, left, entry)

        # lead of the start-up device, tapped at the boundary after its stage
        lead = nets.lead()
        k = int(lead[1:])
        x_tap = first + (k + 1) * self.stage_width
        tap_track = track[lead[0]]
        self.via2(cell, x_tap, tap_track)
        self.wire(cell, "Metal3", x_tap, tap_track, x_tap, self.lead_level, LONG_WIRE)
        x_lead = left + self.lead_x
        self.wire(cell, "Metal3", x_lead, self.lead_level, x_tap, self.lead_level, LONG_WIRE)
        self.wire(cell, "Metal3", x_lead, self.lead_level, x_lead, t3, LONG_WIRE)

        # ports
        for k in range(design.stages):
            x = first + (k + 1) * self.stage_width
            if k == last:
                x = end + pitch // 4
            self.label(cell, "Metal2", f"p{k}", x, t1)
            self.label(cell, "Metal2", f"n{k}", x, t2)
        self.label(cell, "Metal1", "vss", left // 2, RAIL // 2)
        self.label(cell, "Metal1", "vctl", left // 2, self.height - RAIL // 2)
        self.cells["vco_ring"] = cell
        return cell

    # OUTPUT

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        written = []
        for name, maker in (("vco_stage", self.stage), ("vco_ring", self.ring)):
            top = maker()
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            options.add_cell(top.cell_index())
            path = folder / f"{name}.gds"
            self.layout.write(str(path), options)
            written.append(path)
        return written
