# SG13G2 drawing helpers

import math
import os

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

# GDS layers
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
LABEL = {n: (layer[0], 25) for n, layer in M.items()}
ACTIV = (1, 0)
POLY = (5, 0)
CONT = (6, 0)
NWELL = (31, 0)

# via size, space, enclosure below, enclosure above
VIA_RULE = {1: (0.19, 0.29, 0.05, 0.05), 2: (0.19, 0.29, 0.05, 0.05), 3: (0.19, 0.29, 0.05, 0.05),
            4: (0.19, 0.29, 0.05, 0.05), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
MIN_WIDTH = {1: 0.16, 2: 0.2, 3: 0.2, 4: 0.2, 5: 0.2, 6: 1.64, 7: 2.0}


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def box(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def shape(cell, layer, area):
    cell.shapes(cell.layout().layer(*layer)).insert(area)


def rect(cell, metal, area, via=False):
    shape(cell, (VIA if via else M)[metal], area)


def array(cell, layer, area, size, space):
    """Squares of one size, centred in the area, as many as fit at the given space."""
    columns = math.floor((area.width() + space) / (size + space) + 1e-6)
    rows = math.floor((area.height() + space) / (size + space) + 1e-6)
    if columns < 1 or rows < 1:
        raise ValueError(f"no room for a {size} um square of {layer} in {area}")
    x0 = area.center().x - (columns * size + (columns - 1) * space) / 2
    y0 = area.center().y - (rows * size + (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x, y = x0 + i * (size + space), y0 + j * (size + space)
            shape(cell, layer, db.DBox(x, y, x + size, y + size))


def via_array(cell, level, area, enclosure=None):
    size, space, below, above = VIA_RULE[level]
    margin = max(below, above) if enclosure is None else enclosure
    array(cell, VIA[level], area.enlarged(-margin, -margin), size, space)


def grown(area, metal):
    """The area, widened to the metal's least width about its centre."""
    least = MIN_WIDTH[metal]
    dx = max(0.0, (least - area.width()) / 2)
    dy = max(0.0, (least - area.height()) / 2)
    return area.enlarged(dx, dy)


def stack(cell, area, low, high, top_pad=None):
    """Metals low..high over the area, joined by via arrays. TopVia1 and TopVia2 sit in a pad of
    at least top_pad (or the least width) so that their large enclosures hold."""
    pads = {}
    for metal in range(low, high + 1):
        pad = area
        if metal >= 6:
            pad = area.enlarged(0.35, 0.35) if metal == 6 and low <= 5 else area
            if top_pad:
                pad = pad.enlarged(max(0.0, (top_pad - pad.width()) / 2), max(0.0, (top_pad - pad.height()) / 2))
        pads[metal] = grown(pad, metal)
        rect(cell, metal, pads[metal])
    for level in range(low, high):
        size, space, below, above = VIA_RULE[level]
        inner = pads[level].enlarged(-below, -below) & pads[level + 1].enlarged(-above, -above)
        via_array(cell, level, inner, enclosure=0.0)
    return pads


def label(cell, metal, text, x, y):
    cell.shapes(cell.layout().layer(*LABEL[metal])).insert(db.DText(text, x, y))


def pcell(layout, name, **values):
    """One kit PCell variant, drawn now, so that the kit's generators run one at a time."""
    cell = layout.create_cell(name, "SG13_dev", {key: f"{value:g}u" if isinstance(value, float) else value
                                                    for key, value in values.items()})
    if cell is None:
        raise RuntimeError(f"the kit has no PCell {name}; set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def shapes_of(cell, layer):
    layout = cell.layout()
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def place(parent, cell, trans):
    parent.insert(db.DCellInstArray(cell.cell_index(), trans))


def bars(cell, trans):
    """The two Metal1 ends of a resistor, placed: lower or left first."""
    ends = [end.transformed(trans) for end in shapes_of(cell, M[1])]
    return sorted(ends, key=lambda end: (end.center().x + end.center().y))


def plates(cell, trans):
    """Top plate (TopMetal1) and bottom plate (Metal5) of a MIM capacitor, placed."""
    return shapes_of(cell, M[6])[0].transformed(trans), shapes_of(cell, M[5])[0].transformed(trans)


def write(layout, path):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)
