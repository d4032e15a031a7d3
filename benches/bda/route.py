#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# route.py  Worst RF route resistance against its budget
# ----------------------------------------------------------------------------
"""Usage: route.py ROUTES_CSV, the routes.csv that `bitwain gds` writes."""

import math
import sys

HEADER = "net,route,from,to,ohm,budget_ohm,ratio"
FIELDS = HEADER.split(",")

# The file prints its figures to six decimals, so the ratio column may differ
# from ohm over budget_ohm by the rounding of both.
RATIO_TOLERANCE = 1e-4


class Unreadable(Exception):
    pass


def number(text, name, where):
    try:
        value = float(text)
    except ValueError:
        raise Unreadable(f"{where}: {name} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise Unreadable(f"{where}: {name} is not finite: {text!r}")
    if value < 0:
        raise Unreadable(f"{where}: {name} is negative: {text!r}")
    return value


def worst_ratio(path):
    try:
        with open(path, encoding="utf-8") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise Unreadable(f"{path}: cannot read: {error.strerror}") from None
    if lines and lines[-1] == "":
        lines.pop()
    if not lines:
        raise Unreadable(f"{path}: empty file")
    if lines[0].strip() != HEADER:
        raise Unreadable(f"{path}:1: header is {lines[0]!r}, not {HEADER!r}")
    if len(lines) == 1:
        raise Unreadable(f"{path}: no routes after the header")

    worst = None
    for number_of_line, line in enumerate(lines[1:], start=2):
        where = f"{path}:{number_of_line}"
        fields = line.split(",")
        if len(fields) != len(FIELDS):
            raise Unreadable(f"{where}: {len(fields)} fields, not {len(FIELDS)}: {line!r}")
        row = dict(zip(FIELDS, (f.strip() for f in fields)))
        for name in ("net", "route", "from", "to"):
            if not row[name]:
                raise Unreadable(f"{where}: {name} is empty")
        if not row["budget_ohm"] or not row["ratio"]:
            raise Unreadable(f"{where}: route {row['route']} of {row['net']} has no budget")
        ohm = number(row["ohm"], "ohm", where)
        budget = number(row["budget_ohm"], "budget_ohm", where)
        ratio = number(row["ratio"], "ratio", where)
        if budget == 0:
            raise Unreadable(f"{where}: budget_ohm is zero")
        if abs(ratio - ohm / budget) > RATIO_TOLERANCE * max(1.0, ratio):
            raise Unreadable(f"{where}: ratio {ratio} is not ohm over budget_ohm ({ohm / budget:.6f})")
        if worst is None or ohm / budget > worst:
            worst = ohm / budget
    return worst


def main(argv):
    if len(argv) != 2:
        print("usage: route.py ROUTES_CSV", file=sys.stderr)
        return 2
    try:
        worst = worst_ratio(argv[1])
    except Unreadable as error:
        print(f"route.py: {error}", file=sys.stderr)
        return 1
    print(f"worst_ratio = {worst:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
