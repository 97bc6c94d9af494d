import argparse

import numpy as np

from meas.wave import MeasureError, column, crossings, hold_windows, load, report, run_folder, window_mean

CLOCK_PERIOD = 100e-9
GAIN_TOLERANCE = 0.02


def levels(columns, period):
    """Per read: OUT over the last clock period of its hold, and pd at the clamp's and the sample's opening."""
    time = columns["time"]
    level = column(columns, "vddl")[-1] / 2
    out, pd = column(columns, "out"), column(columns, "pd")
    clamp_opens = crossings(time, column(columns, "clamp"), level, -1)
    reads = []
    for sample_opens, start, stop in hold_windows(time, column(columns, "sample"), level, period):
        before = clamp_opens[clamp_opens < sample_opens]
        if not len(before):
            raise MeasureError(f"the sample opening at {sample_opens:g} s has no clamp opening before it")
        pd_signal = np.interp(before[-1], time, pd)
        pd_reset = np.interp(sample_opens, time, pd)
        reads.append((window_mean(time, out, start, stop), pd_reset - pd_signal))
    return reads


def linear_range(reads):
    """The OUT swing at the largest level up to which every secant gain stays within 2% of the smallest level's.

    The secant runs through the dark read. pd droops a little between reset and read even in the dark
    (the reset switch leaks), and the dark OUT carries that droop, so its pd swing is taken off too.
    """
    if len(reads) < 3:
        raise MeasureError("a dark read and at least two light levels are needed")
    dark, dark_swing = reads[0]
    gains = []
    for out, swing in reads[1:]:
        if swing - dark_swing <= 0:
            raise MeasureError(f"a light read moved pd by {swing:g} V, no more than the dark read's {dark_swing:g} V")
        gains.append((out - dark) / (swing - dark_swing))
    reference = gains[0]
    reach = 0.0
    for (out, _), gain in zip(reads[1:], gains):
        if abs(gain / reference - 1) > GAIN_TOLERANCE:
            break
        reach = out - dark
    return reach, reference, gains


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="cds_lin.txt")
    parser.add_argument("--period", type=float, default=CLOCK_PERIOD)
    parser.add_argument("--skip", type=int, default=1, help="reads that only set up the first integration")
    arguments = parser.parse_args()
    reads = levels(load(run_folder() / arguments.file), arguments.period)[arguments.skip:]
    reach, gain, gains = linear_range(reads)
    worst = max(abs(value / gain - 1) for value in gains)
    report(range_v=reach, chain_gain=gain, levels=len(reads) - 1, worst_gain_error_pct=worst * 100)


if __name__ == "__main__":
    main()
