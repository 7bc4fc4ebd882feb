# snapquad core layout

import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (KIT, M, bars, box, label, new_layout, pcell, place, plates, rect, stack,  # noqa: E402
                 via_array, write)

import klayout.db as db  # noqa: E402

# Device table, as in spice/snapquad_core.spice (um)
# Each entry is for one half. The other three halves are the same drawing, turned.
DEVICES = {
    "q": {"count": 6},                      # xq_ip1..6, npn13G2 Nx=1, drawn as two columns of three
    "q_tail": {"count": 2, "nx": 6},        # xqt_ip1..2, npn13G2 Nx=6, drawn as nx kit units each
    "c_e": {"w": 3.6, "l": 3.6},            # xce_ip, emitter to CM_I
    "c_c": {"w": 25.8, "l": 25.8},          # xcc_ip, collector decoupling
    "r_tail": {"w": 3.0, "l": 0.9},         # xrt_ip1..2, tail degeneration
    "r_i": {"w": 6.0, "l": 0.66},           # xri_ip, emitter to tail
    "r_c": {"w": 20.0, "l": 0.5},           # xrc_ip, collector feed
    "r_cm": {"w": 2.0, "l": 1.6},           # xrcm_i, xrcm_q
    "r_sh": {"w": 4.0, "l": 0.51},          # xrsh
    "r_p": {"w": 2.0, "l": 1.28},           # xrp
}
# xring_ip..qn are snapquad_var cells, drawn by layout/snapquad_var.py

# Floorplan (um), in the frame of the I+ half, about the star node P
PITCH = 7.2                  # npn13G2 unit pitch, keeps pSD 0.5 apart
ROW_Y = 4.5                  # tail rows at +-ROW_Y
SWAP = 3                     # first tail column whose own unit is in the south row
T_TRACK = (1.0, 3.0)         # |y| of the two tail collector lanes
T_STRAP = (3.5, 6.0)         # M1 and M2 together, where the tail lanes cross at the centre
SHIELD = 0.5                 # half width of the VEE lane between the tail lanes
CM_WIDTH = 1.0
CM_STRAP = 4.0               # the CM arms are M3 and M4 together outside this radius
VBN_BUS = (8.2, 9.2)         # |y| of the mirror base buses, which close into a ring
TE_OWN = (9.8, 11.3)         # |y| of the tail emitter tracks
TE_OPP = (11.9, 13.4)
EMITTER_X = 20.6             # column of the emitter resistor and the Colpitts capacitor
ELEMENT = (15.5, 14.5)       # lower left of the ring element's cell groups
CLUSTER_BOTTOM = 14.5        # the core cluster stands on the tail arm's outer edge
CLUSTER_GAP = 3.58           # from the cluster's centre line to each column of units
BIAS_LOOPS = (86.0, 88.0)    # half sides of the VTUNE and VGV loops (Metal4)
BIAS_RUNS = (58.4, 57.2)     # y of the VTUNE and VGV runs out to their loops (Metal3)
BIAS_PORTS = (60.0, 62.0)    # where VTUNE and VGV leave the east edge
RING_GAP = 3.0               # least gap from the last tail resistor to the VEE ring
RING_INSIDE = 90.75          # half side of the VEE ring's inner edge, set by the decoupling and the bias loops
RING = 4.8                   # width of the VEE ring (Metal4, Metal5) and of the VCC ring (TopMetal2)

HALVES = ["IP", "QP", "IN", "QN"]    # each turned 90 degrees anticlockwise from the one before

OUT = "build/snapquad_core.gds"
ELEMENT_GDS = "build/snapquad_var.gds"

layout = new_layout()

# read the kit's fixed npn13G2
kit = db.Layout()
kit.read(os.path.join(KIT, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
npn_pins = sorted((shape.dbox for shape in npn.each_shape(layout.layer(8, 2))), key=lambda pin: pin.center().y)
NPN_B, NPN_C = npn_pins
NPN_E = next(npn.each_shape(layout.layer(10, 2))).dbox

# Ring element
# Its inner cells are renamed, so that they cannot clash with this layout's own PCell variants,
# and its port labels are dropped, because the core names the nets of each element itself.
drawn = db.Layout()
drawn.read(ELEMENT_GDS)
for inner in drawn.each_cell():
    if inner.name != "snapquad_var":
        inner.name = f"snapquad_var_{inner.name}"
element = layout.create_cell("snapquad_var")
element.copy_tree(drawn.cell("snapquad_var"))
for index in layout.layer_indexes():
    for text in list(element.shapes(index).each(db.Shapes.STexts)):
        element.shapes(index).erase(text)


def rppd(size):
    return pcell(layout, "rppd", w=size["w"], l=size["l"], b="0")


def cmim(size):
    return pcell(layout, "cmim", w=size["w"], l=size["l"])


def merged(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*layer)))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.merged().each()]


