import argparse

import numpy as np

from meas.wave import MeasureError, column, crossings, load, report, run_folder, window_mean

TOLERANCE = 1e-3
QUIET_SHARE = 0.1


def steps(time, stimulus):
    """50% times and directions of the stimulus's steps, in order."""
    low, high = float(np.min(stimulus)), float(np.max(stimulus))
    if high - low < 1e-3:
        raise MeasureError("the stimulus has no step")
    middle = (low + high) / 2
    edges = [(float(t), +1) for t in crossings(time, stimulus, middle, +1)]
    edges += [(float(t), -1) for t in crossings(time, stimulus, middle, -1)]
    return sorted(edges), high - low


def window_end(time, stimulus, start, next_edge, size):
    """Last sample before next_edge at which the stimulus still sits at the level it took after start."""
    level = np.interp((start + next_edge) / 2, time, stimulus)
    inside = np.nonzero((time > start) & (time < next_edge))[0]
    still = inside[np.abs(stimulus[inside] - level) <= 0.01 * size]
    if len(still) == 0:
        raise MeasureError(f"the step at {start:g} s is too short to settle")
    return float(time[still[-1]])


def settle_time(time, output, start, stop, tolerance):
    """Final value over the quiet end of [start, stop] and the last exit from tolerance after start."""
    quiet = stop - QUIET_SHARE * (stop - start)
    final = window_mean(time, output, quiet, stop)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    error = np.abs(output[inside] - final)
    outside = np.nonzero(error > tolerance)[0]
    if len(outside) == 0:
        return 0.0, final
    last = inside[outside[-1]]
    if last + 1 >= len(time) or time[last + 1] > stop or time[last] >= quiet:
        raise MeasureError(f"the output has not settled to {tolerance:g} V before {stop:g} s")
    before, after = abs(output[last] - final), abs(output[last + 1] - final)
    share = (before - tolerance) / (before - after) if before != after else 0.0
    exit_time = time[last] + share * (time[last + 1] - time[last])
    return float(max(exit_time - start, 0.0)), final


def settle_times(time, stimulus, output, tolerance=TOLERANCE):
    """Settling time of each step, as (direction, seconds), from the stimulus's 50% point."""
    edges, size = steps(time, stimulus)
    if len(edges) < 2:
        raise MeasureError("the run needs a step up and a step down")
    starts = [0.0] + [t for t, _ in edges]
    results = []
    previous = None
    for index, (start, direction) in enumerate(edges):
        if index + 1 < len(edges):
            stop = window_end(time, stimulus, start, edges[index + 1][0], size)
        else:
            stop = float(time[-1])
        seconds, final = settle_time(time, output, start, stop, tolerance)
        if previous is None:
            previous = window_mean(time, output, starts[index] + 0.5 * (start - starts[index]), start)
        moved = final - previous
        if direction * moved < 0.5 * size:
            raise MeasureError(f"the output moved {moved:+.4g} V for a step of {direction * size:+.4g} V at {start:g} s")
        results.append((direction, seconds))
        previous = final
    if {direction for direction, _ in results} != {+1, -1}:
        raise MeasureError("the run needs a step up and a step down")
    return results


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("path", nargs="?")
    parser.add_argument("--codes", type=int, nargs="+", help="read settle_CODE.txt of the run folder for each code")
    parser.add_argument("--tolerance", type=float, default=TOLERANCE)
    arguments = parser.parse_args()
    if arguments.codes:
        runs = {code: run_folder() / f"settle_{code}.txt" for code in arguments.codes}
    else:
        runs = {None: arguments.path or run_folder() / "settle.txt"}

    figures = {}
    up = down = 0.0
    for code, path in runs.items():
        columns = load(path)
        results = settle_times(columns["time"], column(columns, "step"), column(columns, "out"), arguments.tolerance)
        code_up = max(seconds for direction, seconds in results if direction > 0)
        code_down = max(seconds for direction, seconds in results if direction < 0)
        if code is not None:
            figures[f"t_settle_code{code}_ns"] = max(code_up, code_down) * 1e9
        up, down = max(up, code_up), max(down, code_down)
    report(t_settle_ns=max(up, down) * 1e9, t_up_ns=up * 1e9, t_down_ns=down * 1e9, **figures)


if __name__ == "__main__":
    main()
