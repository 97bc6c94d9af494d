import argparse
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
RESISTORS = {"rsil", "rppd", "rhigh"}
TRANSISTORS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}
SUMMED = ("ad", "as", "pd", "ps")
KEPT_SHARE = 0.5
LONGEST = 20


class NetlistError(Exception):
    pass


def value(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise NetlistError(f"{text!r} is not a number")
    number, suffix = match.groups()
    return float(number) * SCALE.get(suffix, 1.0)


def length(metres):
    return f"{metres * 1e6:.6g}u"


def area(square_metres):
    return f"{square_metres * 1e12:.6g}p"


class Netlist:
    def __init__(self, text):
        self.comments, self.name, self.ports = [], None, []
        self.devices, self.capacitors, self.resistors = [], [], []
        ended = False
        for number, line in self.joined(text):
            words = line.split()
            head = words[0].lower()
            if head.startswith("*"):
                if self.name is None:
                    self.comments.append(line)
            elif head == ".subckt":
                if self.name is not None or len(words) < 2:
                    raise NetlistError(f"line {number}: a second or empty .subckt")
                self.name, self.ports = words[1], words[2:]
            elif head == ".ends":
                ended = True
            elif self.name is None or ended:
                raise NetlistError(f"line {number}: outside the subcircuit")
            elif head.startswith("x"):
                self.devices.append(self.device(number, words))
            elif head.startswith("c") and len(words) == 4:
                self.capacitors.append((words[1], words[2], value(words[3])))
            elif head.startswith("r") and len(words) == 4:
                self.resistors.append((words[0], words[1], words[2], value(words[3])))
            else:
                raise NetlistError(f"line {number}: not understood: {line}")
        if self.name is None or not ended:
            raise NetlistError("no complete .subckt ... .ends")

    @staticmethod
    def joined(text):
        lines = []
        for number, line in enumerate(text.splitlines(), 1):
            if line.startswith("+") and lines:
                lines[-1][1] += " " + line[1:]
            elif line.strip():
                lines.append([number, line.strip()])
        return lines

    @staticmethod
    def device(number, words):
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 3 or any("=" not in word for word in words[len(positional) + 1:]):
            raise NetlistError(f"line {number}: a device needs nodes, a model and then parameters")
        parameters = dict(word.lower().split("=", 1) for word in words[len(positional) + 1:])
        return {"name": words[0], "nodes": positional[:-1], "model": positional[-1].lower(), "parameters": parameters}


# SERIES RESISTORS
def chains(netlist):
    """Resistor chains through nodes that nothing else touches, each as (devices, nodes)."""
    uses = {}
    for index, device in enumerate(netlist.devices):
        for position, node in enumerate(device["nodes"]):
            uses.setdefault(node, []).append((index, position))

    def signature(device):
        parameters = {key: text for key, text in device["parameters"].items() if key != "b"}
        return device["model"], device["nodes"][2:], sorted(parameters.items())

    def inner(node):
        touching = uses.get(node, [])
        if node in netlist.ports or len(touching) != 2:
            return False
        first, second = (netlist.devices[index] for index, _ in touching)
        return (all(netlist.devices[index]["model"] in RESISTORS and position < 2 for index, position in touching)
                and touching[0][0] != touching[1][0] and signature(first) == signature(second))

    def other(index, node):
        return next(i for i, _ in uses[node] if i != index)

    found, seen = [], set()
    for start, device in enumerate(netlist.devices):
        if device["model"] not in RESISTORS or start in seen:
            continue
        # walk to one end, then collect the chain from there
        index, node = start, device["nodes"][0]
        steps = 0
        while inner(node):
            index = other(index, node)
            node = next(n for n in netlist.devices[index]["nodes"][:2] if n != node)
            steps += 1
            if index == start or steps > len(netlist.devices):
                raise NetlistError(f"{device['name']} lies in a closed loop of resistors")
        members, nodes = [], [node]
        while True:
            members.append(index)
            node = next((n for n in netlist.devices[index]["nodes"][:2] if n != nodes[-1]), nodes[-1])
            nodes.append(node)
            if not inner(node):
                break
            index = other(index, node)
        seen.update(members)
        found.append((members, nodes))
    return found


def sections(segments, longest):
    """Indices of the chain's nodes that stay: its ends, and cuts that keep each piece within longest."""
    total = sum(segments)
    pieces = -(-total // longest)
    done, cuts = 0, [0]
    for node, count in enumerate(segments[:-1], 1):
        done += count
        if len(cuts) < pieces and done >= len(cuts) * total / pieces:
            cuts.append(node)
    return cuts + [len(segments)]


def merge_series(netlist, longest, shortest=2):
    """Each chain of shortest segments or more in pieces of at most longest; returns each removed node's share at either end."""
    shares, merged, replaced = {}, {}, set()
    for members, nodes in chains(netlist):
        if len(members) < max(shortest, 2):
            continue
        segments = [int(value(netlist.devices[i]["parameters"].get("b", "0"))) + 1 for i in members]
        cuts = sections(segments, longest)
        for start, stop in zip(cuts, cuts[1:]):
            total = sum(segments[start:stop])
            done = 0
            for node, count in zip(nodes[start + 1:stop], segments[start:stop]):
                done += count
                shares[node] = [(nodes[start], 1 - done / total), (nodes[stop], done / total)]
            first = netlist.devices[members[start]]
            parameters = dict(first["parameters"])
            parameters["b"] = str(total - 1)
            merged[members[start]] = {"name": first["name"], "nodes": [nodes[start], nodes[stop]] + first["nodes"][2:],
                                      "model": first["model"], "parameters": parameters}
        replaced.update(members)
    devices = []
    for index, device in enumerate(netlist.devices):
        if index in merged:
            devices.append(merged[index])
        elif index not in replaced:
            devices.append(device)
    netlist.devices = devices
    return shares


# PARALLEL FINGERS
def merge_parallel(netlist):
    groups, order = {}, []
    for device in netlist.devices:
        if device["model"] not in TRANSISTORS:
            order.append(device)
            continue
        drain, gate, source, bulk = device["nodes"]
        parameters = dict(device["parameters"])
        if drain > source:
            drain, source = source, drain
            for a, b in (("ad", "as"), ("pd", "ps")):
                if a in parameters or b in parameters:
                    parameters[a], parameters[b] = parameters.get(b, "0"), parameters.get(a, "0")
        fingers = int(value(parameters.pop("ng", "1")))
        finger_width = value(parameters["w"]) / fingers
        fixed = sorted((key, text) for key, text in parameters.items() if key not in SUMMED and key != "w")
        key = (device["model"], drain, gate, source, bulk, round(finger_width * 1e9), tuple(fixed))
        if key not in groups:
            groups[key] = {"name": device["name"], "nodes": [drain, gate, source, bulk], "model": device["model"],
                           "fingers": 0, "fixed": dict(fixed), "sums": dict.fromkeys(SUMMED, 0.0), "width": 0.0}
            order.append(groups[key])
        group = groups[key]
        group["fingers"] += fingers
        group["width"] += value(parameters["w"])
        for name in SUMMED:
            group["sums"][name] += value(parameters.get(name, "0"))

    devices = []
    for item in order:
        if "fingers" not in item:
            devices.append(item)
            continue
        parameters = {"w": length(item["width"]), **item["fixed"], "ng": str(item["fingers"])}
        for name in SUMMED:
            parameters[name] = area(item["sums"][name]) if name.startswith("a") else length(item["sums"][name])
        devices.append({"name": item["name"], "nodes": item["nodes"], "model": item["model"], "parameters": parameters})
    netlist.devices = devices


# CAPACITANCE
def move_capacitors(netlist, shares):
    """Each capacitor on a removed node goes to the chain's ends by the node's share."""
    kept = {}
    for node1, node2, farads in netlist.capacitors:
        for end1, share1 in shares.get(node1, [(node1, 1.0)]):
            for end2, share2 in shares.get(node2, [(node2, 1.0)]):
                if end1 == end2:
                    continue
                pair = tuple(sorted((end1, end2)))
                kept[pair] = kept.get(pair, 0.0) + farads * share1 * share2
    before = sum(farads for _, _, farads in netlist.capacitors)
    after = sum(kept.values())
    if before > 0 and after < KEPT_SHARE * before:
        raise NetlistError(f"only {after / before:.0%} of the capacitance would be kept")
    netlist.capacitors = [(node1, node2, farads) for (node1, node2), farads in kept.items()]
    netlist.resistors = [item for item in netlist.resistors if item[1] not in shares and item[2] not in shares]
    return before, after


def merge(text, longest=LONGEST, shortest=2):
    if longest < 1:
        raise NetlistError("a piece needs at least one segment")
    netlist = Netlist(text)
    devices_before, capacitors_before = len(netlist.devices), len(netlist.capacitors)
    shares = merge_series(netlist, longest, shortest)
    merge_parallel(netlist)
    farads_before, farads_after = move_capacitors(netlist, shares)

    lines = netlist.comments + ["* series resistors and parallel fingers merged by layout/merge_extracted.py",
                                f".subckt {netlist.name} {' '.join(netlist.ports)}"]
    for device in netlist.devices:
        parameters = " ".join(f"{key}={text}" for key, text in device["parameters"].items())
        lines.append(f"{device['name']} {' '.join(device['nodes'])} {device['model']} {parameters}")
    for k, (node1, node2, farads) in enumerate(netlist.capacitors):
        lines.append(f"C{k} {node1} {node2} {farads:.6g}")
    for name, node1, node2, ohms in netlist.resistors:
        lines.append(f"{name} {node1} {node2} {ohms:.6g}")
    lines.append(f".ends {netlist.name}")
    summary = (f"{netlist.name}: {devices_before} devices to {len(netlist.devices)}, {capacitors_before} capacitors "
               f"to {len(netlist.capacitors)}, {farads_after * 1e15:.0f} of {farads_before * 1e15:.0f} fF kept")
    return "\n".join(lines) + "\n", summary


def main():
    parser = argparse.ArgumentParser(description="Merge series resistor segments and parallel fingers of an "
                                                 "extracted netlist, keeping its capacitance.")
    parser.add_argument("extracted", type=Path)
    parser.add_argument("merged", type=Path)
    parser.add_argument("--longest", type=int, default=LONGEST, help="most segments in one merged resistor")
    parser.add_argument("--shortest", type=int, default=2, help="fewest segments in a chain that is merged")
    arguments = parser.parse_args()
    try:
        text, summary = merge(arguments.extracted.read_text(), arguments.longest, arguments.shortest)
    except (OSError, NetlistError) as error:
        sys.exit(f"{arguments.extracted}: {error}")
    arguments.merged.parent.mkdir(parents=True, exist_ok=True)
    arguments.merged.write_text(text)
    print(summary)


if __name__ == "__main__":
    main()
