import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from meas import cds_lin, channel, noise, settle
from meas.wave import MeasureError, clock_period, column, crossings, load

SIZE = (5.0, 3.2)
DPI = 100
MAX_BYTES = 80_000
TRIM_REACH_MV = 40
SETTLE_BAND_MV = settle.TOLERANCE * 1e3
SETTLE_CODE = 32


class PlotError(Exception):
    pass


# RUN RECORDS

def read_netlists(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or not {"row", "where", "netlist"} <= set(rows[0]):
        raise PlotError(f"{path}: no rows with the columns row, where and netlist")
    return {(row["row"], row["where"]): row["netlist"] for row in rows}


def extracted_cells(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        return []
    return re.findall(r"^\* (\w+), extracted", path.read_text(), flags=re.MULTILINE)


def printed(folder, name):
    """A figure as the bench's post script printed it into post.log."""
    path = folder / "post.log"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    found = re.findall(rf"^{re.escape(name)} = (\S+)$", path.read_text(), flags=re.MULTILINE)
    if len(found) != 1:
        raise PlotError(f"{path}: no single line '{name} = ...'")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: {name} = {found[0]} is not a number") from None


def agree(folder, name, value, tolerance=1e-4):
    """The curve must show what signoff judged, so its figure is held to the printed one."""
    judged = printed(folder, name)
    if abs(value - judged) > tolerance * max(abs(judged), 1e-9):
        raise PlotError(f"{folder}: {name} from the waveform is {value:.6g}, but the run printed {judged:.6g}")


def caption(folder, corner, netlists, row, label):
    netlist = netlists.get((row, corner))
    if netlist is None:
        raise PlotError(f"values.csv has no row {row} at {corner}, so the netlist behind {folder} is unknown")
    text = f"{corner}, {netlist}"
    cells = extracted_cells(folder)
    if cells and netlist != "extracted":
        text += f" ({', '.join(cells)} extracted)"
    if label:
        text += f", {label}"
    return text


def new_figure(rows=1, **options):
    figure, axes = plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, **options)
    return figure, axes


def finish(figure, title, text):
    figure.suptitle(title, fontsize=10)
    figure.text(0.99, 0.01, text, ha="right", va="bottom", fontsize=6.5, color="0.35")


def save(figure, target):
    figure.savefig(target, dpi=DPI)
    size = target.stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{target}: {size} bytes, over {MAX_BYTES}")
    return size


def style(axis):
    axis.tick_params(labelsize=7)
    axis.grid(True, color="0.9", linewidth=0.6)


# CDS TRANSFER

def cds_transfer(run, netlists, label):
    corner = "ss"
    folder = run / "spec" / "cds_lin" / corner
    reads = cds_lin.levels(load(folder / "cds_lin.txt"), cds_lin.CLOCK_PERIOD)[1:]
    reach, gain, gains = cds_lin.linear_range(reads)
    agree(folder, "range_v", reach)

    dark, dark_swing = reads[0]
    drop = np.array([swing - dark_swing for _, swing in reads])
    out = np.array([level for level, _ in reads])
    error = (np.array(gains) / gain - 1) * 100
    inside = out - dark <= reach + 1e-12

    figure, axis = new_figure()
    figure.subplots_adjust(left=0.12, right=0.87, top=0.88, bottom=0.17)
    style(axis)
    axis.plot(drop, out, "o-", color="tab:blue", markersize=3.5, linewidth=1, label="OUT")
    axis.axvline(drop[inside][-1], color="tab:blue", linestyle=":", linewidth=1)
    axis.annotate(f"range {reach:.3f} V", (drop[inside][-1], dark + reach), textcoords="offset points",
                  xytext=(-8, -2), ha="right", va="top", fontsize=7, color="tab:blue")
    axis.set_xlabel("pd drop from the dark read (V)", fontsize=8)
    axis.set_ylabel("OUT (V)", fontsize=8, color="tab:blue")

    twin = axis.twinx()
    twin.tick_params(labelsize=7)
    bound = cds_lin.GAIN_TOLERANCE * 100
    twin.plot(drop[1:], error, "s-", color="tab:red", markersize=3, linewidth=1, label="secant gain error")
    twin.axhline(bound, color="tab:red", linestyle="--", linewidth=0.8)
    twin.axhline(-bound, color="tab:red", linestyle="--", linewidth=0.8)
    twin.text(drop[1], bound, f"{bound:g} % bound", va="bottom", fontsize=7, color="tab:red")
    twin.set_ylim(-1.6 * bound, 1.6 * bound)
    twin.set_ylabel("gain error against the first level (%)", fontsize=8, color="tab:red")

    finish(figure, f"CDS transfer, chain gain {gain:.3f} at the first level", caption(folder, corner, netlists,
                                                                                      "cds_range", label))
    return figure


# CALIBRATION TRACE

def calibration_trace(run, netlists, label):
    corner = "tt"
    folder = run / "spec" / "channel" / corner
    columns = load(folder / "channel.txt")
    time = columns["time"]
    level_logic = column(columns, "vddl")[-1] / 2
    level_analog = column(columns, "vdda")[-1] / 2
    period = clock_period(time, column(columns, "clk"), level_logic)

    releases = crossings(time, column(columns, "rst_n"), level_logic, +1)
    if not len(releases):
        raise MeasureError("rst_n never rises")
    release = releases[-1]
    done = crossings(time, column(columns, "cal_done"), level_logic, +1)
    done = done[done > release]
    if not len(done):
        raise MeasureError("cal_done never rises after the reset release")
    done = done[0]
    opens = crossings(time, column(columns, "sample"), level_logic, -1)
    opens = opens[(opens > release) & (opens < done)]
    if not len(opens):
        raise MeasureError("the sample switch never opens between the reset release and cal_done")
    dark_sample = opens[0]

    code = sum((column(columns, bit) > level_analog).astype(int) << index
               for index, bit in enumerate(channel.BITS))
    agree(folder, "code", float(channel.final_code(columns, level_analog)))

    shown = (time >= release - period) & (time <= done + 3 * period)
    cycles = (time[shown] - release) / period
    offset = (column(columns, "out") - column(columns, "reference"))[shown] * 1e3

    figure, (top, bottom) = new_figure(2, sharex=True)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.88, bottom=0.2, hspace=0.12)
    for axis in (top, bottom):
        style(axis)
        for moment in (dark_sample, done):
            axis.axvline((moment - release) / period, color="0.5", linestyle=":", linewidth=0.8)
    top.plot(cycles, code[shown], color="tab:blue", linewidth=1, drawstyle="steps-post")
    top.set_ylabel("trim code", fontsize=8)
    top.set_ylim(-2, 66)
    top.set_yticks([0, 16, 32, 48, 64])

    # the two runs are equally long, from one cycle after the dark sample to cal_done
    start = (dark_sample + period - release) / period
    stop = (done - release) / period
    middle = (start + stop) / 2
    for name, centre in (("run A", (start + middle) / 2), ("run B", (middle + stop) / 2)):
        top.text(centre, 60, name, ha="center", va="top", fontsize=7)
    top.text((dark_sample - release) / period, 4, "sample opens ", ha="right", fontsize=6.5, color="0.4")
    top.text(stop, 4, " cal_done", ha="left", fontsize=6.5, color="0.4")

    bottom.plot(cycles, offset, color="tab:red", linewidth=1)
    bottom.set_ylabel("OUT - VREF (mV)", fontsize=8)
    bottom.set_xlabel("clock cycles from the reset release", fontsize=8)

    finish(figure, "Start-up calibration", caption(folder, corner, netlists, "function_tt", label))
    return figure


