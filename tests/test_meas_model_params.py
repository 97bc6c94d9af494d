import numpy as np
import pytest

from meas import model_params as params
from meas.wave import MeasureError
from tests.conftest import square

NS = 1e-9


# EDGES AND TABLES

def test_level_at_the_last_falling_edge():
    time = np.linspace(0, 1e-6, 1001)
    edge = square(time, 100 * NS, 300 * NS, 1.2) + square(time, 500 * NS, 700 * NS, 1.2)
    value = 2.0 + time / 1e-6
    level, when = params.level_at_edge(time, value, edge, 0.6, -1)
    assert when == pytest.approx(700.5 * NS, abs=1e-12)
    assert level == pytest.approx(2.7005, abs=1e-6)
    assert params.level_at_edge(time, value, edge, 0.6, +1, 0)[1] == pytest.approx(100.5 * NS, abs=1e-12)


def test_level_at_a_missing_edge_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        params.level_at_edge(time, time, np.zeros_like(time), 0.6, -1)


def test_one_crossing_or_fail():
    time = np.linspace(0, 1e-6, 1001)
    once = square(time, 200 * NS, 2e-6, 1.2)
    assert params.crossings_one(time, once, 0.6, +1) == pytest.approx(200.5 * NS, abs=1e-12)
    twice = once - square(time, 400 * NS, 500 * NS, 1.2)
    with pytest.raises(MeasureError):
        params.crossings_one(time, twice, 0.6, +1)


def test_table_must_rise_and_cover():
    x = np.linspace(1.0, 3.0, 201)
    y = 0.8 * x + 0.1
    table_x, table_y = params.table(x, y, 1.2, 2.9)
    assert len(table_x) == 201 and table_y[0] == pytest.approx(0.9)
    with pytest.raises(MeasureError):
        params.table(x, y, 0.9, 2.9)
    with pytest.raises(MeasureError):
        params.table(x, y, 1.2, 3.1)
    with pytest.raises(MeasureError):
        params.table(x[::-1], y, 1.2, 2.9)
    with pytest.raises(MeasureError):
        params.table(x, np.where(x > 2, np.nan, y), 1.2, 2.9)


def test_secant_gain_either_way_round():
    x = np.linspace(1.0, 3.0, 201)
    y = 0.8 * x + 0.05 * (x - 1) ** 2
    forward = params.secant_gain(x, y, 1.5, 2.5)
    assert forward == pytest.approx(0.8 + 0.05 * 2.0, rel=1e-3)
    assert params.secant_gain(x, y, 2.5, 1.5) == pytest.approx(forward)
    with pytest.raises(MeasureError):
        params.secant_gain(x, y, 0.5, 2.5)
    with pytest.raises(MeasureError):
        params.secant_gain(x, y, 2.0, 2.0)


def test_code_shifts_against_the_middle_code():
    sweep = np.arange(0.25, 63.3, 0.125)
    code = np.floor(sweep)
    out = 1.5 + 1.4e-3 * (code - 32) + 0.2e-3 * (code == 17)
    shifts = params.code_shifts(sweep, out, 64, 32)
    assert len(shifts) == 64
    assert shifts[32] == 0
    assert shifts[0] == pytest.approx(-32 * 1.4e-3)
    assert shifts[63] == pytest.approx(31 * 1.4e-3)
    assert shifts[17] - shifts[16] == pytest.approx(1.6e-3)


def test_code_shifts_with_a_missing_code_fail():
    sweep = np.arange(0.25, 62.3, 0.125)
    with pytest.raises(MeasureError):
        params.code_shifts(sweep, np.ones_like(sweep), 64, 32)


def bit_lines(time, edges):
    """Bit 0 falls at the first edge, the others rise one at each later edge; 1.2 V logic, 1 ns edges."""
    lines = []
    for number, when in enumerate(edges):
        rise = np.clip((time - when) / 1e-9, 0, 1) * 1.2
        lines.append(1.2 - rise if number == 0 else rise)
    return lines


