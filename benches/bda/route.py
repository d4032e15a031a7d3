#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# route.py  Worst RF route resistance against its budget
# ----------------------------------------------------------------------------
"""Usage: route.py ROUTES_CSV REACH_CSV NETLIST, with the routes.csv and
hbt_reach.csv that `bitwain gds` writes and the netlist that signoff simulates."""

import math
import sys

HEADER = "net,route,from,to,ohm,budget_ohm,ratio"
FIELDS = HEADER.split(",")
REACH_HEADER = "half,terminal,net,x_nm,y_nm,width_nm,ohm"
SPLICE_PREFIX = "Rhbt_"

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


def read_lines(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read().split("\n")
    except OSError as error:
        raise Unreadable(f"{path}: cannot read: {error.strerror}") from None


def worst_ratio(path):
    lines = read_lines(path)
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


def spliced(path):
    """The Rhbt_ resistors of a netlist, by name."""
    lines = read_lines(path)
    found = {}
    for number_of_line, line in enumerate(lines, start=1):
        words = line.split()
        if not words or not words[0].startswith(SPLICE_PREFIX):
            continue
        where = f"{path}:{number_of_line}"
        if len(words) != 4:
            raise Unreadable(f"{where}: a wire resistor needs two nodes and a value: {line!r}")
        if words[0] in found:
            raise Unreadable(f"{where}: {words[0]} is given twice")
        found[words[0]] = number(words[3], words[0], where)
    return found


def check_netlist(reach_path, netlist_path):
    """The simulated netlist must carry a wire for every npn13G2 terminal of
    this layout, each with one of the terminal's resistances in the reach file."""
    lines = read_lines(reach_path)
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0].strip() != REACH_HEADER:
        raise Unreadable(f"{reach_path}:1: header is not {REACH_HEADER!r}")
    if len(lines) == 1:
        raise Unreadable(f"{reach_path}: no terminals after the header")
    reach = {}
    for number_of_line, line in enumerate(lines[1:], start=2):
        where = f"{reach_path}:{number_of_line}"
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != 7 or not fields[0] or not fields[1]:
            raise Unreadable(f"{where}: not a reach line: {line!r}")
        reach.setdefault(f"{SPLICE_PREFIX}{fields[0]}_{fields[1]}", []).append(number(fields[6], "ohm", where))
    simulated = spliced(netlist_path)
    for name, values in sorted(reach.items()):
        if name not in simulated:
            raise Unreadable(f"{netlist_path}: no {name}, so it is not the stand-in of this layout ({reach_path})")
        ohm = simulated.pop(name)
        if not any(abs(ohm - value) <= 1e-5 * max(1.0, value) for value in values):
            raise Unreadable(f"{netlist_path}: {name} is {ohm} ohm, which no node of {reach_path} gives, so it is not the stand-in of this layout")
    if simulated:
        raise Unreadable(f"{netlist_path}: {', '.join(sorted(simulated))} not in {reach_path}")


def main(argv):
    if len(argv) != 4:
        print("usage: route.py ROUTES_CSV REACH_CSV NETLIST", file=sys.stderr)
        return 2
    try:
        check_netlist(argv[2], argv[3])
        worst = worst_ratio(argv[1])
    except Unreadable as error:
        print(f"route.py: {error}", file=sys.stderr)
        return 1
    print(f"worst_ratio = {worst:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
