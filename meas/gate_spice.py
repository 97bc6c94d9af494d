import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from meas.wave import MeasureError

SUPPLIES = ("VDD", "VSS")

# Filler, tap and decap cells hold no logic, and the supply is an ideal source, so they carry nothing.
EMPTY_CELL = re.compile(r"sg13g2_(fill|decap|tap)\w*$")

# Output pins that an instance may leave out. A missing input would leave a gate floating.
OPEN_OUTPUTS = {"Q", "Q_N", "X", "Y", "Z", "L_HI", "L_LO"}

UNITS = {"F": 1.0, "PF": 1e-12, "FF": 1e-15, "NF": 1e-9, "UF": 1e-6, "OHM": 1.0, "KOHM": 1e3, "MOHM": 1e6}


# KIT CELLS

def read_cells(path):
    """Pin order of every subcircuit in a SPICE library."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such cell library")
    cells = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            cells[words[1]] = words[2:]
    if not cells:
        raise MeasureError(f"{path}: no subcircuits")
    return cells


# ROUTED VERILOG

@dataclass
class Netlist:
    module: str
    ports: list                                   # (bit name, direction) in declared order
    instances: list = field(default_factory=list)  # (name, cell, {pin: net or None})


TOKEN = re.compile(r"\s*(?:(//[^\n]*|/\*.*?\*/)|(\\\S+)|([A-Za-z_][\w$]*)|(\d+'[bBdDhH][0-9a-fA-FxXzZ_]+|\d+)|(.))",
                   re.S)


def tokens(text):
    found = []
    position = 0
    while position < len(text):
        match = TOKEN.match(text, position)
        if match is None:
            break
        position = match.end()
        comment, escaped, name, number, mark = match.groups()
        if comment:
            continue
        if escaped:
            found.append(("name", escaped[1:]))
        elif name:
            found.append(("name", name))
        elif number:
            found.append(("number", number))
        elif mark and not mark.isspace():
            found.append(("mark", mark))
    return found


class Reader:
    def __init__(self, text, path):
        self.items = tokens(text)
        self.index = 0
        self.path = path

    def fail(self, what):
        where = " ".join(value for _, value in self.items[self.index:self.index + 6])
        raise MeasureError(f"{self.path}: {what} at '{where}'")

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else ("end", "")

    def take(self, kind=None, value=None):
        item = self.peek()
        if item[0] == "end" or (kind and item[0] != kind) or (value is not None and item[1] != value):
            self.fail(f"expected {value or kind}")
        self.index += 1
        return item[1]

    def separator(self):
        """A comma, or the closing parenthesis of a list, which is left to the caller."""
        if self.peek() == ("mark", ","):
            self.take()
        elif self.peek() != ("mark", ")"):
            self.fail("expected ',' or ')'")

    def range(self):
        """A [msb:lsb] range as the list of its bit indices, or None."""
        if self.peek() != ("mark", "["):
            return None
        self.take()
        high = int(self.take("number"))
        self.take("mark", ":")
        low = int(self.take("number"))
        self.take("mark", "]")
        step = -1 if high >= low else 1
        return list(range(high, low + step, step))

    def net(self):
        """A net expression on a pin: a name, a bit of a bus, a constant, or nothing."""
        kind, value = self.peek()
        if (kind, value) == ("mark", ")"):
            return None
        if kind == "number":
            self.take()
            constants = {"1'b0": "VSS", "1'b1": "VDD"}
            if value.lower() not in constants:
                self.fail(f"constant {value} is not a single bit")
            return constants[value.lower()]
        name = self.take("name")
        if self.peek() == ("mark", "["):
            self.take()
            bit = self.take("number")
            self.take("mark", "]")
            name = f"{name}[{bit}]"
        return name


def read_verilog(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    reader = Reader(path.read_text(), path)
    reader.take("name", "module")
    netlist = Netlist(reader.take("name"), [])
    order = []
    if reader.peek() == ("mark", "("):
        reader.take()
        while reader.peek() != ("mark", ")"):
            order.append(reader.take("name"))
            reader.separator()
        reader.take()
    reader.take("mark", ";")

    directions = {}
    widths = {}
    buses = {}
    nets = set()
    while True:
        kind, word = reader.peek()
        if kind == "end":
            reader.fail("no endmodule")
        reader.take()
        if word == "endmodule":
            break
        if word in ("input", "output", "inout", "wire"):
            bits = reader.range()
            while True:
                name = reader.take("name")
                expanded = [f"{name}[{bit}]" for bit in bits] if bits else [name]
                nets.update(expanded)
                if word != "wire":
                    directions[name] = word
                    widths[name] = expanded
                if bits:
                    buses[name] = expanded
                if reader.peek() != ("mark", ","):
                    break
                reader.take()
            reader.take("mark", ";")
        elif word == "assign":
            reader.fail("an assign statement (not supported)")
        elif kind == "name":
            cell = word
            name = reader.take("name")
            reader.take("mark", "(")
            pins = {}
            while reader.peek() != ("mark", ")"):
                reader.take("mark", ".")
                pin = reader.take("name")
                reader.take("mark", "(")
                if pin in pins:
                    reader.fail(f"pin {pin} of {name} given twice")
                pins[pin] = reader.net()
                reader.take("mark", ")")
                reader.separator()
            reader.take()
            reader.take("mark", ";")
            netlist.instances.append((name, cell, pins))
        else:
            reader.fail("expected a declaration or an instance")
    if reader.peek()[0] != "end":
        reader.fail("text after endmodule")

    for name in order:
        if name not in directions:
            raise MeasureError(f"{path}: port {name} has no direction")
        netlist.ports += [(bit, directions[name]) for bit in widths[name]]
    for instance, _, pins in netlist.instances:
        for pin, net in pins.items():
            if net in buses:
                raise MeasureError(f"{path}: pin {pin} of {instance} takes the whole bus {net}")
            if net is not None and net not in nets and net not in SUPPLIES:
                raise MeasureError(f"{path}: pin {pin} of {instance} names the undeclared net {net}")
    if not netlist.instances:
        raise MeasureError(f"{path}: no instances")
    return netlist


# PARASITICS

@dataclass
class Parasitics:
    ground: dict        # net: farads to ground
    resistance: dict    # net: ohms, the sum of its wire segments
    coupling: dict      # (net, net) in sorted order: farads


def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such SPEF")
    lines = [line.split("//")[0].strip() for line in path.read_text().splitlines()]
    lines = [line for line in lines if line]
    if not lines or not lines[0].startswith("*SPEF"):
        raise MeasureError(f"{path}: not a SPEF file")

    units = {}
    names = {}
    section = None
    nets = {}
    current = None
    for number, line in enumerate(lines, 1):
        words = line.split()
        head = words[0]
        where = f"{path}: line {number} '{line}'"
        if head in ("*C_UNIT", "*R_UNIT"):
            if len(words) != 3 or words[2].upper() not in UNITS:
                raise MeasureError(f"{where}: unknown unit")
            units[head] = float(words[1]) * UNITS[words[2].upper()]
        elif head == "*NAME_MAP":
            section = "names"
        elif head == "*PORTS":
            section = "ports"
        elif head == "*D_NET":
            if current is not None:
                raise MeasureError(f"{where}: the net before has no *END")
            if len(words) != 3:
                raise MeasureError(f"{where}: a net needs a name and a total")
            current = {"name": words[1], "total": number_of(words[2], where), "pins": [], "cap": [], "res": []}
            nets[words[1]] = current
            section = "net"
        elif head in ("*CONN", "*CAP", "*RES"):
            if current is None:
                raise MeasureError(f"{where}: outside a net")
            section = head[1:].lower()
        elif head == "*END":
            if current is None:
                raise MeasureError(f"{where}: no net to end")
            current = None
            section = None
        elif section == "names" and head.startswith("*") and len(words) == 2:
            names[head] = unescape(words[1])
        elif section == "ports" and not head.startswith("*"):
            continue
        elif section == "conn" and head in ("*I", "*P"):
            current["pins"].append(words[1])
        elif section == "cap" and len(words) in (3, 4):
            current["cap"].append((words[1:-1], number_of(words[-1], where)))
        elif section == "res" and len(words) == 4:
            current["res"].append(number_of(words[3], where))
        elif head.startswith("*") and section not in ("net", "conn", "cap", "res"):
            continue
        else:
            raise MeasureError(f"{where}: not understood")
    if current is not None:
        raise MeasureError(f"{path}: the last net has no *END")
    if set(units) != {"*C_UNIT", "*R_UNIT"}:
        raise MeasureError(f"{path}: no *C_UNIT or *R_UNIT")
    if not nets:
        raise MeasureError(f"{path}: no nets")

    # Every node belongs to one net: a pin through the net that connects it, a subnode by its prefix.
    def net_name(key):
        return names.get(key, key) if key.startswith("*") else unescape(key)

    owner = {}
    for key, net in nets.items():
        for pin in net["pins"]:
            owner[pin] = key
        owner[key] = key

    def node_net(node, where):
        if node in owner:
            return owner[node]
        prefix = node.split(":")[0]
        if prefix in nets:
            return prefix
        raise MeasureError(f"{where}: node {node} belongs to no net")

    farad = units["*C_UNIT"]
    ohm = units["*R_UNIT"]
    ground = {}
    resistance = {}
    halves = {}
    for key, net in nets.items():
        name = net_name(key)
        where = f"{path}: net {name}"
        ground[name] = 0.0
        coupled = 0.0
        for nodes, value in net["cap"]:
            for node in nodes:
                node_net(node, where)
            if len(nodes) == 1:
                ground[name] += value * farad
                continue
            ends = [node_net(node, where) for node in nodes]
            if key not in ends:
                raise MeasureError(f"{where}: a coupling capacitor between two other nets")
            other = net_name(ends[1] if ends[0] == key else ends[0])
            coupled += value
            if other != name and value > 0:
                halves.setdefault((name, other), 0.0)
                halves[(name, other)] += value * farad
        resistance[name] = sum(net["res"]) * ohm
        if abs(ground[name] / farad + coupled - net["total"]) > 1e-3 * net["total"] + 1e-9:
            raise MeasureError(f"{where}: capacitors add up to {ground[name] / farad + coupled:g}, "
                               f"not its total {net['total']:g}")

    # Each coupling capacitor is listed under both of its nets.
    coupling = {}
    for (first, second), value in halves.items():
        back = halves.get((second, first))
        if back is None or abs(back - value) > 1e-3 * value:
            raise MeasureError(f"{path}: coupling between {first} and {second} is not listed under both nets")
        coupling[tuple(sorted((first, second)))] = value
    return Parasitics(ground, resistance, coupling)


def number_of(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: {text} is not a number") from None
    if not value >= 0:
        raise MeasureError(f"{where}: {text} is negative")
    return value


# SPICE

def spice_name(name, taken):
    base = re.sub(r"\W", "_", name)
    candidate = base
    count = 1
    while candidate.lower() in taken:
        count += 1
        candidate = f"{base}_{count}"
    taken.add(candidate.lower())
    return candidate


def write_spice(netlist, parasitics, cells, path, sources=()):
    """Writes the module as one subcircuit and returns what it holds and what it left out."""
    taken = {supply.lower() for supply in SUPPLIES}
    node = {supply: supply for supply in SUPPLIES}
    for port, _ in netlist.ports:
        node[port] = spice_name(port, taken)

    def node_of(net):
        if net not in node:
            node[net] = spice_name(net, taken)
        return node[net]

    lines = []
    left_out = {}
    used = {}
    floating = 0
    instance_names = set()
    for name, cell, pins in netlist.instances:
        if EMPTY_CELL.match(cell):
            left_out[cell] = left_out.get(cell, 0) + 1
            continue
        if cell not in cells:
            raise MeasureError(f"instance {name} is a {cell}, which has no transistor netlist in the kit")
        order = cells[cell]
        unknown = set(pins) - set(order)
        if unknown:
            raise MeasureError(f"instance {name} ({cell}) has no pin {', '.join(sorted(unknown))}")
        connections = []
        for pin in order:
            if pin in SUPPLIES:
                connections.append(pin)
            elif pins.get(pin) is not None:
                connections.append(node_of(pins[pin]))
            elif pin in OPEN_OUTPUTS:
                floating += 1
                connections.append(node_of(f"open_{name}_{pin}"))
            else:
                raise MeasureError(f"input {pin} of instance {name} ({cell}) is not connected")
        used[cell] = used.get(cell, 0) + 1
        lines.append(f"X{spice_name(name, instance_names)} {' '.join(connections)} {cell}")

    # Nets and parasitics must describe the same design.
    wired = {net for _, _, pins in netlist.instances for net in pins.values() if net and net not in SUPPLIES}
    wired |= {port for port, _ in netlist.ports}
    missing = sorted(wired - set(parasitics.ground))
    if missing:
        raise MeasureError(f"no parasitics for {len(missing)} nets, first {missing[0]}")
    strange = sorted(set(parasitics.ground) - wired)
    if strange:
        raise MeasureError(f"parasitics for {len(strange)} nets that the netlist does not have, first {strange[0]}")

    lines.append("* wire capacitance to ground")
    for index, net in enumerate(sorted(parasitics.ground)):
        if parasitics.ground[net] > 0:
            lines.append(f"Cg{index} {node_of(net)} VSS {parasitics.ground[net]:.6g}")
    lines.append("* coupling between nets")
    for index, ((first, second), value) in enumerate(sorted(parasitics.coupling.items())):
        lines.append(f"Cc{index} {node_of(first)} {node_of(second)} {value:.6g}")

    ports = [node[port] for port, _ in netlist.ports] + list(SUPPLIES)
    header = [f"* {netlist.module} as the kit's transistor netlists with lumped routed capacitance",
              f"* generated by meas/gate_spice.py from {', '.join(str(source) for source in sources)}"]
    if left_out:
        header.append("* left out (no logic): " + ", ".join(f"{count} {cell}" for cell, count in sorted(left_out.items())))
    text = header + [f".subckt {netlist.module} {' '.join(ports)}"] + lines + [".ends", ""]
    Path(path).write_text("\n".join(text))
    return {"ports": ports, "nodes": node, "cells": used, "left_out": left_out, "open_pins": floating,
            "ground_f": sum(parasitics.ground.values()), "coupling_f": sum(parasitics.coupling.values()),
            "max_resistance_ohm": max(parasitics.resistance.values(), default=0.0)}


def convert(verilog, spef, library, out):
    netlist = read_verilog(verilog)
    parasitics = read_spef(spef)
    cells = read_cells(library)
    return write_spice(netlist, parasitics, cells, out, sources=(Path(verilog).name, Path(spef).name))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("verilog")
    parser.add_argument("spef")
    parser.add_argument("library")
    parser.add_argument("out")
    arguments = parser.parse_args()
    summary = convert(arguments.verilog, arguments.spef, arguments.library, arguments.out)
    instances = sum(summary["cells"].values())
    print(f"{instances} instances, {summary['ground_f'] * 1e15:.1f} fF to ground, "
          f"{summary['coupling_f'] * 1e15:.1f} fF of coupling")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        sys.exit(1)
