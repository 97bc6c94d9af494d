import math
import sys

import numpy as np
import pytest

from meas import settle
from meas.wave import MeasureError

STEP = 0.5
UP_AT = 200e-9
DOWN_AT = 800e-9
STOP = 1400e-9


def stimulus(time):
    """1.5 V, up 0.5 V at UP_AT and back at DOWN_AT, 1 ns edges centred on those times."""
    edge = 1e-9
    rise = np.clip((time - UP_AT + edge / 2) / edge, 0, 1)
    fall = np.clip((time - DOWN_AT + edge / 2) / edge, 0, 1)
    return 1.5 + STEP * (rise - fall)


def response(time, tau_up, tau_down, ring=None):
    """First-order output, optionally ringing at angular frequency ring, offset by 3 mV from the input."""
    output = np.full_like(time, 1.503)
    for start, sign, tau in ((UP_AT, +1, tau_up), (DOWN_AT, -1, tau_down)):
        age = np.clip(time - start, 0, None)
        decay = np.exp(-age / tau)
        if ring is not None:
            decay = decay * np.cos(ring * age)
        output += np.where(time > start, sign * STEP * (1 - decay), 0.0)
    return output


def grid():
    return np.linspace(0, STOP, 140001)


def first_order_answer(tau):
    return tau * math.log(STEP / settle.TOLERANCE)


def test_first_order_up_and_down():
    time = grid()
    results = settle.settle_times(time, stimulus(time), response(time, 15e-9, 25e-9))
    assert [direction for direction, _ in results] == [+1, -1]
    up, down = (seconds for _, seconds in results)
    assert up == pytest.approx(first_order_answer(15e-9), rel=0.01)
    assert down == pytest.approx(first_order_answer(25e-9), rel=0.01)


@pytest.mark.parametrize("tau_up, tau_down", [(30e-9, 12e-9), (12e-9, 30e-9)])
def test_worst_step_in_both_orders(tmp_path, writer, monkeypatch, capsys, tau_up, tau_down):
    time = grid()
    path = tmp_path / "settle.txt"
    writer(path, {"time": time, "v(step)": stimulus(time), "v(out)": response(time, tau_up, tau_down)})
    monkeypatch.setattr(sys, "argv", ["settle", str(path)])
    settle.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    worst = first_order_answer(max(tau_up, tau_down)) * 1e9
    assert float(figures["t_settle_ns"]) == pytest.approx(worst, rel=0.01)
    assert float(figures["t_up_ns"]) == pytest.approx(first_order_answer(tau_up) * 1e9, rel=0.01)
    assert float(figures["t_down_ns"]) == pytest.approx(first_order_answer(tau_down) * 1e9, rel=0.01)


def test_ringing_exit_follows_last_peak_over_tolerance():
    time = grid()
    tau, ring = 20e-9, 2 * math.pi / 40e-9
    results = settle.settle_times(time, stimulus(time), response(time, tau, tau, ring))
    half_period = math.pi / ring
    last_peak = math.floor(first_order_answer(tau) / half_period) * half_period
    for _, seconds in results:
        assert last_peak < seconds < last_peak + half_period / 2
        age = seconds
        assert STEP * math.exp(-age / tau) * abs(math.cos(ring * age)) == pytest.approx(settle.TOLERANCE, rel=0.02)


def test_output_against_the_step_fails():
    time = grid()
    inverted = 3.0 - response(time, 15e-9, 15e-9)
    with pytest.raises(MeasureError, match="moved"):
        settle.settle_times(time, stimulus(time), inverted)


def test_dead_output_fails():
    time = grid()
    with pytest.raises(MeasureError, match="moved"):
        settle.settle_times(time, stimulus(time), np.full_like(time, 1.5))


def test_unsettled_output_fails():
    time = grid()
    with pytest.raises(MeasureError, match="not settled"):
        settle.settle_times(time, stimulus(time), response(time, 150e-9, 15e-9))


def test_single_step_fails():
    time = grid()
    single = np.where(time > UP_AT, 2.0, 1.5)
    with pytest.raises(MeasureError, match="step up and a step down"):
        settle.settle_times(time, single, single)


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["settle", str(tmp_path / "settle.txt")])
    with pytest.raises(MeasureError, match="no such file"):
        settle.main()


def test_garbled_file_fails(tmp_path, monkeypatch):
    path = tmp_path / "settle.txt"
    path.write_text("time v(step) v(out)\n0 1.5 1.5\n1e-9 1.5\n2e-9 x 1.5\n")
    monkeypatch.setattr(sys, "argv", ["settle", str(path)])
    with pytest.raises(MeasureError):
        settle.main()


def test_missing_vector_fails(tmp_path, writer, monkeypatch):
    time = grid()
    path = tmp_path / "settle.txt"
    writer(path, {"time": time, "v(step)": stimulus(time)})
    monkeypatch.setattr(sys, "argv", ["settle", str(path)])
    with pytest.raises(MeasureError, match="no vector out"):
        settle.main()


@pytest.mark.parametrize("taus", [(12e-9, 30e-9, 18e-9), (30e-9, 12e-9, 18e-9)])
def test_worst_code_in_both_orders(tmp_path, writer, monkeypatch, capsys, taus):
    time = grid()
    for code, tau in zip((0, 32, 63), taus):
        writer(tmp_path / f"settle_{code}.txt", {"time": time, "v(step)": stimulus(time), "v(out)": response(time, tau, tau)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["settle", "--codes", "0", "32", "63"])
    settle.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    for code, tau in zip((0, 32, 63), taus):
        assert float(figures[f"t_settle_code{code}_ns"]) == pytest.approx(first_order_answer(tau) * 1e9, rel=0.01)
    assert float(figures["t_settle_ns"]) == pytest.approx(first_order_answer(30e-9) * 1e9, rel=0.01)


def test_missing_code_run_fails(tmp_path, writer, monkeypatch):
    time = grid()
    writer(tmp_path / "settle_0.txt", {"time": time, "v(step)": stimulus(time), "v(out)": response(time, 15e-9, 15e-9)})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["settle", "--codes", "0", "63"])
    with pytest.raises(MeasureError, match="no such file"):
        settle.main()
