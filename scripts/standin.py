#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# standin.py  Extracted netlist with the npn13G2 wire resistances
# ----------------------------------------------------------------------------
# Run as:
#   standin.py splice   --netlist N --res-ext F --log L --reach H --pairs P --out O
#   standin.py check    --netlist N --res-ext F --log L --reach H --pairs P --standin S
#   standin.py symmetry --netlist N --report R
#
# The strips of one net are joined at one Magic node of the net, and the
# network between the strips and that node is spliced in whole (its Kron
# reduction), so strips that the layout straps together stay strapped.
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
PAIRS_HEADER = ["net", "from", "to", "ohm"]
TERMINALS = ("c", "b", "e")
HBT_MODEL = "npn13g2"
DUMMY_NET = "vss"
SPLICE_PREFIX = "Rhbt_"
CONDUCTANCE_LEAST = 1e-9
NEGATIVE_ROUNDING = 1e-6
SINGULAR_PIVOT = 1e-12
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


# ---- Strips of one net ----------------------------------------------------------

def strip_name(half, terminal):
    return f"{half}.{terminal}"


def read_pairs(path, halves):
    """Resistance between two strips of one net, keyed by net and the pair."""
    text = read_text(path)
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != PAIRS_HEADER:
        raise InputError(path, 1, f"header must be {','.join(PAIRS_HEADER)}")
    nets = {}
    for half in halves.values():
        for terminal in TERMINALS:
            nets[strip_name(half.name, terminal)] = half.terminals[terminal].net
    pairs = {}
    for number, row in enumerate(rows[1:], start=2):
        if not row:
            continue
        if len(row) != len(PAIRS_HEADER):
            raise InputError(path, number, f"expected {len(PAIRS_HEADER)} fields, found {len(row)}")
        net, first, second, ohm_text = (field.strip() for field in row)
        for strip in (first, second):
            if nets.get(strip) != net:
                raise InputError(path, number, f"{strip} is no strip of net {net} in the reach file")
        if first == second:
            raise InputError(path, number, f"{first} is paired with itself")
        ohm = parse_number(ohm_text, path, number, "ohm")
        if ohm < 0:
            raise InputError(path, number, f"resistance {ohm_text} ohm is negative")
        key = (net, frozenset((first, second)))
        if key in pairs:
            raise InputError(path, number, f"{first} and {second} are given twice")
        pairs[key] = ohm
    return pairs


def common_node(net, strips, places, unit, reach_path):
    """One Magic node for every strip of a net: (node, ohms, distances)."""
    chosen = [choose(place, places, unit, reach_path) for _, _, place in strips]
    if len({target for _, target, _ in chosen}) == 1:
        return chosen[0][1], [ohm for ohm, _, _ in chosen], [distance for _, _, distance in chosen]

    # Strips that chose apart meet at the node of least total resistance
    best = None
    for node, (x, y) in sorted(places.items()):
        found = [ours_at(place.nodes, x, y, unit) for _, _, place in strips]
        if any(item is None for item in found):
            continue
        total = sum(ohm for _, ohm in found)
        if best is None or total < best[0]:
            best = (total, node, found)
    if best is None:
        raise InputError(reach_path, strips[0][2].line,
                         f"no Magic node of net {net} lies within tolerance of a node of the route report's network for every strip")
    _, node, found = best
    return node, [ohm for _, ohm in found], [distance for distance, _ in found]


def inverse(matrix):
    """Gauss-Jordan inverse with partial pivoting, or None when singular."""
    size = len(matrix)
    scale = max(abs(value) for row in matrix for value in row)
    work = [list(row) + [1.0 if i == j else 0.0 for j in range(size)] for i, row in enumerate(matrix)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(work[row][column]))
        if abs(work[pivot][column]) <= SINGULAR_PIVOT * scale:
            return None
        work[column], work[pivot] = work[pivot], work[column]
        lead = work[column][column]
        work[column] = [value / lead for value in work[column]]
        for row in range(size):
            if row != column and work[row][column] != 0.0:
                factor = work[row][column]
                work[row] = [value - factor * other for value, other in zip(work[row], work[column])]
    return [row[size:] for row in work]


