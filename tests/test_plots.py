import importlib.util
import struct
from pathlib import Path

import numpy as np
import pytest

from meas import cds_lin, noise, settle

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["cds_transfer", "calibration_trace", "settling", "read_noise", "trim_transfer"]
PERIOD = 100e-9
VDDA = 3.3
VDDL = 1.2


def module(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    loaded = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(loaded)
    return loaded


plots = module("plots")


def ramps(time, points):
    """Piecewise-linear levels through (time, value) points, held flat beyond them."""
    times, values = zip(*points)
    return np.interp(time, times, values)


def levels(time, changes, start_value, edge=1e-9):
    """A level that starts at start_value and moves to each (time, value) of changes with an edge of edge."""
    points = [(time[0], start_value)]
    value = start_value
    for moment, new in changes:
        points += [(moment, value), (moment + edge, new)]
        value = new
    points.append((time[-1] + edge, value))
    return ramps(time, points)


# SYNTHETIC RUN

def write_values(run):
    rows = [
        "row,where,value,unit,netlist",
        "function_tt,tt,0.2,mV,schematic",
        "cds_range,ss,0.7,V,schematic",
        "settling,tt,70,ns,schematic",
        "read_noise,tt,150,uV,schematic",
        "model_gain,tt,0.3,%,model",
    ]
    (run / "spec").mkdir(parents=True, exist_ok=True)
    (run / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def write_channel(folder, writer):
    """Release at 0.55 us, dark sample opens at 0.95 us, a short search, cal_done at 3.0 us, final code 33."""
    time = np.arange(0, 3.4e-6, 2e-9)
    clock = VDDL * (np.mod(time, PERIOD) >= PERIOD / 2)
    codes = [(1.05e-6, 48), (1.25e-6, 40), (1.45e-6, 36), (1.65e-6, 34), (1.85e-6, 33), (3.0e-6, 33)]
    code = levels(time, codes, 32).round().astype(int)
    columns = {
        "time": time,
        "v(out)": 1.5 + 1.38e-3 * (code - 33) + 0.2e-3,
        "reference": np.full_like(time, 1.5),
        "v(clk)": clock,
        "v(rst_n)": levels(time, [(0.55e-6, VDDL)], 0.0),
        "v(cal_done)": levels(time, [(3.0e-6, VDDL)], 0.0),
        "v(cal_sat)": np.zeros_like(time),
        "v(sample)": levels(time, [(0.95e-6, 0.0)], VDDL),
        "v(vdda)": np.full_like(time, VDDA),
        "v(vddl)": np.full_like(time, VDDL),
    }
    for bit in range(6):
        columns[f"b{bit}"] = VDDA * ((code >> bit) & 1)
    folder.mkdir(parents=True)
    writer(folder / "channel.txt", columns)
    (folder / "post.log").write_text("resid_mv = 0.2\ncode = 33\n")


def write_cds_lin(folder, writer):
    """A set-up read, a dark read and five light levels of 0.1 V more each, 1 us a read."""
    time = np.arange(0, 7e-6, 2e-9)
    drops = [0.18, 0.0, 0.1, 0.2, 0.3, 0.4, 0.5]
    clamp, sample, pd, out = [], [], [], []
    level = 1.5
    for read, drop in enumerate(drops):
        start = read * 1e-6
        clamp += [(start + 0.2e-6, 0.0), (start + 0.8e-6, VDDL)]
        sample += [(start, VDDL), (start + 0.6e-6, 0.0)]
        pd += [(start + 0.1e-6, 2.6 - drop), (start + 0.4e-6, 2.6)]
        level = 1.5 + 0.66 * drop * (1 - 0.02 * drop)
        out += [(start + 0.6e-6, level)]
    columns = {
        "time": time,
        "v(out)": levels(time, out, 1.5),
        "v(pd)": levels(time, pd, 2.6),
        "v(clamp)": levels(time, clamp, VDDL),
        "v(sample)": levels(time, sample, 0.0),
        "v(vddl)": np.full_like(time, VDDL),
    }
    folder.mkdir(parents=True)
    writer(folder / "cds_lin.txt", columns)
    reads = cds_lin.levels(columns, PERIOD)[1:]
    reach, _, _ = cds_lin.linear_range(reads)
    (folder / "post.log").write_text(f"range_v = {reach:.6g}\n")


def write_settle(folder, writer):
    time = np.arange(0, 1400e-9, 0.5e-9)
    stimulus = levels(time, [(200e-9, 2.0), (800e-9, 1.5)], 1.5)
    output = np.full_like(time, 1.5)
    for start, sign, tau in ((200e-9, +1, 15e-9), (800e-9, -1, 10e-9)):
        age = np.clip(time - start, 0, None)
        output += np.where(time > start, sign * 0.5 * (1 - np.exp(-age / tau)), 0.0)
    folder.mkdir(parents=True)
    writer(folder / "settle_32.txt", {"time": time, "v(step)": stimulus, "v(out)": output})
    worst = max(seconds for _, seconds in settle.settle_times(time, stimulus, output))
    (folder / "post.log").write_text(f"t_settle_ns = {worst * 1e9:.6g}\nt_settle_code32_ns = {worst * 1e9:.6g}\n")


def write_noise(folder, writer):
    folder.mkdir(parents=True)
    frequency = np.logspace(0, 10, 401)
    for name, density, corner in (("chain", 60e-9, 5e6), ("clamp", 4e-9, 1e8), ("buffer", 30e-9, 2e6)):
        shaped = density / np.sqrt(1 + (frequency / corner) ** 2)
        writer(folder / f"noise_{name}.txt", {"frequency": frequency, "onoise_spectrum": shaped})
    (folder / "post.log.cmd").write_text("cd /project && bash -e -o pipefail -c 'python3 -m meas.noise --gap 600e-9'\n")
    total, _ = noise.read_noise(folder, 600e-9)
    (folder / "post.log").write_text(f"vn_uv = {total * 1e6:.6g}\n")


def write_model(folder):
    folder.mkdir(parents=True)
    lines = ["# generated by the model bench at tt", "cds_gain 0.78"]
    lines += [f"dac_shift[{code}] {(code - 32) * 1.38e-3:.6e}" for code in range(64)]
    (folder / "params.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def run(tmp_path, writer):
    folder = tmp_path / "run"
    write_values(folder)
    write_channel(folder / "spec" / "channel" / "tt", writer)
    write_cds_lin(folder / "spec" / "cds_lin" / "ss", writer)
    write_settle(folder / "spec" / "settle" / "tt", writer)
    write_noise(folder / "spec" / "noise" / "tt", writer)
    write_model(folder / "spec" / "model" / "tt")
    return folder


@pytest.fixture
def out(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    return folder


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def made(out):
    return sorted(path.stem for path in out.glob("*.png"))


# TESTS

def test_every_plot_from_a_synthetic_run(run, out):
    assert plots.main([str(run), "--out", str(out), "--label", "test run"]) == 0
    assert made(out) == sorted(NAMES)
    for name in NAMES:
        path = out / f"{name}.png"
        assert path.stat().st_size < 80_000
        assert png_size(path) == (500, 320)


def test_missing_run_folder_fails(tmp_path, out, capsys):
    assert plots.main([str(tmp_path / "nowhere"), "--out", str(out)]) != 0
    assert "no such run folder" in capsys.readouterr().err
    assert made(out) == []


def test_missing_values_fails(run, out):
    (run / "spec" / "values.csv").unlink()
    assert plots.main([str(run), "--out", str(out)]) != 0
    assert made(out) == []


@pytest.mark.parametrize("garble", ["nan", "short row", "no header"])
def test_garbled_waveform_fails_its_plot(run, out, capsys, garble):
    path = run / "spec" / "channel" / "tt" / "channel.txt"
    lines = path.read_text().split("\n")
    if garble == "nan":
        lines[40] = lines[40].replace(lines[40].split()[1], "nan", 1)
    elif garble == "short row":
        lines[40] = " ".join(lines[40].split()[:-1])
    else:
        lines = lines[1:]
    path.write_text("\n".join(lines))
    assert plots.main([str(run), "--out", str(out)]) != 0
    assert "calibration_trace: not made" in capsys.readouterr().err
    assert made(out) == sorted(set(NAMES) - {"calibration_trace"})


def test_without_a_model_run_only_the_trim_plot_fails(run, out, capsys):
    (run / "spec" / "model" / "tt" / "params.txt").unlink()
    (out / "trim_transfer.png").write_bytes(b"an older picture")
    assert plots.main([str(run), "--out", str(out)]) != 0
    error = capsys.readouterr().err
    assert "params.txt: no such file" in error and "model bench" in error
    assert made(out) == sorted(set(NAMES) - {"trim_transfer"})


def test_curve_must_agree_with_the_printed_figure(run, out, capsys):
    (run / "spec" / "cds_lin" / "ss" / "post.log").write_text("range_v = 0.35\n")
    assert plots.main([str(run), "--out", str(out)]) != 0
    assert "range_v from the waveform" in capsys.readouterr().err
    assert "cds_transfer" not in made(out)


def test_caption_needs_the_row_in_values(run, out, capsys):
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(line for line in path.read_text().split("\n") if not line.startswith("settling")))
    assert plots.main([str(run), "--out", str(out)]) != 0
    assert "no row settling at tt" in capsys.readouterr().err
    assert "settling" not in made(out)


def test_noise_gap_must_be_in_the_post_command(run, out, capsys):
    (run / "spec" / "noise" / "tt" / "post.log.cmd").write_text("python3 -m meas.noise\n")
    assert plots.main([str(run), "--out", str(out)]) != 0
    assert "no single --gap" in capsys.readouterr().err


def test_gap_from_the_post_command(tmp_path):
    (tmp_path / "post.log.cmd").write_text("cd /x && bash -e -o pipefail -c 'python3 -m meas.noise --gap 550e-9'\n")
    assert plots.noise_gap(tmp_path) == pytest.approx(550e-9)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("dac_shift[17]")], "missing [17]"),
    (lambda lines: lines + ["dac_shift[5] 0.001"], "given twice"),
    (lambda lines: lines + ["dac_shift[64] 0.001"], "extra [64]"),
    (lambda lines: [line.replace("dac_shift[3] ", "dac_shift[3] x") for line in lines], "not a number"),
    (lambda lines: ["dac_shift[9] nan" if line.startswith("dac_shift[9] ") else line for line in lines], "not finite"),
])
def test_garbled_dac_shifts_fail(tmp_path, change, message):
    write_model(tmp_path / "model")
    path = tmp_path / "model" / "params.txt"
    path.write_text("\n".join(change(path.read_text().split("\n"))))
    with pytest.raises(plots.PlotError, match=message.replace("[", r"\[").replace("]", r"\]")):
        plots.dac_shifts(path)


