import argparse

import numpy as np

from meas.wave import MeasureError, column, hold_windows, load, report, run_folder

CLOCK_PERIOD = 100e-9


def last_hold(columns, period):
    time = columns["time"]
    windows = hold_windows(time, column(columns, "sample"), column(columns, "vddl")[-1] / 2, period)
    if not windows:
        raise MeasureError("no hold in the run")
    _, start, stop = windows[-1]
    return start, stop


def movement(reference, disturbed, period):
    """Largest instantaneous difference of OUT over the last clock period of the hold."""
    start, stop = last_hold(reference, period)
    other_start, other_stop = last_hold(disturbed, period)
    if abs(other_stop - stop) > period / 20:
        raise MeasureError(f"the holds end at {stop:g} s and {other_stop:g} s, so the reads are not alike")
    grid = np.union1d(reference["time"], disturbed["time"])
    grid = grid[(grid >= start) & (grid <= stop)]
    if len(grid) < 10:
        raise MeasureError("fewer than ten samples in the hold window")
    delta = np.interp(grid, disturbed["time"], column(disturbed, "out")) - np.interp(grid, reference["time"], column(reference, "out"))
    return float(np.max(np.abs(delta)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phases", type=int, default=8)
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD)
    arguments = parser.parse_args()
    folder = run_folder()
    reference = load(folder / "ripple_none.txt")
    worst = {}
    for supply in ("vdda", "vddl"):
        moves = [movement(reference, load(folder / f"ripple_{supply}_{phase}.txt"), arguments.period)
                 for phase in range(arguments.phases)]
        worst[supply] = (max(moves), int(np.argmax(moves)))
    report(move_mv=max(move for move, _ in worst.values()) * 1e3,
           move_vdda_mv=worst["vdda"][0] * 1e3, phase_vdda=worst["vdda"][1],
           move_vddl_mv=worst["vddl"][0] * 1e3, phase_vddl=worst["vddl"][1])


if __name__ == "__main__":
    main()
