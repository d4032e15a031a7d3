#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# vce.py  HBT and tail-source bias figures of the op bench
# ----------------------------------------------------------------------------
"""Usage: vce.py [NETLIST FORWARD_RAW REVERSE_RAW FORWARD_SHOW REVERSE_SHOW].
Without arguments the files come from $SIGNOFF_NETLIST and $SIGNOFF_DIR, as
signoff runs a post script."""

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
TAILS = {"forward": "tail_fwd", "reverse": "tail_rev"}

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# ngspice cuts the names of a `show` listing to this many characters.
LISTED_WIDTH = 21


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


def kit_devices(text, top=TOP_CELL):
    """Every npn13G2, sg13_lv_nmos and sg13_lv_pmos under the top cell, as
    (model, instance path, nodes), and the top cell's {port: bench node}."""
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
                found.append((model, name, mapped))
            elif model in (NMOS, PMOS):
                if len(mapped) != 4:
                    raise Unreadable(f"{name}: an {model} takes d g s b, found {len(mapped)} nodes")
                found.append((model, name, mapped))
            elif model in cells:
                inner_ports = cells[model][0]
                if len(inner_ports) != len(mapped):
                    raise Unreadable(f"{name}: {model} has {len(inner_ports)} ports, given {len(mapped)}")
                walk(model, name, dict(zip(inner_ports, mapped)), depth + 1)

    port_nodes = dict(zip(ports, BENCH_NODES))
    walk(top, INSTANCE, port_nodes, 0)
    return found, port_nodes


def hbts(text, top=TOP_CELL):
    """Every npn13G2 under the top cell, as (instance path, collector node, emitter node)."""
    found = [(name, nodes[0], nodes[2]) for model, name, nodes in kit_devices(text, top)[0] if model == HBT]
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


def read_bytes(path):
    try:
        with open(path, "rb") as file:
            return file.read()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None


def operating_point(path):
    """{vector name: value} of an ASCII raw file holding one point."""
    data = read_bytes(path)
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


# ---- Runs against the netlist ----------------------------------------------------
# dir counts as high above 0.7 vcc and low below 0.3 vcc, the usual CMOS input
# levels. A level in between is refused, since the direction is then undefined.
DIR_HIGH = 0.7
DIR_LOW = 0.3
RUN_DEVICE = re.compile(r"i\(@q\.(.+)\.q" + HBT + r"\[\w+\]\)")


def direction_of(point, path):
    """The direction of a run, from its dir node against vcc."""
    supply = voltage(point, "vcc", path)
    level = voltage(point, "dir", path)
    where = f"{path}: dir is {level:.6g} V with vcc at {supply:.6g} V"
    if supply <= 0:
        raise Unreadable(f"{where}, so dir has no level")
    if level > DIR_HIGH * supply:
        return "forward", where
    if level < DIR_LOW * supply:
        return "reverse", where
    raise Unreadable(f"{where}, neither high (above {DIR_HIGH} vcc) nor low (below {DIR_LOW} vcc)")


def match_devices(hbt_list, point, raw, netlist):
    """Every npn13G2 of the netlist must be in the run and every npn13G2 of
    the run in the netlist, so that no device is left out of the figures."""
    names = {name for name, _, _ in hbt_list}
    for name in sorted(names):
        value = point.get(f"i(@q.{name}.q{HBT}[ic])")
        if value is None or not math.isfinite(value):
            raise Unreadable(f"{raw}: no collector current of {name}, an npn13G2 of {netlist}, so the files are not of one circuit")
    for vector in sorted(point):
        match = RUN_DEVICE.fullmatch(vector)
        if match and match.group(1) not in names:
            raise Unreadable(f"{raw}: {match.group(1)} is an npn13G2 of the run but not of {netlist}, so the files are not of one circuit")


# ---- Device listing --------------------------------------------------------------
# `show n : ... > FILE` lists the kit's OSDI devices in blocks of up to three:
# a title line, a device line of names, then one line a parameter. The PSP
# model of the MOS devices reports vds, vgs and vdss in the sense in which the
# device conducts, so they are positive for either kind and either order of
# drain and source.
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