def test_bit_steps_per_rising_edge():
    time = np.linspace(0, 3e-6, 30001)
    edges = [0.8e-6, 1.2e-6, 1.6e-6]
    # hold steps -0.4 mV as bit 0 falls, +1.0 mV and -0.2 mV as bits 1 and 2 rise, on a slow drift
    hold = 1.0 + 1e-4 * time / 3e-6
    for when, step in zip(edges, (-0.4e-3, 1.0e-3, -0.2e-3)):
        hold = hold + step * (time >= when)
    steps = params.bit_steps(time, hold, bit_lines(time, edges), 0.6)
    assert steps == pytest.approx([0.4e-3, 1.0e-3, -0.2e-3], abs=0.02e-3)


def test_bit_steps_in_either_order():
    time = np.linspace(0, 3e-6, 30001)
    first, second = bit_lines(time, [0.8e-6, 1.2e-6, 1.6e-6])[1:]
    hold = 1.0 + 1e-3 * (time >= 1.2e-6) + 3e-3 * (time >= 1.6e-6)
    assert params.bit_steps(time, hold, [first, second], 0.6) == pytest.approx([1e-3, 3e-3], abs=1e-5)
    assert params.bit_steps(time, hold, [second, first], 0.6) == pytest.approx([3e-3, 1e-3], abs=1e-5)


def test_bit_steps_fail_on_a_bit_without_one_edge():
    time = np.linspace(0, 3e-6, 30001)
    flat = np.zeros_like(time)
    with pytest.raises(MeasureError):
        params.bit_steps(time, np.ones_like(time), [flat], 0.6)
    with pytest.raises(MeasureError):
        params.bit_steps(time, np.ones_like(time), bit_lines(time, [0.8e-6]) + [np.full_like(time, np.nan)], 0.6)


def test_bit_steps_need_room_round_the_edge():
    time = np.linspace(0, 1e-6, 10001)
    with pytest.raises(MeasureError):
        params.bit_steps(time, np.ones_like(time), bit_lines(time, [0.9e-6]), 0.6)


# CDS

def cds_run(clamp_step, gain, input_step, sample_step):
    time = np.linspace(0, 1e-6, 2001)
    source = 1.7 + input_step * np.clip((time - 500 * NS) / NS, 0, 1)
    hold = (1.5 + clamp_step * (time > 300 * NS) + gain * (source - 1.7) + sample_step * (time > 800 * NS))
    return time, hold, source


@pytest.mark.parametrize("clamp_step, gain, input_step, sample_step", [
    (-0.4e-3, 0.786, 0.8, 0.6e-3),
    (0.6e-3, 0.39, -0.4, -0.4e-3),
])
def test_cds_steps_and_gain(clamp_step, gain, input_step, sample_step):
    time, hold, source = cds_run(clamp_step, gain, input_step, sample_step)
    found = params.cds_steps(time, hold, source, 300 * NS, 500 * NS, 800 * NS)
    assert found["clamp_step"] == pytest.approx(clamp_step, rel=1e-6)
    assert found["gain"] == pytest.approx(gain, rel=1e-6)
    assert found["sample_step"] == pytest.approx(sample_step, rel=1e-6)


def test_cds_without_an_input_step_fails():
    time, hold, source = cds_run(0, 0.786, 0, 0)
    with pytest.raises(MeasureError):
        params.cds_steps(time, hold, source, 300 * NS, 500 * NS, 800 * NS)
    with pytest.raises(MeasureError):
        params.cds_steps(time, hold, source, 300 * NS, 800 * NS, 500 * NS)


# BUFFER STEPS

def buffer_run(tau, slew):
    """A 10 mV step at 100 ns, 0.5 V up at 400 ns and down at 800 ns; slew-limited, then first order."""
    time = np.arange(0, 1200 * NS, 0.1 * NS)
    target = 1.5 + 0.01 * (time > 100 * NS) + 0.5 * (time > 400 * NS) - 0.5 * (time > 800 * NS)
    out = np.empty_like(time)
    out[0] = target[0]
    step = time[1] - time[0]
    for index in range(1, len(time)):
        rate = (target[index] - out[index - 1]) / tau
        out[index] = out[index - 1] + step * np.clip(rate, -slew[1], slew[0])
    stimulus = target
    return time, stimulus, out


