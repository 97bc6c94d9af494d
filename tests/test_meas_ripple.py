import sys

import numpy as np
import pytest

from meas import ripple
from meas.wave import MeasureError
from tests.conftest import square

VDDL = 1.2


def read(ripple_amplitude=0.0, phase=0.0, hold_end=3.0e-6, settle=0.0):
    """A read whose hold starts at 1.85 us; OUT carries a 10 MHz square of the given amplitude and phase."""
    time = np.arange(0, hold_end, 0.5e-9)
    out = np.full_like(time, 1.7) + settle * np.exp(-np.clip(time - 1.85e-6, 0, None) / 50e-9)
    out += ripple_amplitude * np.sign(np.sin(2 * np.pi * 10e6 * time + phase))
    return {"time": time, "out": out, "sample": square(time, 1.0e-6, 1.85e-6, VDDL), "vddl": np.full_like(time, VDDL)}


def test_movement_is_the_peak_not_the_mean():
    assert ripple.movement(read(), read(0.015), 100e-9) == pytest.approx(0.015, rel=1e-6)


def test_early_disturbance_outside_the_last_period_is_not_counted():
    assert ripple.movement(read(), read(settle=0.2), 100e-9) == pytest.approx(0.2 * np.exp(-1.05e-6 / 50e-9), abs=1e-9)


def test_reads_that_do_not_line_up_fail():
    with pytest.raises(MeasureError):
        ripple.movement(read(), read(hold_end=3.2e-6), 100e-9)


@pytest.mark.parametrize("vdda, vddl", [(0.004, 0.009), (0.009, 0.004)])
def test_worst_supply_and_phase_both_orders(tmp_path, writer, monkeypatch, capsys, vdda, vddl):
    writer(tmp_path / "ripple_none.txt", read())
    for phase in range(8):
        writer(tmp_path / f"ripple_vdda_{phase}.txt", read(vdda * (phase == 5) + 0.001))
        writer(tmp_path / f"ripple_vddl_{phase}.txt", read(vddl * (phase == 2) + 0.001))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["ripple"])
    ripple.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().split("\n"))
    assert float(printed["move_mv"]) == pytest.approx(1e3 * (max(vdda, vddl) + 0.001), rel=1e-4)
    assert float(printed["move_vdda_mv"]) == pytest.approx(1e3 * (vdda + 0.001), rel=1e-4)
    assert int(printed["phase_vdda"]) == 5 and int(printed["phase_vddl"]) == 2


def test_missing_phase_fails(tmp_path, writer, monkeypatch):
    writer(tmp_path / "ripple_none.txt", read())
    for phase in range(7):
        writer(tmp_path / f"ripple_vdda_{phase}.txt", read())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["ripple"])
    with pytest.raises(MeasureError):
        ripple.main()