def test_dac_shifts_in_code_order(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(f"dac_shift[{code}] {code * 1e-3}" for code in reversed(range(64))))
    assert plots.dac_shifts(path) == pytest.approx(np.arange(64) * 1e-3)


# ELECTRICAL TABLE

datasheet = module("datasheet")

LIMITS = '''
[[spec]]
name = "offset"
figure = "channel.resid_mv"
max = 3
unit = "mV"
about = "Residual offset"

[[spec]]
name = "range"
figure = "cds_lin.range_v"
min = 0.6
unit = "V"
corners = ["ss"]
about = "CDS range"

[[spec]]
name = "model_gain"
figure = "model.gain_err_pct"
max = 1
unit = "%"
about = "Model against transistors"
'''

OWN = '''include = "signoff/petal.limits.toml"

[[spec]]
name = "swap_residual"
figure = "cmp_os.residual_mv"
min = -0.3
max = 0.3
unit = "mV"
samples = 2
about = "Swap residual"
'''

VALUES = '''row,where,value,unit,netlist
offset,tt,0.5,mV,schematic
offset,ss,1.0,mV,schematic
offset,ff,0.7,mV,schematic
range,ss,0.76,V,schematic
swap_residual,tt sample 1,0.1,mV,schematic
swap_residual,tt sample 2,-0.2,mV,schematic
swap_residual,ss sample 1,0.05,mV,schematic
'''