def test_step_edges_in_order_with_signs():
    time, stimulus, _ = buffer_run(8 * NS, (14e6, 16e6))
    edges = params.step_edges(time, stimulus, 5e-3)
    assert [size for _, size in edges] == pytest.approx([0.01, 0.5, -0.5])
    assert [when for when, _ in edges] == pytest.approx([100 * NS, 400 * NS, 800 * NS], abs=0.1 * NS)
    assert params.step_edges(time, stimulus, 0.1) == edges[1:]


@pytest.mark.parametrize("tau", [5 * NS, 12 * NS])
def test_settling_tau_of_a_small_step(tau):
    time, stimulus, out = buffer_run(tau, (1e9, 1e9))
    assert params.settling_tau(time, out, 100 * NS, 399 * NS) == pytest.approx(tau, rel=0.02)


def test_settling_tau_of_a_falling_step():
    time = np.arange(0, 400 * NS, 0.1 * NS)
    out = 1.51 - 0.01 * (1 - np.exp(-np.clip(time - 100 * NS, 0, None) / (7 * NS)))
    assert params.settling_tau(time, out, 100 * NS, 399 * NS) == pytest.approx(7 * NS, rel=0.02)


def test_settling_tau_of_a_ringing_step_fails():
    time = np.arange(0, 400 * NS, 0.1 * NS)
    late = np.clip(time - 100 * NS, 0, None)
    out = 1.5 + 0.01 * (1 - np.exp(-late / (20 * NS)) * np.cos(late / (5 * NS))) * (time > 100 * NS)
    with pytest.raises(MeasureError):
        params.settling_tau(time, out, 100 * NS, 399 * NS)


@pytest.mark.parametrize("rise, fall", [(14e6, 20e6), (20e6, 14e6)])
def test_slew_rates_rise_and_fall(rise, fall):
    time, _, out = buffer_run(5 * NS, (rise, fall))
    assert params.slew_rate(time, out, 400 * NS, 799 * NS) == pytest.approx(rise, rel=0.01)
    assert params.slew_rate(time, out, 800 * NS, time[-1]) == pytest.approx(-fall, rel=0.01)


def test_slew_rate_of_no_step_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        params.slew_rate(time, np.full_like(time, 1.5), 100 * NS, 900 * NS)


# COMPARATOR

def tracking_run(trip, start):
    """The difference nears trip from start over ten periods, then dithers 0.05 mV either side of it. The strobe at
    50 ns of each period decides whether it lies above trip, and the decision shows 9 ns later."""
    time = np.arange(0, 2e-6, 0.5 * NS)
    period = np.floor(time / (100 * NS)).astype(int)
    levels = np.array([trip + start * 0.5 ** k if k < 10 else trip + 0.05e-3 * (-1) ** k for k in range(20)])
    difference = levels[period]
    decided = np.where(time - period * 100 * NS >= 59 * NS, period, period - 1)
    decision = np.where(decided >= 0, 1.2 * (levels[np.maximum(decided, 0)] > trip), 0.0)
    return time, difference, decision


@pytest.mark.parametrize("trip", [0.17e-3, -2.5e-3])
@pytest.mark.parametrize("start", [5e-3, -5e-3])
def test_trip_point(trip, start):
    time, difference, decision = tracking_run(trip, start)
    assert params.trip_point(time, difference, decision, 0.6, 1e-6, 2e-6) == pytest.approx(trip, abs=1e-9)


def test_trip_point_without_both_decisions_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        params.trip_point(time, time, np.full_like(time, 1.2), 0.6, 0, 1e-6)


@pytest.mark.parametrize("trip_low, trip_high, offset, residual", [
    (4e-3, -4e-3, 4e-3, 0.0),
    (4.2e-3, -3.8e-3, 4e-3, 0.2e-3),
    (-3.8e-3, 4.2e-3, -4e-3, 0.2e-3),
])
def test_swap_offsets(trip_low, trip_high, offset, residual):
    assert params.swap_offsets(trip_low, trip_high) == pytest.approx((offset, residual), abs=1e-12)


