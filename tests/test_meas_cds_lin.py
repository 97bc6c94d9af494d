import numpy as np
import pytest

from meas.cds_lin import levels, linear_range
from meas.wave import MeasureError
from tests.conftest import square

VDDL, PERIOD = 1.2, 1.4e-6


def cds_run(errors, gain=0.65, step=0.15, dark=1.52, droop=0.0):
    """Reads of rising light; errors[k] is the relative gain error of level k (level 0 is dark).
    droop lowers every signal level, the dark one too, and OUT follows it."""
    time = np.arange(0, PERIOD * len(errors) + 0.2e-6, 1e-9)
    clamp, sample = np.zeros_like(time), np.zeros_like(time)
    pd, out = np.full_like(time, 2.6), np.full_like(time, dark)
    for index, error in enumerate(errors):
        start = 0.1e-6 + index * PERIOD
        clamp += square(time, start, start + 300e-9, VDDL)
        sample += square(time, start, start + 850e-9, VDDL)
        signal = (time >= start - 500e-9) & (time < start + 450e-9)
        pd[signal] = 2.6 - step * index - droop
        end = start + PERIOD + 10e-9 if index < len(errors) - 1 else time[-1] + 1
        hold = (time >= start + 850e-9) & (time < end)
        out[hold] = dark + gain * (step * index * (1 + error) + droop)
    return {"time": time, "clamp": clamp, "sample": sample, "pd": pd, "out": out, "vddl": np.full_like(time, VDDL)}


def test_range_ends_before_the_first_level_out_of_tolerance():
    reads = levels(cds_run([0, 0, 0.005, -0.01, 0.019, 0.03, 0.0]), 100e-9)
    reach, gain, _ = linear_range(reads)
    assert gain == pytest.approx(0.65, rel=1e-4)
    assert reach == pytest.approx(0.65 * 0.15 * 4 * 1.019, rel=1e-4)


@pytest.mark.parametrize("errors", [[0, 0, 0.025, 0, 0], [0, 0, -0.025, 0, 0]])
def test_either_sign_of_gain_error_ends_the_range(errors):
    reach, _, _ = linear_range(levels(cds_run(errors), 100e-9))
    assert reach == pytest.approx(0.65 * 0.15, rel=1e-4)


def test_whole_sweep_linear_gives_the_last_swing():
    reach, _, _ = linear_range(levels(cds_run([0] * 8, gain=0.6, step=0.2), 100e-9))
    assert reach == pytest.approx(0.6 * 0.2 * 7, rel=1e-4)


def test_too_few_levels_fail():
    with pytest.raises(MeasureError):
        linear_range(levels(cds_run([0, 0]), 100e-9))


def test_pd_that_did_not_fall_fails():
    with pytest.raises(MeasureError):
        linear_range(levels(cds_run([0, 0, 0], step=-0.1), 100e-9))


def test_dark_droop_is_taken_off_every_level():
    reach, gain, gains = linear_range(levels(cds_run([0] * 6, droop=0.003), 100e-9))
    assert gain == pytest.approx(0.65, rel=1e-4)
    assert max(abs(value / gain - 1) for value in gains) < 1e-4
    assert reach == pytest.approx(0.65 * 0.15 * 5, rel=1e-4)
