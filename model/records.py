import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "petal_run.vvp"
CORNERS = ("tt", "ss", "ff")
VREF = 1.5
LIMIT_MV = 3.0
LINE = re.compile(r"^(\w+)(?:\[(\d+)\])?\s+(\S+)$")


class RecordError(Exception):
    pass


# PARAMETER FILES

def read_parameters(path):
    scalars, tables = {}, {}
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        found = LINE.match(line.strip())
        if not found:
            raise RecordError(f"{path}: unreadable line {line!r}")
        name, index, value = found[1], found[2], float(found[3])
        if index is None:
            scalars[name] = value
        else:
            tables.setdefault(name, {})[int(index)] = value
    return scalars, {name: np.array([values[k] for k in sorted(values)]) for name, values in tables.items()}


def complete(folder):
    """A model bench run that printed its last figure, so its parameter file is whole."""
    log = Path(folder) / "command.log"
    return log.is_file() and re.search(r"(?m)^trim_step_mv = \S+$", log.read_text()) is not None


def bit_weights(shift):
    """Least-squares weight of each trim bit (bit 0 first) in the DAC's shifts from code 32."""
    codes = np.arange(64)
    basis = np.column_stack([((codes >> bit) & 1) - ((32 >> bit) & 1) for bit in range(6)])
    weights, *_ = np.linalg.lstsq(basis, shift, rcond=None)
    return weights


def block_offsets(path):
    """The figures that mismatch moves: comparator offset and residual, OUT before trim, the trim step and
    each trim bit's weight."""
    scalars, tables = read_parameters(path)
    try:
        hold = VREF + scalars["cds_clamp_step"] + scalars["cds_sample_step"]
        out = np.interp(hold, tables["buffer_hold"], tables["buffer_out"])
        shift = tables["dac_shift"]
        if len(shift) != 64:
            raise RecordError(f"{path}: {len(shift)} DAC levels")
        return {"cmp_offset": scalars["cmp_offset"], "cmp_residual": scalars["cmp_residual"],
                "buffer_offset": out - VREF, "step": (shift[63] - shift[0]) / 63, "bits": bit_weights(shift)}
    except KeyError as missing:
        raise RecordError(f"{path}: no {missing}") from None


# MISMATCH DRAWS
# Each block's mismatch is drawn on its own from a normal distribution with the seeds' mean shift
# from the mismatch-free run and the seeds' spread. A trim bit's weight is drawn as what the seed's
# fitted weight departs from the nominal weight at the seed's own step.

def draws(nominal, seeds, count, generator):
    if len(seeds) < 5:
        raise RecordError(f"{len(seeds)} seeds, where at least 5 are needed for a spread")
    columns = []
    for name in ("cmp_offset", "cmp_residual", "buffer_offset", "step"):
        values = np.array([seed[name] for seed in seeds])
        if name == "step":
            values = values / nominal[name]
            centre = values.mean()
        else:
            centre = values.mean() - nominal[name]
        columns.append(generator.normal(centre, values.std(ddof=1), count))
    departures = np.array([seed["bits"] - seed["step"] / nominal["step"] * nominal["bits"] for seed in seeds])
    for bit in range(6):
        columns.append(generator.normal(departures[:, bit].mean(), departures[:, bit].std(ddof=1), count))
    return np.column_stack(columns)


def run_model(parameters, *arguments):
    if not MODEL.is_file():
        raise RecordError(f"{MODEL}: not built (make model)")
    result = subprocess.run(["vvp", "-n", str(MODEL), f"+params={parameters}", *arguments],
                            capture_output=True, text=True)
    if result.returncode != 0 or "FATAL" in result.stdout:
        raise RecordError(f"model run failed: {(result.stdout + result.stderr)[-2000:]}")
    return result.stdout


def residuals(parameters, table, folder):
    path = folder / "draws.txt"
    np.savetxt(path, table, fmt="%.9g", header="cmp_offset cmp_residual buffer_offset step_scale bit0 to bit5 "
                                               "(V, V, V, ratio, V)")
    output = run_model(parameters, "+mode=draws", f"+draws={path}")
    found = re.findall(r"(?m)^draw (\d+) offset_mv (\S+) code (\d+) cal_sat (\d+)$", output)
    if len(found) != len(table):
        raise RecordError(f"{len(found)} results for {len(table)} draws")
    return np.array([[float(offset), int(code), int(sat)] for _, offset, code, sat in found])


# LINEARITY

def linearity(parameters, step, top):
    output = run_model(parameters, "+mode=linearity", f"+step={step}", f"+max={top}")
    levels = np.array([[float(a), float(b)] for a, b in re.findall(r"(?m)^level (\S+) out (\S+)$", output)])
    dark = re.search(r"(?m)^out_dark (\S+)$", output)
    swing = re.search(r"(?m)^range_v (\S+)$", output)
    if dark is None or swing is None or len(levels) < 10:
        raise RecordError("the linearity run printed no out_dark, range_v or levels")
    drops, outs = levels[:, 0], levels[:, 1] - float(dark[1])
    linear = outs <= float(swing[1]) + 1e-9
    gain, intercept = np.polyfit(drops[linear], outs[linear], 1)
    error = outs[linear] - (gain * drops[linear] + intercept)
    return {"points": len(drops), "range_v": float(swing[1]), "gain": gain,
            "inl_mv": float(np.max(np.abs(error)) * 1e3), "top_v": float(drops[linear][-1])}


