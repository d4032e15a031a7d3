# ----------------------------------------------------------------------------
# guard_ring.py  Closed vss substrate ring around every npn13G2
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/guard_ring.py -rd gds=FILE -rd top=CELL -rd expect=N
# The kit's technology is not needed, so KLAYOUT_PATH may be left unset.
# N is the count of npn13G2 that the layout must hold, dummies included.

import os
import sys

import pya

# ---- Layers -----------------------------------------------------------------
ACTIV = (1, 0)
ACTIV_MASK = (1, 20)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
TRANS = (26, 0)
NWELL = (31, 0)
EMWIND = (33, 0)

# Metal stack from Metal1 up, and the cut between each level and the next
METALS = [
    ("Metal1",    8),
    ("Metal2",    10),
    ("Metal3",    30),
    ("Metal4",    50),
    ("Metal5",    67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
VIAS = [19, 29, 49, 66, 125, 133]

DRAWING = 0
LABEL = 1
PIN = 2
FILLER = 22
SLIT = 24
TEXT = 25

SUPPLY = "vss"

# Gaps up to twice this are bridged only to name an open ring in the report.
OPEN_RING_REACH = 1000


def fail(message):
    sys.stdout.flush()
    sys.stderr.write("guard_ring: error: " + message + "\n")
    sys.stderr.flush()
    os._exit(2)


def setting(name):
    value = globals().get(name)
    if value is None or str(value) == "":
        fail("no %s given (run with -rd gds=FILE -rd top=CELL -rd expect=N)" % name)
    return str(value)


def flat(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return pya.Region()
    return pya.Region(cell.begin_shapes_rec(index))


def um(value):
    return "%.3f" % (value / 1000.0)


def box_text(box):
    return "(%s, %s; %s, %s) um" % (um(box.left), um(box.bottom), um(box.right), um(box.top))


def hole_regions(polygon):
    holes = []
    for k in range(polygon.holes()):
        holes.append(pya.Region(pya.Polygon(list(polygon.each_point_hole(k)))))
    return holes


def encloses(polygon, region):
    for hole in hole_regions(polygon):
        if (region - hole).is_empty():
            return True
    return False


# ---- Input ------------------------------------------------------------------
gds_path = setting("gds")
top_name = setting("top")
expect_text = setting("expect")
if not expect_text or any(c not in "0123456789" for c in expect_text) or int(expect_text) == 0:
    fail("expect = %r is not a count of npn13G2 above zero" % expect_text)
expected = int(expect_text)

if not os.path.isfile(gds_path):
    fail("%s: no such file" % gds_path)

layout = pya.Layout()
try:
    layout.read(gds_path)
except Exception as error:
    fail("%s: cannot read the GDS (%s)" % (gds_path, str(error).splitlines()[0] if str(error) else "no reason given"))

if not layout.has_cell(top_name):
    fail("%s: no cell named %s" % (gds_path, top_name))
top = layout.cell(top_name)

# ---- HBTs -------------------------------------------------------------------
# An npn13G2 emitter is an emitter window on Activ.mask under nSD.block, the
# same layers as the kit's LVS deck. Each TRANS area holding one is a device.
nwell = flat(layout, top, NWELL)
psd = flat(layout, top, PSD)
emitters = (flat(layout, top, EMWIND) & flat(layout, top, ACTIV_MASK) & flat(layout, top, NSD_BLOCK)) - nwell - psd
emitters.merge()
bodies = flat(layout, top, TRANS).merged().interacting(emitters)

devices = []
for polygon in bodies.each():
    body = pya.Region(polygon)
    box = polygon.bbox()
    devices.append({
        "body": body,
        "box": box,
        "centre": box.center(),
        "emitters": emitters.interacting(body).count(),
    })
devices.sort(key=lambda d: (d["centre"].x, d["centre"].y))

if not devices:
    fail("%s: cell %s holds no npn13G2 (no emitter window on Activ.mask and nSD.block inside TRANS)" % (gds_path, top_name))

# ---- Substrate rings --------------------------------------------------------
# A ring is a merged area of p+ diffusion outside NWell that also carries
# Metal1, with contacts on it. A device is enclosed when it lies in a hole.
metal1 = (flat(layout, top, (8, DRAWING)) + flat(layout, top, (8, FILLER))) - flat(layout, top, (8, SLIT))
tap = (flat(layout, top, ACTIV) & psd) - nwell
ring_area = (tap & metal1).merged()
contacts = flat(layout, top, CONT)

rings = []
for polygon in ring_area.each():
    if polygon.holes() == 0:
        continue
    area = pya.Region(polygon)
    rings.append({
        "polygon": polygon,
        "area": area,
        "box": polygon.bbox(),
        "contacts": contacts.inside(area).count(),
    })

# ---- vss net ----------------------------------------------------------------
# Flood the metal and via stack from every vss label of the top cell. A label
# attaches to the metal under it, or to the metal under a pin shape under it.
conductors = []
for _, number in METALS:
    conductor = (flat(layout, top, (number, DRAWING)) + flat(layout, top, (number, FILLER))) - flat(layout, top, (number, SLIT))
    conductors.append(conductor.merged())
cuts = [flat(layout, top, (number, DRAWING)) for number in VIAS]

net = [pya.Region() for _ in METALS]
labels = 0
for level, (_, number) in enumerate(METALS):
    pins = flat(layout, top, (number, PIN))
    for purpose in (LABEL, PIN, TEXT):
        index = layout.find_layer(number, purpose)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if not shape.is_text() or shape.text_string != SUPPLY:
                continue
            labels += 1
            point = shape.text_pos
            spot = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            net[level] += conductors[level].interacting(spot)
            net[level] += conductors[level].overlapping(pins.interacting(spot))

if labels == 0:
    fail("%s: cell %s has no %s label on any metal label, pin or text layer" % (gds_path, top_name, SUPPLY))

net = [region.merged() for region in net]
while True:
    grown = False
    for level, cut in enumerate(cuts):
        up = conductors[level + 1].overlapping(cut.overlapping(net[level]))
        down = conductors[level].overlapping(cut.overlapping(net[level + 1]))
        for target, found in ((level + 1, up), (level, down)):
            before = net[target].count()
            net[target] = (net[target] + found).merged()
            if net[target].count() != before:
                grown = True
    if not grown:
        break

if all(region.is_empty() for region in net):
    fail("%s: the %s labels of cell %s lie on no metal" % (gds_path, SUPPLY, top_name))

for ring in rings:
    ring["vss"] = not net[0].overlapping(ring["area"]).is_empty()

# ---- Open rings, for the report ---------------------------------------------
bridged = ring_area.sized(OPEN_RING_REACH).merged()

# ---- Report -----------------------------------------------------------------
enclosed = 0
for device in devices:
    centre = device["centre"]
    title = "npn13G2 at (%s, %s) um, %d emitter%s" % (
        um(centre.x), um(centre.y), device["emitters"], "" if device["emitters"] == 1 else "s")
    around = [ring for ring in rings if encloses(ring["polygon"], device["body"])]
    good = [ring for ring in around if ring["contacts"] > 0 and ring["vss"]]
    floating = [ring for ring in around if ring["contacts"] > 0 and not ring["vss"]]
    bare = [ring for ring in around if ring["contacts"] == 0]
    spot = pya.Region(pya.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1))

    if good:
        enclosed += 1
        print("%s: enclosed by the vss ring at %s" % (title, box_text(good[0]["box"])))
    elif floating:
        print("%s: not enclosed, the closed ring at %s is not connected to %s" % (
            title, box_text(floating[0]["box"]), SUPPLY))
    elif bare:
        print("%s: not enclosed, the closed ring at %s has no contacts" % (title, box_text(bare[0]["box"])))
    elif not ring_area.overlapping(device["body"]).is_empty():
        print("%s: not enclosed, p+ and Metal1 of a ring run over its TRANS area" % title)
    elif any(encloses(polygon, spot) for polygon in bridged.each()):
        print("%s: not enclosed, the p+ and Metal1 ring around it is open (a gap in Activ, pSD or Metal1)" % title)
    else:
        print("%s: not enclosed, no p+ ring with Cont and Metal1 around it" % title)

print("guard_ring: %d of %d npn13G2 enclosed by a closed %s ring" % (enclosed, len(devices), SUPPLY))
if len(devices) != expected:
    print("guard_ring: the layout holds %d npn13G2, %d expected" % (len(devices), expected))
sys.stdout.flush()
os._exit(0 if enclosed == len(devices) == expected else 1)
