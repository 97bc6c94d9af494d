import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from merge_extracted import NetlistError, value

SUPPLIES = ("vss", "vdda", "vddl")
# Outputs of the up-shifters and the logic's own pins: every edge of theirs reaches what they couple to.
SWITCHING = re.compile(r"(b[0-5](_b)?|(clamp|sample|swap|clk)_hb?|clamp|sample|swap|cmpclk|t[0-5]|cmp|row_rst_n|row_sel)$")
INSIDE = "(inside)"
SECTION = "* WIRE LOADS"


def lines(text):
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            joined.append(line.strip())
    return joined


def subcircuits(text):
    """{name: (ports, [instance or device lines as word lists])}"""
    found, current = {}, None
    for line in lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif head == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def capacitors(text, name):
    """Capacitance between each pair of nodes of one extracted cell, in farads."""
    cells = subcircuits(text)
    if name not in cells:
        raise NetlistError(f"no .subckt {name}")
    pairs = defaultdict(float)
    for words in cells[name][1]:
        if words[0][0].lower() == "c":
            if len(words) != 4:
                raise NetlistError(f"{' '.join(words)}: a capacitor needs two nodes and a value")
            if words[1] != words[2]:
                pairs[tuple(sorted(words[1:3]))] += value(words[3])
    return pairs


def block(text, cell):
    """A block's ports and its own capacitance."""
    cells = subcircuits(text)
    if cell not in cells:
        raise NetlistError(f"no .subckt {cell}")
    return {"ports": cells[cell][0], "capacitors": capacitors(text, cell)}


def instances(schematic, top):
    """Each block instance of the top cell: (name, cell, {block port: top net}), and the top's nets."""
    cells = subcircuits(schematic)
    if top not in cells:
        raise NetlistError(f"the schematic has no .subckt {top}")
    ports, body = cells[top]
    nets, found = set(ports), []
    for words in body:
        positional = [word for word in words if "=" not in word]
        nets.update(positional[1:-1])
        if words[0][0].lower() == "x" and positional[-1].startswith("petal_") and positional[-1] != "petal_wire":
            found.append((words[0], positional[-1], positional[1:-1]))
    return found, nets


def top_wiring(macro, blocks, placed, nets):
    """The macro's capacitance less each block's own, between the top's nets. A block's inner node
    counts as INSIDE, and the supplies as vss."""

    def net(name):
        return "vss" if name in SUPPLIES else name if name in nets else INSIDE

    wiring = defaultdict(float)
    for (a, b), value in macro.items():
        pair = tuple(sorted((net(a), net(b))))
        if pair[0] != pair[1]:
            wiring[pair] += value
    for instance, cell, connections in placed:
        ports = dict(zip(blocks[cell]["ports"], connections))
        for (a, b), value in blocks[cell]["capacitors"].items():
            pair = tuple(sorted((net(ports[a]) if a in ports else INSIDE, net(ports[b]) if b in ports else INSIDE)))
            if pair[0] != pair[1]:
                wiring[pair] -= value
    return wiring


def loads(wiring, coupling_floor, switching_floor):
    """Per net, its load to vss (supplies and block insides) and its couplings worth keeping."""
    grounded, coupled = defaultdict(float), {}
    for (a, b), value in wiring.items():
        if INSIDE in (a, b) or "vss" in (a, b):
            net = b if a in (INSIDE, "vss") else a
            if net not in (INSIDE, "vss"):
                grounded[net] += value
            continue
        both = bool(SWITCHING.match(a)) and bool(SWITCHING.match(b))
        floor = switching_floor if both else coupling_floor
        if value >= floor:
            coupled[(a, b)] = value
        else:
            # too small to keep apart: half to each side's load
            grounded[a] += value / 2
            grounded[b] += value / 2
    return grounded, coupled


def spice(grounded, coupled, floor):
    out = []
    for net in sorted(grounded):
        if grounded[net] >= floor:
            out.append(f"xw_{net} {net} vss petal_wire c={grounded[net] * 1e15:.2f}f")
    for (a, b) in sorted(coupled):
        out.append(f"xw_{a}_{b} {a} {b} petal_wire c={coupled[(a, b)] * 1e15:.3f}f")
    return out


def rewrite(schematic, top, body, build):
    """The schematic with its wire-load section, from SECTION to the top cell's .ends, made anew."""
    head = [SECTION,
            f"* Estimated from the drawn macro's extraction ({build}) by layout/wire_loads.py: the",
            "* macro's capacitance less what each block's own extraction holds. Couplings to a switching",
            "* line stay couplings, the rest goes to vss. For LVS petal_wire is empty, since the drawn",
            "* macro holds the wires themselves."]
    text = schematic.rstrip("\n").split("\n")
    ends = [i for i, line in enumerate(text) if line.strip().lower() == f".ends {top}".lower()]
    if len(ends) != 1:
        raise NetlistError(f"the schematic needs exactly one '.ends {top}'")
    starts = [i for i, line in enumerate(text) if line.strip() == SECTION]
    start = starts[0] if starts else ends[0]
    while start > 0 and not text[start - 1].strip():
        start -= 1
    return "\n".join(text[:start] + [""] + head + body + text[ends[0]:]) + "\n"


def main():
    parser = argparse.ArgumentParser(description="Wire loads of a macro's top-level nets from its extraction, "
                                                 "less what its blocks' own extractions hold.")
    parser.add_argument("macro", type=Path, help="Magic's flat extraction of the macro")
    parser.add_argument("schematic", type=Path, help="the macro's schematic")
    parser.add_argument("--blocks", type=Path, required=True, help="folder of the blocks' extractions, CELL.spice")
    parser.add_argument("--top", default="petal_channel")
    parser.add_argument("--coupling-floor", type=float, default=0.01e-15, help="smallest coupling kept, in F")
    parser.add_argument("--switching-floor", type=float, default=1e-15,
                        help="smallest coupling kept between two switching lines, in F")
    parser.add_argument("--ground-floor", type=float, default=0.1e-15, help="smallest load to vss written, in F")
    parser.add_argument("--write", metavar="BUILD", help="rewrite the schematic's wire-load section, naming the build "
                                                         "that the extraction came from")
    arguments = parser.parse_args()
    try:
        placed, nets = instances(arguments.schematic.read_text(), arguments.top)
        blocks = {cell: block((arguments.blocks / f"{cell}.spice").read_text(), cell) for _, cell, _ in placed}
        wiring = top_wiring(capacitors(arguments.macro.read_text(), arguments.top), blocks, placed, nets)
    except (OSError, NetlistError) as error:
        sys.exit(f"wire_loads: {error}")
    grounded, coupled = loads(wiring, arguments.coupling_floor, arguments.switching_floor)
    body = spice(grounded, coupled, arguments.ground_floor)
    for net in sorted(grounded):
        print(f"{net}: {grounded[net] * 1e15:.2f} fF to vss, {wiring.get(tuple(sorted((net, INSIDE))), 0) * 1e15:.2f} of it "
              "into blocks")
    if arguments.write:
        try:
            text = rewrite(arguments.schematic.read_text(), arguments.top, body, arguments.write)
        except NetlistError as error:
            sys.exit(f"wire_loads: {error}")
        arguments.schematic.write_text(text)
        print(f"wrote {len(body)} wire loads into {arguments.schematic}")
    else:
        print("\n".join(body))


if __name__ == "__main__":
    main()
