import argparse
import os
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from meas import gate_spice
from meas.wave import MeasureError, column, crossings, load, report

ROOT = Path(__file__).resolve().parent.parent
SDC = ROOT / "flow/petal_cal.sdc"
RTL = ROOT / "rtl/petal_cal.sv"
BENCH = ROOT / "tests/logic/petal_cal_pattern_tb.sv"

VDDL = 1.08
TEMP = -40
CORNER = "mos_ss"

INPUTS = ("clk", "rst_n", "cmp", "rd_clamp", "rd_sample")
OUTPUTS = ("clamp", "sample", "swap", "cmpclk", "trim[5]", "trim[4]", "trim[3]", "trim[2]", "trim[1]", "trim[0]",
           "cal_done", "cal_sat")

# The SDC counts port budgets from the flops' mean clock arrival and the run from the clk pin, so every
# input arrives this much later. The run fails if the tree's latency is larger.
TREE_NS = 2.0

SAMPLE_NS = 0.5     # before the next edge
EDGE_NS = 0.1       # input sources, ahead of the SDC's driving cell
STEP_NS = 2.0
LONGEST_NS = 20.0  # step between edges


# SDC BUDGETS

@dataclass
class Budget:
    period_ns: float     # the SDC's period, shortened by its late derate
    cmp_ns: float
    read_ns: float
    output_ns: float
    load_f: float
    driver: str


def read_sdc(path=SDC):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such SDC")
    text = path.read_text()

    def find(pattern, what):
        match = re.search(pattern, text, re.M)
        if match is None:
            raise MeasureError(f"{path}: no {what}")
        return match.group(1)

    period = float(find(r"^create_clock .*-period\s+([\d.]+)", "clock period"))
    late = float(find(r"^set_timing_derate\s+-late\s+([\d.]+)", "late derate"))
    return Budget(period_ns=period * (2 - late),
                  cmp_ns=float(find(r"^set_input_delay .*-max\s+([\d.]+)\s+\[get_ports cmp\]", "cmp arrival")),
                  read_ns=float(find(r"^set_input_delay .*-max\s+([\d.]+)\s+\[get_ports \{rd_clamp rd_sample\}\]",
                                     "rd_clamp and rd_sample arrival")),
                  output_ns=float(find(r"^set_output_delay .*-max\s+([\d.]+)\s+\[all_outputs\]", "output delay")),
                  load_f=float(find(r"^set_load\s+([\d.]+)\s+\[all_outputs\]", "output load")) * 1e-12,
                  driver=find(r"^set_driving_cell\s+-lib_cell\s+(\S+)", "driving cell"))


# PATTERN

@dataclass
class Pattern:
    events: list = field(default_factory=list)     # (ns, input, level)
    samples: list = field(default_factory=list)    # ns, just before each edge
    expected: list = field(default_factory=list)   # (edge index, output, level) once that edge has passed
    stop_ns: float = 0.0


def strobe_levels(code_a, code_b):
    """cmp at the twelve strobes that bring petal_cal to the two run codes (run B reads it swapped)."""
    levels = [0 if code_a >> bit & 1 else 1 for bit in range(5, -1, -1)]
    levels += [1 if code_b >> bit & 1 else 0 for bit in range(5, -1, -1)]
    return levels