def unit(parent, x, y, rotation):
    """One npn13G2 unit: its base, collector and emitter pads, placed."""
    trans = db.DTrans(rotation, False, x, y)
    place(parent, npn, trans)
    return NPN_B.transformed(trans), NPN_C.transformed(trans), NPN_E.transformed(trans)


# draw the kit's PCells, one at a time
print("snapquad_core: drawing the kit's PCells")
tail_resistor = rppd(DEVICES["r_tail"])
emitter_resistor = rppd(DEVICES["r_i"])
collector_resistor = rppd(DEVICES["r_c"])
cm_resistor = rppd(DEVICES["r_cm"])
shared_resistor = rppd(DEVICES["r_sh"])
star_resistor = rppd(DEVICES["r_p"])
emitter_capacitor = cmim(DEVICES["c_e"])
collector_capacitor = cmim(DEVICES["c_c"])
tap = pcell(layout, "ptap1")

half = layout.create_cell("snapquad_core_half")

# Tail arm
# Two rows of mirror units along the x axis, one unit of this half (I+) and one of the opposite
# half (I-) in each column. This half's units are in the north row of the inner columns and in
# the south row of the outer ones, so both halves share one centroid, and the opposite arm holds
# the second output of each.
if DEVICES["q_tail"]["count"] != 2:
    raise RuntimeError("snapquad_core: the floorplan puts one tail output of each half in each arm of its pair")
units = DEVICES["q_tail"]["nx"]
ri_extent = emitter_resistor.dbbox()
first_x = math.ceil((EMITTER_X + ri_extent.width() / 2 + 0.35 + 3.35) * 10 - 1e-6) / 10
last_x = first_x + (units - 1) * PITCH
arm_end = last_x + 3.35
north_lane = T_TRACK
south_lane = (-T_TRACK[1], -T_TRACK[0])

print("snapquad_core: drawing the tail arm")
for column in range(units):
    x = first_x + column * PITCH
    for row, y, rotation in (("south", -ROW_Y, 0), ("north", ROW_Y, 2)):
        base, collector, emitter = unit(half, x, y, rotation)
        own = (row == "north") == (column < SWAP)
        side = -1 if row == "south" else 1
        # drop the collector onto the lane of its own row
        lane = north_lane if row == "north" else south_lane
        rect(half, 1, box(x - 0.8, collector.center().y, x + 0.8, side * T_TRACK[0]))
        via_array(half, 1, box(x - 0.8, lane[0], x + 0.8, lane[1]))
        # tie the base to the mirror bus
        rect(half, 1, box(x - 0.3, base.center().y, x + 0.3, side * VBN_BUS[0]))
        # route the emitter to its track
        target = TE_OWN if own else TE_OPP
        rect(half, 2, box(x - 0.5, emitter.center().y, x + 0.5, side * target[1]))
        via_array(half, 2, box(x - 0.5, side * target[0], x + 0.5, side * target[1]))

# Collector lanes
# The two lanes trade rows once, between the inner and the outer columns. This half's lane drops
# on Metal1 and the opposite lane climbs on Metal3, so they cross once, with the VEE lane between.
swap_x = first_x + (SWAP - 0.5) * PITCH
own_x, opposite_in, opposite_out = swap_x, swap_x - 1.8, swap_x + 1.8

# move this half's lane from north to south
rect(half, 2, box(T_STRAP[0], north_lane[0], own_x + 0.3, north_lane[1]))
rect(half, 2, box(own_x - 0.3, south_lane[0], last_x + 1.0, south_lane[1]))
rect(half, 1, box(own_x - 0.3, south_lane[0], own_x + 0.3, north_lane[1]))
for lane in (north_lane, south_lane):
    via_array(half, 1, box(own_x - 0.3, lane[0], own_x + 0.3, lane[1]), enclosure=0.05)

