import numpy as np

from meas.channel import holds_after_calibration
from meas.wave import MeasureError, column, crossings, window_mean


def finite(*arrays):
    for values in arrays:
        if len(values) < 2 or not np.all(np.isfinite(values)):
            raise MeasureError("a waveform is missing, too short or not finite")


def level_at_edge(time, value, edge, level, direction, index=-1):
    """value at the chosen crossing of edge through level (+1 rising, -1 falling)."""
    finite(time, value, edge)
    found = crossings(time, edge, level, direction)
    if not len(found) or not -len(found) <= index < len(found):
        raise MeasureError(f"no {'rising' if direction > 0 else 'falling'} edge number {index} through {level:g}")
    return float(np.interp(found[index], time, value)), float(found[index])


def crossings_one(time, value, level, direction):
    """The time of the one crossing of level that value must make."""
    finite(time, value)
    found = crossings(time, value, level, direction)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} {'rising' if direction > 0 else 'falling'} crossings of {level:g} where one is expected")
    return float(found[0])


def pd_drop(columns, skip):
    """pd at the clamp's opening in the dark read less that in the full-scale read after it.

    The reads are counted after cal_done as in meas.channel, skip set-up reads first.
    """
    time = columns["time"]
    level = column(columns, "vddl")[-1] / 2
    windows = holds_after_calibration(columns)
    if len(windows) < skip + 2:
        raise MeasureError(f"{len(windows)} holds after cal_done, where {skip} set-up, a dark and a light read are needed")
    clamp_opens = crossings(time, column(columns, "clamp"), level, -1)
    pd = column(columns, "pd")
    levels = []
    for sample_opens, _, _ in windows[skip:skip + 2]:
        before = clamp_opens[clamp_opens < sample_opens]
        if not len(before):
            raise MeasureError(f"the sample opening at {sample_opens:g} s has no clamp opening before it")
        levels.append(float(np.interp(before[-1], time, pd)))
    return levels[0] - levels[1]


# TABLES

def table(x, y, low, high):
    """A transfer table that covers [low, high], with x strictly ascending."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    finite(x, y)
    if len(x) != len(y):
        raise MeasureError("a table's columns differ in length")
    if np.any(np.diff(x) <= 0):
        raise MeasureError("a table's inputs do not rise")
    if x[0] > low or x[-1] < high:
        raise MeasureError(f"the table runs from {x[0]:g} to {x[-1]:g} V, short of {low:g} to {high:g} V")
    return x, y


def secant_gain(x, y, start, stop):
    """(y(stop) - y(start)) / (stop - start) through a table."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    finite(x, y)
    if not (x[0] <= min(start, stop) and max(start, stop) <= x[-1]):
        raise MeasureError(f"{start:g} to {stop:g} lies outside the table")
    if start == stop:
        raise MeasureError("a gain needs two different levels")
    return float((np.interp(stop, x, y) - np.interp(start, x, y)) / (stop - start))


def code_shifts(sweep, value, codes, middle, offset=0.25):
    """value at each whole code (sweep = code + offset) less its value at the middle code."""
    sweep, value = np.asarray(sweep, dtype=float), np.asarray(value, dtype=float)
    finite(sweep, value)
    whole = np.abs(sweep - offset - np.round(sweep - offset)) < 1e-6
    found = np.round(sweep[whole] - offset).astype(int)
    if list(found) != list(range(codes)):
        raise MeasureError(f"the sweep holds codes {found.tolist()[:5]}..., not 0 to {codes - 1} once each in order")
    levels = value[whole]
    return levels - levels[middle]


def bit_steps(time, value, bits, level, settle=200e-9, span=150e-9, guard=10e-9):
    """value's step at the one edge of each bit line, counted per rising edge: a falling edge's step is
    turned round. Each level is the mean over span, ending guard before the edge or starting settle after it."""
    finite(time, value, *bits)
    steps = []
    for number, bit in enumerate(bits):
        edges = [(when, direction) for direction in (+1, -1) for when in crossings(time, bit, level, direction)]
        if len(edges) != 1:
            raise MeasureError(f"bit {number} has {len(edges)} edges where one is expected")
        (when, direction), = edges
        if when - guard - span < time[0] or when + settle + span > time[-1]:
            raise MeasureError(f"bit {number}'s edge at {when:g} s leaves no room for the levels round it")
        before = window_mean(time, value, when - guard - span, when - guard)
        after = window_mean(time, value, when + settle, when + settle + span)
        steps.append(direction * (after - before))
    return np.array(steps)


# CDS

def cds_steps(time, hold, source, clamp_opens, step_at, sample_opens, settle=100e-9, span=80e-9):
    """Hold's step at the clamp's opening, its gain to the input step, and its step at the sample's opening.

    Each level is the mean over span, ending settle after its event or just before the next one.
    """
    finite(time, hold, source)
    if not (clamp_opens + settle < step_at and step_at + settle < sample_opens):
        raise MeasureError("the clamp, the input step and the sample come too close or out of order")
    guard = 5e-9

    def level(value, stop):
        return window_mean(time, value, stop - span, stop)

    before = level(hold, clamp_opens - guard)
    clamped = level(hold, step_at - guard)
    stepped = level(hold, sample_opens - guard)
    held = level(hold, min(sample_opens + settle + span, time[-1]))
    moved = level(source, sample_opens - guard) - level(source, step_at - guard)
    if abs(moved) < 1e-3:
        raise MeasureError(f"the input moved {moved:g} V, too little for a gain")
    return {"clamp_step": clamped - before, "gain": (stepped - clamped) / moved, "sample_step": held - stepped}


# BUFFER STEPS

