import shutil

import numpy as np
import pytest

from meas import cold_logic
from meas.cold_logic import (OUTPUTS, VDDL, build_pattern, check_pattern, compare, latest, latest_edges, read_rtl, read_sdc,
                             run_rtl, run_spice, sample_levels, strobe_levels, tree_latency)
from meas.wave import MeasureError
from tests.conftest import square


def test_budget_from_the_sdc():
    budget = read_sdc()
    assert budget.period_ns == pytest.approx(95.0)
    assert budget.cmp_ns == pytest.approx(45.0)
    assert budget.read_ns == pytest.approx(5.0)
    assert budget.output_ns == pytest.approx(5.0)
    assert budget.load_f == pytest.approx(20e-15)
    assert budget.driver == "sg13g2_buf_2"


@pytest.mark.parametrize("line", ["create_clock", "set_timing_derate -late", "[get_ports cmp]"])
def test_sdc_without_a_budget_fails(tmp_path, line):
    text = "\n".join(row for row in cold_logic.SDC.read_text().splitlines() if line not in row)
    (tmp_path / "petal_cal.sdc").write_text(text)
    with pytest.raises(MeasureError):
        read_sdc(tmp_path / "petal_cal.sdc")


def test_strobes_for_two_run_codes():
    # run A keeps a bit where cmp is low; run B, swapped, where it is high
    assert strobe_levels(36, 31) == [0, 1, 1, 0, 1, 1] + [0, 1, 1, 1, 1, 1]
    assert strobe_levels(0, 0) == [1] * 6 + [0] * 6


def test_pattern_times_the_decisions_from_the_strobing_edge():
    budget = read_sdc()
    pattern = build_pattern(budget, runs=((36, 31),))
    decisions = [time for time, name, _ in pattern.events if name == "cmp" and time > 0]
    # step 0 follows edge 1, the first strobe rises at step 5, and every other edge after it
    assert decisions[0] == pytest.approx(7 * 95.0 + 45.0 + cold_logic.TREE_NS)
    assert np.diff(decisions) == pytest.approx([190.0] * 11)
    assert pattern.samples[0] == pytest.approx(2 * 95.0 - 0.5)
    assert len(pattern.samples) == 32


@pytest.mark.skipif(shutil.which("iverilog") is None, reason="needs Icarus")
def test_rtl_reaches_both_codes_and_moves_every_output(tmp_path):
    pattern = build_pattern(read_sdc())
    levels = run_rtl(pattern, tmp_path)
    check_pattern(pattern, levels)
    trim = levels[:, 4:10] @ (1 << np.arange(5, -1, -1))
    assert trim[29] == 0 and levels[29, OUTPUTS.index("cal_sat")] == 1
    assert trim[63] == 34 and levels[63, OUTPUTS.index("cal_sat")] == 0


def test_pattern_that_misses_its_code_fails():
    pattern = build_pattern(read_sdc(), runs=((36, 31),))
    levels = np.zeros((len(pattern.samples), len(OUTPUTS)), dtype=int)
    with pytest.raises(MeasureError):
        check_pattern(pattern, levels)


def test_rtl_samples_read_in_order():
    text = "sample 1 000000000001\nsample 0 110010000000\nend of pattern, 9 lines\n"
    levels = read_rtl(text, 2)
    assert levels[0].tolist() == [1, 1, 0, 0, 1, 0, 0, 0, 0, 0, 0, 0]
    assert levels[1, -1] == 1


@pytest.mark.parametrize("text", ["sample 0 110010000000\n",
                                  "sample 0 1100100x0000\nend of pattern\n",
                                  "sample 0 11001000000\nend of pattern\n",
                                  "sample 0 110010000000\nsample 2 110010000000\nend of pattern\n"])
def test_garbled_rtl_output_fails(text):
    with pytest.raises(MeasureError):
        read_rtl(text, 2)


def clock_wave(time, period, count):
    return sum(square(time, (index + 1) * period, (index + 1.5) * period, VDDL) for index in range(count))