# REPORT

def pair_differences(offsets):
    """Dark level of a less that of b for consecutive draws taken as the two halves of a pair."""
    if len(offsets) % 2:
        raise RecordError(f"{len(offsets)} draws, which do not make whole pairs")
    return offsets[0::2] - offsets[1::2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--nominal", required=True, help="spec/model folder of a mismatch-free model bench run")
    parser.add_argument("--seeds", required=True, help="spec/model folder of a model bench run with seeds")
    parser.add_argument("--seeds-count", type=int, default=20, help="seeds that every corner must have")
    parser.add_argument("--pairs", type=int, default=1000)
    parser.add_argument("--step", type=float, default=1e-3)
    parser.add_argument("--max", type=float, default=2.0)
    parser.add_argument("--command", required=True, help="the command line that made the runs")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    generator = np.random.default_rng(7)
    work = ROOT / "build" / "records"
    lines = ["# Model records", "",
             f"Generated by model/records.py; do not edit. Made by `{arguments.command}`.", "",
             "Every figure here comes from the real-number model, with parameters from block runs at each corner. "
             "The mismatch draws take each block's offset, the trim step's scale and each trim bit's weight from a "
             "normal distribution with the mean shift and the spread that the seeded block runs measured (the bit "
             "weights fitted to each seed's code-by-code DAC levels), and calibrate and read once a draw with noise "
             "on. The hold's coupling to each trim bit comes from the whole channel's block run (hold_trim in the "
             "parameter file) and is the same in every draw. The draws are independent, so correlations between "
             "blocks are not carried.", "",
             "## Residual offset over mismatch draws", "",
             "| corner | seeds | draws | mean mV | sigma mV | worst mV | over 3 mV | saturated |",
             "|---|---|---|---|---|---|---|---|"]
    pair_lines = ["", "## Two channels sharing VREF", "",
                  f"Consecutive draws are the two halves of a pair, {arguments.pairs} pairs a corner. dark_diff is the "
                  "dark level of a less that of b.", "",
                  "| corner | pairs | mean mV | sigma mV | worst mV | over 3 mV |", "|---|---|---|---|---|---|"]
    misses = []
    linear_rows = []
    for corner in CORNERS:
        nominal_path = Path(arguments.nominal) / corner / "params.txt"
        seed_folders = sorted(Path(arguments.seeds).glob(f"{corner}_*sample_*"))
        if len(seed_folders) != arguments.seeds_count or not all(complete(folder) for folder in seed_folders):
            raise RecordError(f"{corner}: {sum(complete(folder) for folder in seed_folders)} complete seed runs of "
                              f"{arguments.seeds_count}")
        seed_paths = [folder / "params.txt" for folder in seed_folders]
        nominal = block_offsets(nominal_path)
        seeds = [block_offsets(path) for path in seed_paths]
        folder = work / corner
        folder.mkdir(parents=True, exist_ok=True)
        table = draws(nominal, seeds, 2 * arguments.pairs, generator)
        results = residuals(nominal_path, table, folder)
        offset, sat = results[:, 0], results[:, 2]
        resid = np.abs(offset)
        over = np.flatnonzero(resid > LIMIT_MV)
        lines.append(f"| {corner} | {len(seeds)} | {len(resid)} | {resid.mean():.3f} | {resid.std(ddof=1):.3f} | "
                     f"{resid.max():.3f} | {len(over)} | {int(sat.sum())} |")
        for index in over:
            misses.append(f"- {corner}, draw {index}: {resid[index]:.3f} mV (comparator {table[index, 0] * 1e3:.2f} mV, "
                          f"buffer {table[index, 2] * 1e3:.2f} mV, step scale {table[index, 3]:.3f})")
        difference = pair_differences(offset)
        pair_lines.append(f"| {corner} | {len(difference)} | {difference.mean():+.3f} | "
                          f"{difference.std(ddof=1):.3f} | {np.abs(difference).max():.3f} | "
                          f"{int(np.sum(np.abs(difference) > LIMIT_MV))} |")
        result = linearity(nominal_path, arguments.step, arguments.max)
        linear_rows.append(f"| {corner} | {result['points']} | {result['gain']:.5f} | {result['range_v']:.3f} | "
                           f"{result['top_v']:.3f} | {result['inl_mv']:.2f} |")

    lines += ["", "Draws over 3 mV:" if misses else "No draw is over 3 mV.", *misses, *pair_lines, "",
              "## Linearity", "",
              f"Reads at pd drops in steps of {arguments.step * 1e3:g} mV up to {arguments.max:g} V, noise off. The "
              "linear range is the OUT swing up to the largest drop at which every secant gain is within 2% of the "
              "first; the INL is the largest departure from a straight line fitted over that range.", "",
              "| corner | reads | gain | linear range V | largest linear drop V | INL mV |", "|---|---|---|---|---|---|",
              *linear_rows, ""]
    Path(arguments.out).write_text("\n".join(lines))


if __name__ == "__main__":
    try:
        main()
    except RecordError as error:
        sys.exit(f"model records: {error}")
