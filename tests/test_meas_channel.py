import numpy as np
import pytest

from meas.channel import measure
from meas.wave import MeasureError, load
from tests.conftest import square

VDDA, VDDL, VREF = 3.3, 1.2, 1.5


def channel_run(offset, last_edge=3.2e-6, code=45, lag=0.0):
    time = np.arange(0, 9e-6, 1e-9)
    clock = VDDL * (np.sin(2 * np.pi * 10e6 * time) > 0)
    bits = {}
    for index in range(6):
        final = (code >> index) & 1
        # every bit toggles once mid-search; bit 2 makes the last edge
        edge = last_edge if index == 2 else 2.0e-6 + 0.1e-6 * index
        start = 1 - final
        bits[f"b{index}"] = VDDA * np.where(time < edge, start, final)
    hold_one = (time >= 4.85e-6) & (time < 5.41e-6)
    hold_two = (time >= 6.25e-6) & (time < 6.81e-6)
    hold_three = time >= 7.65e-6
    out = np.full_like(time, VREF)
    out[hold_one] = VREF + offset + 0.010 * np.exp(-(time[hold_one] - 4.85e-6) / 30e-9)
    out[hold_two] = VREF + offset + 0.300 * (1 - np.exp(-(time[hold_two] - 6.25e-6) / 30e-9))
    out[hold_three] = VREF + offset + lag + 0.020 * np.exp(-(time[hold_three] - 7.65e-6) / 30e-9)
    return {"time": time, "out": out, "reference": np.full_like(time, VREF), "clk": clock,
            "rst_n": square(time, 1.0e-6, 9e-6, VDDL), "cal_done": square(time, 3.3e-6, 9e-6, VDDL),
            "cal_sat": np.zeros_like(time),
            "sample": (square(time, 4.0e-6, 4.85e-6, VDDL) + square(time, 5.4e-6, 6.25e-6, VDDL)
                       + square(time, 6.8e-6, 7.65e-6, VDDL)),
            "vdda": np.full_like(time, VDDA), "vddl": np.full_like(time, VDDL), **bits}


@pytest.mark.parametrize("offset", [2.0e-3, -2.0e-3, 0.4e-3])
def test_residual_is_the_dark_hold_against_vref(offset):
    figures = measure(channel_run(offset), skip=0)
    assert figures["resid_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.01)
    assert figures["light_mv"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("offset, lag", [(1.0e-3, 2.5e-3), (1.0e-3, -2.5e-3), (-0.5e-3, 0.8e-3)])
def test_dark_read_after_light_carries_the_lag(offset, lag):
    figures = measure(channel_run(offset, lag=lag), skip=0)
    assert figures["lag_mv"] == pytest.approx(lag * 1e3, abs=0.01)
    assert figures["resid_after_mv"] == pytest.approx(abs(offset + lag) * 1e3, abs=0.01)
    assert figures["resid_mv"] == pytest.approx(abs(offset) * 1e3, abs=0.01)


def test_set_up_read_is_skipped():
    run = channel_run(2e-3)
    with pytest.raises(MeasureError):
        measure(run, skip=1)
    # The same holds shifted by one: the light hold is read as dark, the second dark hold as light.
    run["sample"] = run["sample"] + square(run["time"], 3.5e-6, 3.6e-6, VDDL)
    run["out"] = np.where((run["time"] > 3.6e-6) & (run["time"] < 4.01e-6), VREF + 0.05, run["out"])
    figures = measure(run, skip=1)
    assert figures["resid_mv"] == pytest.approx(2.0, abs=0.01)
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_final_time_runs_from_release_to_last_bit_edge():
    assert measure(channel_run(1e-3), skip=0)["t_final_us"] == pytest.approx(2.2, abs=0.002)
    assert measure(channel_run(1e-3, last_edge=3.9e-6), skip=0)["t_final_us"] == pytest.approx(2.9, abs=0.002)


@pytest.mark.parametrize("code", [45, 18, 0, 63])
def test_final_code_read_from_the_bits(code):
    assert measure(channel_run(1e-3, code=code), skip=0)["code"] == code


def test_no_calibration_done_fails():
    run = channel_run(1e-3)
    run["cal_done"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_dark_read_alone_gives_the_residual_only():
    run = channel_run(-1.2e-3)
    kept = run["time"] < 5.39e-6
    figures = measure({name: values[kept] for name, values in run.items()}, skip=0)
    assert figures["resid_mv"] == pytest.approx(1.2, abs=0.01)
    assert "resid_after_mv" not in figures and "light_mv" not in figures


def test_two_reads_are_not_enough():
    run = channel_run(1e-3)
    run["sample"] = square(run["time"], 4.0e-6, 4.85e-6, VDDL) + square(run["time"], 5.4e-6, 6.25e-6, VDDL)
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_missing_vector_fails():
    run = channel_run(1e-3)
    del run["b3"]
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_file_round_trip(tmp_path, writer):
    writer(tmp_path / "channel.txt", channel_run(-1.5e-3))
    assert measure(load(tmp_path / "channel.txt"), skip=0)["resid_mv"] == pytest.approx(1.5, abs=0.01)
