import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / ".ci" / "bench_cpu.py"
spec = importlib.util.spec_from_file_location("bench_cpu", SCRIPT)
bench_cpu = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_cpu)

# /proc/PID/stat of a process named "a) b" with utime 250 and stime 50 ticks, started at tick 777
STAT = "4242 (a) b) S 1 4242 4242 0 -1 4194560 100 0 0 0 250 50 0 0 20 0 1 0 777 1000 10 0 0 0"


def test_cpu_and_start():
    seconds, start = bench_cpu.cpu_and_start(STAT)
    assert seconds == pytest.approx(300 / bench_cpu.TICK)
    assert start == 777


def test_garbled_stat_fails():
    with pytest.raises(ValueError):
        bench_cpu.cpu_and_start("4242 no command name here")
    with pytest.raises(ValueError):
        bench_cpu.cpu_and_start("4242 (ngspice) S 1 2 3")


def test_bench_of(tmp_path):
    runs = tmp_path / "build" / "signoff"
    assert bench_cpu.bench_of(runs / "petal" / "spec" / "channel" / "tt_sample_3", runs) == "petal channel"
    assert bench_cpu.bench_of(runs / "petal_cmp" / "spec" / "cmp_decide" / "ss", runs) == "petal_cmp cmp_decide"
    assert bench_cpu.bench_of(runs / "petal" / "faults" / "dac_reference_diode" / "x", runs) == \
        "petal fault dac_reference_diode"
    assert bench_cpu.bench_of(runs / "petal_buf.extract.petal_buf", runs) == "petal_buf checks"
    assert bench_cpu.bench_of(tmp_path, runs) is None
    assert bench_cpu.bench_of(runs, runs) is None


def test_table_sums_and_sorts():
    for order in ((("a", 1.0), ("b", 5.0), ("a", 2.0)), (("b", 5.0), ("a", 2.0), ("a", 1.0))):
        seen = {(index, 0): value for index, value in enumerate(order)}
        assert bench_cpu.table(seen) == [("b", 5.0), ("a", 3.0)]


def test_charges_a_busy_process(tmp_path):
    runs = tmp_path / "signoff"
    folder = runs / "petal" / "spec" / "busy" / "tt"
    folder.mkdir(parents=True)
    busy = "import time\nstart = time.process_time()\nwhile time.process_time() - start < 1.5: pass\n"
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(runs), "--every", "0.1", "--",
                           "sh", "-c", f"cd {folder} && {sys.executable} -c '{busy}'"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 0
    line = next(line for line in done.stdout.split("\n") if "petal busy" in line)
    seconds = float(line.split()[2])
    assert 1.3 <= seconds <= 1.7


def test_passes_the_command_status(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), "--runs", str(tmp_path), "--", "sh", "-c", "exit 3"],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode == 3


def test_no_command_fails():
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