# OUTPUT SETTLING

def settling(run, netlists, label):
    corner = "tt"
    folder = run / "spec" / "settle" / corner
    columns = load(folder / f"settle_{SETTLE_CODE}.txt")
    time, stimulus, out = columns["time"], column(columns, "step"), column(columns, "out")
    results = settle.settle_times(time, stimulus, out)
    agree(folder, f"t_settle_code{SETTLE_CODE}_ns", max(seconds for _, seconds in results) * 1e9)

    edges, size = settle.steps(time, stimulus)
    shown = {}
    for index, (start, direction) in enumerate(edges):
        if direction in shown:
            continue
        if index + 1 < len(edges):
            stop = settle.window_end(time, stimulus, start, edges[index + 1][0], size)
        else:
            stop = float(time[-1])
        seconds, final = settle.settle_time(time, out, start, stop, settle.TOLERANCE)
        shown[direction] = (start, stop, seconds, final)

    figure, axes = plt.subplots(1, 2, figsize=SIZE, dpi=DPI, sharey=True)
    figure.subplots_adjust(left=0.12, right=0.97, top=0.85, bottom=0.2, wspace=0.08)
    for axis, direction, name in ((axes[0], +1, "rising"), (axes[1], -1, "falling")):
        start, stop, seconds, final = shown[direction]
        window = (time >= start - 20e-9) & (time <= min(stop, start + 250e-9))
        style(axis)
        axis.axhspan(-SETTLE_BAND_MV, SETTLE_BAND_MV, color="tab:green", alpha=0.15, linewidth=0)
        axis.plot((time[window] - start) * 1e9, (out[window] - final) * 1e3, color="tab:blue", linewidth=1)
        axis.axvline(seconds * 1e9, color="tab:green", linestyle="--", linewidth=0.8)
        axis.text(seconds * 1e9, -4.6, f" {seconds * 1e9:.1f} ns", fontsize=7, color="tab:green")
        axis.set_title(f"{name} step", fontsize=8)
        axis.set_xlabel("time from the step's 50 % point (ns)", fontsize=8)
        axis.set_ylim(-5, 5)
    axes[0].set_ylabel(f"out - final value (mV), band {SETTLE_BAND_MV:g} mV", fontsize=8)

    finish(figure, f"Output settling at code {SETTLE_CODE}, {size:.2f} V steps into 5 pF", caption(folder, corner, netlists, "settling",
                                                                             label))
    return figure