def build_pattern(budget, runs=((0, 0), (36, 31)), reads=1):
    """Calibrations from a reset each, with given run codes, each followed by read passes."""
    period = budget.period_ns
    pattern = Pattern()

    def edge(index):
        return (index + 1) * period

    def at(time, name, level):
        pattern.events.append((round(time, 3), name, level))

    for name in INPUTS:
        at(0.0, name, 1 if name == "rst_n" else 0)
    at(10.0, "rst_n", 0)
    at(period / 2, "rst_n", 1)
    first = 0
    marks = []
    for code_a, code_b in runs:
        if marks:
            at(edge(first) + period / 2, "rst_n", 0)
            at(edge(first + 1) + period / 2, "rst_n", 1)
            first += 2

        # The synchroniser lets go at the second edge after the release, and the step is s after edge start + s.
        start = first + 1
        for index, level in enumerate(strobe_levels(code_a, code_b)):
            at(edge(start + 5 + 2 * index) + budget.cmp_ns + TREE_NS, "cmp", level)
        done = start + 28
        final = (code_a + code_b + 1) // 2
        saturated = int(code_a in (0, 63) or code_b in (0, 63))
        marks.append((done, final, saturated))

        read = done
        for _ in range(reads):
            at(edge(read) + budget.read_ns + TREE_NS, "rd_clamp", 1)
            at(edge(read + 1) + budget.read_ns + TREE_NS, "rd_clamp", 0)
            at(edge(read + 1) + budget.read_ns + TREE_NS, "rd_sample", 1)
            at(edge(read + 2) + budget.read_ns + TREE_NS, "rd_sample", 0)
            read += 3
        first = read
    last = first

    # Clock from edge 0 to the last, sampled before every edge after the first
    for index in range(last + 1):
        at(edge(index), "clk", 1)
        at(edge(index) + period / 2, "clk", 0)
    for index in range(1, last + 1):
        pattern.samples.append(round(edge(index) - SAMPLE_NS, 3))
    for done, final, saturated in marks:
        pattern.expected += [(done, "cal_done", 1), (done, "cal_sat", saturated)]
        pattern.expected += [(done, f"trim[{bit}]", final >> bit & 1) for bit in range(6)]
    pattern.events.sort(key=lambda event: event[0])
    pattern.stop_ns = edge(last) + period / 4
    return pattern


def write_events(pattern, path):
    lines = [f"{time:.3f} {name} {level}" for time, name, level in pattern.events]
    lines += [f"{time:.3f} sample {index}" for index, time in enumerate(pattern.samples)]
    lines.sort(key=lambda line: float(line.split()[0]))
    Path(path).write_text("\n".join(lines) + "\n")


# RTL RUN

def run_rtl(pattern, folder):
    events = folder / "events.txt"
    write_events(pattern, events)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(folder / "pattern_tb.vvp"), str(BENCH), str(RTL)],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise MeasureError(f"Icarus build failed: {build.stderr.strip()}")
    run = subprocess.run(["vvp", "-n", str(folder / "pattern_tb.vvp"), f"+events={events}"],
                         capture_output=True, text=True, cwd=folder)
    (folder / "rtl.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise MeasureError(f"the RTL run failed, see {folder / 'rtl.log'}")
    return read_rtl(run.stdout, len(pattern.samples))


def read_rtl(text, count):
    """Output levels at each sample, in the order of OUTPUTS."""
    rows = {}
    ended = False
    for line in text.splitlines():
        if line.startswith("sample "):
            match = re.fullmatch(r"sample (\d+) ([01]{%d})" % len(OUTPUTS), line.strip())
            if match is None:
                raise MeasureError(f"RTL sample not understood: '{line}'")
            rows[int(match.group(1))] = [int(level) for level in match.group(2)]
        elif line.startswith("end of pattern"):
            ended = True
    if not ended:
        raise MeasureError("the RTL run did not reach the end of its pattern")
    if sorted(rows) != list(range(count)):
        raise MeasureError(f"the RTL run printed {len(rows)} samples, expected {count}")
    return np.array([rows[index] for index in range(count)], dtype=int)


def check_pattern(pattern, levels):
    """The pattern must reach its codes and move every output both ways in the RTL."""
    for sample, name, level in pattern.expected:
        found = levels[sample, OUTPUTS.index(name)]
        if found != level:
            raise MeasureError(f"the pattern leaves {name} at {found} after edge {sample}, expected {level}")
    for index, name in enumerate(OUTPUTS):
        steps = np.diff(levels[:, index])
        if not (np.any(steps > 0) and np.any(steps < 0)):
            raise MeasureError(f"the pattern never moves {name} both ways")


# TRANSISTOR RUN

def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MeasureError("PDK_ROOT is not set")
    path = Path(root) / "ihp-sg13g2"
    if not path.is_dir():
        raise MeasureError(f"{path}: no such kit")
    return path


def pwl(events, name):
    points = []
    for time, event, level in events:
        if event != name:
            continue
        volts = level * VDDL
        if points:
            points.append(f"{time:.3f}n {points[-1].split()[1]}")
            points.append(f"{time + EDGE_NS:.3f}n {volts:g}")
        else:
            points.append(f"{time:.3f}n {volts:g}")
    return " ".join(points)


def write_deck(pattern, budget, summary, cells, saved, folder, library):
    models = kit() / "libs.tech/ngspice/models"
    nodes = summary["nodes"]
    driver = cells.get(budget.driver)
    if driver is None:
        raise MeasureError(f"the driving cell {budget.driver} has no transistor netlist")
    lines = [f"* petal_cal routed, {CORNER}, vddl {VDDL} V, {TEMP} C, {budget.period_ns:g} ns clock",
             f".lib {models}/cornerMOSlv.lib {CORNER}",
             f".include {library}",
             ".include petal_cal.spice",
             f".temp {TEMP}",
             ".options klu method=gear rshunt=1e12",
             "",
             f"vddl vddl 0 {VDDL}"]

    lines.append("* inputs through the driving cell")
    for name in INPUTS:
        lines.append(f"v{name} {name}_src 0 pwl({pwl(pattern.events, name)})")
        pins = {"A": f"{name}_src", "VDD": "vddl", "VSS": "0"}
        output = [pin for pin in driver if pin not in pins]
        if len(output) != 1:
            raise MeasureError(f"{budget.driver} is not a buffer")
        pins[output[0]] = nodes[name]
        lines.append(f"xdrive_{name} {' '.join(pins[pin] for pin in driver)} {budget.driver}")

    lines.append("* output loads")
    for name in OUTPUTS:
        lines.append(f"cload_{nodes[name]} {nodes[name]} 0 {budget.load_f:g}")
    ports = ["vddl" if port == "VDD" else "0" if port == "VSS" else port for port in summary["ports"]]
    lines.append(f"xdut {' '.join(ports)} petal_cal")

    vectors = " ".join(f"v({node})" for node in saved)
    lines += ["",
              f".tran {STEP_NS}n {pattern.stop_ns:.3f}n 0 {LONGEST_NS}n",
              f".save {vectors}",
              ".control",
              "set wr_vecnames",
              "set wr_singlescale",
              "run",
              f"wrdata cold.txt {vectors}",
              ".endc",
              ".end",
              ""]
    (folder / "cold.spice").write_text("\n".join(lines))
    osdi = kit() / "libs.tech/ngspice/osdi"
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                       + "".join(f"osdi {osdi}/{name}.osdi\n" for name in ("psp103", "psp103_nqs")))


