import numpy as np
import pytest

from meas.wave import MeasureError, crossings, hold_windows, load, window_mean
from tests.conftest import square


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-6, 1001)
    assert window_mean(time, 2 * time / 1e-6, 0.2e-6, 0.4e-6) == pytest.approx(0.6, rel=1e-9)


def test_window_outside_the_run_fails():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        window_mean(time, time, 0.5e-6, 1.5e-6)


def test_crossings_tell_rising_from_falling():
    time = np.linspace(0, 1e-6, 1001)
    value = square(time, 0.3e-6, 0.7e-6, 1.2)
    assert crossings(time, value, 0.6, +1) == pytest.approx([0.3005e-6], abs=1e-12)
    assert crossings(time, value, 0.6, -1) == pytest.approx([0.7005e-6], abs=1e-12)


def test_hold_windows_end_at_the_next_sample():
    time = np.linspace(0, 3e-6, 3001)
    sample = square(time, 0.5e-6, 1.0e-6, 1.2) + square(time, 2.0e-6, 2.5e-6, 1.2)
    windows = hold_windows(time, sample, 0.6, 100e-9)
    assert [stop for _, _, stop in windows] == pytest.approx([2.0005e-6, 3e-6], abs=1e-12)
    assert windows[0][1] == pytest.approx(1.9005e-6, abs=1e-12)


def test_load_reads_named_columns(tmp_path, writer):
    writer(tmp_path / "a.txt", {"time": np.array([0.0, 1.0]), "v(out)": np.array([1.0, 2.0])})
    assert load(tmp_path / "a.txt")["v(out)"] == pytest.approx([1.0, 2.0])


@pytest.mark.parametrize("text", ["", "time out\n", "time out\n0 1\n1 x\n", "time out\n0 1\n1 2 3\n", "time out\n0 1\n1 nan\n",
                                  "time out\n1 1\n0 2\n"])
def test_garbled_files_fail(tmp_path, text):
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasureError):
        load(tmp_path / "bad.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        load(tmp_path / "absent.txt")