def step_edges(time, stimulus, minimum):
    """(50% time, size) of each step of the stimulus of at least minimum volts, in order.

    A step is a run of samples that each move by more than a thousandth of minimum.
    """
    finite(time, stimulus)
    moving = np.abs(np.diff(stimulus)) > minimum * 1e-3
    steps = []
    index = 0
    while index < len(moving):
        if not moving[index]:
            index += 1
            continue
        first = index
        while index < len(moving) and moving[index]:
            index += 1
        before, after = stimulus[first], stimulus[index]
        if abs(after - before) >= minimum:
            middle = (before + after) / 2
            span = slice(first, index + 1)
            found = crossings(time[span], stimulus[span], middle, 1 if after > before else -1)
            steps.append((float(found[0]), float(after - before)))
    return steps


def settling_tau(time, output, start, stop, upper=0.3, lower=0.02):
    """First-order time constant of a step's tail: a log-linear fit of the error between upper and lower shares."""
    finite(time, output)
    quiet = stop - 0.1 * (stop - start)
    final = window_mean(time, output, quiet, stop)
    initial = float(np.interp(start, time, output))
    size = final - initial
    if abs(size) < 1e-4:
        raise MeasureError(f"the output moved {size:g} V, too little to time")
    inside = (time > start) & (time < quiet)
    error = (final - output[inside]) / size
    chosen = (error < upper) & (error > lower)
    if np.count_nonzero(chosen) < 5:
        raise MeasureError("too few samples in the step's tail")
    first = np.argmax(chosen)
    last = len(chosen) - 1 - np.argmax(chosen[::-1])
    if np.any(error[last + 1:] > upper) or not np.all(chosen[first:last + 1]):
        raise MeasureError("the step's tail is not monotonic, so it has no single time constant")
    slope = np.polyfit(time[inside][chosen], np.log(error[chosen]), 1)[0]
    if slope >= 0:
        raise MeasureError("the step's error does not decay")
    return float(-1 / slope)


def slew_rate(time, output, start, stop, low=0.2, high=0.8):
    """Mean slope of a large step between its low and high shares, signed as the step."""
    finite(time, output)
    initial = float(np.interp(start, time, output))
    final = window_mean(time, output, stop - 0.1 * (stop - start), stop)
    size = final - initial
    if abs(size) < 1e-2:
        raise MeasureError(f"the output moved {size:g} V, too little for a slew rate")
    direction = 1 if size > 0 else -1
    inside = (time >= start) & (time <= stop)
    span_time, span_value = time[inside], output[inside]
    times = []
    for share in (low, high):
        found = crossings(span_time, span_value, initial + share * size, direction)
        if not len(found):
            raise MeasureError(f"the output never crosses {share:.0%} of its step")
        times.append(found[0])
    if times[1] <= times[0]:
        raise MeasureError("the step's crossings are out of order")
    return float((high - low) * size / (times[1] - times[0]))


# COMPARATOR

def trip_point(time, difference, decision, level, start, stop):
    """The input difference midway between the last rising and the last falling decision in [start, stop]."""
    finite(time, difference, decision)
    inside = (time >= start) & (time <= stop)
    span_time, span_decision = time[inside], decision[inside]
    rises = crossings(span_time, span_decision, level, +1)
    falls = crossings(span_time, span_decision, level, -1)
    if not len(rises) or not len(falls):
        raise MeasureError(f"the comparator never decided both ways between {start:g} and {stop:g} s")
    return float((np.interp(rises[-1], time, difference) + np.interp(falls[-1], time, difference)) / 2)


def swap_offsets(trip_low, trip_high):
    """Offset and what the swap leaves, from the trip points (OUT - VREF) with swap low and swap high."""
    return (trip_low - trip_high) / 2, (trip_low + trip_high) / 2


def decision_delays(time, strobe, decision, strobe_level, decision_level, start, stop, period):
    """From each strobe rise to the decision's next change within a period, for the changes in [start, stop]."""
    finite(time, strobe, decision)
    edges = crossings(time, strobe, strobe_level, +1)
    changes = np.sort(np.concatenate([crossings(time, decision, decision_level, +1),
                                      crossings(time, decision, decision_level, -1)]))
    delays = []
    for change in changes[(changes >= start) & (changes <= stop)]:
        earlier = edges[edges < change]
        if len(earlier) and change - earlier[-1] < period:
            delays.append(change - earlier[-1])
    if not delays:
        raise MeasureError(f"no decision changed between {start:g} and {stop:g} s")
    return np.array(delays)


def integration_time(time, strobe, first, second, strobe_level, drop, start, stop):
    """Median time from a strobe rise until the mean of the pair's drains has fallen by drop from its start."""
    finite(time, strobe, first, second)
    common = (first + second) / 2
    spans = []
    edges = crossings(time, strobe, strobe_level, +1)
    for edge in edges[(edges >= start) & (edges <= stop)]:
        initial = float(np.interp(edge, time, common))
        after = time >= edge
        found = crossings(time[after], common[after], initial - drop, -1)
        if not len(found):
            raise MeasureError(f"the pair's drains never fell by {drop:g} V after the strobe at {edge:g} s")
        spans.append(found[0] - edge)
    if not spans:
        raise MeasureError("no strobe in the window")
    return float(np.median(spans))


# NOISE

def floor_noise(frequency, density, bandwidth):
    """rms over bandwidth of the white floor of a density: its least value, between the 1/f rise and the roll-off."""
    finite(frequency, density)
    if np.any(density < 0) or bandwidth <= 0:
        raise MeasureError("a noise density below 0 or a bandwidth of 0")
    return float(np.min(density) * np.sqrt(bandwidth))
