# ----------------------------------------------------------------------------
# draw_cases.py  Test layouts for the wide-line space check
# ----------------------------------------------------------------------------
# Run as: klayout -zz -r tests/cases/wide_space/draw_cases.py -rd out=DIR
# Each case is one GDS with a top cell named case. Every case but no_metal4
# holds a 1 um square on each of Metal1 to Metal5, far from the lines under
# test, so that no metal of the check is empty.

import os
import sys

import pya

# ---- Layers -----------------------------------------------------------------
METALS = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0)}

TOP = "case"


def fail(message):
    sys.stderr.write("draw_cases.py: error: " + message + "\n")
    sys.stderr.flush()
    os._exit(1)


def write(out, name, boxes, empty=()):
    """boxes: (metal level, x0, y0, x1, y1) in nm."""
    layout = pya.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(TOP)
    for level, spec in METALS.items():
        if level not in empty:
            cell.shapes(layout.layer(*spec)).insert(pya.Box(-100000, -100000, -99000, -99000))
    for level, x0, y0, x1, y1 in boxes:
        cell.shapes(layout.layer(*METALS[level])).insert(pya.Box(x0, y0, x1, y1))
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(os.path.join(out, name + ".gds"), options)


def strip_and_pad(level, strip, pad_width, pad_height, gap):
    """A 3 um strip along x from (0, 0), and a pad centred over it, gap above."""
    top = strip
    x0 = 1500 - pad_width // 2
    return [(level, 0, 0, 3000, strip), (level, x0, top + gap, x0 + pad_width, top + gap + pad_height)]


def lines(level, lower, upper, gap, length=3000):
    """Two lines along x, `lower` and `upper` wide, gap apart, over `length`."""
    return [(level, 0, 0, length, lower), (level, 0, lower + gap, length, lower + gap + upper)]


def main():
    out = globals().get("out")
    if not out:
        fail("no out given (run with -rd out=DIR)")
    out = str(out)
    if not os.path.isdir(out):
        fail("%s: no such folder" % out)

    # ---- Metal1, M1.e: space 0.22 um beside a line over 0.3 um wide, run over 1 um
    write(out, "m1e_at_space", strip_and_pad(1, 600, 1200, 1280, 220))
    write(out, "m1e_under_space", strip_and_pad(1, 600, 1200, 1280, 219))
    # the BDA's resistor head pad over a substrate tap strip, as drawn before
    write(out, "m1e_bda_pad", strip_and_pad(1, 600, 1200, 1280, 200))
    write(out, "m1e_run_at", strip_and_pad(1, 600, 1000, 1280, 200))
    write(out, "m1e_run_past", strip_and_pad(1, 600, 1001, 1280, 200))
    write(out, "m1e_width_at", lines(1, 300, 300, 200))
    write(out, "m1e_width_past", lines(1, 300, 301, 200))
    write(out, "m1e_narrow_above", lines(1, 600, 200, 200, 2000))
    write(out, "m1e_narrow_below", lines(1, 200, 600, 200, 2000))
    # a wide vertical strip and a pad to its right
    write(out, "m1e_vertical", [(1, 0, 0, 600, 3000), (1, 819, 900, 2099, 2100)])

    # ---- Metal1, M1.f: space 0.6 um beside a line over 10 um wide, run over 10 um
    write(out, "m1f_at_space", lines(1, 10500, 500, 600, 12000))
    write(out, "m1f_under_space", lines(1, 10500, 500, 599, 12000))
    write(out, "m1f_width_at", lines(1, 10000, 500, 599, 12000))
    write(out, "m1f_width_past", lines(1, 10001, 500, 599, 12000))
    # a 0.5 um line centred along a longer block
    write(out, "m1f_run_at", [(1, 0, 0, 12000, 10500), (1, 1000, 11099, 11000, 11599)])
    write(out, "m1f_run_past", [(1, 0, 0, 12000, 10500), (1, 1000, 11099, 11001, 11599)])

    # ---- Metal2 to Metal5, Mn.e: space 0.24 um beside a line over 0.39 um wide
    write(out, "m2e_at_space", strip_and_pad(2, 600, 1200, 1280, 240))
    write(out, "m2e_under_space", strip_and_pad(2, 600, 1200, 1280, 239))
    write(out, "m2e_run_at", strip_and_pad(2, 600, 1000, 1280, 220))
    write(out, "m2e_run_past", strip_and_pad(2, 600, 1001, 1280, 220))
    write(out, "m2e_width_at", lines(2, 390, 390, 220))
    write(out, "m2e_width_past", lines(2, 391, 390, 220))
    each = []
    for level in (2, 3, 4, 5):
        each += [(level, x0 + 10000 * level, y0, x1 + 10000 * level, y1) for _, x0, y0, x1, y1 in strip_and_pad(level, 600, 1200, 1280, 239)]
    write(out, "mne_each_metal", each)
    write(out, "m5f_under_space", lines(5, 10500, 500, 599, 12000))

    # ---- Inputs the check must refuse
    write(out, "no_metal4", strip_and_pad(1, 600, 1200, 1280, 220), empty=(4,))
    sys.stdout.flush()
    os._exit(0)


main()
