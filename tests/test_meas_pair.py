import numpy as np
import pytest

from meas.pair import measure
from meas.wave import MeasureError, load
from tests.conftest import square
from tests.test_meas_channel import VDDL, VREF, channel_run

LIGHT_HOLD = (6.25e-6, 6.81e-6)


def pair_run(offset_a, offset_b, cross=0.0, edge_a=3.2e-6, edge_b=3.2e-6, code_a=45, code_b=18, after=0.0):
    """Two channel runs as the pair bench writes them; b's out moves by cross while a reads full scale, and by after
    in the dark read that follows."""
    a = channel_run(offset_a, last_edge=edge_a, code=code_a)
    b = channel_run(offset_b, last_edge=edge_b, code=code_b, lag=after)
    time = a["time"]
    light = (time >= LIGHT_HOLD[0]) & (time < LIGHT_HOLD[1])
    b["out"][light] = VREF + offset_b + cross + 0.004 * np.exp(-(time[light] - LIGHT_HOLD[0]) / 30e-9)
    columns = {"time": time, "reference": a["reference"]}
    columns |= {f"v({name})": a[name] for name in ("clk", "rst_n", "vdda", "vddl")}
    for name, run in (("a", a), ("b", b)):
        columns |= {f"v({key}_{name})": run[key] for key in ("out", "cal_done", "cal_sat", "sample")}
        columns |= {f"{name}_b{index}": run[f"b{index}"] for index in range(6)}
    return columns


@pytest.mark.parametrize("offset_a, offset_b, larger", [(2.1e-3, -0.6e-3, 2.1), (0.6e-3, -2.1e-3, 2.1),
                                                        (-0.3e-3, 1.4e-3, 1.4)])
def test_residual_is_the_larger_of_the_halves(offset_a, offset_b, larger):
    figures = measure(pair_run(offset_a, offset_b), skip=0)
    assert figures["resid_a_mv"] == pytest.approx(abs(offset_a) * 1e3, abs=0.01)
    assert figures["resid_b_mv"] == pytest.approx(abs(offset_b) * 1e3, abs=0.01)
    assert figures["resid_mv"] == pytest.approx(larger, abs=0.01)


@pytest.mark.parametrize("offset_a, offset_b", [(1.2e-3, -0.4e-3), (-0.4e-3, 1.2e-3), (0.9e-3, 0.2e-3)])
def test_dark_difference_is_a_minus_b(offset_a, offset_b):
    figures = measure(pair_run(offset_a, offset_b), skip=0)
    assert figures["dark_diff_mv"] == pytest.approx((offset_a - offset_b) * 1e3, abs=0.01)


@pytest.mark.parametrize("cross", [0.3e-3, -0.3e-3, 1.1e-3])
def test_cross_is_the_move_of_b_while_a_reads_full_scale(cross):
    figures = measure(pair_run(0.5e-3, -0.2e-3, cross=cross), skip=0)
    assert figures["cross_mv"] == pytest.approx(cross * 1e3, abs=0.01)
    assert figures["light_a_mv"] == pytest.approx(300, abs=0.1)


@pytest.mark.parametrize("after", [0.37e-3, -0.37e-3])
def test_move_in_the_dark_read_after_the_full_scale_read(after):
    figures = measure(pair_run(0.5e-3, -0.2e-3, cross=0.1e-3, after=after), skip=0)
    assert figures["cross_after_mv"] == pytest.approx(after * 1e3, abs=0.01)
    assert figures["cross_mv"] == pytest.approx(0.1, abs=0.01)


def test_cross_is_not_taken_from_the_bright_half():
    run = pair_run(0.5e-3, -0.2e-3)
    run["v(out_a)"], run["v(out_b)"] = run["v(out_b)"], run["v(out_a)"]
    figures = measure(run, skip=0)
    assert figures["cross_mv"] == pytest.approx(300, abs=0.1)
    assert figures["light_a_mv"] == pytest.approx(0, abs=0.01)


@pytest.mark.parametrize("edge_a, edge_b", [(3.9e-6, 3.2e-6), (3.2e-6, 3.9e-6)])
def test_final_time_is_the_later_half(edge_a, edge_b):
    figures = measure(pair_run(1e-3, 1e-3, edge_a=edge_a, edge_b=edge_b), skip=0)
    assert figures["t_final_us"] == pytest.approx(2.9, abs=0.002)
    assert figures["t_final_a_us"] == pytest.approx((edge_a - 1.0e-6) * 1e6, abs=0.002)
    assert figures["t_final_b_us"] == pytest.approx((edge_b - 1.0e-6) * 1e6, abs=0.002)


def test_codes_are_read_from_each_half():
    figures = measure(pair_run(1e-3, 1e-3, code_a=7, code_b=58), skip=0)
    assert (figures["code_a"], figures["code_b"]) == (7, 58)


def test_late_half_is_read_after_its_own_calibration():
    run = pair_run(0.4e-3, -0.8e-3)
    run["v(cal_done_b)"] = square(run["time"], 3.4e-6, 9e-6, VDDL)
    figures = measure(run, skip=0)
    assert figures["resid_b_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["dark_diff_mv"] == pytest.approx(1.2, abs=0.01)


def test_half_without_calibration_done_fails():
    run = pair_run(1e-3, 1e-3)
    run["v(cal_done_b)"] = np.zeros_like(run["time"])
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_dark_read_alone_fails():
    run = pair_run(1e-3, 1e-3)
    kept = run["time"] < 5.39e-6
    with pytest.raises(MeasureError):
        measure({name: values[kept] for name, values in run.items()}, skip=0)


@pytest.mark.parametrize("name", ["v(out_b)", "b_b3", "v(sample_a)", "reference"])
def test_missing_vector_fails(name):
    run = pair_run(1e-3, 1e-3)
    del run[name]
    with pytest.raises(MeasureError):
        measure(run, skip=0)


def test_file_round_trip(tmp_path, writer):
    writer(tmp_path / "pair.txt", pair_run(-1.5e-3, 0.7e-3, cross=0.2e-3))
    figures = measure(load(tmp_path / "pair.txt"), skip=0)
    assert figures["resid_mv"] == pytest.approx(1.5, abs=0.01)
    assert figures["dark_diff_mv"] == pytest.approx(-2.2, abs=0.01)
    assert figures["cross_mv"] == pytest.approx(0.2, abs=0.01)


def test_garbled_file_fails(tmp_path, writer):
    writer(tmp_path / "pair.txt", pair_run(1e-3, 1e-3))
    lines = (tmp_path / "pair.txt").read_text().split("\n")
    lines[2000] = lines[2000].replace("e", "x", 1)
    (tmp_path / "pair.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError):
        load(tmp_path / "pair.txt")
