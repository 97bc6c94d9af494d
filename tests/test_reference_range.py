import sys

import pytest

sys.path.insert(0, "doc")
import reference_range  # noqa: E402


def run(folder, name, text):
    path = folder / name
    path.mkdir()
    (path / "post.log").write_text(text)


def test_residuals_are_keyed_by_corner_source_and_seed(tmp_path):
    run(tmp_path, "tt_r_vref_10", "resid_mv = 0.12\nt_final_us = 2.95\n")
    run(tmp_path, "ss_reads_2_r_vref_1000_sample_3", "resid_mv = -1.5\n")
    table = reference_range.collect(tmp_path)
    assert table == {("tt", 10.0, None): 0.12, ("ss", 1000.0, 3): -1.5}


@pytest.mark.parametrize("values, answer", [([0.4, -2.5, 1.0], -2.5), ([-2.5, 0.4, 3.1], 3.1)])
def test_worst_is_the_largest_magnitude_in_either_order(values, answer):
    assert reference_range.worst(values) == answer
    assert reference_range.worst(list(reversed(values))) == answer


def test_table_counts_runs_over_the_limit(tmp_path):
    table = {("ff", 10.0, None): 0.5}
    table.update({("ff", 10.0, seed): 0.1 * seed for seed in range(1, 9)})
    table["ff", 10.0, 8] = 3.4
    target = tmp_path / "out.md"
    missing = reference_range.write(table, "make reference-range", target)
    row = next(line for line in target.read_text().splitlines() if line.startswith("| ff | 10 ohm"))
    assert row.endswith("| 3.40 | 1 |")
    assert "| 0.50 |" in row
    assert len(missing) == 9 * 5


def test_missing_log_and_figure_are_listed(tmp_path):
    (tmp_path / "tt_r_vref_10").mkdir()
    run(tmp_path, "tt_r_vref_1000", "t_final_us = 2.9\n")
    table = reference_range.collect(tmp_path)
    assert "no such file" in table["tt", 10.0, None]
    assert "no resid_mv" in table["tt", 1000.0, None]


def test_garbled_figure_fails(tmp_path):
    run(tmp_path, "tt_r_vref_10", "resid_mv = 0.1.2\n")
    assert "unreadable" in reference_range.collect(tmp_path)["tt", 10.0, None]


def test_missing_run_folder_exits(tmp_path, monkeypatch):
    monkeypatch.setattr(sys, "argv", ["reference_range", str(tmp_path / "none"), str(tmp_path / "out.md")])
    with pytest.raises(SystemExit):
        reference_range.main()
