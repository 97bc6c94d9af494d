import argparse

import numpy as np

from meas.wave import MeasureError, column, crossings, load, report, run_folder, window_mean

BAND = 0.02
QUIET = 2e-6
MINIMUM = 1e-6


def supply_ready(time, supply):
    """Time at which the supply first reaches 90% of its final value."""
    final = supply[-1]
    if final <= 0:
        raise MeasureError("the supply never rises")
    if supply[0] >= 0.9 * final:
        raise MeasureError("the supply starts above 90% of its final value, so there is no ramp")
    ready = crossings(time, supply, 0.9 * final, +1)
    if len(ready) == 0:
        raise MeasureError("the supply never reaches 90% of its final value")
    return float(ready[0])


def start_time(time, current, ready, band=BAND, quiet=QUIET, minimum=MINIMUM):
    """Seconds from ready until the current stays within band of its final value."""
    if time[-1] - quiet <= ready:
        raise MeasureError("the run ends too soon after the supply is ready")
    final = window_mean(time, current, time[-1] - quiet, time[-1])
    if abs(final) < minimum:
        raise MeasureError(f"the final current {final:.3g} A is under {minimum:.3g} A, so the bias never started")
    limit = band * abs(final)
    outside = np.nonzero((np.abs(current - final) > limit) & (time >= ready))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(time) or time[last] >= time[-1] - quiet:
        raise MeasureError(f"the current is still outside {band:.0%} of its final value in the last {quiet:g} s")
    before, after = abs(current[last] - final), abs(current[last + 1] - final)
    share = (before - limit) / (before - after) if before != after else 0.0
    return float(time[last] + share * (time[last + 1] - time[last]) - ready)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("path", nargs="?")
    parser.add_argument("--minimum", type=float, default=MINIMUM)
    arguments = parser.parse_args()
    path = arguments.path or run_folder() / "startup.txt"
    columns = load(path)
    time = columns["time"]
    ready = supply_ready(time, column(columns, "vdda"))
    names = sorted(name for name in columns if name.startswith("i_"))
    if not names:
        raise MeasureError("no current vectors (i_...) in the run")
    times = {name: start_time(time, columns[name], ready, minimum=arguments.minimum) for name in names}
    finals = {name: window_mean(time, columns[name], time[-1] - QUIET, time[-1]) for name in names}
    figures = {"t_start_us": max(times.values()) * 1e6}
    for name in names:
        figures[f"t_{name[2:]}_us"] = times[name] * 1e6
        figures[f"{name}_ua"] = finals[name] * 1e6
    report(**figures)


if __name__ == "__main__":
    main()
