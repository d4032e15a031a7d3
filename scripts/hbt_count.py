#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# hbt_count.py  npn13G2 count that the drawn BDA must hold
# ----------------------------------------------------------------------------
"""Usage: hbt_count.py NETLIST ROUTE_REPORT

Prints the npn13G2 of the schematic's bda cell, each counted m times, plus
the dummies that the route report of `bitwain gds` gives for the floorplan.
The report's count of placed devices must equal the schematic's."""

import re
import sys

from standin import InputError, read_text

TOP_CELL = "bda"
HBT = "npn13g2"
PLACED_ROW = re.compile(r"^\|\s*(devices of the netlist|dummies)\s*\|\s*(\S*)\s*\|\s*$")


class Unreadable(Exception):
    pass


def whole(text, what, where):
    if not text or any(c not in "0123456789" for c in text):
        raise Unreadable(f"{where}: {what} = {text!r} is not a whole number")
    return int(text)


# ---- Schematic ------------------------------------------------------------------

def netlist_hbts(path):
    cards = []
    for line in read_text(path).split("\n"):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise Unreadable(f"{path}: continuation with nothing before it")
            cards[-1] += " " + line[1:].strip()
        else:
            cards.append(line)
    subcircuits = {card.split()[1].lower() for card in cards if card.lower().startswith(".subckt ") and len(card.split()) > 1}

    inside, found, total = False, False, 0
    for card in cards:
        words = card.lower().split()
        if words[0] == ".subckt":
            inside = len(words) > 1 and words[1] == TOP_CELL
            found |= inside
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if not nodes:
                raise Unreadable(f"{path}: {card}: no model")
            if nodes[-1] in subcircuits:
                raise Unreadable(f"{path}: {card}: a subcircuit inside {TOP_CELL}, whose npn13G2 are not counted here")
            if nodes[-1] != HBT:
                continue
            multiplier = [word[2:] for word in words if word.startswith("m=")]
            m = whole(multiplier[-1], "m", f"{path}: {card}") if multiplier else 1
            if m == 0:
                raise Unreadable(f"{path}: {card}: m = 0")
            total += m
    if not found:
        raise Unreadable(f"{path}: no subcircuit {TOP_CELL}")
    if total == 0:
        raise Unreadable(f"{path}: no npn13G2 in {TOP_CELL}")
    return total


# ---- Route report -----------------------------------------------------------------

def placed(path):
    """(devices of the netlist, dummies) from the report's table of placed npn13G2."""
    rows = {}
    for number, line in enumerate(read_text(path).split("\n"), start=1):
        match = PLACED_ROW.match(line)
        if not match:
            continue
        if match.group(1) in rows:
            raise Unreadable(f"{path}:{number}: a second '{match.group(1)}' row")
        rows[match.group(1)] = whole(match.group(2), match.group(1), f"{path}:{number}")
    for name in ("devices of the netlist", "dummies"):
        if name not in rows:
            raise Unreadable(f"{path}: no '{name}' row in the table of placed npn13G2")
    return rows["devices of the netlist"], rows["dummies"]


def main(arguments):
    if len(arguments) != 2:
        print("usage: hbt_count.py NETLIST ROUTE_REPORT", file=sys.stderr)
        return 2
    netlist, report = arguments
    try:
        devices = netlist_hbts(netlist)
        placed_devices, dummies = placed(report)
        if placed_devices != devices:
            raise Unreadable(f"{report}: the floorplan places {placed_devices} npn13G2 for the {devices} of {netlist}")
    except (InputError, Unreadable) as error:
        print(f"hbt_count.py: error: {error}", file=sys.stderr)
        return 1
    print(devices + dummies)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
