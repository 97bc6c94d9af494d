import sys

import pytest

sys.path.insert(0, "doc")
import drift  # noqa: E402


def run(folder, name, offsets, code=33, check=0.01):
    path = folder / name
    path.mkdir()
    cal, cold, room, hot = offsets
    (path / "command.log").write_text(
        f"code = {code}\ncal_sat = 0\noffset_cal_mv = {cal}\noffset_m40_mv = {cold}\noffset_27_mv = {room}\n"
        f"offset_105_mv = {hot}\nresid_mv = {max(map(abs, (cold, room, hot)))}\nhold_check_mv = {check}\n")


def test_runs_are_keyed_by_corner_and_seed(tmp_path):
    run(tmp_path, "tt", (0.1, -0.5, 0.1, 0.9))
    run(tmp_path, "ss_sample_3", (0.2, 1.0, 0.2, -2.0))
    table = drift.collect(tmp_path)
    assert set(table) == {("tt", None), ("ss", 3)}
    assert table["ss", 3]["offset_105_mv"] == -2.0
    assert table["tt", None]["offset_m40_mv"] == -0.5


def test_a_run_without_figures_is_kept_with_its_reason(tmp_path):
    path = tmp_path / "ff_sample_2"
    path.mkdir()
    (path / "command.log").write_text("code = 30\ndrift bench: read_m40: ngspice exited with 1\n")
    table = drift.collect(tmp_path)
    assert "ngspice exited with 1" in table["ff", 2]


def test_garbled_figure_fails(tmp_path):
    path = tmp_path / "tt"
    path.mkdir()
    (path / "command.log").write_text("code = thirty\n")
    assert "unreadable" in drift.collect(tmp_path)["tt", None]


def test_window_finds_each_crossing():
    # 6 mV at 105 C crosses 3 mV halfway between 27 and 105 C; -9 mV at -40 C crosses -3 mV a third of
    # the way from 27 C
    first = {"offset_m40_mv": -9.0, "offset_27_mv": 0.0, "offset_105_mv": 1.0}
    second = {"offset_m40_mv": 0.0, "offset_27_mv": 0.0, "offset_105_mv": 6.0}
    for runs in ([first, second], [second, first]):
        low, high = drift.window(runs)
        assert low == pytest.approx(27 - 67 / 3)
        assert high == pytest.approx(66)


def test_window_is_the_whole_range_within_the_limit():
    assert drift.window([{"offset_m40_mv": 2.9, "offset_27_mv": 0.0, "offset_105_mv": -2.9}]) == (-40, 105)


def test_no_window_over_the_limit_at_calibration():
    assert drift.window([{"offset_m40_mv": 0.0, "offset_27_mv": 3.5, "offset_105_mv": 0.0}]) is None


def test_write_lists_missing_runs(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    run(runs, "tt", (0.1, -0.5, 0.1, 0.9))
    target = tmp_path / "drift.md"
    missing, reach = drift.write(drift.collect(runs), "make drift", target)
    text = target.read_text()
    assert "| tt | no mismatch | 33 | +0.10 | -0.50 | +0.10 | +0.90 | +0.010 |" in text
    assert len(missing) == 3 * 9 - 1
    assert reach == (-40, 105)


def test_plot_writes_a_small_png(tmp_path):
    runs = tmp_path / "runs"
    runs.mkdir()
    run(runs, "tt", (0.1, -0.5, 0.1, 0.9))
    run(runs, "ff_sample_1", (0.3, 1.5, 0.3, -1.0))
    target = tmp_path / "drift.png"
    drift.plot(drift.collect(runs), "make drift", target)
    assert target.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert target.stat().st_size < 80_000
