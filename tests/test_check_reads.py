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


# timeline benches: supply, MODE and clock period change during the run
@pytest.mark.parametrize("name, expected", [("mode_change_good.txt", 0), ("mode_change_low_flip.txt", 1),
                                            ("mode_change_fast_flip.txt", 1)])
def test_mode_change_reads(name, expected):
    print(f"check_reads: mode change record {name}")
    assert check_reads.timeline_bit_errors(waves(name), check_reads.patterns.mode_change()) == expected


def test_mode_change_reads_at_each_mode_and_supply():
    print("check_reads: mode change reads, MODE and VDD of each")
    _, conditions = check_reads.timeline_bits(waves("mode_change_good.txt"), check_reads.patterns.mode_change())
    assert [mode for mode, _ in conditions] == [0] * 4 + [1] * 4
    assert [supply for _, supply in conditions] == pytest.approx([1.35] * 4 + [1.62] * 4, abs=1e-6)


def test_mode_change_words_inverted_count_every_bit():
    print("check_reads: mode change with every expected word inverted")
    timeline = check_reads.patterns.mode_change()
    segments = tuple(check_reads.patterns.Segment(
        tuple(check_reads.patterns.Op(op.kind, op.address, op.data ^ 0xFFFF) for op in segment.ops),
        segment.mode, segment.supply, segment.ramp, segment.clocked) for segment in timeline.segments)
    inverted = check_reads.patterns.Timeline(timeline.start, segments, timeline.levels)
    assert check_reads.timeline_bit_errors(waves("mode_change_good.txt"), inverted) == 8 * 16


def test_powerup_ramp_reads():
    print("check_reads: supply ramp record")
    assert check_reads.timeline_bit_errors(waves("powerup_ramp_good.txt"), check_reads.patterns.powerup_ramp()) == 0


@pytest.mark.parametrize("name", ["mode_change_mode_stuck.txt", "mode_change_no_clock.txt", "mode_change_late_ramp.txt",
                                  "mode_change_truncated.txt", "mode_change_missing_mode.txt", "absent.txt"])
def test_garbled_mode_change_records_fail(name):
    print(f"check_reads: mode change record {name}")
    with pytest.raises(check_reads.WaveformError):
        check_reads.timeline_bit_errors(waves(name), check_reads.patterns.mode_change())


def test_access_during_the_power_up_ramp_fails():
    print("check_reads: supply ramp that ends after the first write")
    with pytest.raises(check_reads.WaveformError, match="VDD moves during the write"):
        check_reads.timeline_bit_errors(waves("powerup_ramp_late_ramp.txt"), check_reads.patterns.powerup_ramp())


def test_record_of_the_other_timeline_fails():
    print("check_reads: power-up ramp record read as the mode change")
    with pytest.raises(check_reads.WaveformError):
        check_reads.timeline_bit_errors(waves("powerup_ramp_good.txt"), check_reads.patterns.mode_change())


def run_script(name, record, tmp_path):
    if record is not None:
        (tmp_path / "waves.txt").write_text((CASES / record).read_text())
    return subprocess.run([sys.executable, str(ROOT / "benches" / "check_reads.py"), name],
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)


def test_script_prints_the_mode_change_figure(tmp_path):
    print("check_reads: script on a mode change record")
    result = run_script("mode_change", "mode_change_low_flip.txt", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "4 reads with MODE 0 at 1.350 V" in result.stdout
    assert "4 reads with MODE 1 at 1.620 V" in result.stdout
    assert result.stdout.splitlines()[-1] == "bit_errors = 1"


@pytest.mark.parametrize("record", ["mode_change_mode_stuck.txt", None])
def test_script_fails_on_a_garbled_mode_change_record(record, tmp_path):
    print(f"check_reads: script on mode change record {record}")
    result = run_script("mode_change", record, tmp_path)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout
