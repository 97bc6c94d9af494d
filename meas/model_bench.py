import argparse
import fcntl
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from meas import model_params as params
from meas.channel import measure as channel_measure
from meas.noise import double_sampling, integrated, spectrum
from meas.wave import MeasureError, column, load, report, run_folder

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
CHANNEL_DECK = ROOT / "benches" / "channel.spice"
MODEL = ROOT / "build" / "model" / "petal_run.vvp"
LOGIC = ROOT / "build" / "rtl" / "petal_cal.vvp"
LOCK = ROOT / "build" / ".model_bench.lock"

INCLUDE = re.compile(r"""(?im)^\s*\.include\s+["']?([^"'\s]+)["']?\s*$""")
ERRORS = re.compile(r"(?im)^.*(?:\berror\b|\bfatal\b|aborted|timestep too small|unable to open|could not find|"
                    r"unknown subckt|unknown model|mismatched xspice/co-simulator|no such vector|cannot open).*$")
# A deck that starts a .dc, .ac, .noise or .op analysis must find its operating point at DC. ngspice's
# transient fallback leaves slow nodes wherever its 10 us run ended.
FALLBACK = re.compile(r"(?im)^.*transient op started.*$")
SMALL_SIGNAL = re.compile(r"(?im)^\s*\.?(?:dc|ac|noise|op)\b")

# column timing of benches/read_cycle.inc
CLAMP_TO_SAMPLE = 600e-9
STROBE_PERIOD = 200e-9      # petal_cal strobes every other clock cycle
SETTLED = 800e-9            # end of each search in benches/model/comparator.spice
LIGHT = 0.95                # full-scale pd drop of the channel bench
LATCH_TURN_ON = 1.0         # fall of the pair's drains at which the NMOS latch takes over, about one threshold


class BenchError(Exception):
    pass


# DECK ASSEMBLY

def subcircuits(netlist):
    return {name.lower() for name in re.findall(r"(?im)^\s*\.subckt\s+(\S+)", netlist)}


def expand(path, cells, seen=()):
    """The deck's lines with its project includes inlined and those of cells that the netlist carries dropped."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchError(f"{path} includes itself")
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = []
    for line in path.read_text().split("\n"):
        found = INCLUDE.match(line)
        if not found or Path(found[1]).is_absolute():
            lines.append(line)
            continue
        target = (path.parent / found[1]).resolve()
        if target.parent == ROOT / "ip" and target.stem.lower() in cells:
            continue
        lines += expand(target, cells, (*seen, path))
    return lines


def assemble(deck, header, netlist, overrides=None):
    """Title, the corner's header, the netlist, then the deck's body with .param overrides before its .control."""
    cells = subcircuits(Path(netlist).read_text())
    title, *body = expand(deck, cells)
    extra = [f".param {name}={value:.9g}" for name, value in (overrides or {}).items()]
    if extra:
        place = next((index for index, line in enumerate(body) if line.strip().lower() in (".control", ".end")), None)
        if place is None:
            raise BenchError(f"{deck}: no .control or .end to put parameters before")
        body[place:place] = extra
    return "\n".join([title, Path(header).read_text().rstrip("\n"), f".include {netlist}", *body]) + "\n"


# SIMULATION

class Runner:
    def __init__(self, folder, header, netlist):
        self.folder, self.header, self.netlist = Path(folder), Path(header), Path(netlist)
        self.seconds = {}

    def run(self, name, text, timeout=1800):
        deck = self.folder / f"{name}.spice"
        deck.write_text(text)
        log = self.folder / f"{name}.log"
        before = cpu_seconds()
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  timeout=timeout, env=os.environ | {"OMP_NUM_THREADS": "1"})
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: ngspice ran out of its {timeout} s") from None
        self.seconds[name] = cpu_seconds() - before
        log.write_text(done.stdout + done.stderr)
        if done.returncode:
            raise BenchError(f"{name}: ngspice exited with {done.returncode}; see {log}")
        faults = [line.strip() for line in ERRORS.findall(done.stdout + done.stderr) if not benign(line)]
        if SMALL_SIGNAL.search(text):
            faults += [line.strip() for line in FALLBACK.findall(done.stdout + done.stderr)]
        if faults:
            raise BenchError(f"{name}: {faults[0]} (see {log})")
        return done.stdout

    def block(self, name, overrides=None, run=None):
        return self.run(run or name, assemble(DECKS / f"{name}.spice", self.header, self.netlist, overrides))


def benign(line):
    return bool(re.search(r"(?i)gmin stepping failed|source stepping failed|errors? in .* are ignored", line))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# BLOCK RUNS

def table_columns(path, name):
    columns = load(path)
    return columns["time"], column(columns, name)


def characterise(runner, light):
    folder = runner.folder
    found = {}

    runner.block("pixel_reset")
    columns = load(folder / "pixel_reset.txt")
    level = column(columns, "vddl")[-1] / 2
    found["pd_reset"], _ = params.level_at_edge(columns["time"], column(columns, "pd"), column(columns, "rd_sample"),
                                                level, -1)
    pd_reset = found["pd_reset"]

    runner.block("follower", {"pd_dark": pd_reset})
    sweep, follower = table_columns(folder / "follower_dc.txt", "lsf")
    follower_pd, follower_in = params.table(sweep, follower, pd_reset - 1.3, pd_reset + 0.05)
    found["follower"] = (follower_pd, follower_in)
    frequency, density = spectrum(load(folder / "follower_noise.txt"))
    transfer_frequency, transfer = table_columns(folder / "follower_cds.txt", "transfer")
    if len(transfer) != len(frequency) or not np.allclose(transfer_frequency, frequency, rtol=1e-6):
        raise BenchError("the follower's noise and the CDS transfer lie on different frequency grids")
    # what the hold node takes from the follower, sampled twice and shared out as two independent samples
    shaped = density * transfer / np.max(transfer)
    found["follower_noise"] = np.sqrt(integrated(frequency, shaped, double_sampling(CLAMP_TO_SAMPLE)) / 2)

    dark_in = np.interp(pd_reset, follower_pd, follower_in)
    light_in = np.interp(pd_reset - light, follower_pd, follower_in)
    runner.block("cds", {"in_low": light_in, "in_step": dark_in - light_in})
    columns = load(folder / "cds.txt")
    time = columns["time"]
    level = column(columns, "vddl")[-1] / 2
    clamp_opens = params.crossings_one(time, column(columns, "clamp"), level, -1)
    sample_opens = params.crossings_one(time, column(columns, "sample"), level, -1)
    # the clamp closing again kicks the input too, after the sample has opened
    step_at = [when for when, _ in params.step_edges(time, column(columns, "in"), 0.05)
               if clamp_opens < when < sample_opens]
    if len(step_at) != 1:
        raise BenchError(f"the CDS input steps {len(step_at)} times between the clamp's and the sample's opening")
    steps = params.cds_steps(time, column(columns, "hold"), column(columns, "in"), clamp_opens, step_at[0], sample_opens)
    found["cds_gain"], found["cds_clamp_step"], found["cds_sample_step"] = (steps["gain"], steps["clamp_step"],
                                                                           steps["sample_step"])

    for phase, name in ((1, "cds_noise_clamp"), (2, "cds_noise_hold")):
        runner.block("cds_noise", {"phase": phase}, name)
        found[name] = np.sqrt(integrated(*spectrum(load(folder / "cds_noise.txt"))))

    runner.block("buffer")
    vdd = float(os.environ["SIGNOFF_VDD"])
    hold, out = table_columns(folder / "buffer_dc.txt", "out")
    found["buffer"] = params.table(hold, out, 0.8, vdd - 0.5)
    code, out = table_columns(folder / "dac_dc.txt", "out")
    found["dac_shift"] = params.code_shifts(code, out, 64, 32)

    runner.block("hold_trim")
    columns = load(folder / "hold_trim.txt")
    found["hold_trim"] = params.bit_steps(columns["time"], column(columns, "hold"),
                                          [column(columns, f"t{bit}") for bit in range(6)],
                                          column(columns, "vddl")[-1] / 2)
    columns = load(folder / "buffer_step.txt")
    time, stimulus, out = columns["time"], column(columns, "step"), column(columns, "out")
    edges = params.step_edges(time, stimulus, 5e-3)
    if [round(size, 3) for _, size in edges] != [0.01, 0.5, -0.5]:
        raise BenchError(f"the buffer's steps are {[size for _, size in edges]}, not 10 mV, +0.5 V and -0.5 V")
    (small, _), (rise, _), (fall, _) = edges
    found["buffer_tau"] = params.settling_tau(time, out, small, rise - 1e-9)
    found["buffer_slew_rise"] = params.slew_rate(time, out, rise, fall - 1e-9)
    found["buffer_slew_fall"] = -params.slew_rate(time, out, fall, time[-1])

    runner.block("buffer_noise")
    found["buffer_noise"] = np.sqrt(integrated(*spectrum(load(folder / "buffer_noise.txt"))))

    runner.block("comparator")
    columns = load(folder / "comparator.txt")
    time, out = columns["time"], column(columns, "out")
    logic, analog = column(columns, "vddl")[-1] / 2, column(columns, "vdda")[-1] / 2
    swap = params.crossings_one(time, column(columns, "swap_src"), logic, +1)
    difference = column(columns, "difference")
    trip_low = params.trip_point(time, difference, out, logic, swap - SETTLED, swap)
    trip_high = params.trip_point(time, difference, out, logic, time[-1] - SETTLED, time[-1])
    found["cmp_offset"], found["cmp_residual"] = params.swap_offsets(trip_low, trip_high)
    settled = [(swap - SETTLED, swap), (time[-1] - SETTLED, time[-1])]
    delays = np.concatenate([params.decision_delays(time, column(columns, "clk_src"), out, logic, logic, start, stop,
                                                    STROBE_PERIOD) for start, stop in settled])
    found["cmp_delay"] = float(np.median(delays))
    integration = params.integration_time(time, column(columns, "clk"), column(columns, "xdut.dp"),
                                          column(columns, "xdut.dn"), analog, LATCH_TURN_ON, settled[0][0], time[-1])

    runner.block("comparator_noise")
    frequency, density = table_columns(folder / "comparator_noise.txt", "inoise_spectrum")
    found["cmp_noise"] = params.floor_noise(frequency, density, 1 / (2 * integration))
    return found


# PARAMETER FILE

SCALARS = ["pd_reset", "cds_gain", "cds_clamp_step", "cds_sample_step", "buffer_tau", "buffer_slew_rise",
           "buffer_slew_fall", "cmp_offset", "cmp_residual", "cmp_delay", "cmp_noise", "follower_noise",
           "cds_noise_clamp", "cds_noise_hold", "buffer_noise"]


def parameter_lines(found):
    lines = [f"pd_reset {found['pd_reset']:.9g}"]
    follower_pd, follower_in = found["follower"]
    lines.append(f"follower_points {len(follower_pd)}")
    lines += [f"follower_pd[{k}] {value:.9g}" for k, value in enumerate(follower_pd)]
    lines += [f"follower_in[{k}] {value:.9g}" for k, value in enumerate(follower_in)]
    buffer_hold, buffer_out = found["buffer"]
    lines.append(f"buffer_points {len(buffer_hold)}")
    lines += [f"buffer_hold[{k}] {value:.9g}" for k, value in enumerate(buffer_hold)]
    lines += [f"buffer_out[{k}] {value:.9g}" for k, value in enumerate(buffer_out)]
    lines += [f"dac_shift[{k}] {value:.9g}" for k, value in enumerate(found["dac_shift"])]
    lines += [f"hold_trim[{k}] {value:.9g}" for k, value in enumerate(found["hold_trim"])]
    for name in SCALARS[1:]:
        value = float(found[name])
        if not np.isfinite(value):
            raise BenchError(f"{name} is {value}")
        lines.append(f"{name} {value:.9g}")
    return lines


def write_parameters(path, found, corner, decks):
    heading = (f"# generated by meas/model_bench.py at corner {corner} from the block runs "
               f"{', '.join(decks)} in benches/model")
    Path(path).write_text("\n".join([heading, *parameter_lines(found)]) + "\n")


# TRANSISTOR CHANNEL

def channel_deck(runner):
    """benches/channel.spice as signoff would run it, through the full-scale read, with the logic linked in and pd
    and clamp saved."""
    text = link_logic(assemble(CHANNEL_DECK, runner.header, runner.netlist, {"reads": 4}), runner.folder)
    for command in ("save", "wrdata"):
        text = with_vectors(text, command, ["v(pd)", "v(clamp)"])
    return text


def link_logic(text, folder):
    """The deck with each d_cosim library under $ROOT linked into the run folder, as signoff does: ngspice
    lower-cases the paths in sim_args."""
    if not LOGIC.is_file():
        raise BenchError(f"{LOGIC} is missing")

    def link(match):
        place = Path(folder) / Path(match[1]).name.lower()
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(ROOT / match[1])
        return f'sim_args=["./{place.name}"'

    text = re.sub(r'sim_args=\["\$ROOT/([^"]+)"', link, text)
    if "$ROOT" in text:
        raise BenchError("the deck names $ROOT outside sim_args")
    return text


def with_vectors(text, command, vectors):
    """Adds vectors to the deck's one save or wrdata statement, continuation lines included."""
    lines = text.split("\n")
    starts = [index for index, line in enumerate(lines) if re.match(rf"(?i)^\s*{command}\s", line)]
    if len(starts) != 1:
        raise BenchError(f"the channel deck has {len(starts)} {command} lines where one is expected")
    start = end = starts[0]
    while end + 1 < len(lines) and lines[end + 1].startswith("+"):
        end += 1
    statement = " ".join(lines[start:end + 1]).lower()
    missing = [vector for vector in vectors if vector not in statement.split()]
    if missing:
        lines[start] += " " + " ".join(missing)
    return "\n".join(lines)