def kron(net, names, ohms, pairs, pairs_path):
    """Conductances of the network between the strips and the common node:
    {(i, None): to the node, (i, j): between strips i < j}."""
    size = len(names)
    matrix = [[0.0] * size for _ in range(size)]
    for i in range(size):
        matrix[i][i] = ohms[i]
        for j in range(i + 1, size):
            key = (net, frozenset((names[i], names[j])))
            if key not in pairs:
                raise InputError(pairs_path, None, f"no pair {names[i]} {names[j]} of net {net}")
            matrix[i][j] = matrix[j][i] = (ohms[i] + ohms[j] - pairs[key]) / 2.0
    reduced = inverse(matrix)
    if reduced is None:
        raise InputError(pairs_path, None, f"net {net}: the resistances of strips {' '.join(names)} form a singular matrix")

    conductances = {}
    for i in range(size):
        conductances[(i, None)] = sum(reduced[i])
        for j in range(i + 1, size):
            conductances[(i, j)] = -(reduced[i][j] + reduced[j][i]) / 2.0
    largest = max(abs(value) for value in conductances.values())
    for (i, j), value in sorted(conductances.items(), key=lambda item: item[1]):
        if value < -NEGATIVE_ROUNDING * largest:
            other = "the node" if j is None else names[j]
            raise InputError(pairs_path, None,
                             f"net {net}: {names[i]} and {other} would be joined by {value:g} S, "
                             "so the pairs do not fit the reach file")
    return {key: value for key, value in conductances.items() if value >= CONDUCTANCE_LEAST}


# ---- Splice -----------------------------------------------------------------

def format_ohm(value):
    return repr(float(value))


class Splice:
    """The stand-in's new npn13G2 pins and resistors, derived from the inputs."""

    def __init__(self, args, netlist):
        places = Places(args.res_ext, args.log)
        halves = read_reach(args.reach)
        self.devices = assign(netlist, args.reach, halves)
        pairs = read_pairs(args.pairs, halves)
        net_nodes = netlist.net_nodes()
        taken_nodes = netlist.nodes()
        taken_names = {element.name.lower() for element in netlist.elements}

        # Strips by net
        strips = {}
        pins = {}
        for element, half in self.devices:
            for terminal in TERMINALS:
                place = half.terminals[terminal]
                if place.net not in net_nodes:
                    raise InputError(args.reach, place.line, f"net {place.net} has no node in {netlist.path}")
                node = f"{place.net}__{half.name}_{terminal}"
                if node in taken_nodes:
                    raise InputError(netlist.path, element.line, f"{node} is already in the netlist")
                taken_nodes.add(node)
                pins[(half.name, terminal)] = node
                strips.setdefault(place.net, []).append((half.name, terminal, place))
        self.pins = {element.name: [pins[(half.name, t)] for t in TERMINALS] for element, half in self.devices}
        self.strips = set(pins.values())

        self.resistors = []
        self.lines = []
        self.largest = (-1.0, None)
        for net in sorted(strips):
            group = sorted(strips[net], key=lambda strip: (strip[0], TERMINALS.index(strip[1])))
            target, ohms, distances = common_node(net, group, places.of_net(netlist, net, net_nodes[net]), places.nm, args.reach)
            for (half, terminal, place), ohm in zip(group, ohms):
                if ohm <= 0:
                    # a zero would be no wire at all, and ngspice sets it to 1e-12 ohm
                    raise InputError(args.reach, place.line, f"{half} {terminal} reaches {target} through {ohm:g} ohm, which is not positive")
            names = [strip_name(half, terminal) for half, terminal, _ in group]
            conductances = kron(net, names, ohms, pairs, args.pairs)

            # Each strip to the node, then its straps to the strips after it
            pin_of = [pins[(half, terminal)] for half, terminal, _ in group]
            for i in range(len(group)):
                for j in [None] + list(range(i + 1, len(group))):
                    if (i, j) not in conductances:
                        continue
                    name = f"{SPLICE_PREFIX}{group[i][0]}_{group[i][1]}"
                    if j is not None:
                        name += f"_{group[j][0]}_{group[j][1]}"
                    if name.lower() in taken_names:
                        raise InputError(netlist.path, None, f"{name} is already in the netlist")
                    taken_names.add(name.lower())
                    far = target if j is None else pin_of[j]
                    self.resistors.append((name, pin_of[i], far, 1.0 / conductances[(i, j)]))

            for (half, terminal, _), ohm, distance in zip(group, ohms, distances):
                element = next(e.name for e, h in self.devices if h.name == half)
                self.lines.append(f"{half:<6} {terminal}  {element:<8} {net:<10} {ohm:9.4f} ohm  "
                                  f"to {target:<28} {distance / 1000.0:8.3f} um from our node")
                if distance > self.largest[0]:
                    self.largest = (distance, f"{half} {terminal}")


