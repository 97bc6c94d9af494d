import numpy as np
import pytest

from meas.noise import double_sampling, integrated, read_noise
from meas.wave import MeasureError

BOLTZMANN = 1.380649e-23


def single_pole(density, corner):
    frequency = np.logspace(0, 11, 2201)
    return frequency, density / np.sqrt(1 + (frequency / corner) ** 2)


def test_white_noise_through_one_pole():
    frequency, density = single_pole(1e-7, 1e6)
    assert integrated(frequency, density) == pytest.approx(1e-14 * np.pi / 2 * 1e6, rel=0.01)


def test_two_samples_double_white_noise():
    frequency, density = single_pole(1e-7, 50e6)
    single = integrated(frequency, density)
    assert integrated(frequency, density, double_sampling(550e-9)) == pytest.approx(2 * single, rel=0.02)


def test_two_samples_cancel_slow_noise():
    frequency, density = single_pole(1e-6, 1e3)
    single = integrated(frequency, density)
    assert integrated(frequency, density, double_sampling(550e-9)) < 0.05 * single


def write_spectrum(path, writer, frequency, density):
    writer(path, {"frequency": frequency, "onoise_spectrum": density})


def test_terms_add_in_power(tmp_path, writer):
    kt_c = BOLTZMANN * 300 / 1e-12
    frequency, flat = single_pole(np.sqrt(4 * kt_c * 1e-9), 1 / (2 * np.pi * 1e-9))
    for name in ("chain", "clamp", "buffer"):
        write_spectrum(tmp_path / f"noise_{name}.txt", writer, frequency, flat)
    total, terms = read_noise(tmp_path, 550e-9)
    assert terms["clamp"] == pytest.approx(kt_c, rel=0.02)
    assert terms["chain"] == pytest.approx(2 * kt_c, rel=0.03)
    assert total == pytest.approx(np.sqrt(4 * kt_c), rel=0.02)


def test_chain_counts_double_and_the_others_once(tmp_path, writer):
    frequency, flat = single_pole(1e-8, 50e6)
    quiet = flat * 1e-3
    for name, density in (("chain", flat), ("clamp", quiet), ("buffer", quiet)):
        write_spectrum(tmp_path / f"noise_{name}.txt", writer, frequency, density)
    single = integrated(frequency, flat)
    assert read_noise(tmp_path, 550e-9)[1]["chain"] == pytest.approx(2 * single, rel=0.03)
    for name, density in (("chain", quiet), ("clamp", flat), ("buffer", quiet)):
        write_spectrum(tmp_path / f"noise_{name}.txt", writer, frequency, density)
    assert read_noise(tmp_path, 550e-9)[0] ** 2 == pytest.approx(single, rel=0.01)


def test_negative_density_fails(tmp_path, writer):
    frequency, flat = single_pole(1e-8, 1e6)
    for name in ("chain", "clamp", "buffer"):
        write_spectrum(tmp_path / f"noise_{name}.txt", writer, frequency, -flat if name == "buffer" else flat)
    with pytest.raises(MeasureError):
        read_noise(tmp_path, 550e-9)


def test_missing_term_fails(tmp_path, writer):
    frequency, flat = single_pole(1e-8, 1e6)
    write_spectrum(tmp_path / "noise_chain.txt", writer, frequency, flat)
    with pytest.raises(MeasureError):
        read_noise(tmp_path, 550e-9)