# move the opposite lane from south to north
rect(half, 2, box(T_STRAP[0], south_lane[0], opposite_in + 0.3, south_lane[1]))
rect(half, 2, box(opposite_out - 0.3, north_lane[0], last_x + 1.0, north_lane[1]))
rect(half, 3, box(opposite_in - 0.3, south_lane[0], opposite_in + 0.3, 0.3))
rect(half, 3, box(opposite_in - 0.3, -0.3, opposite_out + 0.3, 0.3))
rect(half, 3, box(opposite_out - 0.3, -0.3, opposite_out + 0.3, north_lane[1]))
via_array(half, 2, box(opposite_in - 0.3, south_lane[0], opposite_in + 0.3, south_lane[1]), enclosure=0.05)
via_array(half, 2, box(opposite_out - 0.3, north_lane[0], opposite_out + 0.3, north_lane[1]), enclosure=0.05)

# strap both lanes on Metal1 towards the centre
for low, high in (north_lane, south_lane):
    rect(half, 1, box(T_STRAP[0], low, T_STRAP[1], high))
    via_array(half, 1, box(T_STRAP[0], low, T_STRAP[1], high))

# draw the mirror base buses
ring_x = RING_INSIDE
if arm_end + 5.5 + RING_GAP > ring_x + 1e-6:
    raise RuntimeError("snapquad_core: the tail resistors run into the VEE ring")
edge = ring_x + 2 * RING
for side in (-1, 1):
    rect(half, 1, box(VBN_BUS[0], side * VBN_BUS[0], edge, side * VBN_BUS[1]))
rect(half, 1, box(VBN_BUS[0], -VBN_BUS[1], VBN_BUS[1], VBN_BUS[1]))

# VEE lane between the collector lanes, tied to the ring
rect(half, 2, box(EMITTER_X - 2.0, -SHIELD, ring_x + RING - 0.5, SHIELD))
stack(half, box(ring_x + 0.5, -SHIELD, ring_x + RING - 0.5, SHIELD), 2, 4)

# place the tail resistors
print("snapquad_core: drawing the tail resistors")
resistor_x = arm_end + 1.0
for name, track, y0, shift in (("own", TE_OWN, 1.0, 0.0), ("opp", TE_OPP, -1.0 - DEVICES["r_tail"]["w"], 2.6)):
    trans = db.DTrans(1, False, resistor_x + shift + DEVICES["r_tail"]["l"] + 0.43, y0)
    place(half, tail_resistor, trans)
    left, right = bars(tail_resistor, trans)
    lead = box(left.left - 0.6, left.bottom, left.right, left.top)
    stack(half, lead, 1, 3)
    vertical = box(lead.left, -track[1], lead.right, track[1])
    rect(half, 3, vertical)
    for side in (-1, 1):
        rect(half, 3, box(first_x - 0.5, side * track[0], vertical.right, side * track[1]))
    # return the resistor to the VEE ring
    strap = box(right.left, right.bottom + 0.4, ring_x + RING - 0.5, right.top - 0.4)
    rect(half, 1, strap)
    stack(half, box(ring_x + 0.5, strap.bottom, ring_x + RING - 0.5, strap.top), 1, 4)

# tie the substrate under the ring
for y in (-6.4, 5.6):
    place(half, tap, db.DTrans(db.DVector(ring_x + 1.5, y)))
    stack(half, box(ring_x + 1.5 + 0.14, y + 0.14, ring_x + 1.5 + 0.64, y + 0.64), 1, 4)

# Emitter resistor
# Its lower end lands on this half's collector lane, its upper end reaches the emitter strap.
print("snapquad_core: drawing the core half")
trans = db.DTrans(db.DVector(EMITTER_X - DEVICES["r_i"]["w"] / 2, T_TRACK[0] + 1.6))
place(half, emitter_resistor, trans)
lower, upper = bars(emitter_resistor, trans)
lower_pad = box(lower.left, T_TRACK[0] + 0.2, lower.right, lower.top)
rect(half, 1, lower_pad)
via_array(half, 1, lower_pad)
ri_pad = box(EMITTER_X - 1.5, upper.bottom, EMITTER_X + 1.5, upper.top + 1.9)
rect(half, 1, box(upper.left, upper.bottom, upper.right, upper.top))
ri_stack = stack(half, ri_pad, 1, 6)