def chain(folder, skip=1):
    columns = load(folder / "channel.txt")
    figures = channel_measure(columns, skip)
    drop = params.pd_drop(columns, skip)
    if drop <= 0:
        raise BenchError(f"pd dropped by {drop:g} V in the full-scale read")
    return figures, drop, (figures["light_v"] - figures["dark_v"]) / drop


# MODEL

def build_model():
    LOCK.parent.mkdir(parents=True, exist_ok=True)
    with open(LOCK, "w") as lock:
        # corners run side by side and share one build
        fcntl.flock(lock, fcntl.LOCK_EX)
        for target in ("rtl", "model"):
            done = subprocess.run(["make", target], cwd=ROOT, capture_output=True, text=True)
            if done.returncode:
                raise BenchError(f"make {target} failed: {(done.stdout + done.stderr)[-2000:]}")
    if not MODEL.is_file():
        raise BenchError(f"make model left no {MODEL}")


def run_model(folder, name, arguments):
    before = cpu_seconds()
    done = subprocess.run(["vvp", "-n", str(MODEL), f"+params={folder / 'params.txt'}", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=1800)
    seconds = cpu_seconds() - before
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the model's {name} run exited with {done.returncode}; see {folder / name}.log")
    values = {}
    for line in done.stdout.split("\n"):
        words = line.split()
        if len(words) == 2 and re.fullmatch(r"\w+", words[0]):
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                pass
    return values, seconds


def need(values, names, run):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise BenchError(f"the model's {run} run printed no {', '.join(missing)}")
    return [values[name] for name in names]


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--skip", type=int, default=1, help="reads after cal_done that only set pd up")
    arguments = parser.parse_args()
    folder = run_folder()
    header, netlist = (Path(os.environ.get(name, "")) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no header or netlist at {path}; run this under signoff")
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    runner = Runner(folder, header, netlist)
    build_model()

    found = characterise(runner, LIGHT)
    blocks = list(runner.seconds)
    write_parameters(folder / "params.txt", found, corner, blocks)
    block_seconds = sum(runner.seconds.values())

    # chain = 0 (make model-records, with seeds) leaves out the whole-chain run and its comparison.
    with_chain = float(os.environ.get("SIGNOFF_CHAIN", "1")) != 0
    if with_chain:
        runner.run("channel", channel_deck(runner), timeout=3600)
        _, drop, gain_chain = chain(folder, arguments.skip)
    else:
        drop = LIGHT

    default, model_seconds = run_model(folder, "model_default", ["+noise=0", f"+light={drop:.9g}"])
    gain_model, code, resid_mv = need(default, ["gain", "code", "resid_mv"], "default")
    wide, _ = run_model(folder, "model_dr", ["+mode=dr"])
    dr_db, range_v, noise_uv = need(wide, ["dr_db", "range_v", "noise_uv"], "dr")
    settle, _ = run_model(folder, "model_settle", ["+mode=settle"])
    (t_settle_ns,) = need(settle, ["t_settle_ns"], "settle")
    if model_seconds <= 0:
        raise BenchError(f"a model run of {model_seconds:g} s")

    figures = dict(gain_model=gain_model, pd_drop_v=drop, dr_db=dr_db, range_v=range_v, noise_uv=noise_uv,
                   resid_mv=resid_mv, code=code, t_settle_ns=t_settle_ns, block_cpu_s=block_seconds,
                   model_cpu_s=model_seconds, cds_gain=found["cds_gain"], cmp_offset_mv=found["cmp_offset"] * 1e3,
                   cmp_residual_mv=found["cmp_residual"] * 1e3,
                   follower_gain=params.secant_gain(*found["follower"], found["pd_reset"] - drop, found["pd_reset"]),
                   buffer_tau_ns=found["buffer_tau"] * 1e9, cmp_noise_uv=found["cmp_noise"] * 1e6,
                   trim_step_mv=(found["dac_shift"][-1] - found["dac_shift"][0]) / 63 * 1e3,
                   hold_trim_uv=float(np.max(np.abs(found["hold_trim"]))) * 1e6)
    if with_chain:
        if gain_chain <= 0:
            raise BenchError(f"a chain gain of {gain_chain:g}")
        figures |= dict(gain_err_pct=abs(gain_model - gain_chain) / gain_chain * 100, gain_chain=gain_chain,
                        speedup=runner.seconds["channel"] / model_seconds, channel_cpu_s=runner.seconds["channel"])
    report(**figures)


def run_command(entry, name):
    """Runs a command bench's main, and exits non-zero with one line on what stopped it."""
    try:
        entry()
    except (BenchError, MeasureError, OSError, KeyError, ValueError, subprocess.SubprocessError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_command(main, "model bench")
