# ----------------------------------------------------------------------------
# draw_cases.py  Test layouts for the guard-ring check
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/guard_ring/draw_cases.py -rd out=DIR
#         (KLAYOUT_PATH set to the kit's klayout folder)

import os
import sys

import pya

# ---- Layers -----------------------------------------------------------------
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)
NWELL = (31, 0)

# ---- Rule values (nm) -------------------------------------------------------
ACT_B = 210
M1_B = 180
PSD_B = 310
PSD_OVER_ACTIV = 30
NWELL_OVER_ACTIV = 310
CONT_SIZE = 160
CONT_PITCH = 360
VIA_SIZE = 190

# ---- Ring geometry (nm) -----------------------------------------------------
RING_WIDTH = 600
RING_CLEARANCE = 1000
DEVICE_PITCH = 20000

TOP = "case"


def fail(message):
    sys.stderr.write("draw_cases.py: error: " + message + "\n")
    sys.stderr.flush()
    os._exit(1)


def add(cell, spec, box):
    layout = cell.layout()
    cell.shapes(layout.layer(spec[0], spec[1])).insert(box)


def ring_sides(outer, width):
    inner = outer.enlarged(-width, -width)
    return [
        pya.Box(outer.left, inner.top, outer.right, outer.top),
        pya.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        pya.Box(outer.left, inner.bottom, inner.left, inner.top),
        pya.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def cut(boxes, gap):
    # Splits the top side, the first box, at the gap band.
    if gap is None:
        return boxes
    left, right = gap
    first = boxes[0]
    pieces = [pya.Box(first.left, first.bottom, left, first.top), pya.Box(right, first.bottom, first.right, first.top)]
    return pieces + boxes[1:]


def draw_ring(cell, outer, vss=True, label=True, contacts=True, gap_all=None, gap_activ=None, gap_metal1=None, nwell=False):
    sides = ring_sides(outer, RING_WIDTH)
    for box in cut(sides, gap_all or gap_activ):
        add(cell, ACTIV, box)
    for box in cut(sides, gap_all):
        add(cell, PSD, box.enlarged(PSD_OVER_ACTIV, PSD_OVER_ACTIV))
    for box in cut(sides, gap_all or gap_metal1):
        add(cell, METAL1, box)
    if nwell:
        for box in sides:
            add(cell, NWELL, box.enlarged(NWELL_OVER_ACTIV, NWELL_OVER_ACTIV))

    # contacts on the centre line, clear of every gap
    if contacts:
        half = RING_WIDTH // 2
        centres = []
        x = outer.left + half + CONT_PITCH
        while x <= outer.right - half - CONT_PITCH:
            centres.append((x, outer.top - half))
            centres.append((x, outer.bottom + half))
            x += CONT_PITCH
        y = outer.bottom + half + CONT_PITCH
        while y <= outer.top - half - CONT_PITCH:
            centres.append((outer.left + half, y))
            centres.append((outer.right - half, y))
            y += CONT_PITCH
        for gap in (gap_all, gap_activ, gap_metal1):
            if gap is not None:
                centres = [(cx, cy) for cx, cy in centres if cx + CONT_SIZE < gap[0] or cx - CONT_SIZE > gap[1]]
        for cx, cy in centres:
            add(cell, CONT, pya.Box(cx - CONT_SIZE // 2, cy - CONT_SIZE // 2, cx + CONT_SIZE // 2, cy + CONT_SIZE // 2))

    # vss stack from the bottom side up to a Metal3 pin
    centre_x = outer.center().x + 2500
    centre_y = outer.bottom + RING_WIDTH // 2
    pad = pya.Box(centre_x - 1000, centre_y - 300, centre_x + 1000, centre_y + 300)
    via_left = pya.Box(centre_x - 700, centre_y - VIA_SIZE // 2, centre_x - 700 + VIA_SIZE, centre_y + VIA_SIZE // 2)
    via_right = via_left.moved(1210, 0)
    if vss:
        add(cell, VIA1, via_left)
    add(cell, METAL2, pad)
    add(cell, VIA2, via_right)
    add(cell, METAL3, pad)
    add(cell, METAL3_PIN, pad)
    if label:
        cell.shapes(cell.layout().layer(*METAL3_TEXT)).insert(pya.Text("vss", pya.Trans(pad.center().x, pad.center().y)))


def vss_pin_alone(cell, x, y):
    pad = pya.Box(x - 1000, y - 300, x + 1000, y + 300)
    add(cell, METAL3, pad)
    add(cell, METAL3_PIN, pad)
    cell.shapes(cell.layout().layer(*METAL3_TEXT)).insert(pya.Text("vss", pya.Trans(x, y)))


# ---- Leaf -------------------------------------------------------------------
try:
    out_dir = out
except NameError:
    fail("give -rd out=DIR")
if not os.path.isdir(out_dir):
    fail("%s: no such folder" % out_dir)

master = pya.Layout()
master.technology_name = "sg13g2"
master.dbu = 0.001
if pya.Library.library_by_name("SG13_dev") is None:
    fail("library SG13_dev is not loaded (is KLAYOUT_PATH the kit's klayout folder?)")
variant = master.create_cell("npn13G2", "SG13_dev", {"Nx": 1})
if variant is None:
    fail("PCell npn13G2 was not created")
leaf = master.create_cell("npn13G2_nx1")
leaf.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
leaf.flatten(-1, True)
trans_index = master.find_layer(26, 0)
if trans_index is None or leaf.shapes(trans_index).is_empty():
    fail("the npn13G2 PCell drew no TRANS shape")
body = leaf.bbox_per_layer(trans_index)
extent = leaf.bbox()


def ring_around(x, grow=0):
    # outer edge of a ring that clears the device drawn at x by RING_CLEARANCE
    inner = extent.moved(x, 0).enlarged(RING_CLEARANCE + grow, RING_CLEARANCE + grow)
    return inner.enlarged(RING_WIDTH, RING_WIDTH)


def new_case():
    layout = pya.Layout()
    layout.dbu = 0.001
    copy = layout.create_cell(leaf.name)
    copy.copy_tree(leaf)
    return layout, layout.create_cell(TOP), copy


def place(top, copy, x):
    top.insert(pya.CellInstArray(copy.cell_index(), pya.Trans(x, 0)))


def write(layout, name):
    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(os.path.join(out_dir, name + ".gds"), options)


# ---- Cases ------------------------------------------------------------------
ring = ring_around(0)
gap_left = ring.center().x - 2500
widest = max(ACT_B, M1_B, PSD_B) + 10


def gap(width):
    return (gap_left, gap_left + width)


def single(name, **ring_options):
    layout, top, copy = new_case()
    place(top, copy, 0)
    draw_ring(top, ring, **ring_options)
    write(layout, name)


single("closed")
single("gap_all", gap_all=gap(widest))
single("gap_all_5nm", gap_all=gap(5))
single("gap_activ", gap_activ=gap(ACT_B + 10))
single("gap_metal1", gap_metal1=gap(M1_B + 10))
single("floating", vss=False)
single("no_contacts", contacts=False)
single("in_nwell", nwell=True)

layout, top, copy = new_case()
place(top, copy, 0)
vss_pin_alone(top, 0, ring.bottom - 2000)
write(layout, "no_ring")

# ring inner edge on the device body, then 5 nm into it
for name, into in (("ring_on_body", 0), ("ring_into_body", 5)):
    layout, top, copy = new_case()
    place(top, copy, 0)
    reach = body.left + into - (extent.left - RING_CLEARANCE)
    tight = pya.Box(ring.left + reach, ring.bottom, ring.right, ring.top)
    draw_ring(top, tight)
    write(layout, name)

# two devices, one enclosed, in both orders of placement
for name, enclosed, order in (
    ("two_left_enclosed", 0, (0, DEVICE_PITCH)),
    ("two_right_enclosed", DEVICE_PITCH, (DEVICE_PITCH, 0)),
):
    layout, top, copy = new_case()
    for x in order:
        place(top, copy, x)
    draw_ring(top, ring_around(enclosed))
    write(layout, name)

# two rings around one device, the vss one inside or outside
for name, inner_vss in (("nested_inner_vss", True), ("nested_outer_vss", False)):
    layout, top, copy = new_case()
    place(top, copy, 0)
    draw_ring(top, ring_around(0), vss=inner_vss)
    draw_ring(top, ring_around(0, RING_WIDTH + RING_CLEARANCE + 2000), vss=not inner_vss)
    write(layout, name)

# vss ring with no HBT inside
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell(TOP)
draw_ring(top, ring)
write(layout, "no_hbt")

# closed ring, no vss label anywhere, or one on no metal
single("no_vss_label", label=False)

layout, top, copy = new_case()
place(top, copy, 0)
draw_ring(top, ring, label=False)
top.shapes(layout.layer(*METAL3_TEXT)).insert(pya.Text("vss", pya.Trans(0, ring.bottom - 5000)))
write(layout, "vss_label_off_metal")

sys.stdout.write("draw_cases.py: cases written to %s\n" % out_dir)
sys.stdout.flush()
os._exit(0)
