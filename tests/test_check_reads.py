"""Read checks of the macro benches"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "reads"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import check_reads  # noqa: E402
from make_cases import OPS  # noqa: E402


def waves(name):
    return check_reads.load_waves(CASES / name)


def test_correct_reads_have_no_errors():
    print("check_reads: correct reads")
    assert check_reads.bit_errors(waves("good.txt"), OPS) == 0


def test_one_flipped_bit_is_one_error():
    print("check_reads: one flipped bit in the second read")
    assert check_reads.bit_errors(waves("one_flip.txt"), OPS) == 1


def test_inverted_expectation_counts_every_bit():
    print("check_reads: every expected bit inverted")
    inverted = [check_reads.patterns.Op(op.kind, op.address, op.data ^ 0xFFFF) for op in OPS]
    assert check_reads.bit_errors(waves("good.txt"), inverted) == 32


def test_reads_shifted_by_a_cycle_fail():
    print("check_reads: expected words swapped between the two reads")
    swapped = list(OPS)
    swapped[2], swapped[3] = (check_reads.patterns.Op("read", 3, OPS[3].data),
                              check_reads.patterns.Op("read", 5, OPS[2].data))
    assert check_reads.bit_errors(waves("good.txt"), swapped) == bin(OPS[2].data ^ OPS[3].data).count("1") * 2


def test_undecided_level_is_an_error():
    print("check_reads: a bit at mid-supply")
    data = waves("good.txt")
    data["v(q2)"] = data["v(q2)"] * 0 + 0.9
    assert check_reads.bit_errors(data, OPS) == 2


def test_selected_wordlines_are_not_glitches():
    print("check_reads: no glitch on a clean record")
    assert check_reads.wordline_glitch(waves("good.txt"), OPS) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("name", ["glitch_low_first.txt", "glitch_high_first.txt"])
def test_highest_glitch_is_taken_in_either_order(name):
    print(f"check_reads: {name}")
    assert check_reads.wordline_glitch(waves(name), OPS) == pytest.approx(0.25, abs=1e-6)


@pytest.mark.parametrize("name", ["truncated.txt", "nan.txt", "missing_q.txt", "error_line.txt", "absent.txt"])
def test_garbled_records_fail(name):
    print(f"check_reads: garbled record {name}")
    with pytest.raises(check_reads.WaveformError):
        check_reads.bit_errors(waves(name), OPS)


def test_script_exits_with_an_error_on_a_missing_record(tmp_path):
    print("check_reads: script on an empty run folder")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "check_reads.py"), "checker"],
                            env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "no waveform file" in result.stderr
    assert "bit_errors" not in result.stdout