DOCUMENT = f'''# Datasheet

Before the table.

{datasheet.BEGIN}
an old table
{datasheet.END}

After the table.
'''


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "petal.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "petal.toml").write_text(OWN)
    run = tmp_path / "run"
    (run / "spec" / "cds_lin" / "ss").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(VALUES)
    (run / "spec" / "cds_lin" / "ss" / "cells.spice").write_text("* The cells\n* petal_cds, extracted by Magic\n")
    (tmp_path / "datasheet.md").write_text(DOCUMENT)
    return tmp_path


def fill(project, run="run", document="datasheet.md"):
    return datasheet.main(["--run", "test run", "--values", str(project / run),
                           "--config", str(project / "signoff" / "petal.toml"),
                           "--datasheet", str(project / document)])


def table_rows(text):
    rows = {}
    for line in text.split("\n"):
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if line.startswith("| `"):
            rows[cells[0].strip("`")] = cells
    return rows


def test_table_between_the_markers(project):
    assert fill(project) == 0
    text = (project / "datasheet.md").read_text()
    assert text.startswith("# Datasheet\n\nBefore the table.\n\n")
    assert text.endswith(f"{datasheet.END}\n\nAfter the table.\n")
    assert "an old table" not in text
    assert "test run" in text
    rows = table_rows(text)
    assert rows["offset"][2:7] == ["3 max", "0.5", "0.5", "1", "mV"]
    assert rows["range"][2:6] == ["0.6 min", "0.76", "not at tt", "0.76"]
    assert rows["range"][7:] == ["schematic", "petal_cds", "test run"]
    assert rows["offset"][8] == "none"
    assert rows["swap_residual"][2:6] == ["-0.3 to 0.3", "-0.2", "-0.2", "0.1"]


