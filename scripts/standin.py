#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin.py  Extracted netlist with the npn13G2 wire resistances
# ----------------------------------------------------------------------------
# Run as:
#   standin.py splice   --netlist N --res-ext F --log L --reach H --out O
#   standin.py check    --netlist N --res-ext F --log L --reach H --standin S
#   standin.py symmetry --netlist N --report R
#
# A Magic node of a net is taken to be at the nearest node of the route
# report's network whose distance is at most sqrt(2) times the width of the
# widest drawn piece under that node plus one Magic unit, because Magic puts
# its nodes on the corners and edges of tiles of shapes that meet there while
# the route report's nodes lie on the centre lines of the shapes.

import argparse
import csv
import math
import os
import re
import sys
import tempfile

REACH_HEADER = ["half", "terminal", "net", "x_nm", "y_nm", "width_nm", "ohm"]
TERMINALS = ("c", "b", "e")
HBT_MODEL = "npn13g2"
DUMMY_NET = "vss"
SPLICE_PREFIX = "Rhbt_"
SECTION_TITLE = "Symmetry of the extracted netlist"


class InputError(Exception):
    def __init__(self, path, line, message):
        where = f"{path}:{line}" if line else f"{path}"
        super().__init__(f"{where}: {message}")


class CheckFailure(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise InputError(path, None, f"cannot be read ({error.strerror})")
    except UnicodeDecodeError:
        raise InputError(path, None, "is not UTF-8 text")


def write_whole(path, lines):
    """Writes through a temporary file and a rename, so a failure leaves the old file."""
    directory = os.path.dirname(os.path.abspath(path))
    handle, temporary = tempfile.mkstemp(prefix="." + os.path.basename(path) + ".", dir=directory)
    try:
        with os.fdopen(handle, "w", encoding="utf-8") as stream:
            stream.write("\n".join(lines) + "\n")
        # mkstemp leaves the file at 0600, so it takes the mode of a new file.
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise


def check_output(path):
    """Refuses an output path that names a folder or lies in a missing one, ahead of the work."""
    if os.path.isdir(path):
        raise InputError(path, None, "cannot be written (it is a folder)")
    folder = os.path.dirname(os.path.abspath(path))
    if not os.path.isdir(folder):
        raise InputError(path, None, f"cannot be written (no folder {folder})")


def write_output(path, lines):
    try:
        write_whole(path, lines)
    except OSError as error:
        raise InputError(path, None, f"cannot be written ({error.strerror})")


def parse_number(text, path, line, what):
    try:
        value = float(text)
    except ValueError:
        raise InputError(path, line, f"{what} '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(path, line, f"{what} '{text}' is not finite")
    return value


def net_of(node):
    # Magic's pieces are NET__PIECE, where PIECE holds no double underscore
    if "__" in node:
        return node.rpartition("__")[0]
    return node


# ---- Netlist ----------------------------------------------------------------

class Element:
    def __init__(self, kind, name, nodes, model, params, value, line, text):
        self.kind = kind
        self.name = name
        self.nodes = nodes
        self.model = model
        self.params = params
        self.value = value
        self.line = line
        self.text = text

    def is_hbt(self):
        return self.kind == "X" and self.model.lower() == HBT_MODEL

    def is_dummy(self):
        return all(net_of(node) == DUMMY_NET for node in self.nodes)


class Netlist:
    def __init__(self, path):
        self.path = path
        self.head = []
        self.subckt = None
        self.elements = []
        self.body = []
        self.tail = []
        self.ends_line = None
        self.parse(read_text(path))

    def parse(self, text):
        logical = []
        for number, raw in enumerate(text.splitlines(), start=1):
            if raw.startswith("+"):
                if not logical:
                    raise InputError(self.path, number, "continuation line with nothing to continue")
                logical[-1][1] += " " + raw[1:].strip()
                logical[-1][2].append(raw)
                continue
            logical.append([number, raw.strip(), [raw]])

        names = set()
        for number, line, raw in logical:
            if not line or line.startswith("*"):
                text = "\n".join(raw)
                if self.subckt is None:
                    self.head.append(text)
                elif self.ends_line is None:
                    self.body.append(text)
                else:
                    self.tail.append(text)
                continue
            tokens = line.split()
            card = tokens[0].lower()
            if card == ".subckt":
                if self.subckt is not None:
                    raise InputError(self.path, number, "a second .subckt")
                if len(tokens) < 2:
                    raise InputError(self.path, number, ".subckt without a name")
                self.subckt = "\n".join(raw)
                continue
            if card == ".ends":
                if self.subckt is None or self.ends_line is not None:
                    raise InputError(self.path, number, ".ends without its .subckt")
                self.ends_line = "\n".join(raw)
                continue
            if self.subckt is None or self.ends_line is not None:
                raise InputError(self.path, number, f"'{tokens[0]}' outside the .subckt")
            element = self.parse_element(tokens, number, "\n".join(raw))
            if element.name.lower() in names:
                raise InputError(self.path, number, f"element {element.name} appears twice")
            names.add(element.name.lower())
            self.elements.append(element)
            self.body.append(element)

        if self.subckt is None:
            raise InputError(self.path, None, "no .subckt")
        if self.ends_line is None:
            raise InputError(self.path, None, "no .ends")

    def parse_element(self, tokens, number, text):
        name = tokens[0]
        kind = name[0].upper()
        if kind in ("R", "C"):
            if len(tokens) != 4:
                raise InputError(self.path, number, f"{name}: expected 'name node node value', found {len(tokens)} fields")
            value = parse_number(tokens[3], self.path, number, f"{name} value")
            return Element(kind, name, tokens[1:3], None, [], value, number, text)
        if kind == "X":
            positional = [token for token in tokens[1:] if "=" not in token]
            params = [token for token in tokens[1:] if "=" in token]
            if len(positional) < 2 or any("=" in token for token in tokens[1:len(positional) + 1]):
                raise InputError(self.path, number, f"{name}: expected nodes, a model and then parameters")
            nodes, model = positional[:-1], positional[-1]
            element = Element(kind, name, nodes, model, params, None, number, text)
            if element.is_hbt() and len(nodes) != 4:
                raise InputError(self.path, number, f"{name}: an npn13G2 needs 4 nodes (c b e s), found {len(nodes)}")
            return element
        raise InputError(self.path, number, f"element '{name}' is not an X, R or C line")

    def nodes(self):
        found = set()
        for element in self.elements:
            found.update(element.nodes)
        return found

    def net_nodes(self):
        nets = {}
        for node in self.nodes():
            nets.setdefault(net_of(node), set()).add(node)
        return nets


# ---- Magic node places --------------------------------------------------------

LABEL_PIECE = re.compile(r"^(label\d+x)[tn]\d+$")


class Places:
    """Coordinates in nm of the nodes of Magic's resistor network."""

    def __init__(self, res_ext, log):
        self.res_ext = res_ext
        self.log = log
        self.nm = self.read_unit()
        self.by_key = {}
        self.read_nodes()

    def read_unit(self):
        unit = None
        for number, line in enumerate(read_text(self.log).splitlines(), start=1):
            tokens = line.split()
            if len(tokens) == 2 and tokens[0] == "UNIT":
                unit = parse_number(tokens[1], self.log, number, "UNIT")
        if unit is None:
            raise InputError(self.log, None, "no 'UNIT' line, so the size of Magic's unit is unknown")
        if unit <= 0:
            raise InputError(self.log, None, f"UNIT {unit} is not positive")
        return unit * 1000.0

    def read_nodes(self):
        scale = None
        for number, line in enumerate(read_text(self.res_ext).splitlines(), start=1):
            tokens = line.split()
            if not tokens:
                continue
            keyword = tokens[0]
            if keyword == "scale":
                if len(tokens) != 4:
                    raise InputError(self.res_ext, number, "expected 'scale r c l'")
                scale = parse_number(tokens[3], self.res_ext, number, "length scale")
            elif keyword == "rnode":
                if len(tokens) != 7 or not (tokens[1].startswith('"') and tokens[1].endswith('"')):
                    raise InputError(self.res_ext, number, "expected 'rnode \"name\" r c x y type'")
                name = tokens[1][1:-1]
                key = name.replace(".", "")
                if key in self.by_key:
                    raise InputError(self.res_ext, number, f"node {name} appears twice")
                x = parse_number(tokens[4], self.res_ext, number, "x")
                y = parse_number(tokens[5], self.res_ext, number, "y")
                self.by_key[key] = (x * self.nm, y * self.nm)
            elif keyword in ("resist", "killnode", "device", "attr"):
                continue
            else:
                raise InputError(self.res_ext, number, f"unknown line '{keyword}'")
        if scale is None:
            raise InputError(self.res_ext, None, "no 'scale' line")
        if not self.by_key:
            raise InputError(self.res_ext, None, "no rnode lines")

        # The .ext length scale is in centimicrons, so it must agree with UNIT
        if abs(scale * 10.0 - self.nm) > 1e-6 * self.nm:
            raise InputError(self.res_ext, None,
                             f"length scale {scale * 10.0:g} nm disagrees with UNIT {self.nm:g} nm of {self.log}")

    def of_net(self, netlist, net, nodes):
        """Coordinates of every node of one net, keyed by netlist name."""
        label = None
        for node in nodes:
            if node == net:
                continue
            match = LABEL_PIECE.match(node.rpartition("__")[2])
            if match:
                if label is not None and label != match.group(1):
                    raise InputError(netlist.path, None, f"net {net} has pieces of two labels, {label} and {match.group(1)}")
                label = match.group(1)

        places = {}
        for node in sorted(nodes):
            if node == net:
                if label is None:
                    raise InputError(netlist.path, None, f"net {net} has no labelled piece, so its bare node has no place")
                key = label
            else:
                key = node.rpartition("__")[2]
            if key not in self.by_key:
                raise InputError(self.res_ext, None, f"no rnode for {node} of {netlist.path} (looked for {key})")
            places[node] = self.by_key[key]
        return places


# ---- Resistance from each strip to the nodes of its net ------------------------

class Terminal:
    def __init__(self, net, line):
        self.net = net
        self.line = line
        self.nodes = []


class Half:
    def __init__(self, name, line):
        self.name = name
        self.line = line
        self.terminals = {}

    def nets(self):
        return tuple(self.terminals[t].net for t in TERMINALS)


def read_reach(path):
    text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != REACH_HEADER:
        raise InputError(path, 1, f"header must be {','.join(REACH_HEADER)}")
    halves = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(REACH_HEADER):
            raise InputError(path, number, f"expected {len(REACH_HEADER)} fields, found {len(row)}")
        name, terminal, net, x_text, y_text, width_text, ohm_text = (field.strip() for field in row)
        if not name or not net:
            raise InputError(path, number, "empty half or net")
        if terminal not in TERMINALS:
            raise InputError(path, number, f"terminal '{terminal}' is not c, b or e")
        x = parse_number(x_text, path, number, "x_nm")
        y = parse_number(y_text, path, number, "y_nm")
        width = parse_number(width_text, path, number, "width_nm")
        if width <= 0:
            raise InputError(path, number, f"width {width_text} nm is not positive")
        ohm = parse_number(ohm_text, path, number, "ohm")
        if ohm < 0:
            raise InputError(path, number, f"resistance {ohm_text} ohm is negative")
        half = halves.setdefault(name, Half(name, number))
        place = half.terminals.setdefault(terminal, Terminal(net, number))
        if place.net != net:
            raise InputError(path, number, f"{name} {terminal} is on {net} here and on {place.net} at line {place.line}")
        place.nodes.append((x, y, width, ohm))
    if not halves:
        raise InputError(path, None, "no npn13G2 halves")
    for half in halves.values():
        missing = [t for t in TERMINALS if t not in half.terminals]
        if missing:
            raise InputError(path, half.line, f"{half.name} has no line for terminal {' '.join(missing)}")
    return halves


def tolerance(width, unit):
    return math.sqrt(2.0) * width + unit


def ours_at(nodes, x, y, unit):
    """The nearest of our nodes that a Magic node at (x, y) is taken to be at,
    the least resistance first among nodes at one place, or None."""
    best = None
    for px, py, width, ohm in nodes:
        distance = math.hypot(px - x, py - y)
        if distance > tolerance(width, unit):
            continue
        if best is None or (distance, ohm) < (best[0], best[1]):
            best = (distance, ohm)
    return best


def choose(terminal, places, unit, reach_path):
    """Magic node with the least resistance from the strip: (ohm, node, distance)."""
    chosen = None
    for node, (x, y) in sorted(places.items()):
        found = ours_at(terminal.nodes, x, y, unit)
        if found is None:
            continue
        distance, ohm = found
        if chosen is None or ohm < chosen[0]:
            chosen = (ohm, node, distance)
    if chosen is None:
        raise InputError(reach_path, terminal.line,
                         f"no Magic node of net {terminal.net} lies within tolerance of a node of the route report's network")
    return chosen


# ---- Assignment of halves to npn13G2 lines --------------------------------------

def assign(netlist, reach_path, halves):
    """Pairs of (npn13G2 element, half), by the nets of c, b and e."""
    lines = {}
    for element in netlist.elements:
        if element.is_hbt() and not element.is_dummy():
            key = tuple(net_of(node) for node in element.nodes[:3])
            lines.setdefault(key, []).append(element)
    by_nets = {}
    for half in halves.values():
        by_nets.setdefault(half.nets(), []).append(half)

    pairs = []
    for key, elements in lines.items():
        group = sorted(by_nets.get(key, []), key=lambda half: half.name)

        # Halves of one device are exchangeable only if Magic drew them alike
        first = elements[0]
        for element in elements[1:]:
            if [net_of(n) for n in element.nodes] != [net_of(n) for n in first.nodes] or element.params != first.params:
                raise InputError(netlist.path, element.line,
                                 f"{element.name} differs from {first.name} on the same nets, so halves cannot be assigned")

        if len(elements) > len(group):
            element = elements[len(group)]
            raise InputError(netlist.path, element.line,
                             f"npn13G2 {element.name} ({' '.join(key)}) has no half in {reach_path}")
        if len(group) > len(elements):
            half = group[len(elements)]
            raise InputError(reach_path, half.line,
                             f"half {half.name} ({' '.join(key)}) matches no npn13G2 line of {netlist.path}")
        pairs.extend(zip(elements, group))

    for key, group in by_nets.items():
        if key not in lines:
            half = sorted(group, key=lambda half: half.name)[0]
            raise InputError(reach_path, half.line,
                             f"half {half.name} ({' '.join(key)}) matches no npn13G2 line of {netlist.path}")
    return pairs


# ---- Splice -----------------------------------------------------------------

def format_ohm(value):
    return repr(float(value))


def splice(args):
    check_output(args.out)
    netlist = Netlist(args.netlist)
    places = Places(args.res_ext, args.log)
    halves = read_reach(args.reach)
    pairs = assign(netlist, args.reach, halves)
    net_nodes = netlist.net_nodes()
    taken_nodes = netlist.nodes()
    taken_names = {element.name.lower() for element in netlist.elements}

    rewritten = {}
    added = []
    largest = (-1.0, None)
    for element, half in pairs:
        nodes = list(element.nodes)
        for index, terminal in enumerate(TERMINALS):
            place = half.terminals[terminal]
            net = place.net
            if net not in net_nodes:
                raise InputError(args.reach, place.line, f"net {net} has no node in {args.netlist}")
            ohm, target, distance = choose(place, places.of_net(netlist, net, net_nodes[net]), places.nm, args.reach)
            if ohm <= 0:
                # a zero would be no wire at all, and ngspice sets it to 1e-12 ohm
                raise InputError(args.reach, place.line, f"{half.name} {terminal} reaches {target} through {ohm:g} ohm, which is not positive")

            node = f"{net}__{half.name}_{terminal}"
            name = f"{SPLICE_PREFIX}{half.name}_{terminal}"
            if node in taken_nodes or name.lower() in taken_names:
                raise InputError(args.netlist, element.line, f"{node} or {name} is already in the netlist")
            taken_nodes.add(node)
            taken_names.add(name.lower())

            nodes[index] = node
            added.append(f"{name} {node} {target} {format_ohm(ohm)}")
            print(f"{half.name:<6} {terminal}  {element.name:<8} {net:<10} {ohm:9.4f} ohm  "
                  f"to {target:<28} {distance / 1000.0:8.3f} um from our node")
            if distance > largest[0]:
                largest = (distance, f"{half.name} {terminal}")
        rewritten[element.name] = " ".join([element.name] + nodes + [element.model] + element.params)

    out = []
    out.extend(netlist.head)
    out.append("* npn13G2 wire resistances spliced in by scripts/standin.py")
    out.append(netlist.subckt)
    for item in netlist.body:
        if isinstance(item, Element):
            out.append(rewritten.get(item.name, item.text))
        else:
            out.append(item)
    out.append("* npn13G2 wires from the route report's network")
    out.extend(added)
    out.append(netlist.ends_line)
    out.extend(netlist.tail)

    write_output(args.out, out)

    print(f"largest distance to our node {largest[0] / 1000.0:.3f} um ({largest[1]})")
    print(f"standin: {len(added)} resistors spliced into {len(pairs)} npn13G2, {args.out} written")


# ---- Check ------------------------------------------------------------------

def check(args):
    source = Netlist(args.netlist)
    standin = Netlist(args.standin)
    places = Places(args.res_ext, args.log)
    halves = read_reach(args.reach)
    source_nodes = source.nodes()
    net_nodes = source.net_nodes()
    problems = []

    # Every other element unchanged
    spliced = {}
    for element in source.elements:
        if element.is_hbt() and not element.is_dummy():
            spliced[element.name] = element
    by_name = {element.name: element for element in standin.elements}
    for element in source.elements:
        other = by_name.get(element.name)
        if other is None:
            problems.append(f"{element.name} of {source.path} is missing")
        elif element.name not in spliced and other.text.split() != element.text.split():
            problems.append(f"{element.name} differs from {source.path}")
    source_names = {element.name for element in source.elements}
    extra = [element for element in standin.elements if element.name not in source_names]
    for element in extra:
        if element.kind != "R" or not element.name.startswith(SPLICE_PREFIX):
            problems.append(f"{element.name} is not in {source.path} and is no spliced resistor")

    # Each new pin node on exactly one spliced resistor
    resistors = {}
    for element in extra:
        if element.kind == "R":
            for node in element.nodes:
                resistors.setdefault(node, []).append(element)
    pins = {}
    for name, original in spliced.items():
        element = by_name.get(name)
        if element is None:
            continue
        if element.model != original.model or element.params != original.params or element.nodes[3] != original.nodes[3]:
            problems.append(f"{name} changed its model, parameters or substrate node")
        ohms, ends = [], []
        for index, terminal in enumerate(TERMINALS):
            node = element.nodes[index]
            joined = resistors.get(node, [])
            uses = sum(node in other.nodes for other in standin.elements)
            if node in source_nodes or len(joined) != 1 or uses != 2:
                problems.append(f"{name} {terminal} node {node} is not joined by exactly one spliced resistor")
                break
            resistor = joined[0]
            far = resistor.nodes[1] if resistor.nodes[0] == node else resistor.nodes[0]
            if net_of(far) != net_of(original.nodes[index]) or far not in source_nodes:
                problems.append(f"{name} {terminal} is joined to {far}, not to a node of {net_of(original.nodes[index])}")
                break
            ohms.append(resistor.value)
            ends.append(far)
        else:
            pins[name] = (tuple(ohms), ends)
    joined_pins = set()
    for name in pins:
        joined_pins.update(by_name[name].nodes[:3])
    for element in extra:
        if element.kind == "R" and not any(node in joined_pins for node in element.nodes):
            problems.append(f"{element.name} joins no spliced npn13G2 pin")

    # Values and far ends against the halves
    expected = {}
    for half in halves.values():
        ends = []
        for terminal in TERMINALS:
            place = half.terminals[terminal]
            if place.net not in net_nodes:
                raise InputError(args.reach, place.line, f"net {place.net} has no node in {source.path}")
            ohm, target, _ = choose(place, places.of_net(source, place.net, net_nodes[place.net]), places.nm, args.reach)
            ends.append((target, ohm))
        expected[half.name] = ends
    unused = dict(halves)
    for name, (ohms, ends) in pins.items():
        key = tuple(net_of(node) for node in spliced[name].nodes[:3])
        matched = None
        for half in sorted(unused.values(), key=lambda half: half.name):
            if half.nets() != key:
                continue
            if all(far == target and abs(value - ohm) <= 1e-9 * max(1.0, abs(ohm))
                   for value, far, (target, ohm) in zip(ohms, ends, expected[half.name])):
                matched = half
                break
        if matched is None:
            problems.append(f"{name}: resistances {', '.join(f'{v:g}' for v in ohms)} ohm to {', '.join(ends)} match no half of {args.reach}")
        else:
            del unused[matched.name]
    for half in sorted(unused.values(), key=lambda half: half.name):
        problems.append(f"half {half.name} of {args.reach} is not in {standin.path}")

    if problems:
        for problem in problems:
            print(f"standin: {args.standin}: {problem}")
        raise CheckFailure(f"{len(problems)} problems")
    print(f"standin: {standin.path} is {source.path} with {len(extra)} resistors of {args.reach}")


# ---- Symmetry table ---------------------------------------------------------------

PAIRS_PN = [("a_p", "a_n"), ("b_p", "b_n"), ("base_1", "base_2"), ("base_3", "base_4")]
PAIRS_AB = [("a_p", "b_p"), ("a_n", "b_n"), ("base_1", "base_3"), ("base_2", "base_4"), ("tail_fwd", "tail_rev")]
COUPLINGS = [
    ("p against n", ("a_p", "tail_rev"), ("a_n", "tail_rev")),
    ("p against n", ("b_p", "tail_fwd"), ("b_n", "tail_fwd")),
    ("p against n", ("bias_ct", "a_p"), ("bias_ct", "a_n")),
    ("p against n", ("bias_ct", "b_p"), ("bias_ct", "b_n")),
    ("A against B", ("base_1", "vcc"), ("base_3", "vcc")),
    ("A against B", ("a_p", "tail_rev"), ("b_p", "tail_fwd")),
    ("A against B", ("a_n", "tail_rev"), ("b_n", "tail_fwd")),
    ("A against B", ("bias_ct", "a_p"), ("bias_ct", "b_p")),
    ("A against B", ("bias_ct", "a_n"), ("bias_ct", "b_n")),
]


def capacitances(netlist):
    totals, couplings = {}, {}
    for element in netlist.elements:
        if element.kind != "C":
            continue
        first, second = (net_of(node) for node in element.nodes)
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + element.value
        key = tuple(sorted((first, second)))
        couplings[key] = couplings.get(key, 0.0) + element.value
    return totals, couplings


def compare(first, second):
    """Difference first minus second in fF, and in percent of their mean."""
    difference = (first - second) * 1e15
    mean = (first + second) / 2.0
    percent = (first - second) / mean * 100.0 if mean > 0 else 0.0
    return difference, percent


def net_totals(netlist, nets):
    """The total capacitance of each of the nets, every one of which must be in
    the netlist with a capacitor on it."""
    totals, _ = capacitances(netlist)
    present = netlist.net_nodes()
    for net in nets:
        if net not in present:
            raise InputError(netlist.path, None, f"net {net} is not in the netlist")
        if totals.get(net, 0.0) <= 0.0:
            raise InputError(netlist.path, None, f"net {net} has no capacitor")
    return {net: totals[net] for net in nets}


def symmetry_section(netlist, number):
    _, couplings = capacitances(netlist)
    totals = net_totals(netlist, sorted({net for pair in PAIRS_PN + PAIRS_AB for net in pair}
                                        | {net for _, a, b in COUPLINGS for net in a + b}))

    lines = [f"## {number}. {SECTION_TITLE}", ""]
    lines.append(f"The figures are read by scripts/standin.py from {netlist.path}. "
                 "A net's total is the sum of every capacitor with one end on a piece of the net, "
                 "a capacitor with both ends on one net is left out, and the difference is the first figure less the second, in percent of their mean.")
    lines.append("")
    lines.append("The p and n nets of each port and base pair are compared in the following table.")
    lines.append("")
    lines.extend(total_table(PAIRS_PN, totals))
    lines.append("")
    lines.append("The mirrored nets of sides A and B are compared in the following table.")
    lines.append("")
    lines.extend(total_table(PAIRS_AB, totals))
    lines.append("")
    lines.append("The couplings between chosen nets are compared in the following table.")
    lines.append("")
    lines.append("| comparison  | first            | fF       | second           | fF       | difference (fF) | difference (%) |")
    lines.append("|-------------|------------------|----------|------------------|----------|-----------------|----------------|")
    for kind, first, second in COUPLINGS:
        one = couplings.get(tuple(sorted(first)), 0.0)
        two = couplings.get(tuple(sorted(second)), 0.0)
        difference, percent = compare(one, two)
        lines.append(f"| {kind:<11} | {'/'.join(first):<16} | {one * 1e15:8.3f} | {'/'.join(second):<16} | "
                     f"{two * 1e15:8.3f} | {difference:15.3f} | {percent:14.1f} |")
    return lines


def total_table(pairs, totals):
    lines = ["| first    | total (fF) | second   | total (fF) | difference (fF) | difference (%) |",
             "|----------|------------|----------|------------|-----------------|----------------|"]
    for first, second in pairs:
        difference, percent = compare(totals[first], totals[second])
        lines.append(f"| {first:<8} | {totals[first] * 1e15:10.3f} | {second:<8} | {totals[second] * 1e15:10.3f} | "
                     f"{difference:15.3f} | {percent:14.1f} |")
    return lines


HEADING = re.compile(r"^(#{1,2}) (?:(\d+)\. )?(.*)$")


def symmetry(args):
    netlist = Netlist(args.netlist)
    report = read_text(args.report).splitlines()

    # Replace an earlier copy of the section in place, or add it last
    start, end, highest = None, None, 0
    for index, line in enumerate(report):
        match = HEADING.match(line)
        if not match:
            continue
        if match.group(2):
            highest = max(highest, int(match.group(2)))
        if start is not None and end is None:
            end = index
        if match.group(1) == "##" and match.group(3).strip() == SECTION_TITLE:
            if start is not None:
                raise InputError(args.report, index + 1, "the symmetry section appears twice")
            start = index
            number = int(match.group(2)) if match.group(2) else None
    if start is None:
        section = symmetry_section(netlist, highest + 1)
        body = report + ([""] if report and report[-1].strip() else []) + section
    else:
        section = symmetry_section(netlist, number if number is not None else highest + 1)
        rest = report[end:] if end is not None else []
        body = report[:start] + section + ([""] + rest if rest else [])

    write_output(args.report, body)
    print("\n".join(section))


# ---- Command line -------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(prog="standin.py")
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("splice", "check"):
        command = commands.add_parser(name)
        command.add_argument("--netlist", required=True)
        command.add_argument("--res-ext", required=True)
        command.add_argument("--log", required=True)
        command.add_argument("--reach", required=True)
        command.add_argument("--out" if name == "splice" else "--standin", required=True)
    command = commands.add_parser("symmetry")
    command.add_argument("--netlist", required=True)
    command.add_argument("--report", required=True)
    args = parser.parse_args()

    try:
        {"splice": splice, "check": check, "symmetry": symmetry}[args.command](args)
    except InputError as error:
        print(f"standin: error: {error}", file=sys.stderr)
        return 2
    except CheckFailure as error:
        print(f"standin: check failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
