"""Result reading of the self-test controller bench"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bist"
sys.path.insert(0, str(ROOT / "benches" / "bist"))

import run_bist  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_clean_log_reads_zero():
    print("run_bist: clean log")
    assert run_bist.read_results(case("good.txt")) == (0, 0)


def test_model_errors_add_to_bench_failures():
    print("run_bist: two bench failures, three model errors, seven unknown bits")
    assert run_bist.read_results(case("model_errors.txt")) == (5, 7)


@pytest.mark.parametrize("name", ["missing.txt", "garbled.txt"])
def test_unreadable_log_fails(name):
    print(f"run_bist: {name}")
    with pytest.raises(run_bist.BenchError):
        run_bist.read_results(case(name))


def test_empty_log_fails():
    print("run_bist: empty log")
    with pytest.raises(run_bist.BenchError):
        run_bist.read_results("")


def test_two_result_lines_fail():
    print("run_bist: result line printed twice")
    text = case("good.txt")
    with pytest.raises(run_bist.BenchError):
        run_bist.read_results(text + "bist result failures=0 reset_unknowns=0\n")


def test_missing_tools_fail(tmp_path):
    print("run_bist: no tools on PATH")
    environment = dict(os.environ, PATH=str(tmp_path), SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "bist" / "run_bist.py")],
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "failures =" not in result.stdout
    assert "yosys" in result.stderr


def test_failing_step_fails(tmp_path):
    print("run_bist: a step that exits non-zero")
    with pytest.raises(run_bist.BenchError):
        run_bist.run("compile", [sys.executable, "-c", "raise SystemExit(3)"], tmp_path)