# Colpitts capacitor on the CM arm
trans = db.DTrans(db.DVector(EMITTER_X - DEVICES["c_e"]["w"] / 2, -DEVICES["c_e"]["l"] / 2))
place(half, emitter_capacitor, trans)
ce_top, ce_bottom = plates(emitter_capacitor, trans)
ce_tab = box(ce_bottom.left - 2.2, -CM_WIDTH / 2, ce_bottom.left + 0.1, CM_WIDTH / 2)
rect(half, 5, ce_tab)
stack(half, box(ce_tab.left, ce_tab.bottom, ce_tab.left + 1.4, ce_tab.top), 3, 5)

# CM arm, Metal3 and Metal4 together out to the centre strap
arm = box(CM_STRAP, -CM_WIDTH / 2, ce_tab.left + 1.4, CM_WIDTH / 2)
rect(half, 3, arm)
rect(half, 4, arm)
via_array(half, 3, box(CM_STRAP, arm.bottom, CM_STRAP + 1.0, arm.top))

# Ring element
# This half's element couples the emitter of the half that lags it to this half's base. Its
# emitter-side coupling waits for that emitter where it crosses the arm, and its base-side
# coupling sits over this half's cluster.
place(half, element, db.DTrans(db.DVector(*ELEMENT)))
couplings = sorted(merged(element, M[6]), key=lambda plate: plate.left)
coupling_a, coupling_b = (plate.moved(db.DVector(*ELEMENT)) for plate in couplings)
pins = sorted((pin.moved(db.DVector(*ELEMENT)) for pin in merged(element, M[3])), key=lambda pin: -pin.top)[:2]
pins = sorted(pins, key=lambda pin: pin.right)
vtune_pin, vgv_pin = (box(pin.right - 0.6, pin.top - 1.0, pin.right, pin.top) for pin in pins)

# Core cluster
# Two columns of three units, turned so that the six bases face the centre line. The base net is
# then a ladder of Metal1 about 30 um long, and it rises at the top row to the base-side coupling.
xc = coupling_a.center().y
if DEVICES["q"]["count"] % 2:
    raise RuntimeError("snapquad_core: the cluster needs an even number of core units")
levels = DEVICES["q"]["count"] // 2
rows = [CLUSTER_BOTTOM + 3.35 + index * PITCH for index in range(levels)]
if rows[-1] + 3.35 > coupling_b.bottom - 0.72 - 0.2 + 1e-6:
    raise RuntimeError("snapquad_core: the cluster runs under the base-side coupling")
emitters, collectors = [], []
# place the units and join the bases in a ladder
for column, rotation in ((xc - CLUSTER_GAP, 1), (xc + CLUSTER_GAP, 3)):
    for y in rows:
        base, collector, emitter = unit(half, column, y, rotation)
        rect(half, 1, box(min(base.left, xc), y - 0.2, max(base.right, xc), y + 0.2))
        emitters.append(emitter)
        collectors.append(collector)
rect(half, 1, box(xc - 0.2, rows[0] - 0.2, xc + 0.2, rows[-1] + 0.2))

# raise the base to its pad and its coupling
base_pad = box(xc - 0.5, rows[-1] - 0.5, xc + 0.5, rows[-1] + 0.5)
stack(half, base_pad, 1, 7, top_pad=2.6)
rect(half, 6, box(xc - 0.95, rows[-1], xc + 0.95, coupling_b.bottom + 1.0))

# Emitters
# Each column joins its emitters on Metal3, and the lowest pair meets on TopMetal1, which
# drops across the arm to the next element and branches to the emitter resistor.
# join each column's emitters and meet under the cluster
for emitter in emitters:
    centre = emitter.center()
    via_array(half, 2, box(centre.x - 0.5, emitter.bottom + 0.1, centre.x + 0.5, emitter.top - 0.1), enclosure=0.05)
for column in (xc - CLUSTER_GAP, xc + CLUSTER_GAP):
    rect(half, 3, box(column - 0.5, rows[0] - 0.9, column + 0.5, rows[-1] + 0.9))
    stack(half, box(column - 0.5, rows[0] - 0.5, column + 0.5, rows[0] + 0.5), 3, 6)
rect(half, 6, box(xc - CLUSTER_GAP - 0.95, rows[0] - 0.95, xc + CLUSTER_GAP + 0.95, rows[0] + 0.95))