def test_rows_without_values_say_not_run(project):
    assert fill(project) == 0
    cells = table_rows((project / "datasheet.md").read_text())["model_gain"]
    assert cells[3:6] == ["not run"] * 3
    assert cells[7:] == ["model", "not run", "not run"]
    for row in table_rows((project / "datasheet.md").read_text()).values():
        assert all(cell not in ("", "0") for cell in row[3:6])


def test_table_is_made_again_in_place(project):
    assert fill(project) == 0
    first = (project / "datasheet.md").read_text()
    assert fill(project) == 0
    assert (project / "datasheet.md").read_text() == first


@pytest.mark.parametrize("damage", ["no markers", "ends first", "two tables"])
def test_markers_must_be_one_pair(project, damage):
    path = project / "datasheet.md"
    text = path.read_text()
    if damage == "no markers":
        text = text.replace(datasheet.BEGIN, "")
    elif damage == "ends first":
        text = text.replace(datasheet.BEGIN, "X").replace(datasheet.END, datasheet.BEGIN).replace("X", datasheet.END)
    else:
        text += f"{datasheet.BEGIN}\n{datasheet.END}\n"
    path.write_text(text)
    assert fill(project) != 0
    assert path.read_text() == text


def test_missing_run_fails(project):
    assert fill(project, run="nowhere") != 0
    assert "an old table" in (project / "datasheet.md").read_text()


@pytest.mark.parametrize("line", ["offset,tt,abc,mV,schematic", "unknown_row,tt,1,mV,schematic",
                                  "offset,tt,nan,mV,schematic"])
def test_garbled_values_fail(project, line):
    path = project / "run" / "spec" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    assert fill(project) != 0
    assert "an old table" in (project / "datasheet.md").read_text()


DROP_DOCUMENT = DOCUMENT + f'''
{datasheet.DROP_BEGIN}
A full-scale read drops pd by an old figure.
{datasheet.DROP_END}
'''


def test_full_scale_drop_from_the_model_runs(project):
    for corner, drop in (("tt", "0.9012"), ("ss", "0.8987"), ("ff", "0.9234")):
        folder = project / "run" / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(f"gain_model = 0.66\npd_drop_v = {drop}\n")
    (project / "datasheet.md").write_text(DROP_DOCUMENT)
    assert fill(project) == 0
    text = (project / "datasheet.md").read_text()
    assert "drops pd by 0.90 to 0.92 V (ff, ss, tt," in text
    assert "an old figure" not in text


def test_full_scale_drop_without_model_runs_fails(project, capsys):
    (project / "datasheet.md").write_text(DROP_DOCUMENT)
    assert fill(project) == 1
    assert "no model bench run printed pd_drop_v" in capsys.readouterr().err


def test_garbled_full_scale_drop_fails(project, capsys):
    folder = project / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("pd_drop_v = 0.9.1\n")
    (project / "datasheet.md").write_text(DROP_DOCUMENT)
    assert fill(project) == 1
    assert "pd_drop_v is" in capsys.readouterr().err
