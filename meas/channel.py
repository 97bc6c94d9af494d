import argparse

from meas.wave import (MeasureError, clock_period, column, crossings, hold_windows, load, report, run_folder,
                       window_mean)

BITS = [f"b{index}" for index in range(6)]


def final_code(columns, level):
    return sum(int(column(columns, bit)[-1] > level) << index for index, bit in enumerate(BITS))


def time_final(columns, level_logic, level_analog):
    """From rst_n rising through half of vddl to the last edge of any trim bit at the DAC."""
    time = columns["time"]
    releases = crossings(time, column(columns, "rst_n"), level_logic, +1)
    if not len(releases):
        raise MeasureError("rst_n never rises")
    release = releases[-1]
    edges = [release]
    for bit in BITS:
        value = column(columns, bit)
        for direction in (+1, -1):
            found = crossings(time, value, level_analog, direction)
            edges += list(found[found > release])
    return max(edges) - release


def holds_after_calibration(columns):
    """The hold windows of the reads after cal_done first rises, as hold_windows gives them."""
    time = columns["time"]
    level_logic = column(columns, "vddl")[-1] / 2
    period = clock_period(time, column(columns, "clk"), level_logic)
    done = crossings(time, column(columns, "cal_done"), level_logic, +1)
    if not len(done):
        raise MeasureError("cal_done never rises")
    return hold_windows(time, column(columns, "sample"), level_logic, period, after=done[0])


def measure(columns, skip=1):
    """skip: reads after cal_done that only set pd up. Then either a dark read alone, or a dark, a light and a
    second dark read."""
    time = columns["time"]
    level_logic = column(columns, "vddl")[-1] / 2
    level_analog = column(columns, "vdda")[-1] / 2
    windows = holds_after_calibration(columns)
    reads = windows[skip:]
    if len(reads) not in (1, 3):
        raise MeasureError(f"{len(windows)} holds after cal_done, where {skip} set-up reads and then either a dark "
                           "read or a dark, a light and a dark read are needed")
    out, source = column(columns, "out"), column(columns, "reference")
    _, dark_start, dark_stop = reads[0]
    dark = window_mean(time, out, dark_start, dark_stop)
    reference = window_mean(time, source, dark_start, dark_stop)
    figures = {
        "resid_mv": abs(dark - reference) * 1e3,
        "t_final_us": time_final(columns, level_logic, level_analog) * 1e6,
        "code": final_code(columns, level_analog),
        "cal_sat": int(column(columns, "cal_sat")[-1] > level_logic),
        "dark_v": dark,
    }
    if len(reads) == 3:
        (_, light_start, light_stop), (_, after_start, after_stop) = reads[1:]
        light = window_mean(time, out, light_start, light_stop)
        after = window_mean(time, out, after_start, after_stop)
        reference_after = window_mean(time, source, after_start, after_stop)
        figures |= {
            "resid_after_mv": abs(after - reference_after) * 1e3,
            "lag_mv": (after - dark) * 1e3,
            "light_v": light,
            "light_mv": (light - dark) * 1e3,
        }
    return figures


def main(measure_run=measure, file="channel.txt"):
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default=file)
    parser.add_argument("--skip", type=int, default=1)
    arguments = parser.parse_args()
    report(**measure_run(load(run_folder() / arguments.file), arguments.skip))


if __name__ == "__main__":
    main()