def test_decision_delays_from_the_strobe():
    time = np.arange(0, 1e-6, 0.1 * NS)
    strobe = sum(square(time, 50 * NS + 100 * NS * k, 100 * NS + 100 * NS * k, 1.2) for k in range(10))
    decision = sum(square(time, 59 * NS + 200 * NS * k, 159 * NS + 200 * NS * k, 1.2) for k in range(5))
    delays = params.decision_delays(time, strobe, decision, 0.6, 0.6, 0, 1e-6, 100 * NS)
    assert len(delays) == 10
    assert delays == pytest.approx(9 * NS, abs=0.01 * NS)
    with pytest.raises(MeasureError):
        params.decision_delays(time, strobe, np.zeros_like(time), 0.6, 0.6, 0, 1e-6, 100 * NS)


def test_integration_time_of_the_pair():
    time = np.arange(0, 400 * NS, 0.01 * NS)
    strobe = sum(square(time, 50 * NS + 100 * NS * k, 100 * NS + 100 * NS * k, 3.3) for k in range(3))
    phase = np.mod(time - 50.5 * NS, 100 * NS)
    first = np.where(phase < 50 * NS, 3.3 - np.minimum(phase / (2 * NS), 3.3), 3.3)
    second = np.where(phase < 50 * NS, 3.3 - np.minimum(phase / (1 * NS), 3.3), 3.3)
    assert params.integration_time(time, strobe, first, second, 1.65, 1.0, 0, 400 * NS) == pytest.approx(
        1.333 * NS, rel=1e-2)
    with pytest.raises(MeasureError):
        params.integration_time(time, strobe, first, second, 1.65, 5.0, 0, 400 * NS)


# NOISE

def test_floor_noise_takes_the_white_floor():
    frequency = np.logspace(3, 11, 161)
    density = 10e-9 * np.sqrt(1 + 1e4 / frequency) * (1 + frequency / 1e10)
    assert params.floor_noise(frequency, density, 4.6e8) == pytest.approx(10e-9 * np.sqrt(4.6e8), rel=0.01)
    with pytest.raises(MeasureError):
        params.floor_noise(frequency, -density, 4.6e8)
    with pytest.raises(MeasureError):
        params.floor_noise(frequency, np.full_like(frequency, np.nan), 4.6e8)


# CHANNEL

def channel_columns(dark, light, order=("dark", "light")):
    """cal_done at 1 us, then reads every 1.4 us from 1.2 us: clamp opens at 250 ns, sample opens at 850 ns."""
    time = np.arange(0, 9e-6, 5 * NS)
    clock = sum(square(time, 50 * NS + 100 * NS * k, 100 * NS + 100 * NS * k, 1.2) for k in range(90))
    starts = [1.2e-6 + 1.4e-6 * k for k in range(5)]
    sample = sum(square(time, start, start + 850 * NS, 1.2) for start in starts)
    clamp = 1.2 - sum(square(time, start + 250 * NS, start + 900 * NS, 1.2) for start in starts)
    levels = {"dark": dark, "light": light}
    pd = np.full_like(time, 2.9)
    for start, name in zip(starts[2:4], order):
        pd = np.where((time > start) & (time < start + 350 * NS), levels[name], pd)
    return {"time": time, "v(clk)": clock, "v(cal_done)": square(time, 1e-6, 1e-4, 1.2), "v(sample)": sample,
            "v(clamp)": clamp, "v(pd)": pd, "v(vddl)": np.full_like(time, 1.2)}


def test_pd_drop_of_the_full_scale_read():
    assert params.pd_drop(channel_columns(2.88, 1.95), 2) == pytest.approx(0.93, abs=1e-9)


def test_pd_drop_in_the_other_order_is_negative():
    assert params.pd_drop(channel_columns(2.88, 1.95, ("light", "dark")), 2) == pytest.approx(-0.93, abs=1e-9)


def test_pd_drop_without_enough_reads_fails():
    with pytest.raises(MeasureError):
        params.pd_drop(channel_columns(2.88, 1.95), 4)
    columns = channel_columns(2.88, 1.95)
    del columns["v(pd)"]
    with pytest.raises(MeasureError):
        params.pd_drop(columns, 2)
