import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "petal_run.vvp"
sys.path.insert(0, str(ROOT / "model"))

import records  # noqa: E402

VREF = 1.5
SCALARS = {"pd_reset": 2.9, "follower_noise": 0.0, "cds_gain": 0.8, "cds_clamp_step": -2e-3,
           "cds_sample_step": 1e-3, "cds_noise_clamp": 0.0, "cds_noise_hold": 0.0, "buffer_tau": 10e-9,
           "buffer_slew_rise": 10e6, "buffer_slew_fall": 10e6, "buffer_noise": 0.0, "cmp_offset": 4e-3,
           "cmp_residual": 0.0, "cmp_delay": 5e-9, "cmp_noise": 0.0}


def parameters(path, follower_slope=0.85, buffer_offset=3e-3, step=1.4e-3, hold_trim=(0.0,) * 6, **changes):
    """Straight-line tables, so that the chain's gain is the product of the three slopes."""
    values = SCALARS | changes
    pd = np.linspace(1.2, 3.0, 19)
    hold = np.linspace(0.8, 2.8, 21)
    lines = ["# test parameters", f"follower_points {len(pd)}", f"buffer_points {len(hold)}"]
    lines += [f"follower_pd[{k}] {value:.9g}" for k, value in enumerate(pd)]
    lines += [f"follower_in[{k}] {follower_slope * value - 0.6:.9g}" for k, value in enumerate(pd)]
    lines += [f"buffer_hold[{k}] {value:.9g}" for k, value in enumerate(hold)]
    lines += [f"buffer_out[{k}] {value + buffer_offset:.9g}" for k, value in enumerate(hold)]
    lines += [f"dac_shift[{k}] {(k - 32) * step:.9g}" for k in range(64)]
    lines += [f"hold_trim[{k}] {value:.9g}" for k, value in enumerate(hold_trim)]
    lines += [f"{name} {value:.9g}" for name, value in values.items() if value is not None]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture(scope="module")