def splice(args):
    check_output(args.out)
    netlist = Netlist(args.netlist)
    derived = Splice(args, netlist)

    out = []
    out.extend(netlist.head)
    out.append("* npn13G2 wire resistances spliced in by scripts/standin.py")
    out.append(netlist.subckt)
    for item in netlist.body:
        if isinstance(item, Element):
            if item.name in derived.pins:
                out.append(" ".join([item.name] + derived.pins[item.name] + [item.nodes[3], item.model] + item.params))
            else:
                out.append(item.text)
        else:
            out.append(item)
    out.append("* npn13G2 wires from the route report's network")
    out.extend(f"{name} {first} {second} {format_ohm(ohm)}" for name, first, second, ohm in derived.resistors)
    out.append(netlist.ends_line)
    out.extend(netlist.tail)

    write_output(args.out, out)

    for line in derived.lines:
        print(line)
    straps = sum(1 for _, first, second, _ in derived.resistors if first in derived.strips and second in derived.strips)
    print(f"largest distance to our node {derived.largest[0] / 1000.0:.3f} um ({derived.largest[1]})")
    print(f"standin: {len(derived.resistors)} resistors spliced into {len(derived.devices)} npn13G2, "
          f"{straps} of them between strips, {args.out} written")


# ---- Check ------------------------------------------------------------------

def check(args):
    source = Netlist(args.netlist)
    standin = Netlist(args.standin)
    derived = Splice(args, source)
    problems = []

    # Every other element unchanged
    by_name = {element.name: element for element in standin.elements}
    for element in source.elements:
        other = by_name.get(element.name)
        if other is None:
            problems.append(f"{element.name} of {source.path} is missing")
        elif element.name not in derived.pins and other.text.split() != element.text.split():
            problems.append(f"{element.name} differs from {source.path}")

    # npn13G2 on their own pins
    for name, pins in sorted(derived.pins.items()):
        element = by_name.get(name)
        if element is None:
            continue
        original = next(e for e in source.elements if e.name == name)
        if element.model != original.model or element.params != original.params or element.nodes[3] != original.nodes[3]:
            problems.append(f"{name} changed its model, parameters or substrate node")
        if element.nodes[:3] != pins:
            problems.append(f"{name} is on {' '.join(element.nodes[:3])}, not on {' '.join(pins)}")

    # Spliced resistors against the derived ones
    source_names = {element.name for element in source.elements}
    expected = {name: (first, second, ohm) for name, first, second, ohm in derived.resistors}
    for element in standin.elements:
        if element.name in source_names:
            continue
        if element.kind != "R" or not element.name.startswith(SPLICE_PREFIX):
            problems.append(f"{element.name} is not in {source.path} and is no spliced resistor")
        elif element.name not in expected:
            problems.append(f"{element.name} is no resistor of the splice")
    for name, (first, second, ohm) in expected.items():
        element = by_name.get(name)
        if element is None:
            problems.append(f"{first} is not joined to {second}, since {name} is missing")
        elif sorted(element.nodes) != sorted((first, second)):
            problems.append(f"{name} joins {' '.join(element.nodes)}, not {first} {second}")
        elif element.kind != "R" or abs(element.value - ohm) > 1e-9 * max(1.0, abs(ohm)):
            problems.append(f"{name} is {element.value:g} ohm, not the {ohm!r} ohm of {args.reach} and {args.pairs}")

    if problems:
        for problem in problems:
            print(f"standin: {args.standin}: {problem}")
        raise CheckFailure(f"{len(problems)} problems")
    print(f"standin: {standin.path} is {source.path} with {len(expected)} resistors of {args.reach} and {args.pairs}")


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
        command.add_argument("--pairs", required=True)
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