def run_spice(folder, stop_ns):
    data = folder / "cold.txt"
    data.unlink(missing_ok=True)
    run = subprocess.run(["ngspice", "-b", "-o", "ngspice.log", "cold.spice"], cwd=folder,
                         capture_output=True, text=True)
    log = folder / "ngspice.log"
    text = log.read_text() if log.is_file() else ""
    errors = [line for line in text.splitlines() if re.search(r"\berror\b|warning: model issue", line, re.I)]
    if run.returncode != 0 or errors or not data.is_file():
        first = errors[0] if errors else run.stderr.strip()[:200]
        raise MeasureError(f"ngspice failed (exit {run.returncode}): {first}; see {log}")
    columns = load(data)
    if columns["time"][-1] < stop_ns * 1e-9 * (1 - 1e-6):
        raise MeasureError(f"ngspice stopped at {columns['time'][-1]:g} s, before {stop_ns:g} ns")
    return columns


# COMPARISON

def sample_levels(time, columns, nodes, samples_ns):
    at = np.array(samples_ns) * 1e-9
    levels = [np.interp(at, time, column(columns, nodes[name])) > VDDL / 2 for name in OUTPUTS]
    return np.column_stack(levels).astype(int)


def latest_edges(time, clock, reset, outputs):
    """Each output's latest crossing of vddl/2 after the last clock rise, over cycles with reset released."""
    rises = crossings(time, clock, VDDL / 2, +1)
    if len(rises) < 2:
        raise MeasureError("fewer than two clock edges in the run")
    low = time[reset < VDDL / 2]
    latest = {}
    for name, value in outputs.items():
        for edge in np.concatenate([crossings(time, value, VDDL / 2, +1), crossings(time, value, VDDL / 2, -1)]):
            before = rises[rises <= edge]
            if len(before) == 0:
                continue
            start = before[-1]
            later = rises[rises > start]
            stop = later[0] if len(later) else time[-1]
            if np.any((low >= start) & (low <= stop)):
                continue
            delay = edge - start
            if name not in latest or delay > latest[name][0]:
                latest[name] = (delay, start)
    if not latest:
        raise MeasureError("no output moved in a cycle with reset released")
    return latest


