# snapquad varactor element layout

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (ACTIV, CONT, NWELL, POLY, array, bars, box, label, new_layout, pcell, place, plates,  # noqa: E402
                 rect, shape, shapes_of, stack, via_array, write)

import klayout.db as db  # noqa: E402

# Device table, as in spice/snapquad_var.spice (um)
DEVICES = {
    "m": {"count": 5, "w": 11.25, "l": 0.13, "ng": 10},  # xm_a1..5 and xm_b1..5, sg13_lv_pmos
    "c": {"w": 14.1, "l": 14.1},                          # xc_a, xc_b
    "r": {"w": 0.5, "l": 3.85},                           # xr_a, xr_b, xr_well
}

# Floorplan (um), origin at the lower left of the cell groups
GROUP_A = 1.0                # x of group a's active
GROUP_B = 7.1                # x of group b's active
ROW_0 = 2.0                  # y of the first row
ROW_PITCH = 2.35            # finger, gate bar and the next row's diffusion straps at Metal1 spacing
RESISTOR_Y = 13.85           # lower end of the bias resistors
COUPLING_A = (0.6, 19.0)     # lower left of coupling a, above the resistors
COUPLING_B = (18.0, 21.9)    # lower left of coupling b, over the core's cluster
PINS = (15.6, 16.6)          # x of the VTUNE and VGV pins, between the couplings

# kit pmos cell, ng=10: 0.51 um finger pitch, contacts from 0.07, gates from 0.34
FINGER_PITCH = 0.51
FINGERS = DEVICES["m"]["ng"]
STRIPES = [0.07 + k * FINGER_PITCH for k in range(FINGERS + 1)]
GATES = [0.34 + k * FINGER_PITCH for k in range(FINGERS)]
FINGER_W = DEVICES["m"]["w"] / FINGERS

OUT = "build/snapquad_var.gds"

layout = new_layout()
cell = layout.create_cell("snapquad_var")

print("snapquad_var: drawing the kit's PCells")
mos = pcell(layout, "pmos", w=DEVICES["m"]["w"], l=DEVICES["m"]["l"], ng=str(FINGERS))
coupling = pcell(layout, "cmim", w=DEVICES["c"]["w"], l=DEVICES["c"]["l"])
resistor = pcell(layout, "rppd", w=DEVICES["r"]["w"], l=DEVICES["r"]["l"], b="0")
width = shapes_of(mos, ACTIV)[0].width()
rows = [ROW_0 + index * ROW_PITCH for index in range(DEVICES["m"]["count"])]
top_row = rows[-1]

# Cell groups
# Each row holds one cell of each group. The gates are tied by a poly bar above the active and
# the sources, drains and well by a Metal1 bar below it.
gate_a = (GROUP_A - 0.55, GROUP_A - 0.15)
well = (GROUP_A + width + 0.15, GROUP_A + width + 0.55)
gate_b = (GROUP_B + width + 0.15, GROUP_B + width + 0.55)
print("snapquad_var: drawing the cell groups")
# place each row and tie its gates and diffusions
for y in rows:
    for x, side in ((GROUP_A, "a"), (GROUP_B, "b")):
        place(cell, mos, db.DTrans(db.DVector(x, y)))
        top = y + FINGER_W
        poly_bar = box(x + GATES[0], top + 0.1, x + GATES[-1] + 0.13, top + 0.5)
        shape(cell, POLY, poly_bar)
        array(cell, CONT, box(poly_bar.left + 0.07, top + 0.24, poly_bar.right - 0.07, top + 0.4), 0.16, 0.18)
        for stripe in STRIPES:
            rect(cell, 1, box(x + stripe, y - 0.55, x + stripe + 0.16, y))
        if side == "a":
            rect(cell, 1, box(gate_a[0], top + 0.19, x + GATES[-1] + 0.13, top + 0.45))
            rect(cell, 1, box(x + STRIPES[0], y - 0.55, well[1], y - 0.3))
        else:
            rect(cell, 1, box(x + GATES[0], top + 0.19, gate_b[1], top + 0.45))
            rect(cell, 1, box(well[0], y - 0.55, x + STRIPES[-1] + 0.16, y - 0.3))

# draw the verticals
rect(cell, 1, box(gate_a[0], rows[0] + FINGER_W + 0.19, gate_a[1], RESISTOR_Y - 0.13))
rect(cell, 1, box(well[0], 1.0, well[1], RESISTOR_Y - 0.13))
rect(cell, 1, box(gate_b[0], rows[0] + FINGER_W + 0.19, gate_b[1], RESISTOR_Y - 0.13))

