import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cosim" / "petal_cal_smoke.spice"
PAIR_DECK = ROOT / "tests" / "cosim" / "petal_pair_smoke.spice"
COSIM_FAULTS = re.compile(r"(?im)^.*(unable to open|mismatched xspice/co-simulator|error|fatal).*$")


def run(command, cwd=ROOT, timeout=900):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout,
                            env=os.environ | {"OMP_NUM_THREADS": "1"})
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def vvp():
    code, output = run(["make", "rtl"])
    assert code == 0, output[-3000:]
    for name in ("petal_cal.vvp", "petal_pair_cal.vvp", "petal_pair_bench.vvp"):
        assert (ROOT / "build" / "rtl" / name).is_file()
    return ROOT / "build" / "rtl" / "petal_cal.vvp"


# D_COSIM SMOKE DECK

def run_deck(folder, deck=DECK, **params):
    """Runs the deck as in its own run folder, where $ROOT is the project and the .vvp is linked under a lower-case name."""

    def link(match):
        place = folder / Path(match[1]).name.lower()
        place.symlink_to(ROOT / match[1])
        return f'sim_args=["./{place.name}"'

    text = re.sub(r'sim_args=\["\$ROOT/([^"]+)"', link, deck.read_text())
    assert "$ROOT" not in text
    # The last .param wins in ngspice.
    overrides = "".join(f".param {name}={value}\n" for name, value in params.items())
    (folder / "run.spice").write_text(text.replace("\n.control", "\n" + overrides + ".control", 1))
    # Icarus can hang when d_cosim hands it a file that is not there, hence the time-out.
    code, output = run(["ngspice", "-b", "run.spice"], cwd=folder, timeout=120)
    (folder / "run.log").write_text(output)
    assert code == 0, output[-3000:]
    faults = COSIM_FAULTS.findall(output)
    assert not faults, faults
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) (-?[\d.e+-]+)$", output)}


@pytest.mark.parametrize("buffer_mv, comparator_mv, vddl, code, sat", [
    (12, 6, 1.2, 23, 0),
    (12, -6, 1.2, 23, 0),
    (12, 6, 1.08, 23, 0),
    (-21, -6, 1.32, 47, 0),
    (60, 0, 1.2, 0, 1),
])
def test_cosim_smoke(vvp, tmp_path, buffer_mv, comparator_mv, vddl, code, sat):
    figures = run_deck(tmp_path, offset_buffer=f"{buffer_mv}m", offset_comparator=f"{comparator_mv}m", vddl=vddl)
    assert figures["final_code"] == code
    assert figures["held_code"] == code
    assert figures["cal_sat"] == sat
    assert 2.8 < figures["t_done_us"] < 4.0
    if not sat:
        assert abs(figures["residual_mv"]) <= 1.4


# The pair's two codes leave in separate halves of one output vector, MSB first, and with late set
# the harness releases b one clock after a.
@pytest.mark.parametrize("offset_a, offset_b, late, code_a, code_b, lag_ns", [
    ("12m", "-21m", 0, 23, 47, 0),
    ("-21m", "12m", 0, 47, 23, 0),
    ("12m", "-21m", 1, 23, 47, 100),
])
def test_pair_cosim_smoke(vvp, tmp_path, offset_a, offset_b, late, code_a, code_b, lag_ns):
    figures = run_deck(tmp_path, PAIR_DECK, offset_a=offset_a, offset_b=offset_b, late=late)
    assert figures["code_a"] == code_a
    assert figures["code_b"] == code_b
    assert figures["t_lag_ns"] == pytest.approx(lag_ns, abs=1)
