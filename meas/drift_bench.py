import os
import re
from pathlib import Path

from meas.channel import final_code, holds_after_calibration
from meas.model_bench import ROOT, BenchError, Runner, assemble, link_logic, run_command
from meas.wave import MeasureError, column, load, report, run_folder, window_mean

DECK = ROOT / "benches" / "drift.spice"
CALIBRATION_TEMPERATURE = 27
READ_TEMPERATURES = (-40, 27, 105)
TEMPERATURE = re.compile(r"(?im)^\.temp\s+\S+\s*$")


def header_at(text, temperature):
    """The corner's header with its one .temp line set to temperature."""
    found = TEMPERATURE.findall(text)
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} .temp lines where one is expected")
    return TEMPERATURE.sub(f".temp {temperature}", text)


def dark_offset(columns, skip=1):
    """Signed dark output minus the reference source in the read after the set-up reads (V), and the code."""
    time = columns["time"]
    windows = holds_after_calibration(columns)
    if len(windows) != skip + 1:
        raise MeasureError(f"{len(windows)} holds after cal_done where {skip} set-up reads and a dark read are "
                           "needed")
    _, start, stop = windows[skip]
    out = window_mean(time, column(columns, "out"), start, stop)
    reference = window_mean(time, column(columns, "reference"), start, stop)
    return out - reference, final_code(columns, column(columns, "vdda")[-1] / 2)


def simulate(runner, header_text, name, temperature, overrides):
    header = runner.folder / f"header_{name}.spice"
    header.write_text(header_at(header_text, temperature))
    text = link_logic(assemble(DECK, header, runner.netlist, overrides), runner.folder)
    runner.run(name, text, timeout=3600)
    written = runner.folder / "drift.txt"
    kept = runner.folder / f"{name}.txt"
    written.replace(kept)
    return load(kept)


def label(temperature):
    return f"m{-temperature}" if temperature < 0 else f"{temperature}"


def main():
    folder = run_folder()
    header, netlist = (Path(os.environ.get(name, "")) for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"no header or netlist at {path}; run this under signoff")
    runner = Runner(folder, header, netlist)
    header_text = header.read_text()

    # CALIBRATION AT 27 C
    columns = simulate(runner, header_text, "calibrate", CALIBRATION_TEMPERATURE, {"hold": 0})
    offset_cal, code = dark_offset(columns)
    cal_sat = int(column(columns, "cal_sat")[-1] > column(columns, "vddl")[-1] / 2)

    # READS WITH THE CODE HELD
    offsets = {}
    for temperature in READ_TEMPERATURES:
        name = f"read_{label(temperature)}"
        columns = simulate(runner, header_text, name, temperature, {"hold": 1, "code": code})
        offsets[temperature], held = dark_offset(columns)
        if held != code:
            raise BenchError(f"{name} read with code {held} where {code} was held")

    figures = {"code": code, "cal_sat": cal_sat, "offset_cal_mv": offset_cal * 1e3}
    for temperature, offset in offsets.items():
        figures[f"offset_{label(temperature)}_mv"] = offset * 1e3
    figures["resid_mv"] = max(abs(offset) for offset in offsets.values()) * 1e3
    figures["hold_check_mv"] = (offsets[CALIBRATION_TEMPERATURE] - offset_cal) * 1e3
    figures["cpu_s"] = sum(runner.seconds.values())
    report(**figures)


if __name__ == "__main__":
    run_command(main, "drift bench")
