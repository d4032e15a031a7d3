# ----------------------------------------------------------------------------
# leaves.py  SG13_dev PCell leaves for the bitwain generator
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/leaves.py -rd leaves=IN.json -rd gds=OUT.gds
#         -rd shapes=OUT.json   (KLAYOUT_PATH set to the kit's klayout folder)

import json
import sys

import pya

# ---- Layers -----------------------------------------------------------------
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
NWELL = (31, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
MIM = (36, 0)

ROUTING = [(10, 0), (30, 0), (50, 0), (67, 0), (126, 0)]

# ---- Rule values (nm) -------------------------------------------------------
CONT_SIZE = 160
CONT_SPACE = 180
CONT_IN_ACTIV = 70
CONT_IN_POLY = 70
VIA_SIZE = 190
VIA_PITCH = 480
TAP_HEIGHT = 300
PSD_OVER_ACTIV = 30
NWELL_OVER_TAP = 310


def fail(message):
    sys.stderr.write("leaves.py: error: " + message + "\n")
    sys.exit(1)


def box_list(box):
    return [box.left, box.bottom, box.right, box.top]


def shapes_on(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return []
    boxes = []
    for shape in cell.shapes(index).each():
        if shape.is_box() or shape.is_polygon() or shape.is_path():
            boxes.append(shape.bbox())
    return boxes


def unique_boxes(boxes):
    seen = []
    for box in boxes:
        if box not in seen:
            seen.append(box)
    return seen


def add_box(layout, cell, spec, left, bottom, right, top):
    index = layout.layer(spec[0], spec[1])
    box = pya.Box(int(round(left)), int(round(bottom)), int(round(right)), int(round(top)))
    cell.shapes(index).insert(box)
    return box


def contact_row(layout, cell, left, right, bottom):
    # contacts centred along a row, one every CONT_SIZE + CONT_SPACE
    pitch = CONT_SIZE + CONT_SPACE
    count = max(1, int((right - left + CONT_SPACE) // pitch))
    span = count * pitch - CONT_SPACE
    start = (left + right - span) // 2
    for k in range(count):
        x = start + k * pitch
        add_box(layout, cell, CONT, x, bottom, x + CONT_SIZE, bottom + CONT_SIZE)


def um(value):
    return float(str(value).rstrip("u"))


# ---- Device checks ----------------------------------------------------------
def check_params(leaf):
    kind = leaf["kind"]
    params = leaf["params"]
    if kind in ("nmos", "pmos"):
        finger_nm = round(um(params["w"]) * 1000.0 / int(params["ng"]))
        if finger_nm < 300 and finger_nm % 10 != 0:
            fail("%s: finger width %d nm is under 0.3 um and off the 10 nm grid" % (leaf["cell"], finger_nm))
    if kind == "rppd":
        bends = int(params.get("b", "0"))
        if bends > 0 and bends % 2 == 0 and um(params.get("ps", "0.18u")) >= 0.4:
            fail("%s: even b with ps of 0.4 um or more" % leaf["cell"])


# ---- MOS straps -------------------------------------------------------------
def mos_straps(layout, cell, kind):
    """Joins gates, sources and drains of a PCell MOS and adds its body tap."""
    activ = shapes_on(layout, cell, ACTIV)
    device = max(activ, key=lambda b: b.area())
    width, height = device.right - device.left, device.top - device.bottom
    if device.left != 0 or device.bottom != 0:
        fail("%s: MOS active does not start at the origin" % cell.name)
    columns = sorted(unique_boxes([b for b in shapes_on(layout, cell, METAL1) if b.height() == height]),
                     key=lambda b: b.left)
    fingers = sorted(unique_boxes([b for b in shapes_on(layout, cell, GATPOLY) if b.height() > height]),
                     key=lambda b: b.left)
    if len(columns) != len(fingers) + 1:
        fail("%s: %d diffusion columns for %d fingers" % (cell.name, len(columns), len(fingers)))
    sources = columns[0::2]
    drains = columns[1::2]

    # Bars of a narrow device reach past its active, so that every terminal has
    # room for its own via stack.
    reach = max(0, (2400 - width) // 2 // 5 * 5)

    # drains: widened columns, Via1 column, Metal2 plate
    via_count = max(1, (height - 100 + (VIA_PITCH - VIA_SIZE)) // VIA_PITCH)
    via_span = via_count * VIA_PITCH - (VIA_PITCH - VIA_SIZE)
    via_bottom = (height - via_span) // 2
    overhang = max(0, -(via_bottom - 50))
    for column in drains:
        centre = (column.left + column.right) // 2
        add_box(layout, cell, METAL1, centre - 105, min(0, via_bottom - 50), centre + 105,
                max(height, via_bottom + via_span + 50))
        for k in range(via_count):
            y = via_bottom + k * VIA_PITCH
            add_box(layout, cell, VIA1, centre - 95, y, centre + 95, y + VIA_SIZE)
    first = (drains[0].left + drains[0].right) // 2
    last = (drains[-1].left + drains[-1].right) // 2
    drain = add_box(layout, cell, METAL2, first - 145, via_bottom - 50, last + 145, via_bottom + via_span + 50)

    # gates: poly bar above the active, contacts on every finger
    gate_gap = 180 + overhang
    poly_bottom = height + gate_gap
    cont_bottom = poly_bottom + 70 + 50
    poly_top = cont_bottom + CONT_SIZE + CONT_IN_POLY
    bar_left = min(fingers[0].left, (fingers[0].left + fingers[0].right) // 2 - 150)
    bar_right = max(fingers[-1].right, (fingers[-1].left + fingers[-1].right) // 2 + 150)
    for finger in fingers:
        add_box(layout, cell, GATPOLY, finger.left, finger.top - 10, finger.right, poly_bottom + 10)
        centre = (finger.left + finger.right) // 2
        add_box(layout, cell, CONT, centre - 80, cont_bottom, centre + 80, cont_bottom + CONT_SIZE)
    add_box(layout, cell, GATPOLY, bar_left, poly_bottom, bar_right, poly_top)
    gate = add_box(layout, cell, METAL1, min(-reach, bar_left - 50), cont_bottom - 50, max(width + reach, bar_right + 50),
                   cont_bottom + CONT_SIZE + 50)

    # sources: columns run down to a Metal1 bar
    source_top = -180 - overhang
    source_bottom = source_top - 440
    for column in sources:
        add_box(layout, cell, METAL1, column.left, source_top, column.right, 0)
    source = add_box(layout, cell, METAL1, -reach, source_bottom, width + reach, source_top)

    # body tap under the source bar
    tap_top = source_bottom - 220
    tap_bottom = tap_top - TAP_HEIGHT
    add_box(layout, cell, ACTIV, 0, tap_bottom, width, tap_top)
    contact_row(layout, cell, CONT_IN_ACTIV, width - CONT_IN_ACTIV, tap_bottom + CONT_IN_ACTIV)
    body = add_box(layout, cell, METAL1, -reach, tap_bottom, width + reach, tap_top)
    if kind == "nmos":
        add_box(layout, cell, PSD, -PSD_OVER_ACTIV, tap_bottom - PSD_OVER_ACTIV, width + PSD_OVER_ACTIV,
                tap_top + PSD_OVER_ACTIV)
    else:
        wells = shapes_on(layout, cell, NWELL)
        top = max([poly_top + NWELL_OVER_TAP] + [b.top for b in wells])
        add_box(layout, cell, NWELL, -NWELL_OVER_TAP - 200, tap_bottom - NWELL_OVER_TAP - 200,
                width + NWELL_OVER_TAP + 200, top)
    return {"d": [(METAL2, drain)], "g": [(METAL1, gate)], "s": [(METAL1, source)], "b": [(METAL1, body)]}


# ---- Terminals from the PCell's own pins -----------------------------------
def npn_terminals(layout, cell):
    pins = sorted(shapes_on(layout, cell, METAL1_PIN), key=lambda b: b.bottom)
    emitters = shapes_on(layout, cell, METAL2)
    if len(pins) != 2 or len(emitters) != 1:
        fail("%s: expected two Metal1 pins and one Metal2 bar, found %d and %d" % (cell.name, len(pins), len(emitters)))
    metal1 = shapes_on(layout, cell, METAL1)

    def drawn(pin):
        holders = [b for b in metal1 if b.contains(pin.p1) and b.contains(pin.p2)]
        return holders[0] if holders else pin

    return {"c": [(METAL1, drawn(pins[1]))], "b": [(METAL1, drawn(pins[0]))], "e": [(METAL2, emitters[0])]}


def rppd_terminals(layout, cell):
    pins = sorted(shapes_on(layout, cell, METAL1_PIN), key=lambda b: (b.bottom, b.left))
    if len(pins) != 2:
        fail("%s: expected two Metal1 pins, found %d" % (cell.name, len(pins)))
    return {"1": [(METAL1, pins[0])], "2": [(METAL1, pins[1])]}


def cmim_terminals(layout, cell):
    tops = shapes_on(layout, cell, TOPMETAL1)
    bottoms = shapes_on(layout, cell, METAL5)
    mims = shapes_on(layout, cell, MIM)
    if len(tops) != 1 or len(bottoms) != 1 or len(mims) != 1:
        fail("%s: expected one TopMetal1, Metal5 and MIM shape" % cell.name)
    return {"plus": [(TOPMETAL1, tops[0])], "minus": [(METAL5, bottoms[0])]}


# ---- Main -------------------------------------------------------------------
def main():
    global leaves, gds, shapes
    try:
        source_path, gds_path, shapes_path = leaves, gds, shapes
    except NameError:
        fail("give -rd leaves=IN.json -rd gds=OUT.gds -rd shapes=OUT.json")
    with open(source_path) as handle:
        request = json.load(handle)
    if not isinstance(request.get("leaves"), list) or not request["leaves"]:
        fail("%s: no leaves listed" % source_path)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    if pya.Library.library_by_name("SG13_dev") is None:
        fail("library SG13_dev is not loaded (is KLAYOUT_PATH the kit's klayout folder?)")

    pcell_name = {"npn": "npn13G2", "rppd": "rppd", "cmim": "cmim", "nmos": "nmos", "pmos": "pmos"}
    report = {}
    for leaf in request["leaves"]:
        kind = leaf["kind"]
        if kind not in pcell_name:
            fail("%s: unknown kind %r" % (leaf["cell"], kind))
        check_params(leaf)
        variant = layout.create_cell(pcell_name[kind], "SG13_dev", leaf["params"])
        if variant is None:
            fail("%s: PCell %s was not created" % (leaf["cell"], pcell_name[kind]))
        cell = layout.create_cell(leaf["cell"])
        cell.insert(pya.CellInstArray(variant.cell_index(), pya.Trans()))
        cell.flatten(-1, True)

        if kind == "npn":
            terminals = npn_terminals(layout, cell)
        elif kind == "rppd":
            terminals = rppd_terminals(layout, cell)
        elif kind == "cmim":
            terminals = cmim_terminals(layout, cell)
        else:
            terminals = mos_straps(layout, cell, kind)

        metal = []
        for spec in ROUTING:
            for box in shapes_on(layout, cell, spec):
                metal.append({"layer": spec[0], "datatype": spec[1], "box": box_list(box)})
        report[leaf["cell"]] = {
            "kind": kind,
            "bbox": box_list(cell.bbox()),
            "terminals": {
                name: [{"layer": spec[0], "datatype": spec[1], "box": box_list(box)} for spec, box in boxes]
                for name, boxes in terminals.items()
            },
            "metal": metal,
        }

    # keep only the leaves
    keep = set(leaf["cell"] for leaf in request["leaves"])
    for index in list(layout.each_top_cell()):
        if layout.cell(index).name not in keep:
            layout.delete_cell_rec(index)

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    layout.write(gds_path, options)
    with open(shapes_path, "w") as handle:
        json.dump({"dbu_um": 0.001, "cells": report}, handle, indent=1)


main()
