import klayout.db as db

from terraphase.tiler.canvas import CONTACT, TAP, TAP_IMPLANT_ENCLOSURE, TAP_PITCH

BAND = TAP


def draw(canvas, cell, inner):
    """A ptap ring whose inner edge is the box given, returned as its outer box."""
    outer = inner.enlarged(BAND, BAND)
    for layer, grow in (("Activ", 0), ("Metal1", 0), ("pSD", TAP_IMPLANT_ENCLOSURE)):
        region = db.Region(outer.enlarged(grow, grow)) - db.Region(inner.enlarged(-grow, -grow))
        cell.shapes(canvas.layers[layer]).insert(region)

    # contacts, corners once
    half = BAND // 2
    left, right = inner.left - half, inner.right + half
    bottom, top = inner.bottom - half, inner.top + half
    for x in _positions(left, right):
        canvas.square(cell, "Cont", x, bottom, CONTACT)
        canvas.square(cell, "Cont", x, top, CONTACT)
    for y in _positions(bottom, top)[1:-1]:
        canvas.square(cell, "Cont", left, y, CONTACT)
        canvas.square(cell, "Cont", right, y, CONTACT)
    return outer


def bar(canvas, cell, box):
    """A straight ptap band with one row of contacts along its middle."""
    for layer, grow in (("Activ", 0), ("Metal1", 0), ("pSD", TAP_IMPLANT_ENCLOSURE)):
        canvas.box(cell, layer, box.left - grow, box.bottom - grow, box.right + grow, box.top + grow)
    half = BAND // 2
    if box.height() > box.width():
        x = box.center().x
        for y in _positions(box.bottom + half, box.top - half):
            canvas.square(cell, "Cont", x, y, CONTACT)
    else:
        y = box.center().y
        for x in _positions(box.left + half, box.right - half):
            canvas.square(cell, "Cont", x, y, CONTACT)


def _positions(start, end):
    count = (end - start) // TAP_PITCH
    offset = (end - start - count * TAP_PITCH) // 10 * 5
    return [start + offset + k * TAP_PITCH for k in range(count + 1)]