# Well tap
# One strip under the first row, with the well drawn once over both groups.
tap_left, tap_right = GROUP_A, GROUP_B + width
tap = pcell(layout, "ntap1", w=1.0, l=tap_right - tap_left)
place(cell, tap, db.DTrans(1, False, tap_right, 0.3))
rect(cell, 1, box(GROUP_A + STRIPES[0], 1.0, GROUP_B + STRIPES[-1] + 0.16, rows[0] - 0.3))
shape(cell, NWELL, box(GROUP_A - 0.31, 0.06, GROUP_B + width + 0.31, top_row + FINGER_W + 0.31))

# Bias resistors
# Each stands on the vertical that it biases. VGV ties the two gate resistors on Metal2 above
# them, and VTUNE leaves the well resistor on Metal3 below that.
print("snapquad_var: drawing the bias resistors")
heads = {}
# stand each resistor on its vertical
for name, column in (("a", gate_a), ("well", well), ("b", gate_b)):
    trans = db.DTrans(db.DVector((column[0] + column[1]) / 2 - DEVICES["r"]["w"] / 2, RESISTOR_Y))
    place(cell, resistor, trans)
    heads[name] = bars(resistor, trans)[1]

# tie the gate resistors to VGV and lead the well resistor to VTUNE
vgv_y = (heads["a"].top + 0.42, heads["a"].top + 0.88)
for name in ("a", "b"):
    head = heads[name]
    rect(cell, 2, box(head.left, head.bottom, head.right, vgv_y[1]))
    via_array(cell, 1, head, enclosure=0.0)
top_edge = COUPLING_A[1] + DEVICES["c"]["l"]
rect(cell, 2, box(heads["a"].left, vgv_y[0], PINS[1] + 0.6, vgv_y[1]))
pads = stack(cell, heads["well"].enlarged(0.0, 0.1), 1, 3)
vtune_y = (pads[3].bottom, pads[3].top)
rect(cell, 3, box(pads[3].left, vtune_y[0], PINS[0] + 0.6, vtune_y[1]))

# run the pins up between the couplings on Metal3
rect(cell, 3, box(PINS[0], vtune_y[0], PINS[0] + 0.6, top_edge))
via_array(cell, 2, box(PINS[1], vgv_y[0], PINS[1] + 0.6, vgv_y[1]), enclosure=0.05)
rect(cell, 3, box(PINS[1], vgv_y[0], PINS[1] + 0.6, top_edge))

# Coupling a
# It sits over the resistors, tank side up, and its bottom plate drops to gate a at the left.
print("snapquad_var: drawing the couplings")
trans = db.DTrans(db.DVector(*COUPLING_A))
place(cell, coupling, trans)
top_a, bottom_a = plates(coupling, trans)

# drop the bottom plate to gate a
drop_a = box(gate_a[0] - 1.2, RESISTOR_Y - 1.0, gate_a[0] + 0.2, RESISTOR_Y - 0.13)
rect(cell, 1, box(drop_a.left, drop_a.bottom, gate_a[1], drop_a.top))
stack(cell, drop_a, 1, 5)
rect(cell, 5, box(drop_a.left, drop_a.bottom, drop_a.right, bottom_a.bottom + 0.6))

# Coupling b
# It sits up and to the right, over the core's cluster, so its bottom plate leaves gate b on Metal5.

# lead gate b out to the bottom plate
drop_b = box(gate_b[1] + 0.2, RESISTOR_Y - 2.2, gate_b[1] + 1.6, RESISTOR_Y - 1.0)
rect(cell, 1, box(gate_b[0], drop_b.bottom, drop_b.right, drop_b.top))
stack(cell, drop_b, 1, 5)
trans = db.DTrans(db.DVector(*COUPLING_B))
place(cell, coupling, trans)
top_b, bottom_b = plates(coupling, trans)

# run the lead below coupling a, then up into the bottom plate
jog = box(drop_b.left, RESISTOR_Y + 0.3, bottom_b.left + 1.4, RESISTOR_Y + 1.7)
rect(cell, 5, box(drop_b.left, drop_b.bottom, drop_b.right, jog.top))
rect(cell, 5, jog)
rect(cell, 5, box(bottom_b.left, jog.bottom, jog.right, bottom_b.bottom + 1.4))

# Ports
# The substrate tap gives VEE a label of its own, for the element's own checks.
substrate = pcell(layout, "ptap1")
place(cell, substrate, db.DTrans(db.DVector(gate_b[1] + 0.65, 0.3)))
label(cell, 1, "VEE", gate_b[1] + 1.04, 0.69)
label(cell, 6, "A", top_a.center().x, top_a.center().y)
label(cell, 6, "B", top_b.center().x, top_b.center().y)
label(cell, 3, "VTUNE", PINS[0] + 0.3, top_edge - 0.3)
label(cell, 3, "VGV", PINS[1] + 0.3, top_edge - 0.3)

write(layout, OUT)
print(f"snapquad_var: wrote {OUT}, {cell.dbbox().width():.1f} x {cell.dbbox().height():.1f} um")
