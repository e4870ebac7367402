"""Readings of the run-cost monitor"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import run_cost  # noqa: E402

TICKS = run_cost.TICKS


def stat_line(comm, utime, stime, start):
    # fields 3 to 22 of /proc/PID/stat: state, then 18 numbers before utime's neighbours and the start time
    after = ["S", "1", "1", "1", "0", "-1", "4194304", "10", "0", "0", "0", str(utime), str(stime),
             "0", "0", "20", "0", "1", "0", str(start), "3366912", "430"]
    return f"1234 ({comm}) " + " ".join(after) + "\n"


def test_cpu_start_and_parent_of_a_known_line():
    cpu, start, parent = run_cost.stat_fields(stat_line("ngspice", 30 * TICKS, 2 * TICKS, 777))
    assert cpu == pytest.approx(32.0)
    assert start == 777
    assert parent == 1


def test_command_name_with_spaces_and_parentheses():
    cpu, _, _ = run_cost.stat_fields(stat_line("a b) (c", 5 * TICKS, 0, 1))
    assert cpu == pytest.approx(5.0)


def test_descendants():
    parents = {10: 1, 11: 10, 12: 11, 20: 1}
    assert run_cost.descends(12, parents, 10)
    assert run_cost.descends(10, parents, 10)
    assert not run_cost.descends(20, parents, 10)
    assert not run_cost.descends(99, parents, 10)


@pytest.mark.parametrize("text", ["", "1234 (ngspice) S 1 2", "no parenthesis here"])
def test_garbled_stat_fails(text):
    with pytest.raises(run_cost.CostError):
        run_cost.stat_fields(text)


def test_peak_of_a_known_status():
    assert run_cost.peak_mb("Name:\tngspice\nVmHWM:\t 2969600 kB\nVmRSS:\t 100 kB\n") == pytest.approx(2900.0)


@pytest.mark.parametrize("text", ["Name:\tngspice\n", "VmHWM:\t lots kB\n", "VmHWM:\t 12 MB\n"])
def test_garbled_status_fails(text):
    with pytest.raises(run_cost.CostError):
        run_cost.peak_mb(text)


def test_exiting_state():
    print("run_cost: an exited run waiting to be reaped, and one whose memory is already released")
    assert run_cost.exiting("Name:\tngspice\nState:\tZ (zombie)\n")
    assert run_cost.exiting("Name:\tngspice\nState:\tX (dead)\n")
    # still running its exit, with no Vm line left (seen once in a CI run)
    assert run_cost.exiting("Name:\tngspice\nState:\tR (running)\nThreads:\t1\n")
    assert not run_cost.exiting("Name:\tngspice\nState:\tR (running)\nVmHWM:\t 12 kB\n")
    with pytest.raises(run_cost.CostError):
        run_cost.exiting("Name:\tngspice\n")
    # a running process with memory lines but no VmHWM stays garbled for the peak reading
    text = "Name:\tngspice\nState:\tR (running)\nVmRSS:\t 12 kB\n"
    assert not run_cost.exiting(text)
    with pytest.raises(run_cost.CostError):
        run_cost.peak_mb(text)


def test_run_key():
    deck = "/w/build/signoff/sram16x16/spec/checker/tt_mode_1/run.sp"
    assert run_cost.run_key(["ngspice", "-b", deck]) == ("checker", "tt_mode_1")
    assert run_cost.run_key(["ngspice", "-b", "/tmp/deck.sp"]) is None


def test_summary_in_both_orders():
    rows = [("checker", "tt", 600.0, 2900.0), ("checker", "ss", 500.0, 3100.0), ("hold", "tt", 1.0, 90.0)]
    for ordered in (rows, rows[::-1]):
        summary = run_cost.summarise(ordered)
        assert summary["checker"] == {"runs": 2, "cpu_s": 1100.0, "cpu_per_run_s": 550.0, "peak_mb": 3100.0,
                                      "peak_unread": 0}
        assert summary["hold"]["runs"] == 1


def test_a_run_without_a_peak_read_is_counted_not_zeroed():
    rows = [("leak", "ff", 400.0, None), ("leak", "tt", 300.0, 2800.0)]
    for ordered in (rows, rows[::-1]):
        summary = run_cost.summarise(ordered)["leak"]
        assert summary["runs"] == 2 and summary["cpu_s"] == 700.0
        assert summary["peak_mb"] == 2800.0 and summary["peak_unread"] == 1
    alone = run_cost.summarise([("leak", "ff", 400.0, None)])["leak"]
    assert alone["peak_mb"] is None and alone["peak_unread"] == 1


def test_monitor_finds_a_real_ngspice_run(tmp_path):
    folder = tmp_path / "spec" / "rc" / "tt"
    folder.mkdir(parents=True)
    deck = folder / "run.sp"
    # a run of about 2 s, so that the monitor, which reads once a second, sees it
    deck.write_text("rc\nV1 a 0 PULSE(0 1 0 1n 1n 5n 10n)\nR1 a b 1k\nC1 b 0 1p\n.tran 10p 6u\n"
                    ".control\nrun\n.endc\n.end\n")
    csv_path = tmp_path / "cost.csv"
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "run_cost.py"), "--csv", str(csv_path), "--",
                             "ngspice", "-b", str(deck)], capture_output=True, text=True)
    assert result.returncode == 0
    lines = csv_path.read_text().splitlines()
    assert lines[0] == "bench,condition,cpu_s,peak_mb"
    assert lines[1].startswith("rc,tt,")