def test_latest_edge_after_the_clock_in_both_orders():
    period = 95e-9
    time = np.linspace(0, 5 * period, 50001)
    clock = clock_wave(time, period, 4)
    reset = np.full_like(time, VDDL)
    # every crossing is 0.5 ns into its 1 ns edge, so the delays are 3 and 7 ns
    early = square(time, period + 3e-9, 3 * period + 3e-9, VDDL)
    late = square(time, 2 * period + 7e-9, 4 * period + 1e-9, VDDL)
    for outputs in ({"a": early, "b": late}, {"b": late, "a": early}):
        found = latest_edges(time, clock, reset, outputs)
        assert found["a"][0] == pytest.approx(3e-9, abs=2e-11)
        assert found["b"][0] == pytest.approx(7e-9, abs=2e-11)
        assert found["b"][1] == pytest.approx(2 * period + 0.5e-9, abs=2e-11)
        assert latest(found)[:2] == ("b", pytest.approx(7e-9, abs=2e-11))


def test_latest_edge_leaves_out_cycles_under_reset():
    period = 95e-9
    time = np.linspace(0, 5 * period, 50001)
    clock = clock_wave(time, period, 4)
    reset = VDDL - square(time, 2 * period + 40e-9, 2 * period + 60e-9, VDDL)
    outputs = {"a": square(time, period + 3e-9, 2 * period + 45e-9, VDDL)}
    assert latest_edges(time, clock, reset, outputs)["a"][0] == pytest.approx(3e-9, abs=2e-11)


def test_no_output_edge_fails():
    period = 95e-9
    time = np.linspace(0, 5 * period, 5001)
    with pytest.raises(MeasureError):
        latest_edges(time, clock_wave(time, period, 4), np.full_like(time, VDDL), {"a": np.zeros_like(time)})


def test_tree_latency_weights_each_net_by_its_flops():
    period = 95e-9
    time = np.linspace(0, 5 * period, 50001)
    clock = clock_wave(time, period, 4)
    near = np.interp(time - 0.4e-9, time, clock)
    far = np.interp(time - 1.0e-9, time, clock)
    assert tree_latency(time, clock, [(near, 3), (far, 1)]) == pytest.approx(0.55e-9, abs=2e-11)
    assert tree_latency(time, clock, [(far, 1), (near, 3)]) == pytest.approx(0.55e-9, abs=2e-11)


def test_tree_with_a_missing_edge_fails():
    period = 95e-9
    time = np.linspace(0, 5 * period, 5001)
    with pytest.raises(MeasureError):
        tree_latency(time, clock_wave(time, period, 4), [(clock_wave(time, period, 3), 1)])


def test_samples_taken_at_half_the_supply():
    time = np.array([0.0, 1e-9, 2e-9])
    columns = {f"v({name})": np.array([0.0, 0.5, 0.6]) for name in OUTPUTS}
    nodes = {name: name for name in OUTPUTS}
    levels = sample_levels(time, columns, nodes, [0.5, 1.0, 2.0])
    assert levels[:, 0].tolist() == [0, 0, 1]


def test_mismatches_counted_per_output_and_edge():
    rtl = np.zeros((3, len(OUTPUTS)), dtype=int)
    transistor = rtl.copy()
    transistor[1, 2] = 1
    transistor[2, 5] = 1
    assert compare(rtl, transistor) == 2
    with pytest.raises(MeasureError):
        compare(rtl, transistor[:2])


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_failed_ngspice_run_fails(tmp_path):
    (tmp_path / "cold.spice").write_text("* broken\nx1 a b missing_cell\n.tran 1n 10n\n.control\nrun\n"
                                         "wrdata cold.txt v(a)\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="ngspice failed"):
        run_spice(tmp_path, 10.0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="needs ngspice")
def test_short_ngspice_run_fails(tmp_path):
    (tmp_path / "cold.spice").write_text("* short\nv1 a 0 1\nr1 a 0 1k\n.tran 1n 10n\n.control\nset wr_vecnames\n"
                                         "set wr_singlescale\nrun\nwrdata cold.txt v(a)\n.endc\n.end\n")
    run_spice(tmp_path, 10.0)
    with pytest.raises(MeasureError, match="stopped"):
        run_spice(tmp_path, 20.0)