# drop to the next element and branch to the emitter resistor
landing = db.DTrans(3, False, 0, 0) * coupling_a
rect(half, 6, box(xc - 0.95, landing.top - 2.0, xc + 0.95, rows[0]))
branch_y = (ri_stack[6].top - 1.9, ri_stack[6].top)
rect(half, 6, box(ce_top.left + 0.2, branch_y[0], xc + 0.95, branch_y[1]))
rect(half, 6, box(ce_top.left + 0.2, ce_top.bottom, ce_top.right - 0.2, branch_y[1]))

# Collectors
# Each column joins its collectors on Metal1 and Metal2 outside the units, and the two columns
# meet under the cluster on Metal2, on the way to the collector feed.
bus_y = (CLUSTER_BOTTOM - 0.75, CLUSTER_BOTTOM - 0.15)
outer = []
# strap each column on its outer side
for first in (0, levels):
    strapped = collectors[first:first + levels]
    low, high = strapped[0], strapped[-1]
    if low.center().x < xc:
        strip = box(low.left - 0.6, low.bottom, low.right, high.top)
    else:
        strip = box(low.left, low.bottom, low.right + 0.6, high.top)
    rect(half, 1, strip)
    rect(half, 2, box(strip.left, bus_y[0], strip.right, strip.top))
    for pin in strapped:
        via_array(half, 1, box(strip.left, pin.bottom, strip.right, pin.top), enclosure=0.05)
    outer.append(strip)

# Collector feed and decoupling
# The feed stands beside the cluster with its pSD 0.48 um clear of the units' pSD.
feed_x = xc + CLUSTER_GAP + 3.78 + 0.48 + 0.61 + DEVICES["r_c"]["l"]
trans = db.DTrans(1, False, feed_x, CLUSTER_BOTTOM)
place(half, collector_resistor, trans)
feed_in, feed_out = bars(collector_resistor, trans)
collector_bus = box(feed_in.left - 1.0, bus_y[0], feed_in.right, feed_in.top)
rect(half, 2, collector_bus)
via_array(half, 1, feed_in, enclosure=0.05)
rect(half, 2, box(outer[0].left, bus_y[0], collector_bus.right, bus_y[1]))
supply_pad = box(feed_out.left, feed_out.top - 6.0, feed_out.right + 2.4, feed_out.top)
rect(half, 1, supply_pad)
supply_stack = box(feed_out.right + 0.3, supply_pad.bottom, supply_pad.right, supply_pad.top)
stack(half, supply_stack, 1, 7, top_pad=2.6)
rect(half, 7, box(supply_stack.left - 0.2, supply_stack.bottom, edge, supply_stack.top))


# place the decoupling and bridge it to the collector bus
cc_x = supply_pad.right + 3.0
trans = db.DTrans(db.DVector(cc_x + 0.6, CLUSTER_BOTTOM + 0.6))
place(half, collector_capacitor, trans)
cc_top, cc_bottom = plates(collector_capacitor, trans)
bridge = box(collector_bus.left, CLUSTER_BOTTOM + 1.0, cc_top.left + 1.0, CLUSTER_BOTTOM + 9.0)
rect(half, 6, bridge)
stack(half, box(collector_bus.left, bridge.bottom, collector_bus.left + 1.0, bridge.top), 2, 6)
rect(half, 5, box(cc_bottom.right - 0.1, cc_bottom.bottom + 4.0, ring_x + RING, cc_bottom.top - 4.0))

# Bias loops
# VTUNE and VGV each close a square on Metal4 inside the VEE ring, one side in each half. The
# element's pins climb between the couplings and run out to their loops on Metal3.
for pin, loop, y in ((vtune_pin, BIAS_LOOPS[0], BIAS_RUNS[0]), (vgv_pin, BIAS_LOOPS[1], BIAS_RUNS[1])):
    rect(half, 4, box(loop - 0.4, -loop - 0.4, loop + 0.4, loop + 0.4))
    rect(half, 3, box(pin.left, pin.top - 1.0, pin.right, y + 0.6))
    rect(half, 3, box(pin.left, y, loop + 0.4, y + 0.6))
    via_array(half, 3, box(loop - 0.4, y, loop + 0.4, y + 0.6), enclosure=0.05)

# Top cell
# Each half is the one before turned by 90 degrees, never mirrored, because the sense ring
# has a handedness.
print("snapquad_core: placing the four halves")
top = layout.create_cell("snapquad_core")
for quarter in range(4):
    place(top, half, db.DTrans(quarter, False, 0, 0))

