#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# route.py  Worst RF route resistance and node capacitance against budget
# ----------------------------------------------------------------------------
"""Usage: route.py ROUTES_CSV REACH_CSV NETLIST SCHEMATIC DESIGN, with the
routes.csv and hbt_reach.csv that `bitwain gds` writes, the netlist that signoff
simulates, and the schematic netlist (bda.spice) and design.toml of the same
design."""

import math
import os
import sys
import tomllib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "scripts"))
import standin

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
    except UnicodeDecodeError as error:
        raise Unreadable(f"{path}: not UTF-8 text (byte {error.start})") from None


def read_routes(path):
    """The worst ratio of routes.csv, and the line of every row by its route."""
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
    rows = {}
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
        key = route_key(row["net"], row["route"], row["from"], row["to"])
        if key in rows:
            raise Unreadable(f"{where}: {describe(key)} is given twice, first at line {rows[key]}")
        rows[key] = number_of_line
    return worst, rows


# ---- Routes of the design ----------------------------------------------------
# The set of routes follows route_pins in src/layout/report.rs. A route's ends
# are pin names, or terminal strips joined by '+', whose order is left open.
PORTS = ("a_p", "a_n", "b_p", "b_n")
PORT_ROUTES = (("port_cc", "CC"), ("port_cn", "CN"), ("port_rf", "RF"), ("port_rl", "RL"))
BASE_ROUTES = (("base_cc", "CC"), ("base_rb", "RB"))
TERMINALS = {
    "npn13g2": ("c", "b", "e"),
    "rppd": ("1", "2"),
    "cap_cmim": ("plus", "minus"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}


def route_key(net, route, start, end):
    return (net, route, frozenset(start.split("+")), frozenset(end.split("+")))


def describe(key):
    net, route, start, end = key
    return f"route {route} of {net} from {'+'.join(sorted(start))} to {'+'.join(sorted(end))}"


class Device:
    def __init__(self, name, model, nets, copies):
        self.name = name
        self.nets = dict(zip(TERMINALS[model], nets))
        # the layout draws an npn13G2 of m = 2 as two halves, a and b
        self.parts = [f"{name}a", f"{name}b"] if copies == 2 else [name]
        self.model = model


def schematic_devices(path):
    """The devices of the top cell bda of a schematic netlist, in its order."""
    logical = []
    for number_of_line, raw in enumerate(read_lines(path), start=1):
        line = raw.split(";")[0].strip()
        if line.startswith("+"):
            if not logical:
                raise Unreadable(f"{path}:{number_of_line}: continuation with nothing before it")
            logical[-1][1] += " " + line[1:]
        elif line and not line.startswith("*"):
            logical.append([number_of_line, line])

    devices, inside, found = [], False, False
    for number_of_line, line in logical:
        where = f"{path}:{number_of_line}"
        words = line.split()
        card = words[0].lower()
        if card == ".subckt":
            inside = len(words) > 1 and words[1] == "bda"
            if inside and found:
                raise Unreadable(f"{where}: a second subcircuit bda")
            found = found or inside
            continue
        if card == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if card[0] != "x":
            raise Unreadable(f"{where}: {words[0]} is no instance of a kit device")
        positional = [word for word in words[1:] if "=" not in word]
        model = positional[-1].lower() if positional else ""
        if model not in TERMINALS:
            raise Unreadable(f"{where}: {words[0]} is of {model or 'no model'}, which is no kit device of the layout")
        nets = positional[:-1]
        if len(nets) < len(TERMINALS[model]):
            raise Unreadable(f"{where}: {words[0]} gives {len(nets)} of the {len(TERMINALS[model])} nodes of {model}")
        copies = 1
        for word in words[1:]:
            name, _, value = word.partition("=")
            if name.lower() == "m":
                if value not in ("1", "2"):
                    raise Unreadable(f"{where}: {words[0]} has m = {value}, the layout draws m = 1 or 2")
                copies = int(value)
        devices.append(Device(words[0][1:], model, nets, copies))
    if not found:
        raise Unreadable(f"{path}: no subcircuit bda")
    return devices


def core_devices(devices):
    """The npn13G2 of the core by name, those with their collectors on a port."""
    return {device.name: device for device in devices if device.model == "npn13g2" and device.nets["c"] in PORTS}


def design_routes(path):
    """Every route that route_pins gives for the schematic."""
    devices = schematic_devices(path)
    hbts = [device for device in devices if device.model == "npn13g2"]

    def terminals_on(prefix, net):
        return [
            f"{device.name}.{terminal}"
            for device in devices
            if device.name.startswith(prefix)
            for terminal, on in device.nets.items()
            if on == net
        ]

    def strips(terminal, net):
        return "+".join(f"{part}.{terminal}" for device in hbts if device.nets[terminal] == net for part in device.parts)

    routes = []
    for port in PORTS:
        node = strips("c", port)
        if not node:
            raise Unreadable(f"{path}: port {port} has no npn13G2 collector")
        routes.append(route_key(port, "port_pin", f"pin {port}", node))
        for route, prefix in PORT_ROUTES:
            ends = terminals_on(prefix, port)
            if not ends:
                raise Unreadable(f"{path}: port {port} has no {prefix} terminal")
            routes.extend(route_key(port, route, node, end) for end in ends)

    core = core_devices(devices)
    for base in sorted({device.nets["b"] for device in core.values()}):
        strip = strips("b", base)
        for route, prefix in BASE_ROUTES:
            ends = terminals_on(prefix, base)
            if not ends:
                raise Unreadable(f"{path}: base net {base} has no {prefix} terminal")
            routes.extend(route_key(base, route, end, strip) for end in ends)

    by_emitter = {}
    for name in sorted(core):
        by_emitter.setdefault(core[name].nets["e"], []).append(core[name])
    for net, pair in by_emitter.items():
        emitters = ["+".join(f"{part}.e" for part in device.parts) for device in pair]
        resistors = terminals_on("RE", net)
        if resistors:
            routes.extend(route_key(net, "emitter", strip, end) for strip in emitters for end in resistors)
        elif len(pair) == 2:
            routes.append(route_key(net, "emitter", emitters[0], emitters[1]))
        else:
            raise Unreadable(f"{path}: emitter net {net} joins {len(pair)} devices and no RE")
    return routes


def check_routes(rows, routes_path, schematic_path):
    """routes.csv must hold every route of the design once and no other."""
    expected = set(design_routes(schematic_path))
    for key, number_of_line in sorted(rows.items(), key=lambda item: item[1]):
        if key not in expected:
            raise Unreadable(f"{routes_path}:{number_of_line}: {describe(key)} is not a route of {schematic_path}")
    missing = sorted(expected - set(rows), key=describe)
    if missing:
        more = f" and {len(missing) - 1} more" if len(missing) > 1 else ""
        raise Unreadable(f"{routes_path}: no {describe(missing[0])}{more}, which {schematic_path} has")


# ---- Simulated netlist -------------------------------------------------------

def spliced(path):
    """The Rhbt_ resistors of a netlist, by name: (node, node, ohm)."""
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
        value = number(words[3], words[0], where)
        if value == 0:
            raise Unreadable(f"{where}: {words[0]} is zero")
        found[words[0]] = (words[1], words[2], value)
    return found


def resistance(resistors, start, end):
    """Resistance between two nodes of a set of resistors: the diagonal entry
    at start of the inverse of the conductance matrix with end grounded."""
    joined, queue = {start}, [start]
    while queue:
        node = queue.pop()
        for first, second, _ in resistors:
            for here, there in ((first, second), (second, first)):
                if here == node and there not in joined:
                    joined.add(there)
                    queue.append(there)
    if end not in joined:
        return math.inf
    nodes = sorted(joined - {end})
    row = {node: index for index, node in enumerate(nodes)}
    matrix = [[0.0] * len(nodes) for _ in nodes]
    for first, second, ohm in resistors:
        if first not in joined:
            continue
        for here, there in ((first, second), (second, first)):
            if here in row:
                matrix[row[here]][row[here]] += 1.0 / ohm
                if there in row:
                    matrix[row[here]][row[there]] -= 1.0 / ohm
    reduced = standin.inverse(matrix)
    if reduced is None:
        raise Unreadable(f"the wires from {start} to {end} form a singular network")
    return reduced[row[start]][row[start]]


def check_netlist(reach_path, netlist_path):
    """The simulated netlist must carry a wire for every npn13G2 terminal of
    this layout. The wires of one net may also join its terminals to each
    other, and the resistance from each terminal to the far end of its own
    wire, through all of them, must be one of the terminal's resistances in
    the reach file."""
    lines = read_lines(reach_path)
    if lines and lines[-1] == "":
        lines.pop()
    if not lines or lines[0].strip() != REACH_HEADER:
        raise Unreadable(f"{reach_path}:1: header is not {REACH_HEADER!r}")
    if len(lines) == 1:
        raise Unreadable(f"{reach_path}: no terminals after the header")
    reach, nets = {}, {}
    for number_of_line, line in enumerate(lines[1:], start=2):
        where = f"{reach_path}:{number_of_line}"
        fields = [f.strip() for f in line.split(",")]
        if len(fields) != 7 or not fields[0] or not fields[1]:
            raise Unreadable(f"{where}: not a reach line: {line!r}")
        strip = f"{fields[0]}_{fields[1]}"
        reach.setdefault(f"{SPLICE_PREFIX}{strip}", []).append(number(fields[6], "ohm", where))
        nets[strip] = fields[2]
    simulated = spliced(netlist_path)
    straps = {f"{SPLICE_PREFIX}{one}_{two}": (one, two) for one in nets for two in nets if one != two and nets[one] == nets[two]}
    foreign = sorted(name for name in simulated if name not in reach and name not in straps)
    if foreign:
        raise Unreadable(f"{netlist_path}: {', '.join(foreign)} not in {reach_path}")

    # Pin of each strip, and the node of each net that the wires lead to
    pins, ends = {}, {}
    for name, (first, second, _) in sorted(simulated.items()):
        if name in straps:
            one, two = straps[name]
            pins.setdefault(f"{SPLICE_PREFIX}{one}", first)
            pins.setdefault(f"{SPLICE_PREFIX}{two}", second)
        else:
            pins[name] = first
            ends.setdefault(nets[name[len(SPLICE_PREFIX):]], set()).add(second)
    for name in sorted(reach):
        if name not in pins:
            raise Unreadable(f"{netlist_path}: no {name}, so it is not the stand-in of this layout ({reach_path})")

    resistors = list(simulated.values())
    for name, values in sorted(reach.items()):
        strip = name[len(SPLICE_PREFIX):]
        if name in simulated:
            far = simulated[name][1]
        elif len(ends.get(nets[strip], ())) == 1:
            far = next(iter(ends[nets[strip]]))
        else:
            raise Unreadable(f"{netlist_path}: {name} is missing and net {nets[strip]} has no one node for it")
        ohm = resistance(resistors, pins[name], far)
        if not any(abs(ohm - value) <= 1e-5 * max(1.0, value) for value in values):
            raise Unreadable(f"{netlist_path}: {strip.replace('_', ' ')} reaches {far} through {ohm:.9g} ohm, "
                             f"which no node of {reach_path} gives, so it is not the stand-in of this layout")


# ---- Node capacitance ----------------------------------------------------------
# A net's total follows the symmetry table of scripts/standin.py: every
# capacitor with one end on a piece of the net, none with both ends on it.
CAP_KEYS = (("port", "port_node_ff"), ("base", "base_node_ff"))


def cap_budgets(path):
    """The node capacitance budgets (fF) of design.toml [routes], by node."""
    try:
        design = tomllib.loads("\n".join(read_lines(path)))
    except tomllib.TOMLDecodeError as error:
        raise Unreadable(f"{path}: not a TOML file: {error}") from None
    routes = design.get("routes")
    if not isinstance(routes, dict):
        raise Unreadable(f"{path}: no [routes] table")
    budgets = {}
    for node, key in CAP_KEYS:
        if key not in routes:
            raise Unreadable(f"{path}: no routes.{key}")
        value = routes[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise Unreadable(f"{path}: routes.{key} is not a number: {value!r}")
        if not (math.isfinite(value) and value > 0):
            raise Unreadable(f"{path}: routes.{key} = {value} is not a finite budget above 0 fF")
        budgets[node] = float(value)
    return budgets


def node_nets(path):
    """The port nets and the base nets of the core, each with its node."""
    bases = sorted({device.nets["b"] for device in core_devices(schematic_devices(path)).values()})
    if not bases:
        raise Unreadable(f"{path}: no npn13G2 with its collector on a port")
    return [(port, "port") for port in PORTS] + [(base, "base") for base in bases]


def node_caps(netlist_path, schematic_path, design_path):
    """Each port and base net with its node, total (fF) and budget (fF), in
    the order of node_nets."""
    budgets = cap_budgets(design_path)
    nets = node_nets(schematic_path)
    try:
        totals = standin.net_totals(standin.Netlist(netlist_path), [net for net, _ in nets])
    except standin.InputError as error:
        raise Unreadable(str(error)) from None
    return [(net, node, totals[net] * 1e15, budgets[node]) for net, node in nets]


def worst_cap(rows):
    """The row of the greatest total over budget, the first of equal ones."""
    worst = None
    for row in rows:
        if worst is None or row[2] / row[3] > worst[2] / worst[3]:
            worst = row
    return worst


def main(argv):
    if len(argv) != 6:
        print("usage: route.py ROUTES_CSV REACH_CSV NETLIST SCHEMATIC DESIGN", file=sys.stderr)
        return 2
    try:
        check_netlist(argv[2], argv[3])
        worst, rows = read_routes(argv[1])
        check_routes(rows, argv[1], argv[4])
        caps = node_caps(argv[3], argv[4], argv[5])
    except Unreadable as error:
        print(f"route.py: {error}", file=sys.stderr)
        return 1
    net, node, total, budget = worst_cap(caps)
    print(f"worst_ratio = {worst:.9g}")
    print(f"worst_cap_ratio = {total / budget:.9g}")
    print(f"worst capacitance on {net}, {total:.3f} fF against {budget:g} fF of its {node} node budget")
    for net, node, total, budget in caps:
        print(f"  {net:<8} {node:<5} {total:9.3f} fF  budget {budget:7.1f} fF  ratio {total / budget:6.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
