import argparse
import os
import subprocess
import sys
import time
from collections import defaultdict
from pathlib import Path

TICK = os.sysconf("SC_CLK_TCK")


def stat_fields(text):
    """Fields of /proc/PID/stat after the command name, which may hold spaces and parentheses."""
    close = text.rfind(")")
    if close < 0:
        raise ValueError(f"no command name in {text[:80]!r}")
    fields = text[close + 2:].split()
    if len(fields) < 20:
        raise ValueError(f"{len(fields)} fields after the command name")
    return fields


def cpu_and_start(text):
    """User plus system seconds, and the start time in ticks that tells a reused pid apart."""
    fields = stat_fields(text)
    # fields[0] is the state, field 3 of stat; utime and stime are stat's fields 14 and 15
    return (int(fields[11]) + int(fields[12])) / TICK, int(fields[19])


def bench_of(folder, runs):
    """CONFIG BENCH for a folder under runs (build/signoff), CONFIG checks for the rest, None outside it."""
    try:
        parts = Path(folder).relative_to(runs).parts
    except ValueError:
        return None
    if not parts:
        return None
    config = parts[0].split(".")[0]
    if len(parts) >= 3 and parts[1] == "spec":
        return f"{config} {parts[2]}"
    if len(parts) >= 3 and parts[1] == "faults":
        return f"{config} fault {parts[2]}"
    return f"{config} checks"


def sample(runs, seen, uid, own):
    for entry in os.scandir("/proc"):
        if not entry.name.isdigit() or int(entry.name) == own:
            continue
        try:
            if entry.stat().st_uid != uid:
                continue
            folder = os.readlink(f"/proc/{entry.name}/cwd")
            with open(f"/proc/{entry.name}/stat") as handle:
                seconds, start = cpu_and_start(handle.read())
        except (OSError, ValueError):
            continue
        bench = bench_of(folder, runs)
        if bench is not None:
            seen[(int(entry.name), start)] = (bench, seconds)


def table(seen):
    totals = defaultdict(float)
    for bench, seconds in seen.values():
        totals[bench] += seconds
    return sorted(totals.items(), key=lambda item: -item[1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--runs", default="build/signoff", help="the folder that holds signoff's run folders")
    parser.add_argument("--every", type=float, default=0.5, help="seconds between samples")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    arguments = parser.parse_args()
    command = arguments.command[1:] if arguments.command[:1] == ["--"] else arguments.command
    if not command:
        parser.error("no command to run")

    runs = Path(arguments.runs).resolve()
    seen = {}
    child = subprocess.Popen(command)
    while child.poll() is None:
        sample(runs, seen, os.getuid(), os.getpid())
        time.sleep(arguments.every)

    print(f"\nCPU time by bench (processes in each run folder, sampled every {arguments.every:g} s, so a process "
          "shorter than that is missed):")
    for bench, seconds in table(seen):
        print(f"  {bench:<40} {seconds:8.1f} s {seconds / 60:6.1f} min")
    total = sum(seconds for _, seconds in seen.values())
    print(f"  {'all benches and checks':<40} {total:8.1f} s {total / 60:6.1f} min")
    return child.returncode


if __name__ == "__main__":
    sys.exit(main())
