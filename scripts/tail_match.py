#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# tail_match.py  Tail current of the stand-in against the schematic
# ----------------------------------------------------------------------------
"""Usage: tail_match.py SCHEMATIC_LOG STANDIN_LOG

Each log is what `signoff sim signoff/bda.toml op --corner typ --samples 0`
printed, with --schematic for the first. The tail current of each direction
after extraction must be within 2 percent of the schematic's, because the
wiring of the bias must not set the tail current."""

import math
import re
import sys

from standin import InputError, read_text

LIMIT = 0.02
CORNER = "typ"
FIGURES = ("tail_fwd_ma", "tail_rev_ma")
LINE = re.compile(rf"^op {CORNER}: (.*)$")


class Unreadable(Exception):
    pass


def figures(path):
    """The figures of the one `op typ:` line of a log."""
    found = []
    for number, line in enumerate(read_text(path).split("\n"), start=1):
        match = LINE.match(line)
        if match:
            found.append((number, match.group(1)))
    if not found:
        raise Unreadable(f"{path}: no 'op {CORNER}:' line")
    if len(found) > 1:
        raise Unreadable(f"{path}:{found[1][0]}: a second 'op {CORNER}:' line")
    number, text = found[0]

    values = {}
    for item in text.split(","):
        item = item.strip()
        if not item:
            continue
        name, equals, value = item.partition("=")
        if not equals:
            raise Unreadable(f"{path}:{number}: {item!r} is not NAME=VALUE")
        try:
            values[name] = float(value)
        except ValueError:
            raise Unreadable(f"{path}:{number}: {name} is {value!r}, not a number") from None
    for name in FIGURES:
        if name not in values:
            raise Unreadable(f"{path}:{number}: no {name}")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise Unreadable(f"{path}:{number}: {name} is {values[name]}, not a positive current")
    return values


def compare(schematic, standin):
    """(name, schematic, stand-in, change) of each figure, the largest change first."""
    rows = [(name, schematic[name], standin[name], standin[name] / schematic[name] - 1) for name in FIGURES]
    return sorted(rows, key=lambda row: -abs(row[3]))


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        rows = compare(figures(argv[1]), figures(argv[2]))
    except (Unreadable, InputError) as error:
        print(f"tail_match.py: error: {error}", file=sys.stderr)
        return 2

    print("| figure | schematic (mA) | stand-in (mA) | change (%) |")
    print("|---|---:|---:|---:|")
    for name, first, second, change in rows:
        print(f"| {name} | {first:.4f} | {second:.4f} | {100 * change:+.2f} |")
    name, _, _, worst = rows[0]
    if abs(worst) > LIMIT:
        print(f"tail_match.py: {name} after extraction is {100 * worst:+.2f} percent from the schematic's, over the {100 * LIMIT:.0f} percent limit")
        return 1
    print(f"tail_match.py: every tail current within {100 * LIMIT:.0f} percent of the schematic's, the largest change {100 * worst:+.2f} percent ({name})")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