# READ NOISE

def noise_gap(folder):
    """Seconds between the two samples, as the run's post command gave them to meas.noise."""
    path = folder / "post.log.cmd"
    if not path.is_file():
        raise PlotError(f"{path}: no such file, so the sampling gap of the run is unknown")
    found = re.findall(r"--gap[ =](\S+?)'?(?:\s|$)", path.read_text())
    if len(found) != 1:
        raise PlotError(f"{path}: no single --gap in the post command")
    try:
        return float(found[0])
    except ValueError:
        raise PlotError(f"{path}: --gap {found[0]} is not a number") from None


def cumulative(frequency, power):
    steps = np.diff(frequency) * (power[1:] + power[:-1]) / 2
    return np.concatenate(([0.0], np.cumsum(steps)))


def read_noise(run, netlists, label):
    corner = "tt"
    folder = run / "spec" / "noise" / corner
    gap = noise_gap(folder)
    weights = {"chain": noise.double_sampling(gap), "clamp": None, "buffer": None}
    names = {"chain": f"chain, sampled twice {gap * 1e9:.0f} ns apart", "clamp": "clamp kT/C",
             "buffer": "buffer"}

    terms = {}
    for name, weight in weights.items():
        frequency, density = noise.spectrum(load(folder / f"noise_{name}.txt"))
        power = density ** 2 if weight is None else density ** 2 * weight(frequency)
        terms[name] = (frequency, power)

    grid = np.unique(np.concatenate([frequency for frequency, _ in terms.values()]))
    running = sum(np.interp(grid, frequency, cumulative(frequency, power))
                  for frequency, power in terms.values())
    total = float(np.sqrt(running[-1]))
    expected, _ = noise.read_noise(folder, gap)
    if abs(total - expected) > 1e-6 * expected:
        raise PlotError(f"the running integral ends at {total:.6g} V, meas.noise gives {expected:.6g} V")
    agree(folder, "vn_uv", total * 1e6)

    figure, axis = new_figure()
    figure.subplots_adjust(left=0.12, right=0.87, top=0.88, bottom=0.17)
    style(axis)
    colors = {"chain": "tab:blue", "clamp": "tab:orange", "buffer": "tab:purple"}
    for name, (frequency, power) in terms.items():
        axis.loglog(frequency, np.sqrt(power) * 1e9, color=colors[name], linewidth=0.9, label=names[name])
    axis.set_ylim(1e-2, None)
    axis.set_xlabel("frequency (Hz)", fontsize=8)
    axis.set_ylabel("density at the output (nV/\u221aHz)", fontsize=8)
    axis.legend(fontsize=6.5, loc="lower left", frameon=False)

    twin = axis.twinx()
    twin.tick_params(labelsize=7)
    twin.semilogx(grid, np.sqrt(running) * 1e6, color="black", linewidth=1.2)
    twin.axhline(total * 1e6, color="black", linestyle=":", linewidth=0.8)
    twin.text(grid[0] * 3, total * 1e6, f"total {total * 1e6:.0f} uV rms", va="bottom", fontsize=7)
    twin.set_ylim(0, 1.25 * total * 1e6)
    twin.set_ylabel("integrated (uV rms)", fontsize=8)

    finish(figure, "Read noise at the output, an estimate from .noise",
           caption(folder, corner, netlists, "read_noise", label))
    return figure