def latest(edges):
    """The output with the latest edge, its delay and the clock edge before it."""
    name = max(edges, key=lambda key: edges[key][0])
    return name, *edges[name]


def tree_latency(time, clock, leaves):
    """Mean clock arrival at the flops after the clk pin: leaves maps each clock net's vector to its flops."""
    rises = crossings(time, clock, VDDL / 2, +1)
    total = 0.0
    count = 0
    for value, flops in leaves:
        arrivals = crossings(time, value, VDDL / 2, +1)
        if len(arrivals) != len(rises):
            raise MeasureError(f"a clock net rose {len(arrivals)} times against {len(rises)} clock edges")
        total += flops * float(np.mean(arrivals - rises))
        count += flops
    if count == 0:
        raise MeasureError("no flops on the clock")
    return total / count


def compare(rtl, transistor):
    if rtl.shape != transistor.shape:
        raise MeasureError(f"{rtl.shape[0]} RTL samples against {transistor.shape[0]} transistor samples")
    return int(np.sum(rtl != transistor))


# MAIN

def check(results, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    budget = read_sdc()
    pattern = build_pattern(budget)
    rtl = run_rtl(pattern, folder)
    check_pattern(pattern, rtl)

    library = kit() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    netlist = gate_spice.read_verilog(results / "6_final.v")
    parasitics = gate_spice.read_spef(results / "6_final.spef")
    cells = gate_spice.read_cells(library)
    summary = gate_spice.write_spice(netlist, parasitics, cells, folder / "petal_cal.spice",
                                     sources=("6_final.v", "6_final.spef"))
    nodes = {name: summary["nodes"][name] for name in INPUTS + OUTPUTS}
    flops = {}
    for _, cell, pins in netlist.instances:
        if pins.get("CLK"):
            net = summary["nodes"][pins["CLK"]]
            flops[net] = flops.get(net, 0) + 1
    saved = [nodes["clk"], nodes["rst_n"]] + [nodes[name] for name in OUTPUTS] + [f"xdut.{net}" for net in flops]
    write_deck(pattern, budget, summary, cells, saved, folder, library)

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    columns = run_spice(folder, pattern.stop_ns)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    time = columns["time"]
    clock = column(columns, nodes["clk"])
    transistor = sample_levels(time, columns, nodes, pattern.samples)
    mismatches = compare(rtl, transistor)
    for index in np.argwhere(rtl != transistor)[:10]:
        print(f"mismatch before edge {index[0] + 1}: {OUTPUTS[index[1]]} {transistor[tuple(index)]}, "
              f"RTL {rtl[tuple(index)]}")
    outputs = {name: column(columns, nodes[name]) for name in OUTPUTS}
    edges = latest_edges(time, clock, column(columns, nodes["rst_n"]), outputs)
    name, delay, start = latest(edges)
    tree = tree_latency(time, clock, [(column(columns, f"xdut.{net}"), count) for net, count in flops.items()])
    if tree * 1e9 > TREE_NS:
        raise MeasureError(f"the clock tree's mean latency is {tree * 1e9:.2f} ns, over the {TREE_NS} ns by "
                           "which the inputs arrive late")
    left_out = ", ".join(f"{count} {cell}" for cell, count in sorted(summary["left_out"].items())) or "none"
    print(f"{sum(summary['cells'].values())} cells (left out without logic: {left_out}), "
          f"{summary['ground_f'] * 1e15:.1f} fF to ground, "
          f"{summary['coupling_f'] * 1e15:.1f} fF of coupling, largest net resistance "
          f"{summary['max_resistance_ohm']:.0f} ohm (left out), {len(pattern.samples)} edges of {budget.period_ns:g} ns")
    print(f"latest output edge: {name} at {delay * 1e9:.3f} ns after the edge at {start * 1e9:.1f} ns")
    print("latest edge of each output (ns): "
          + ", ".join(f"{output} {edges[output][0] * 1e9:.3f}" for output in OUTPUTS if output in edges))
    report(cold_mismatches=mismatches, cold_latest_ns=delay * 1e9, cold_tree_ns=tree * 1e9, cold_cpu_s=seconds)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("results", type=Path, help="the flow's results folder with 6_final.v and 6_final.spef")
    parser.add_argument("folder", type=Path, help="where the runs are written")
    arguments = parser.parse_args()
    check(arguments.results, arguments.folder)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"cold logic: {error}", file=sys.stderr)
        sys.exit(1)