# Centre crossing
# The tail tracks of I cross on Metal2 and those of Q on Metal1, each with a strap of both
# layers on either side. CM_I crosses on Metal3 and CM_Q on Metal4, and outside the crossing
# both are Metal3 and Metal4 together, so the two nets have the same layers and vias.
for low, high in (T_TRACK, (-T_TRACK[1], -T_TRACK[0])):
    rect(top, 2, box(-T_STRAP[0], low, T_STRAP[0], high))
    rect(top, 1, box(low, -T_STRAP[0], high, T_STRAP[0]))
rect(top, 3, box(-CM_STRAP - 0.01, -CM_WIDTH / 2, CM_STRAP + 0.01, CM_WIDTH / 2))
rect(top, 4, box(-CM_WIDTH / 2, -CM_STRAP - 0.01, CM_WIDTH / 2, CM_STRAP + 0.01))
label(top, 3, "CM_I", -2.5, 0.0)
label(top, 4, "CM_Q", 0.0, -2.5)

# Pair-common loads
# Drawn once in the frame of the I pair and turned by 90 degrees for the Q pair.
print("snapquad_core: drawing the centre resistors")
load = layout.create_cell("snapquad_core_cm_load")
trans = db.DTrans(db.DVector(4.2, 4.3))
place(load, cm_resistor, trans)
cm_end, shared_end = bars(cm_resistor, trans)
rect(load, 3, box(4.7, -CM_WIDTH / 2, 5.7, cm_end.top))
stack(load, box(4.7, T_TRACK[1] + 0.6, 5.7, cm_end.top), 1, 3)
shared_pad = box(shared_end.left + 0.2, shared_end.bottom, shared_end.right - 0.2, shared_end.top + 0.7)
rect(load, 1, box(shared_end.left, shared_end.bottom, shared_end.right, shared_pad.top))
stack(load, shared_pad, 1, 5)
for quarter in (0, 1):
    place(top, load, db.DTrans(quarter, False, 0, 0))
rotated = shared_pad.transformed(db.DTrans(1, False, 0, 0))

# join node S on Metal5
trans = db.DTrans(db.DVector(-16.0, 4.5))
place(top, shared_resistor, trans)
shared_in, shared_out = bars(shared_resistor, trans)
s_pad = box(shared_in.left, shared_in.top - 0.9, shared_in.right, shared_in.top)
rect(top, 1, s_pad)
stack(top, s_pad.enlarged(-0.3, 0), 1, 5)
rect(top, 5, box(rotated.left, shared_pad.bottom, shared_pad.right, shared_pad.top))
rect(top, 5, box(rotated.left, s_pad.bottom, rotated.right, shared_pad.top))
rect(top, 5, box(s_pad.left + 0.3, s_pad.bottom, rotated.right, s_pad.top))

# feed VEE on TopMetal2
vee_pad = box(shared_out.left, shared_out.bottom, shared_out.right, shared_out.bottom + 2.4)
rect(top, 1, vee_pad)
stack(top, vee_pad.enlarged(-0.3, 0), 1, 7)
rect(top, 7, box(-(ring_x + RING - 2.2), vee_pad.bottom, vee_pad.right - 0.3, vee_pad.top))
stack(top, box(-(ring_x + RING - 2.2), vee_pad.bottom, -(ring_x + 0.3), vee_pad.top), 5, 7)

# Star-node bias resistor
# VBP leaves at the south edge, and P rises to TopMetal2 at the centre.
trans = db.DTrans(db.DVector(4.4, -7.2))
place(top, star_resistor, trans)
vbp_end, p_end = bars(star_resistor, trans)
p_pad = box(p_end.left, p_end.bottom, p_end.right, -T_TRACK[1] - 1.2)
rect(top, 1, p_pad)
stack(top, box(p_pad.left, p_end.top - 0.1, p_pad.right, p_pad.top), 1, 7)
rect(top, 7, box(-3.0, -3.0, 3.0, 3.0))
rect(top, 7, box(1.0, p_pad.bottom - 0.4, p_pad.right + 0.4, 0.0))
label(top, 7, "P", 0.0, 0.0)
vbp_pad = box(vbp_end.left, vbp_end.bottom - 0.25, vbp_end.right + 1.4, vbp_end.top)
rect(top, 1, vbp_pad)
vbp_stack = box(vbp_end.right + 0.2, vbp_pad.bottom, vbp_pad.right, vbp_pad.top)
stack(top, vbp_stack, 1, 5)
rect(top, 5, box(vbp_stack.left, -(ring_x - 1.5), vbp_stack.right, vbp_stack.top))
stack(top, box(vbp_stack.left, -(ring_x - 1.5), vbp_stack.right, -(ring_x - 3.5)), 5, 6)
vbp_line = box(vbp_stack.center().x - 1.0, -edge, vbp_stack.center().x + 1.0, -(ring_x - 3.5))
rect(top, 6, vbp_line)
label(top, 6, "VBP", vbp_line.center().x, -edge + 1.0)

