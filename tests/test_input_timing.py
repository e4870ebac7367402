"""Input timing tests"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import input_timing  # noqa: E402
import input_timing_decks as decks  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "input_timing")


def judged(name, figure):
    return input_timing.judge(figure, input_timing.read_figures(os.path.join(CASES, name)))


# run verdicts
def test_correct_setup_run_passes_with_known_margins():
    outcome = judged("setup_good.log", "setup")
    assert all(passed for passed, _ in outcome.values())
    assert outcome["a_rise"][1] == pytest.approx(0.300, abs=1e-6)
    assert outcome["a_fall"][1] == pytest.approx(0.300, abs=1e-6)
    assert outcome["en_rise"][1] == pytest.approx(0.120, abs=1e-6)
    assert outcome["we_fall"][1] == pytest.approx(0.450, abs=1e-6)


def test_worst_data_pin_sets_the_margin():
    # d0 is 50 ps under the others and d15 10 ps over, so the latest-stable pin d15 must win
    outcome = judged("setup_good.log", "setup")
    assert outcome["d_rise"][1] == pytest.approx(0.310, abs=1e-6)
    assert outcome["d_fall"][1] == pytest.approx(0.310, abs=1e-6)


def test_hold_margin_is_edge_after_clock():
    outcome = judged("hold_good.log", "hold")
    assert all(passed for passed, _ in outcome.values())
    assert outcome["a_rise"][1] == pytest.approx(0.200, abs=1e-6)
    assert outcome["en_rise"][1] == pytest.approx(-0.050, abs=1e-6)
    assert outcome["we_fall"][1] == pytest.approx(0.080, abs=1e-6)


def test_wrong_bit_fails_its_own_case_only():
    outcome = judged("setup_d_rise_bit15.log", "setup")
    assert [case for case, (passed, _) in outcome.items() if not passed] == ["d_rise"]
    outcome = judged("hold_a_fall_bit0.log", "hold")
    assert [case for case, (passed, _) in outcome.items() if not passed] == ["a_fall"]


def test_bit_between_rails_fails():
    outcome = judged("setup_we_fall_mid_rail.log", "setup")
    assert [case for case, (passed, _) in outcome.items() if not passed] == ["we_fall"]


def test_cycle_run():
    passed, period = judged("cycle_good.log", "cycle")["cycle"]
    assert passed and period == pytest.approx(10.0)
    assert not judged("cycle_last_read_bit7.log", "cycle")["cycle"][0]


def test_wrong_read_outside_every_case_stops_the_search():
    with pytest.raises(input_timing.RunError):
        judged("setup_prep_wrong.log", "setup")


# broken logs
def test_missing_log_fails():
    with pytest.raises(FileNotFoundError):
        input_timing.read_figures(os.path.join(CASES, "no_such.log"))


def test_error_line_fails():
    with pytest.raises(input_timing.RunError):
        input_timing.read_figures(os.path.join(CASES, "setup_error.log"))


def test_garbled_value_fails():
    with pytest.raises(KeyError):
        judged("setup_garbled.log", "setup")


def test_truncated_log_fails():
    with pytest.raises(KeyError):
        judged("setup_truncated.log", "setup")


def test_empty_log_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("ngspice started\n")
    with pytest.raises(input_timing.RunError):
        input_timing.read_figures(str(path))


def test_run_folder_without_one_log_fails(tmp_path):
    with pytest.raises(input_timing.RunError):
        input_timing.run_log(str(tmp_path), "input_setup")


# bisection
def bisect(threshold, passing, low=-1600, high=960, steps=7):
    search = input_timing.Search(low, high, passing, steps)
    while not search.finished():
        point = search.next_point()
        passed = point <= threshold if passing == "low" else point >= threshold
        search.record(point, passed, point / 1000)
    return search


def test_setup_bisection_finds_a_known_edge():
    search = bisect(137, "low")
    assert search.bracketed()
    assert 117 <= search.good <= 137
    assert search.bad - search.good == 20
    assert search.margin == pytest.approx(search.good / 1000)


def test_hold_bisection_finds_a_known_edge():
    search = bisect(-263, "high", low=-960, high=1600)
    assert search.bracketed()
    assert -263 <= search.good <= -243
    assert search.good - search.bad == 20


def test_edge_outside_the_bracket_is_not_a_figure():
    assert not bisect(2000, "low").bracketed()
    assert not bisect(-2000, "low").bracketed()
    assert not bisect(5000, "high", low=-960, high=1600).bracketed()


def test_worst_in_both_orders():
    small = {"value_ns": 0.21, "corner": "a"}
    large = {"value_ns": 0.34, "corner": "b"}
    assert input_timing.worst([small, large])["corner"] == "b"
    assert input_timing.worst([large, small])["corner"] == "b"
    negative = {"value_ns": -0.40, "corner": "c"}
    assert input_timing.worst([negative, small])["corner"] == "a"
    with pytest.raises(ValueError):
        input_timing.worst([])


# deck plans
def test_every_read_states_what_an_ideal_memory_returns():
    for figure in decks.STEPS:
        assert decks.check_plan(decks.STEPS[figure]())


def test_wrong_expected_word_is_refused():
    steps = [decks.write(15, 0), decks.read(15, 0xFFFF)]
    with pytest.raises(ValueError):
        decks.check_plan(steps)


def test_cut_columns_read_high_off_the_critical_row():
    assert decks.read_word({0: 0}, 0) == 0x7FFF
    assert decks.read_word({0: 0xFFFF}, 0) == 0xFFFF
    assert decks.read_word({15: 0x1234}, 15) == 0x1234


def test_every_case_has_edges_and_reads_in_both_decks():
    for figure in ("setup", "hold"):
        steps = decks.STEPS[figure]()
        edges = {case for _, case, _, _, _ in decks.test_edges(steps, figure)}
        judged_cases = {case for _, _, cases in decks.checks(steps) for case in cases}
        assert edges == set(decks.CASES) == judged_cases


def test_edge_in_the_wrong_direction_is_refused():
    steps = [decks.write(15, 0), decks.write(0, 0, test="a_rise")]
    with pytest.raises(ValueError):
        decks.test_edges(steps, "setup")


# table
def row(figure, mode, pin, edge, value, corner):
    return {"figure": figure, "mode": mode, "pin": pin, "edge": edge, "value_ns": value, "corner": corner,
            "vdd": 1.62, "temp": -20, "source": "extracted"}


def test_table_quotes_the_worst_and_keeps_other_corners(tmp_path):
    path = str(tmp_path / "table.csv")
    rows = [row("setup", "fast", "a", "rise", 0.12, "hot"), row("setup", "fast", "we", "fall", 0.31, "cold"),
            row("setup", "fast", "d", "rise", -0.40, "cold"), row("hold", "fast", "en", "rise", 0.05, "ff")]
    assert input_timing.write_table(rows, path, "test") == []
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("# Generated by benches/input_timing.py")
    assert "setup,fast,all,all,0.310,cold,1.62,-20,extracted" in lines
    assert "hold,fast,all,all,0.050,ff,1.62,-20,extracted" in lines
    kept = input_timing.kept_rows(path, {("setup", "cold")})
    assert [(item["figure"], item["corner"], item["value_ns"]) for item in kept] == [
        ("setup", "hot", 0.12), ("hold", "ff", 0.05)]


def test_unbracketed_case_has_no_figure(tmp_path):
    path = str(tmp_path / "table.csv")
    rows = [row("setup", "low", "a", "rise", None, "cold"), row("setup", "low", "d", "rise", 0.2, "cold")]
    assert len(input_timing.write_table(rows, path, "test")) == 1
    with open(path) as handle:
        text = handle.read()
    assert "setup,low,all,all,unbracketed" in text
    assert "0.200" in text
