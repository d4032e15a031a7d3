# ----------------------------------------------------------------------------
# wide_space.py  Space beside wide metal lines, Metal1 to Metal5
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r scripts/wide_space.py -rd gds=FILE -rd top=CELL -rd rules=FILE
# The rules FILE is the kit's table of DRC values (sg13g2_tech_default.json of
# its KLayout deck), from which the values of M1.e, M1.f and Mn.e, Mn.f are read.
#
# Each of these rules sets the least space beside a line wider than a width,
# where the two lines run side by side for more than a length. The kit's
# KLayout deck checks each line against the wide parts of its layer, and it
# missed a pair in which both lines are wide (README, section 1, gives the
# run). This check stands in for the four rules on every metal they cover. Exit 0: no violation, 1: violations, each listed, 2: the check could
# not run.

import json
import math
import os
import sys

import pya

# ---- Rules ------------------------------------------------------------------
# Name, metal, GDS layer and the key of the rule in the kit's table. The table
# holds the space under the key, the width under KEY_w and the run under KEY_cr.
RULES = [
    ("M1.e", "Metal1", (8, 0), "M1_e"),
    ("M1.f", "Metal1", (8, 0), "M1_f"),
    ("M2.e", "Metal2", (10, 0), "Mn_e"),
    ("M2.f", "Metal2", (10, 0), "Mn_f"),
    ("M3.e", "Metal3", (30, 0), "Mn_e"),
    ("M3.f", "Metal3", (30, 0), "Mn_f"),
    ("M4.e", "Metal4", (50, 0), "Mn_e"),
    ("M4.f", "Metal4", (50, 0), "Mn_f"),
    ("M5.e", "Metal5", (67, 0), "Mn_e"),
    ("M5.f", "Metal5", (67, 0), "Mn_f"),
]

# Violations listed for each rule; the count covers all of them.
LISTED = 20


def fail(message):
    sys.stdout.flush()
    sys.stderr.write("wide_space: error: " + message + "\n")
    sys.stderr.flush()
    os._exit(2)


def setting(name):
    value = globals().get(name)
    if value is None or str(value) == "":
        fail("no %s given (run with -rd gds=FILE -rd top=CELL -rd rules=FILE)" % name)
    return str(value)


# ---- Inputs -----------------------------------------------------------------

def read_rules(path):
    if not os.path.isfile(path):
        fail("%s: no such file" % path)
    try:
        with open(path, encoding="utf-8") as handle:
            table = json.load(handle)
    except (OSError, ValueError) as error:
        fail("%s: cannot read the rule table: %s" % (path, error))
    if not isinstance(table, dict):
        fail("%s: the rule table is not a JSON object" % path)
    if "drc_rules" not in table:
        fail("%s: no drc_rules in the rule table" % path)
    values = table["drc_rules"]
    if not isinstance(values, dict):
        fail("%s: drc_rules is not a JSON object" % path)

    def number(key):
        if key not in values:
            fail("%s: no rule value %s" % (path, key))
        value = values[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            fail("%s: %s = %r is not a length above 0" % (path, key, value))
        return float(value)

    rules = []
    for name, metal, layer, key in RULES:
        rules.append((name, metal, layer, number(key), number(key + "_w"), number(key + "_cr")))
    return rules


def read_layout(path, top):
    if not os.path.isfile(path):
        fail("%s: no such file" % path)
    layout = pya.Layout()
    try:
        layout.read(path)
    except Exception as error:
        fail("%s: cannot read the GDS: %s" % (path, str(error).splitlines()[0] if str(error) else "unknown error"))
    cell = layout.cell(top)
    if cell is None:
        fail("%s: no cell named %s" % (path, top))
    return layout, cell


# ---- Check ------------------------------------------------------------------

def run_length(pair):
    """Length over which the two edges of a pair face each other."""
    a, b = pair.first, pair.second
    length = a.length()
    if length == 0:
        return 0
    def along(point):
        return ((point.x - a.p1.x) * a.dx() + (point.y - a.p1.y) * a.dy()) / length
    low, high = sorted((along(b.p1), along(b.p2)))
    return max(0.0, min(high, length) - max(low, 0.0))


def violations(layout, cell, layer, space, width, run):
    """Edge pairs closer than space, facing over more than run, one on a wide line."""
    dbu = layout.dbu
    index = layout.find_layer(layer[0], layer[1])
    region = pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))
    if region.is_empty():
        return None
    region.merge()
    half = int(round(width / 2 / dbu))
    wide_edges = region.sized(-half).sized(half).edges()
    limit = int(round(space / dbu))
    least_run = int(round(run / dbu)) + 1
    found = []
    for pair in region.space_check(limit, False, pya.Region.Euclidian, None, least_run, None).each():
        beside = max((pya.Edges([pair.first]) & wide_edges).length(), (pya.Edges([pair.second]) & wide_edges).length())
        facing = run_length(pair)
        if beside >= least_run and facing >= least_run:
            centre = pair.bbox().center()
            found.append((centre.y * dbu, centre.x * dbu, pair.distance() * dbu, facing * dbu))
    found.sort()
    return found


def main():
    gds = setting("gds")
    top = setting("top")
    rules = read_rules(setting("rules"))
    layout, cell = read_layout(gds, top)

    total = 0
    for name, metal, layer, space, width, run in rules:
        found = violations(layout, cell, layer, space, width, run)
        if found is None:
            fail("%s: %s holds no %s, so %s cannot be judged" % (gds, top, metal, name))
        total += len(found)
        print("%s: %d on %s, space %g um beside a line wider than %g um over more than %g um"
              % (name, len(found), metal, space, width, run))
        for y, x, distance, facing in found[:LISTED]:
            print("%s: %.3f um at (%.3f, %.3f), over %.3f um" % (name, distance, x, y, facing))
        if len(found) > LISTED:
            print("%s: %d more not listed" % (name, len(found) - LISTED))
    noun = "violation" if total == 1 else "violations"
    print("wide_space: %d %s of %d rules in %s" % (total, noun, len(rules), top))
    sys.stdout.flush()
    os._exit(1 if total else 0)


try:
    main()
except SystemExit:
    raise
except Exception as error:
    fail("crashed: %s" % error)
