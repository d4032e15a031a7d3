#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vce.py  HBT collector-emitter figures of the op bench
# ----------------------------------------------------------------------------
"""Usage: vce.py [NETLIST FORWARD_RAW REVERSE_RAW]. Without arguments the files
come from $SIGNOFF_NETLIST and $SIGNOFF_DIR, as signoff runs a post script."""

import math
import os
import re
import sys

TOP_CELL = "bda"
INSTANCE = "xdut"
HBT = "npn13g2"

# ---- Bench connection ----------------------------------------------------------
# The op bench instantiates bda as Xdut a_p a_n b_p b_n dir vcc 0, port by port.
BENCH_NODES = ["a_p", "a_n", "b_p", "b_n", "dir", "vcc", "0"]
OUTPUTS = {"forward": {"b_p", "b_n"}, "reverse": {"a_p", "a_n"}}


class Unreadable(Exception):
    pass


# ---- Netlist -------------------------------------------------------------------

def cards(text):
    """The netlist's lines in lower case, continuations joined and comments dropped."""
    joined = []
    for line in text.split("\n"):
        line = re.sub(r"(\s\$\s|;).*", "", line).strip().lower()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not joined:
                raise Unreadable(f"continuation with nothing before it: {line}")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: (ports, instance cards)} of every .subckt in the text."""
    found, current = {}, None
    for card in cards(text):
        words = card.split()
        if words[0] == ".subckt":
            if current is not None:
                raise Unreadable(f".subckt {words[1] if len(words) > 1 else ''} inside {current}")
            if len(words) < 2:
                raise Unreadable(f"unnamed subcircuit: {card}")
            ports = [word for word in words[2:] if "=" not in word and word != "params:"]
            current = words[1]
            found[current] = (ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise Unreadable(f".ends without .subckt: {card}")
            current = None
        elif current is not None and words[0][0] == "x":
            found[current][1].append(words)
    if current is not None:
        raise Unreadable(f".subckt {current} has no .ends")
    return found


def hbts(text, top=TOP_CELL):
    """Every npn13G2 under the top cell, as (instance path, collector node, emitter node)."""
    cells = subcircuits(text)
    if top not in cells:
        raise Unreadable(f"the netlist defines no subcircuit {top}")
    ports = cells[top][0]
    if len(ports) != len(BENCH_NODES):
        raise Unreadable(f"{top} has {len(ports)} ports, the bench connects {len(BENCH_NODES)}")
    found = []

    def walk(cell, path, nodes, depth):
        if depth > 20:
            raise Unreadable(f"subcircuits nest deeper than 20 levels under {path}")
        for words in cells[cell][1]:
            terminals = [word for word in words[1:] if "=" not in word]
            if len(terminals) < 2:
                raise Unreadable(f"instance without nodes: {' '.join(words)}")
            model, terminals = terminals[-1], terminals[:-1]
            name = f"{path}.{words[0]}"
            mapped = [nodes.get(node, node if node in ("0", "gnd") else f"{path}.{node}") for node in terminals]
            if model == HBT:
                if len(mapped) != 4:
                    raise Unreadable(f"{name}: an npn13G2 takes c b e bn, found {len(mapped)} nodes")
                found.append((name, mapped[0], mapped[2]))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(mapped):
                    raise Unreadable(f"{name}: {model} has {len(inner_ports)} ports, given {len(mapped)}")
                walk(model, name, dict(zip(inner_ports, mapped)), depth + 1)

    walk(top, INSTANCE, dict(zip(ports, BENCH_NODES)), 0)
    if not found:
        raise Unreadable(f"no npn13G2 under {top}")
    return found


# ---- Raw file ------------------------------------------------------------------
# ngspice writes every value of an ASCII raw file as %.15e on a line of its own,
# the first of a point after the point's index, and a blank line after each point.
VALUE = re.compile(r"[-+]?\d\.\d+e[-+]\d+")


def header_count(fields, name, path):
    text = fields.get(name)
    if text is None:
        raise Unreadable(f"{path}: no '{name}:' line in the header")
    if not text.isdigit():
        raise Unreadable(f"{path}: '{name}: {text}' is not a count")
    return int(text)


def operating_point(path):
    """{vector name: value} of an ASCII raw file holding one point."""
    try:
        with open(path, "rb") as file:
            data = file.read()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    head, found, body = data.partition(b"\nValues:\n")
    if not found:
        if b"\nBinary:\n" in data:
            raise Unreadable(f"{path}: a binary raw file, the op bench writes ASCII (set filetype=ascii)")
        raise Unreadable(f"{path}: not an ASCII raw file (no 'Values:' line)")
    try:
        head, body = head.decode("ascii"), body.decode("ascii")
    except UnicodeDecodeError:
        raise Unreadable(f"{path}: not an ASCII raw file (bytes that are not ASCII)") from None

    # header
    lines = head.split("\n")
    if "Variables:" not in lines:
        raise Unreadable(f"{path}: no 'Variables:' line ahead of the values")
    start = lines.index("Variables:")
    fields = {}
    for line in lines[:start]:
        name, colon, text = line.partition(":")
        if colon:
            fields[name.strip()] = text.strip()
    count = header_count(fields, "No. Variables", path)
    points = header_count(fields, "No. Points", path)
    if fields.get("Flags") != "real":
        raise Unreadable(f"{path}: flags '{fields.get('Flags', '')}', an op raw file is real")
    if points != 1:
        raise Unreadable(f"{path}: the header gives {points} points, an op raw file holds one")

    # variables
    listed = lines[start + 1:]
    if len(listed) != count:
        raise Unreadable(f"{path}: the header gives {count} variables, {len(listed)} are listed")
    names = []
    for index, line in enumerate(listed):
        words = line.split()
        if len(words) != 3 or words[0] != str(index):
            raise Unreadable(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())

    # values
    if body and not body.endswith("\n"):
        raise Unreadable(f"{path}: the file ends inside its last line, so the last value may be cut")
    rows = body.split("\n")[:-1]
    if rows and rows[-1] == "":
        rows.pop()
    if len(rows) != count:
        raise Unreadable(f"{path}: {count} variables need {count} value lines, the file holds {len(rows)}")
    numbers = []
    for index, row in enumerate(rows):
        words = row.split()
        if index == 0:
            if len(words) != 2 or words[0] != "0":
                raise Unreadable(f"{path}: the first value line {row!r} is not the point index and a value")
            words = words[1:]
        if len(words) != 1 or not VALUE.fullmatch(words[0]):
            raise Unreadable(f"{path}: value {index} of {names[index]} is {row.strip()!r}, not a whole value")
        numbers.append(float(words[0]))
    return dict(zip(names, numbers))


def voltage(point, node, path):
    if node in ("0", "gnd"):
        return 0.0
    value = point.get(f"v({node})")
    if value is None or not math.isfinite(value):
        raise Unreadable(f"{path}: no voltage of node {node}")
    return value


def collector_current(point, device, path):
    value = point.get(f"i(@q.{device}.q{HBT}[ic])")
    if value is None or not math.isfinite(value):
        raise Unreadable(f"{path}: no collector current of {device}")
    return value


# ---- Figures -------------------------------------------------------------------

def net_of(node):
    """The net of a node. An rc extraction names a net's other pieces NET__N,
    and the pieces of a port net lie inside the instance."""
    if "__" not in node:
        return node
    net = re.sub(r"__\w+$", "", node)
    inside = net.removeprefix(f"{INSTANCE}.")
    return inside if inside in BENCH_NODES else net


def figures(netlist_text, points):
    """points: {"forward": (op point, file name), "reverse": (...)}."""
    devices = hbts(netlist_text)
    every, on, off = [], [], {}
    for direction, (point, path) in points.items():
        others = OUTPUTS["reverse" if direction == "forward" else "forward"]
        on_pair = [device for device in devices if net_of(device[1]) in OUTPUTS[direction]]
        off_pair = [device for device in devices if net_of(device[1]) in others]
        if not on_pair or not off_pair:
            raise Unreadable(f"no npn13G2 has its collector on the {direction} output or input port")
        for name, collector, emitter in devices:
            vce = voltage(point, collector, path) - voltage(point, emitter, path)
            every.append(vce)
            if (name, collector, emitter) in on_pair:
                on.append(vce)
        off[direction] = sum(collector_current(point, name, path) for name, _, _ in off_pair)
    return {
        "vce_max_v": max(every),
        "vce_on_min_v": min(on),
        "off_pair_fwd_ua": 1e6 * off["forward"],
        "off_pair_rev_ua": 1e6 * off["reverse"],
    }


def main(arguments):
    if len(arguments) == 3:
        netlist, forward, reverse = arguments
    elif not arguments and "SIGNOFF_NETLIST" in os.environ and "SIGNOFF_DIR" in os.environ:
        netlist = os.environ["SIGNOFF_NETLIST"]
        forward = os.path.join(os.environ["SIGNOFF_DIR"], "op_fwd.raw")
        reverse = os.path.join(os.environ["SIGNOFF_DIR"], "op_rev.raw")
    else:
        print("usage: vce.py NETLIST FORWARD_RAW REVERSE_RAW (or $SIGNOFF_NETLIST and $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        try:
            text = open(netlist).read()
        except OSError as error:
            raise Unreadable(f"{netlist}: {error.strerror}") from None
        points = {"forward": (operating_point(forward), forward), "reverse": (operating_point(reverse), reverse)}
        results = figures(text, points)
    except Unreadable as error:
        print(f"vce.py: error: {error}", file=sys.stderr)
        return 1
    # The leading newline keeps the first figure off a progress line of ngspice.
    print()
    for name, value in results.items():
        print(f"{name} = {value:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
