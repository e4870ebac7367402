"""CPU time and peak memory of each ngspice run while another command (a CI run, say) works.

The monitor reads /proc four times a second: for each ngspice process, its user and system time (stat) and
its resident high-water mark (VmHWM in status), keyed by the testbench and condition folder of its deck
(.../spec/BENCH/CONDITION/...). A run's CPU is the last reading before it is reaped, so it is short by at
most a quarter of a second; its peak memory is the kernel's own high-water mark, read while it still runs. At the end it writes one CSV row per run
and prints each testbench's runs, CPU total, CPU a run and largest peak.

    python3 benches/run_cost.py --csv build/run_cost.csv -- bash .ci/run
"""

import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

TICKS = os.sysconf("SC_CLK_TCK")
PROGRAM = "ngspice"
MARKER = "/spec/"


class CostError(ValueError):
    pass


def stat_fields(stat):
    """User plus system time in seconds, the start time in ticks (which tells a reused PID apart) and the
    parent's PID, of a /proc/PID/stat line."""
    try:
        fields = stat[stat.rindex(")") + 2:].split()
        return (int(fields[11]) + int(fields[12])) / TICKS, int(fields[19]), int(fields[1])
    except (ValueError, IndexError):
        raise CostError(f"unreadable stat line {stat[:60]!r}") from None


def descends(pid, parents, root):
    """Whether pid is root or one of its descendants, by the map of parent PIDs."""
    seen = set()
    while pid in parents and pid not in seen:
        if pid == root:
            return True
        seen.add(pid)
        pid = parents[pid]
    return pid == root


def peak_mb(status):
    """VmHWM of a /proc/PID/status text, in MB."""
    for line in status.splitlines():
        if line.startswith("VmHWM:"):
            words = line.split()
            if len(words) == 3 and words[2] == "kB" and words[1].isdigit():
                return int(words[1]) / 1024
            raise CostError(f"unreadable line {line!r}")
    raise CostError("no VmHWM line")


def exiting(status):
    """Whether a /proc/PID/status text belongs to a process on its way out: exited and waiting to be reaped
    (state Z or X), or still running its exit after the kernel released its memory, when the text holds a
    State line but no Vm line at all. A text with some Vm lines but no VmHWM is garbled, not exiting."""
    lines = status.splitlines()
    states = [line.split()[1:2] for line in lines if line.startswith("State:")]
    if not states:
        raise CostError("no State line")
    if states[0] in (["Z"], ["X"]):
        return True
    return not any(line.startswith("Vm") for line in lines)


def run_key(arguments):
    """(testbench, condition) of an ngspice command line whose deck lies under .../spec/BENCH/CONDITION/."""
    for word in arguments:
        if MARKER in word:
            parts = word.split(MARKER, 1)[1].split("/")
            if len(parts) >= 3:
                return parts[0], parts[1]
    return None


def processes():
    """{pid: (stat line, command line words)} of every process that can be read now."""
    table = {}
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            base = Path("/proc") / entry
            try:
                table[int(entry)] = ((base / "stat").read_text(),
                                     [word.decode() for word in (base / "cmdline").read_bytes().split(b"\0") if word])
            except (FileNotFoundError, ProcessLookupError, PermissionError):
                continue
    return table


def status_of(pid):
    try:
        return (Path("/proc") / str(pid) / "status").read_text()
    except (FileNotFoundError, ProcessLookupError, PermissionError):
        return None


def summarise(rows):
    """Per testbench: runs, CPU total, CPU a run, largest peak and the runs whose peak was never read, from
    rows of (bench, condition, cpu, peak), where a peak of None was not read."""
    table = {}
    for bench, _, cpu, peak in rows:
        runs, total, highest, unread = table.get(bench, (0, 0.0, None, 0))
        if peak is None:
            unread += 1
        else:
            highest = peak if highest is None else max(highest, peak)
        table[bench] = (runs + 1, total + cpu, highest, unread)
    return {bench: {"runs": runs, "cpu_s": total, "cpu_per_run_s": total / runs, "peak_mb": highest,
                    "peak_unread": unread}
            for bench, (runs, total, highest, unread) in table.items()}


def monitor(process, interval=0.25):
    """Readings of every ngspice run under process until it ends: {(pid, start): (bench, condition, cpu,
    peak)}. Runs that other commands start on the machine are not counted."""
    seen = {}
    while process.poll() is None:
        table = {pid: (stat_fields(stat), words) for pid, (stat, words) in processes().items()}
        parents = {pid: fields[2] for pid, (fields, _) in table.items()}
        for pid, ((cpu, start, _), words) in table.items():
            if not words or Path(words[0]).name != PROGRAM or not descends(pid, parents, process.pid):
                continue
            status = status_of(pid)
            if status is None:
                continue
            key = run_key(words) or ("other", " ".join(words)[-80:])
            # A run on its way out keeps its CPU count but no longer its memory figures, so it keeps the peak
            # of its last reading, or none if it was never read while it held its memory.
            if exiting(status):
                earlier = seen.get((pid, start))
                seen[(pid, start)] = (*key, cpu, earlier[3] if earlier else None)
                continue
            seen[(pid, start)] = (*key, cpu, peak_mb(status))
        time.sleep(interval)
    return seen


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--csv", type=Path, required=True)
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command to run")
    process = subprocess.Popen(command)
    rows = list(monitor(process).values())
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "condition", "cpu_s", "peak_mb"])
        for row in sorted(rows):
            writer.writerow([row[0], row[1], f"{row[2]:.1f}", "not read" if row[3] is None else f"{row[3]:.0f}"])
    for bench, figures in sorted(summarise(rows).items(), key=lambda item: -item[1]["cpu_s"]):
        peak = "not read" if figures["peak_mb"] is None else f"{figures['peak_mb']:.0f} MB"
        unread = f" ({figures['peak_unread']} runs without a peak read)" if figures["peak_unread"] else ""
        print(f"run_cost: {bench}: {figures['runs']} runs, {figures['cpu_s']:.0f} CPU s, "
              f"{figures['cpu_per_run_s']:.1f} s a run, peak {peak}{unread}")
    return process.returncode


if __name__ == "__main__":
    sys.exit(main())