def device_listing(path):
    """{listed name: {parameter: text}} of a `show` listing."""
    try:
        with open(path, encoding="ascii") as file:
            text = file.read()
    except OSError as error:
        raise Unreadable(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise Unreadable(f"{path}: not a device listing (bytes that are not ASCII)") from None

    listing = {}
    blocks = [block for block in re.split(r"\n\s*\n", text) if block.strip()]
    if not blocks:
        raise Unreadable(f"{path}: no device is listed")
    for block in blocks:
        lines = block.strip("\n").split("\n")
        if ":" not in lines[0] or len(lines) < 2:
            raise Unreadable(f"{path}: garbled block starting {lines[0].strip()!r}")
        names = lines[1].split()
        if len(names) < 2 or names[0] != "device":
            raise Unreadable(f"{path}: garbled device line {lines[1]!r}")
        names = names[1:]
        columns = [{} for _ in names]
        for line in lines[2:]:
            words = line.split()
            if len(words) != len(names) + 1:
                raise Unreadable(f"{path}: garbled line {line!r}, {len(names)} devices need {len(names)} values")
            if words[0] in columns[0]:
                raise Unreadable(f"{path}: {words[0]} is listed twice for {', '.join(names)}")
            for column, word in zip(columns, words[1:]):
                column[words[0]] = word
        for name, column in zip(names, columns):
            if name in listing:
                raise Unreadable(f"{path}: {name} is listed twice")
            listing[name] = column
    return listing


def listed_name(device, model):
    """The full name of the kit's MOS element inside an instance."""
    return f"n.{device}.n{model}"


def fits(listed, full):
    return listed == full or (len(listed) == LISTED_WIDTH and full.startswith(listed))


def listed_values(listing, device, model, every_name, path):
    """{parameter: value} of one device. A name cut so short that it fits
    two devices of the netlist is refused, as is a device listed twice."""
    full = listed_name(device, model)
    found = [listed for listed in listing if fits(listed, full)]
    if not found:
        raise Unreadable(f"{path}: {full} is not listed")
    if len(found) > 1:
        raise Unreadable(f"{path}: {full} is listed twice, as {' and '.join(found)}")
    listed = found[0]
    rivals = [name for name in every_name if fits(listed, name)]
    if len(rivals) > 1:
        raise Unreadable(f"{path}: the listed name {listed} is cut and fits {' and '.join(rivals)}")
    values = {}
    for parameter in ("ids", "vds", "vdss"):
        text = listing[listed].get(parameter)
        if text is None:
            raise Unreadable(f"{path}: no {parameter} listed for {listed}")
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            raise Unreadable(f"{path}: {parameter} of {listed} is {text!r}, not a number")
        values[parameter] = float(text)
    return values


# ---- Figures -------------------------------------------------------------------

def net_of(node, ports):
    """The net of a node. An rc extraction names a net's other pieces NET__N,
    and the pieces of a port net lie inside the instance."""
    if "__" not in node:
        return node
    net = re.sub(r"__\w+$", "", node)
    inside = net.removeprefix(f"{INSTANCE}.")
    return ports.get(inside, net)


def between(devices, model, ends, ports):
    """The devices of a model whose drain and source lie on the two nets, in
    either order."""
    return [
        (name, nodes)
        for kind, name, nodes in devices
        if kind == model and {net_of(nodes[0], ports), net_of(nodes[2], ports)} == ends
    ]


def mos_bias(devices, ports, point, raw, listing, show, model, ends):
    """(vds, vdss, name) of every device between the two nets. The listed vds
    must be the drop between the device's nodes in the raw file, so that both
    files come from one run."""
    every_name = [listed_name(name, kind) for kind, name, _ in devices if kind in (NMOS, PMOS)]
    found = between(devices, model, ends, ports)
    if not found:
        raise Unreadable(f"no {model} between {' and '.join(sorted(ends))}")
    result = []
    for name, nodes in found:
        values = listed_values(listing, name, model, every_name, show)
        drop = abs(voltage(point, nodes[0], raw) - voltage(point, nodes[2], raw))
        if abs(values["vds"] - drop) > 1e-5 + 1e-5 * drop:
            raise Unreadable(
                f"{show}: {name} has vds {values['vds']} V, the nodes in {raw} are {drop:.6g} V apart, so the files are not of one run"
            )
        result.append((values["vds"], values["vdss"], name, values["ids"]))
    return result


def figures(netlist_text, points, listings):
    """points: {"forward": (op point, raw file name), "reverse": (...)};
    listings: {"forward": (device listing, show file name), "reverse": (...)}."""
    devices, ports = kit_devices(netlist_text)
    hbt_list = hbts(netlist_text)
    every, on, off = [], [], {}
    results = {}
    for direction, (point, path) in points.items():
        others = OUTPUTS["reverse" if direction == "forward" else "forward"]
        on_pair = [device for device in hbt_list if net_of(device[1], ports) in OUTPUTS[direction]]
        off_pair = [device for device in hbt_list if net_of(device[1], ports) in others]
        if not on_pair or not off_pair:
            raise Unreadable(f"no npn13G2 has its collector on the {direction} output or input port")
        for name, collector, emitter in hbt_list:
            vce = voltage(point, collector, path) - voltage(point, emitter, path)
            every.append(vce)
            if (name, collector, emitter) in on_pair:
                on.append(vce)
        off[direction] = sum(collector_current(point, name, path) for name, _, _ in off_pair)

        # on tail and bias_ct driver
        listing, show = listings[direction]
        short = "fwd" if direction == "forward" else "rev"
        tail = {f"{INSTANCE}.{TAILS[direction]}", "0"}
        fingers = mos_bias(devices, ports, point, path, listing, show, NMOS, tail)
        vds, vdss, _, _ = min(fingers, key=lambda finger: finger[0] - finger[1])
        results[f"tail_{short}_ma"] = 1000 * sum(abs(finger[3]) for finger in fingers)
        results[f"tail_vds_margin_{short}_v"] = vds - vdss
        results[f"tail_vds_{short}_v"] = vds
        results[f"tail_vdss_{short}_v"] = vdss
        driver = {f"{INSTANCE}.bias_ct", "vcc"}
        drivers = mos_bias(devices, ports, point, path, listing, show, PMOS, driver)
        vsd, vdss, _, _ = min(drivers, key=lambda finger: finger[0] - abs(finger[1]))
        results[f"bias_ct_headroom_{short}_v"] = vsd - abs(vdss)
        results[f"bias_ct_vsd_{short}_v"] = vsd
        results[f"bias_ct_vdss_{short}_v"] = abs(vdss)

    return {
        "vce_max_v": max(every),
        "vce_on_min_v": min(on),
        "off_pair_fwd_ua": 1e6 * off["forward"],
        "off_pair_rev_ua": 1e6 * off["reverse"],
        "tail_vds_margin_v": min(results["tail_vds_margin_fwd_v"], results["tail_vds_margin_rev_v"]),
        "bias_ct_headroom_v": min(results["bias_ct_headroom_fwd_v"], results["bias_ct_headroom_rev_v"]),
        **results,
    }


def netlist_text(path):
    data = read_bytes(path)
    if b"\0" in data:
        raise Unreadable(f"{path}: a binary file, not a netlist")
    try:
        return data.decode("utf-8")
    except UnicodeDecodeError:
        raise Unreadable(f"{path}: not a netlist (bytes that are not UTF-8)") from None


def main(arguments):
    if len(arguments) == 5:
        netlist, forward, reverse, forward_show, reverse_show = arguments
    elif not arguments and "SIGNOFF_NETLIST" in os.environ and "SIGNOFF_DIR" in os.environ:
        netlist = os.environ["SIGNOFF_NETLIST"]
        forward = os.path.join(os.environ["SIGNOFF_DIR"], "op_fwd.raw")
        reverse = os.path.join(os.environ["SIGNOFF_DIR"], "op_rev.raw")
        forward_show = os.path.join(os.environ["SIGNOFF_DIR"], "op_fwd.show")
        reverse_show = os.path.join(os.environ["SIGNOFF_DIR"], "op_rev.show")
    else:
        print(
            "usage: vce.py NETLIST FORWARD_RAW REVERSE_RAW FORWARD_SHOW REVERSE_SHOW (or $SIGNOFF_NETLIST and $SIGNOFF_DIR)",
            file=sys.stderr,
        )
        return 2
    try:
        text = netlist_text(netlist)
        points = {"forward": (operating_point(forward), forward), "reverse": (operating_point(reverse), reverse)}
        hbt_list = hbts(text)
        for direction, (point, path) in points.items():
            found, where = direction_of(point, path)
            if found != direction:
                raise Unreadable(f"{where}, so it is a {found} run, given as the {direction} raw file")
            match_devices(hbt_list, point, path, netlist)
        listings = {
            "forward": (device_listing(forward_show), forward_show),
            "reverse": (device_listing(reverse_show), reverse_show),
        }
        results = figures(text, points, listings)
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
