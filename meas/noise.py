import argparse

import numpy as np

from meas.wave import MeasureError, column, load, report, run_folder


def spectrum(columns):
    frequency = column(columns, "frequency")
    density = column(columns, "onoise_spectrum")
    if np.any(density < 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError("a noise spectrum needs rising frequencies and densities of 0 or more")
    return frequency, density


def integrated(frequency, density, weight=None):
    """Mean square of a noise density in V/sqrt(Hz), weighted by a power transfer where given."""
    power = density ** 2 if weight is None else density ** 2 * weight(frequency)
    return float(np.trapezoid(power, frequency))


def double_sampling(gap):
    """|1 - exp(-j w gap)|^2 of a difference of two samples; its mean, 2, stands in where the grid can't follow it."""
    def weight(frequency):
        exact = 2 * (1 - np.cos(2 * np.pi * frequency * gap))
        return np.where(frequency < 5 / gap, exact, 2.0)
    return weight


def read_noise(folder, gap):
    """The chain as the hold node sees it while the sample switch is closed, sampled twice, then the
    clamp's kT/C frozen on x and the buffer. The sample switch's own noise is in the chain term and
    so counts twice, which errs high."""
    terms = {
        "chain": integrated(*spectrum(load(folder / "noise_chain.txt")), double_sampling(gap)),
        "clamp": integrated(*spectrum(load(folder / "noise_clamp.txt"))),
        "buffer": integrated(*spectrum(load(folder / "noise_buffer.txt"))),
    }
    return float(np.sqrt(sum(terms.values()))), terms


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--gap", type=float, required=True, help="seconds from the clamp's opening to the sample's")
    arguments = parser.parse_args()
    total, terms = read_noise(run_folder(), arguments.gap)
    report(vn_uv=total * 1e6, **{f"vn_{name}_uv": np.sqrt(value) * 1e6 for name, value in terms.items()})


if __name__ == "__main__":
    main()