# TRIM TRANSFER

def dac_shifts(path):
    if not path.is_file():
        raise PlotError(f"{path}: no such file; the trim transfer needs a run of the model bench")
    shifts = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = re.match(r"dac_shift\[(\d+)\]\s+(\S+)\s*$", line)
        if not match:
            continue
        code = int(match.group(1))
        try:
            value = float(match.group(2))
        except ValueError:
            raise PlotError(f"{path}:{number}: {match.group(2)} is not a number") from None
        if not np.isfinite(value):
            raise PlotError(f"{path}:{number}: dac_shift[{code}] is not finite")
        if code in shifts:
            raise PlotError(f"{path}:{number}: dac_shift[{code}] is given twice")
        shifts[code] = value
    missing = sorted(set(range(64)) - set(shifts))
    extra = sorted(set(shifts) - set(range(64)))
    if missing or extra:
        raise PlotError(f"{path}: dac_shift must cover codes 0 to 63 exactly (missing {missing}, extra {extra})")
    return np.array([shifts[code] for code in range(64)])


def trim_transfer(run, netlists, label):
    corner = "tt"
    folder = run / "spec" / "model" / corner
    shift = dac_shifts(folder / "params.txt") * 1e3
    middle = (shift[31] + shift[32]) / 2
    reach = min(shift[63] - middle, middle - shift[0])
    codes = np.arange(64)

    figure, axis = new_figure()
    figure.subplots_adjust(left=0.12, right=0.97, top=0.88, bottom=0.17)
    style(axis)
    axis.plot(codes, shift, "o-", color="tab:blue", markersize=2.5, linewidth=0.8)
    for sign in (+1, -1):
        axis.axhline(middle + sign * TRIM_REACH_MV, color="tab:red", linestyle="--", linewidth=0.8)
    axis.text(1, middle + TRIM_REACH_MV, f"reach limit {TRIM_REACH_MV} mV from mid-code", va="bottom",
              fontsize=7, color="tab:red")
    axis.text(62, middle - TRIM_REACH_MV, f"reach {reach:.1f} mV", ha="right", va="bottom", fontsize=7)
    axis.set_xlim(-1, 64)
    axis.set_xticks([0, 8, 16, 24, 32, 40, 48, 56, 63])
    axis.set_xlabel("trim code", fontsize=8)
    axis.set_ylabel("OUT shift from code 32 (mV)", fontsize=8)

    finish(figure, "Trim transfer", caption(folder, corner, netlists, "model_gain", label))
    return figure


# MAIN

PLOTS = {
    "cds_transfer": cds_transfer,
    "calibration_trace": calibration_trace,
    "settling": settling,
    "read_noise": read_noise,
    "trim_transfer": trim_transfer,
}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", type=Path, default=ROOT / "build" / "signoff" / "petal",
                        help="sign-off run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--label", default="", help="run name for the captions")
    arguments = parser.parse_args(argv)

    if not arguments.run.is_dir():
        print(f"{arguments.run}: no such run folder", file=sys.stderr)
        return 1
    try:
        netlists = read_netlists(arguments.run)
    except PlotError as error:
        print(error, file=sys.stderr)
        return 1

    # A plot that fails leaves no old picture behind to pass for a new one.
    failed = []
    for name, make in PLOTS.items():
        target = arguments.out / f"{name}.png"
        try:
            size = save(make(arguments.run, netlists, arguments.label), target)
            print(f"{target}: {size} bytes")
        except (MeasureError, PlotError, OSError, ValueError, KeyError) as error:
            target.unlink(missing_ok=True)
            print(f"{name}: not made: {error}", file=sys.stderr)
            failed.append(name)
        finally:
            plt.close("all")

    if failed:
        print(f"plots not made: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
