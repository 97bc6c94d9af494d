from meas import channel
from meas.channel import BITS, measure as measure_channel
from meas.wave import MeasureError, column

SHARED = ("time", "reference", "clk", "rst_n", "vdda", "vddl")
OWN = ("out", "cal_done", "cal_sat", "sample")


def half(columns, name):
    """One channel's columns under the names that meas.channel reads."""
    if name not in ("a", "b"):
        raise MeasureError(f"no half {name!r}")
    wanted = [(key, key) for key in SHARED] + [(key, f"{key}_{name}") for key in OWN]
    wanted += [(bit, f"{name}_{bit}") for bit in BITS]
    return {key: column(columns, source) for key, source in wanted}


def measure(columns, skip=1):
    """skip: reads after cal_done that only set pd up. Then a dark read, a read with a at full scale and b dark, and
    a dark read."""
    figures = {}
    for name in ("a", "b"):
        found = measure_channel(half(columns, name), skip)
        if "light_mv" not in found:
            raise MeasureError(f"channel {name} has a dark read alone, where a dark, a light and a dark read are "
                               "needed")
        figures[name] = found
    a, b = figures["a"], figures["b"]
    return {
        "resid_a_mv": a["resid_mv"],
        "resid_b_mv": b["resid_mv"],
        "resid_mv": max(a["resid_mv"], b["resid_mv"]),
        "dark_diff_mv": (a["dark_v"] - b["dark_v"]) * 1e3,
        "cross_mv": b["light_mv"],
        "cross_after_mv": b["lag_mv"],
        "light_a_mv": a["light_mv"],
        "t_final_us": max(a["t_final_us"], b["t_final_us"]),
        "t_final_a_us": a["t_final_us"],
        "t_final_b_us": b["t_final_us"],
        "code_a": a["code"],
        "code_b": b["code"],
        "cal_sat_a": a["cal_sat"],
        "cal_sat_b": b["cal_sat"],
        "resid_after_a_mv": a["resid_after_mv"],
        "resid_after_b_mv": b["resid_after_mv"],
    }


def main():
    channel.main(measure, "pair.txt")


if __name__ == "__main__":
    main()
