from pathlib import Path

import klayout.db as db

from terraphase.tiler import buffer, clock, control, core, half, pair, readout, ring, stage, startup
from terraphase.tiler.canvas import Canvas

CELLS = ["vco_stage", "vco_ring", "vco_buffer", "vco_control", "vco_core", "readout", "vco_half", "vco_adc"]


class Tiler:
    def __init__(self, design):
        self.canvas = Canvas(design)
        self.cells = {}

    def build(self):
        if not self.cells:
            canvas = self.canvas
            cells = self.cells
            cells["vco_stage"] = stage.draw(canvas)
            cells["vco_startup"] = startup.draw(canvas)
            cells["vco_ring"] = ring.draw(canvas, cells["vco_stage"], cells["vco_startup"])
            cells["vco_buffer"] = buffer.draw(canvas)
            cells["vco_stall"] = startup.draw_load(canvas)
            cells["vco_control"] = control.draw(canvas)
            cells["vco_core"] = core.draw(canvas, cells["vco_control"], cells["vco_ring"], cells["vco_buffer"], cells["vco_stall"])
            cells["readout"] = readout.draw(canvas)
            cells["vco_clock"] = clock.draw(canvas)
            cells["vco_half"] = half.draw(canvas, cells["vco_core"], cells["readout"], cells["vco_clock"])
            cells["vco_adc"] = pair.draw(canvas, cells["vco_half"])
        return self.cells

    def write(self, folder):
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        cells = self.build()
        written = []
        for name in CELLS:
            options = db.SaveLayoutOptions()
            options.format = "GDS2"
            options.add_cell(cells[name].cell_index())
            path = folder / f"{name}.gds"
            self.canvas.layout.write(str(path), options)
            written.append(path)
        return written