def model():
    result = subprocess.run(["make", "model"], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return MODEL


def run(model, params, *arguments):
    result = subprocess.run(["vvp", "-n", str(model), f"+params={params}", *arguments], capture_output=True,
                            text=True, timeout=300)
    figures = dict(re.findall(r"(?m)^(\w+) (-?[\d.e+-]+)$", result.stdout))
    return result.returncode, {name: float(value) for name, value in figures.items()}, result.stdout


# CHAIN

@pytest.mark.parametrize("slope", [0.85, 0.6])
def test_gain_is_the_product_of_the_block_slopes(model, tmp_path, slope):
    code, figures, _ = run(model, parameters(tmp_path / "p.txt", follower_slope=slope), "+light=0.4", "+noise=0")
    assert code == 0
    assert figures["gain"] == pytest.approx(slope * 0.8, rel=1e-4)
    assert figures["out_light"] - figures["out_dark"] == pytest.approx(0.4 * slope * 0.8, rel=1e-4)


@pytest.mark.parametrize("offset, code", [(3e-3, 30), (-10e-3, 39), (20e-3, 18)])
def test_calibration_trims_the_offset_to_within_a_step(model, tmp_path, offset, code):
    # Before trim OUT sits at VREF + clamp step + sample step + the buffer's offset. Each run ends on the
    # highest code below its trip point, 4 mV either side, and the mean of the two is rounded up.
    params = parameters(tmp_path / "p.txt", buffer_offset=offset)
    result, figures, _ = run(model, params, "+noise=0")
    assert result == 0
    assert figures["code"] == code
    assert figures["resid_mv"] <= 1.4 + 1e-6
    assert 2.5 < figures["t_final_us"] < 3.2


def test_comparator_offset_cancels_but_its_residual_stays(model, tmp_path):
    _, plain, _ = run(model, parameters(tmp_path / "a.txt", cmp_offset=0.0), "+noise=0")
    _, offset, _ = run(model, parameters(tmp_path / "b.txt", cmp_offset=9e-3), "+noise=0")
    _, residual, _ = run(model, parameters(tmp_path / "c.txt", cmp_offset=0.0, cmp_residual=2.8e-3), "+noise=0")
    assert offset["code"] == plain["code"]
    assert residual["code"] == plain["code"] + 2


def test_hold_coupling_that_cancels_the_dac_stops_the_calibration(model, tmp_path):
    # hold falls by exactly what each bit adds at OUT, so the comparator never sees the trim move: each
    # run rails against the 4 mV offset, and the read is untrimmed, 2 mV above VREF.
    cancelling = [-1.4e-3 * 2 ** k for k in range(6)]
    _, figures, _ = run(model, parameters(tmp_path / "p.txt", hold_trim=cancelling), "+noise=0")
    assert figures["cal_sat"] == 1 and figures["code"] == 32
    assert figures["out_dark"] - VREF == pytest.approx(2e-3, abs=1e-6)


def test_hold_coupling_is_gone_once_the_sample_closes_again(model, tmp_path):
    # A kick of a tenth of a step a bit moves the trials, yet every read samples hold afresh.
    _, plain, _ = run(model, parameters(tmp_path / "a.txt"), "+noise=0")
    _, kicked, _ = run(model, parameters(tmp_path / "b.txt", hold_trim=(0.14e-3,) * 6), "+noise=0")
    assert kicked["cal_sat"] == 0
    assert abs(kicked["code"] - plain["code"]) <= 2
    assert kicked["out_dark"] - VREF == pytest.approx(plain["out_dark"] - VREF + (kicked["code"] - plain["code"]) * 1.4e-3,
                                                      abs=1e-6)


def draw_lines(path, rows):
    path.write_text("# comparator residual buffer scale bit0 to bit5\n" +
                    "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))
    return path


def test_a_draw_with_dead_dac_bits_reads_untrimmed(model, tmp_path):
    # Each bit's weight drawn to exactly minus its own: the DAC no longer moves OUT.
    dead = [-1.4e-3 * 2 ** k for k in range(6)]
    draws = draw_lines(tmp_path / "d.txt", [[0, 0, 0, 1.0, *[0.0] * 6], [0, 0, 0, 1.0, *dead]])
    code, _, output = run(model, parameters(tmp_path / "p.txt"), "+mode=draws", f"+draws={draws}", "+noise=0")
    found = re.findall(r"(?m)^draw (\d+) offset_mv (\S+) code (\d+) cal_sat (\d+)$", output)
    assert code == 0 and len(found) == 2
    assert abs(float(found[0][1])) <= 1.4
    assert float(found[1][1]) == pytest.approx(2.0, abs=1e-3)
    assert found[1][3] == "1"


def test_a_draw_line_without_bit_weights_stops_the_model(model, tmp_path):
    draws = tmp_path / "d.txt"
    draws.write_text("0 0 0 1.0\n")
    code, _, output = run(model, parameters(tmp_path / "p.txt"), "+mode=draws", f"+draws={draws}")
    assert code != 0 or "FATAL" in output


# BUFFER

@pytest.mark.parametrize("tau, slew", [(10e-9, 10e6), (20e-9, 10e6), (10e-9, 5e6)])
def test_settling_follows_slew_then_exponential(model, tmp_path, tau, slew):
    _, figures, _ = run(model, parameters(tmp_path / "p.txt", buffer_tau=tau, buffer_slew_rise=slew,
                                          buffer_slew_fall=slew), "+mode=settle")
    expected = (0.5 - slew * tau) / slew + tau * math.log(slew * tau / 1e-3)
    assert figures["t_settle_ns"] == pytest.approx(expected * 1e9, abs=0.2)


# NOISE AND RANGE

def test_read_noise_adds_the_block_terms(model, tmp_path):
    params = parameters(tmp_path / "p.txt", cds_noise_clamp=100e-6, cds_noise_hold=200e-6, buffer_noise=50e-6)
    _, figures, _ = run(model, params, "+mode=noise", "+reads=400")
    assert figures["noise_uv"] == pytest.approx(math.sqrt(100 ** 2 + 200 ** 2 + 50 ** 2), rel=0.12)


def test_dynamic_range_is_range_over_noise(model, tmp_path):
    params = parameters(tmp_path / "p.txt", cds_noise_hold=300e-6)
    _, figures, _ = run(model, params, "+mode=dr", "+step=0.05", "+max=2.0", "+reads=200")
    assert figures["dr_db"] == pytest.approx(20 * math.log10(figures["range_v"] / (figures["noise_uv"] * 1e-6)),
                                             abs=0.01)
    # Straight tables: the range ends where the follower's table does, at pd = 1.2 V.
    assert figures["range_v"] == pytest.approx((2.9 - 1.2) * 0.85 * 0.8, abs=0.05 * 0.68)


# BROKEN PARAMETERS

@pytest.mark.parametrize("change", [{"cds_gain": None}, {"surplus": 1.0}])
def test_missing_or_unknown_parameter_stops_the_model(model, tmp_path, change):
    code, _, output = run(model, parameters(tmp_path / "p.txt", **change))
    assert code != 0 and "FATAL" in output


def test_garbled_parameter_file_stops_the_model(model, tmp_path):
    path = parameters(tmp_path / "p.txt")
    path.write_text(path.read_text().replace("cds_gain 0.8", "cds_gain"))
    code, _, _ = run(model, path)
    assert code != 0


def test_missing_parameter_file_stops_the_model(model, tmp_path):
    code, _, _ = run(model, tmp_path / "none.txt")
    assert code != 0


# RECORDS

def test_block_offsets_read_from_the_tables(tmp_path):
    offsets = records.block_offsets(parameters(tmp_path / "p.txt", buffer_offset=7e-3, step=1.3e-3))
    assert offsets["buffer_offset"] == pytest.approx(7e-3 - 1e-3, abs=1e-9)
    assert offsets["step"] == pytest.approx(1.3e-3)
    assert offsets["cmp_offset"] == pytest.approx(4e-3)


BINARY = 1.4e-3 * 2.0 ** np.arange(6)


def test_draws_carry_the_seeds_shift_and_spread():
    nominal = {"cmp_offset": 1e-3, "cmp_residual": 0.0, "buffer_offset": 2e-3, "step": 1.4e-3, "bits": BINARY}
    generator = np.random.default_rng(3)
    # the seeds' bit 4 is 0.1 mV heavy on average, with 0.3 mV of spread, and bit 1 3 uV light, with 20 uV
    seeds = [{"cmp_offset": 1e-3 + value, "cmp_residual": 0.0, "buffer_offset": 5e-3 + 2 * value,
              "step": 1.4e-3 * (1 + value),
              "bits": (1 + value) * BINARY + np.array([0, -3e-6 + 20e-6 * heavy, 0, 0, 1e-4 + 3e-4 * heavy, 0])}
             for value, heavy in zip(generator.normal(0, 4e-3, 200), generator.normal(0, 1, 200))]
    table = records.draws(nominal, seeds, 20000, np.random.default_rng(5))
    assert table.shape == (20000, 10)
    assert table[:, 0].std() == pytest.approx(4e-3, rel=0.15)
    assert table[:, 2].mean() == pytest.approx(3e-3, abs=1e-3)
    assert table[:, 2].std() == pytest.approx(8e-3, rel=0.15)
    assert table[:, 3].mean() == pytest.approx(1.0, abs=0.01)
    assert table[:, 8].mean() == pytest.approx(1e-4, abs=2e-5)
    assert table[:, 8].std() == pytest.approx(3e-4, rel=0.15)
    assert table[:, 5].mean() == pytest.approx(-3e-6, abs=2e-6)
    assert table[:, 5].std() == pytest.approx(20e-6, rel=0.15)
    assert np.all(np.abs(table[:, [4, 6, 7, 9]]) < 1e-12)


def test_bit_weights_of_a_binary_dac():
    codes = np.arange(64)
    weights = BINARY + np.array([0, 0, 0, 0.2e-3, 0, -0.5e-3])
    shift = sum((((codes >> bit) & 1) - ((32 >> bit) & 1)) * weight for bit, weight in enumerate(weights))
    assert records.bit_weights(shift) == pytest.approx(weights, abs=1e-12)


def test_pair_differences_take_a_less_b():
    assert records.pair_differences(np.array([1.0, 0.25, -0.5, 0.5])) == pytest.approx([0.75, -1.0])
    with pytest.raises(records.RecordError):
        records.pair_differences(np.array([1.0, 0.25, -0.5]))


def test_too_few_seeds_fail():
    nominal = {"cmp_offset": 0.0, "cmp_residual": 0.0, "buffer_offset": 0.0, "step": 1.4e-3, "bits": BINARY}
    with pytest.raises(records.RecordError):
        records.draws(nominal, [nominal] * 3, 10, np.random.default_rng(1))


def test_garbled_or_short_parameter_file_fails(tmp_path):
    path = tmp_path / "p.txt"
    path.write_text("cds_gain\n")
    with pytest.raises(records.RecordError):
        records.read_parameters(path)
    path.write_text("cds_gain 0.8\n")
    with pytest.raises(records.RecordError):
        records.block_offsets(path)
    with pytest.raises(records.RecordError):
        records.read_parameters(tmp_path / "none.txt")
