import sys

import pytest

sys.path.insert(0, "doc")
import pair_records  # noqa: E402

GOOD = "resid_a_mv = 0.4\nresid_b_mv = 0.9\nresid_mv = 0.9\ndark_diff_mv = -0.5\ncross_mv = 0.03\nt_final_us = 2.95\n" \
       "cross_after_mv = 0.37\ncode_a = 31\ncode_b = 33\n"


def run(folder, name, text):
    path = folder / name
    path.mkdir()
    (path / "post.log").write_text(text)


def test_runs_are_keyed_by_corner_source_and_seed(tmp_path):
    run(tmp_path, "tt_r_vref_10.0_sample_1", GOOD)
    run(tmp_path, "ff_late_0_r_vref_1000_sample_8", GOOD.replace("-0.5", "1.25"))
    run(tmp_path, "ss_late_0_r_vref_10", GOOD)
    table = pair_records.collect(tmp_path)
    assert set(table) == {("tt", 10.0, 1), ("ff", 1000.0, 8), ("ss", 10.0, None)}
    assert table["ff", 1000.0, 8]["dark_diff_mv"] == 1.25
    assert table["tt", 10.0, 1]["code_b"] == 33


def test_late_runs_are_left_out(tmp_path):
    run(tmp_path, "ss_late_1_r_vref_1000_sample_1", GOOD)
    assert pair_records.collect(tmp_path) == {}


def test_missing_figure_and_log_are_listed(tmp_path):
    run(tmp_path, "ss_r_vref_10_sample_2", GOOD.replace("cross_mv = 0.03\n", ""))
    (tmp_path / "ss_r_vref_10_sample_3").mkdir()
    table = pair_records.collect(tmp_path)
    assert "no cross_mv" in table["ss", 10.0, 2]
    assert "no such file" in table["ss", 10.0, 3]


def test_garbled_figure_is_listed(tmp_path):
    run(tmp_path, "ss_r_vref_10_sample_2", GOOD.replace("= 0.03", "= 0.0.3"))
    assert "unreadable" in pair_records.collect(tmp_path)["ss", 10.0, 2]


def figures(**changed):
    found = {"resid_mv": 0.9, "dark_diff_mv": -0.5, "cross_mv": 0.03, "t_final_us": 2.95, "cross_after_mv": -0.37,
             "code_a": 31.0, "code_b": 33.0}
    return found | changed


@pytest.mark.parametrize("diffs, answer", [((-2.6, 0.4), "-2.60"), ((0.4, -2.6), "-2.60"), ((1.1, -0.3), "1.10")])
def test_summary_takes_the_worst_in_either_order(tmp_path, diffs, answer):
    table = {("ss", 10.0, seed): figures() for seed in (None, *range(1, 9))}
    table["ss", 10.0, 3] = figures(dark_diff_mv=diffs[0])
    table["ss", 10.0, 6] = figures(dark_diff_mv=diffs[1])
    target = tmp_path / "out.md"
    pair_records.write(table, "make pair-records", target)
    row = next(line for line in target.read_text().splitlines() if line.startswith("| ss | 10 ohm | 9 of 9"))
    assert row.split(" | ")[4] == answer


def test_runs_over_a_limit_are_counted(tmp_path):
    table = {("ff", 1000.0, seed): figures() for seed in range(1, 9)}
    table["ff", 1000.0, None] = figures(dark_diff_mv=0.0)
    table["ff", 1000.0, 2] = figures(cross_mv=-0.6)
    table["ff", 1000.0, 5] = figures(resid_mv=3.2, t_final_us=4.1)
    target = tmp_path / "out.md"
    missing = pair_records.write(table, "make pair-records", target)
    text = target.read_text()
    row = next(line for line in text.splitlines() if line.startswith("| ff | 1000 ohm | 9 of 9"))
    assert row.endswith("| 3.20 | -0.50 | -0.60 | 4.10 | 2 |")
    assert "| ff | 1000 ohm | seed 5 | 3.20 | -0.50 | 0.03 | 4.10 | -0.37 | 31 | 33 |" in text
    assert "| ff | 1000 ohm | no mismatch | 0.90 | 0.00 |" in text
    assert len(missing) == 5 * 9
    assert "- tt, 10 ohm, no mismatch: not run" in text
    assert "- tt, 10 ohm, seed 1: not run" in text


def test_missing_run_folder_exits(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["pair_records", str(tmp_path / "none"), str(tmp_path / "out.md")])
    with pytest.raises(SystemExit):
        pair_records.main()


def test_run_without_figure_makes_the_script_fail(tmp_path, monkeypatch):
    runs = tmp_path / "runs"
    runs.mkdir()
    run(runs, "tt_r_vref_10_sample_1", "resid_mv = 0.2\n")
    monkeypatch.setattr(sys, "argv", ["pair_records", str(runs), str(tmp_path / "out.md")])
    with pytest.raises(SystemExit):
        pair_records.main()
    assert "no dark_diff_mv" in (tmp_path / "out.md").read_text()