# Matching crossings
# The VBP line (Metal5) crosses the emitter strap of Q- and the VEE feed of R_SH (TopMetal2) that
# of I-. The other three straps get the same lines, tied to the VEE ring, so that the four emitters
# keep the same capacitance.
metal5_line = box(vbp_stack.left, -(ring_x + 0.5), vbp_stack.right, vbp_stack.top)
metal7_line = box(-(ring_x + RING - 2.2), vee_pad.bottom, vee_pad.right - 0.3, vee_pad.top)
metal7_end = box(-(ring_x + RING - 2.2), vee_pad.bottom, -(ring_x + 0.3), vee_pad.top)
for quarter in range(4):
    if quarter != 3:
        rect(top, 5, metal5_line.transformed(db.DTrans((quarter - 3) % 4, False, 0, 0)))
    if quarter != 2:
        turn = db.DTrans((quarter - 2) % 4, False, 0, 0)
        rect(top, 7, metal7_line.transformed(turn))
        stack(top, metal7_end.transformed(turn), 5, 7)

# draw the supply rings
for metal, inner in ((4, ring_x), (5, ring_x), (7, ring_x + RING)):
    outer = inner + RING
    ring = db.DPolygon(box(-outer, -outer, outer, outer))
    ring.insert_hole([db.DPoint(-inner, -inner), db.DPoint(inner, -inner), db.DPoint(inner, inner), db.DPoint(-inner, inner)])
    top.shapes(layout.layer(*M[metal])).insert(ring)
for quarter in range(4):
    turn = db.DTrans(quarter, False, 0, 0)
    for along in (-50.0, 50.0):
        via_array(top, 4, box(ring_x + 0.5, along - 1.0, ring_x + RING - 0.5, along + 1.0).transformed(turn))
label(top, 4, "VEE", ring_x + RING / 2, -50.0)

# bias ports, out under the rings on Metal3
for loop, y, name in ((BIAS_LOOPS[0], BIAS_PORTS[0], "VTUNE"), (BIAS_LOOPS[1], BIAS_PORTS[1], "VGV")):
    rect(top, 3, box(loop - 0.4, y, edge, y + 0.6))
    via_array(top, 3, box(loop - 0.4, y, loop + 0.4, y + 0.6), enclosure=0.05)
    label(top, 3, name, edge - 1.0, y + 0.3)
label(top, 7, "VCC", ring_x + 1.5 * RING, -50.0)
label(top, 1, "VBN", edge - 1.0, sum(VBN_BUS) / 2)

# label the tank nodes
for quarter, name in enumerate(HALVES):
    point = db.DTrans(quarter, False, 0, 0) * base_pad.center()
    label(top, 7, f"B_{name}", point.x, point.y)

# label the probed inner nets
# The two tail outputs of a half are alike, so without labels the extractor cannot tell TE_IP1
# from TE_IP2, and the stress vectors could not probe them.
for quarter, name in enumerate(HALVES):
    turn = db.DTrans(quarter, False, 0, 0)
    opposite = HALVES[(quarter + 2) % 4]
    output = 1 if quarter < 2 else 2
    inner = {
        (2, f"T_{name}"): db.DPoint(first_x, sum(T_TRACK) / 2),
        (3, f"TE_{name}{output}"): db.DPoint(first_x, sum(TE_OWN) / 2),
        (3, f"TE_{opposite}{output}"): db.DPoint(first_x, sum(TE_OPP) / 2),
        (6, f"E_{name}"): db.DPoint(xc, 0.0),
        (2, f"C_{name}"): collector_bus.center(),
    }
    for (metal, text), point in inner.items():
        point = turn * point
        label(top, metal, text, point.x, point.y)

# write the GDS
write(layout, OUT)
print(f"snapquad_core: wrote {OUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
