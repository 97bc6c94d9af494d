import math
import sys

import numpy as np
import pytest

from meas import startup
from meas.wave import MeasureError

RAMP = 1e-6
STOP = 21e-6
VDDA = 3.3
READY = 0.9 * RAMP


def grid():
    return np.linspace(0, STOP, 210001)


def supply(time):
    return VDDA * np.clip(time / RAMP, 0, 1)


def rising(time, final, tau):
    """Zero until the supply is ready, then a first-order rise to final."""
    age = np.clip(time - READY, 0, None)
    return final * (1 - np.exp(-age / tau))


def answer(tau, share=1.0):
    return tau * math.log(share / startup.BAND)


def run(tmp_path, writer, monkeypatch, capsys, columns):
    path = tmp_path / "startup.txt"
    writer(path, columns)
    monkeypatch.setattr(sys, "argv", ["startup", str(path)])
    startup.main()
    lines = capsys.readouterr().out.strip().split("\n")
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_supply_ready_at_ninety_percent():
    time = grid()
    assert startup.supply_ready(time, supply(time)) == pytest.approx(READY, rel=1e-3)


def test_first_order_rise():
    time = grid()
    seconds = startup.start_time(time, rising(time, 10e-6, 0.3e-6), READY)
    assert seconds == pytest.approx(answer(0.3e-6), rel=0.01)


def test_overshoot_decays_into_band():
    time = grid()
    age = np.clip(time - READY, 0, None)
    current = np.where(time > READY, 10e-6 * (1 + 0.5 * np.exp(-age / 0.4e-6)), 0.0)
    seconds = startup.start_time(time, current, READY)
    assert seconds == pytest.approx(answer(0.4e-6, 0.5), rel=0.01)


def test_sinking_current_counts_by_magnitude():
    time = grid()
    seconds = startup.start_time(time, -rising(time, 70e-6, 0.2e-6), READY)
    assert seconds == pytest.approx(answer(0.2e-6), rel=0.01)


@pytest.mark.parametrize("tau_bias, tau_sink", [(0.6e-6, 0.15e-6), (0.15e-6, 0.6e-6)])
def test_worst_current_in_both_orders(tmp_path, writer, monkeypatch, capsys, tau_bias, tau_sink):
    time = grid()
    figures = run(tmp_path, writer, monkeypatch, capsys, {
        "time": time, "v(vdda)": supply(time),
        "i_bias": rising(time, 75e-6, tau_bias), "i_sink": rising(time, 10e-6, tau_sink)})
    assert figures["t_start_us"] == pytest.approx(answer(max(tau_bias, tau_sink)) * 1e6, rel=0.01)
    assert figures["t_bias_us"] == pytest.approx(answer(tau_bias) * 1e6, rel=0.01)
    assert figures["t_sink_us"] == pytest.approx(answer(tau_sink) * 1e6, rel=0.01)
    assert figures["i_bias_ua"] == pytest.approx(75, rel=1e-3)


def test_current_settled_before_ready_counts_zero():
    time = grid()
    current = np.where(time > 0.2e-6, 10e-6, 0.0)
    assert startup.start_time(time, current, READY) == 0.0


def test_bias_that_never_starts_fails():
    time = grid()
    with pytest.raises(MeasureError, match="never started"):
        startup.start_time(time, np.full_like(time, 2e-9), READY)


def test_late_start_fails():
    time = grid()
    late = np.where(time > STOP - 1e-6, 10e-6, 0.0)
    with pytest.raises(MeasureError):
        startup.start_time(time, late, READY)


def test_flat_supply_fails():
    time = grid()
    with pytest.raises(MeasureError, match="no ramp"):
        startup.supply_ready(time, np.full_like(time, VDDA))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["startup", str(tmp_path / "startup.txt")])
    with pytest.raises(MeasureError, match="no such file"):
        startup.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "startup.txt"
    path.write_text("time v(vdda) i_bias\n0 0 0\n1e-6 3.3 nan\n2e-6 3.3 1e-5\n")
    monkeypatch.setattr(sys, "argv", ["startup", str(path)])
    with pytest.raises(MeasureError):
        startup.main()


def test_no_currents_fail(tmp_path, writer, monkeypatch):
    time = grid()
    path = tmp_path / "startup.txt"
    writer(path, {"time": time, "v(vdda)": supply(time)})
    monkeypatch.setattr(sys, "argv", ["startup", str(path)])
    with pytest.raises(MeasureError, match="no current"):
        startup.main()
