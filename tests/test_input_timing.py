"""Input timing tests"""

import importlib.util
import itertools
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import characterise  # noqa: E402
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


def test_a_row_is_one_step_past_the_last_pass():
    print("input_timing: hold passing from -243 ps, setup from 117 ps, each figure 30 ps from its edge")
    corners = input_timing.corner_table()
    searches = {case: bisect(-263, "high", low=-960, high=1600) for case in decks.CASES}
    for search in searches.values():
        search.margin = search.good / 1000 + 0.030
    rows = {(row["pin"], row["edge"]): row for row in input_timing.rows_of("hold", "ss_cold_fast", corners, searches)}
    assert rows["d", "fall"]["offset_ps"] == searches["d_fall"].good + 20
    assert rows["d", "fall"]["value_ns"] == pytest.approx(searches["d_fall"].good / 1000 + 0.030 + 0.020)
    searches = {case: bisect(137, "low") for case in decks.CASES}
    for search in searches.values():
        search.margin = 0.030 - search.good / 1000
    rows = {(row["pin"], row["edge"]): row for row in input_timing.rows_of("setup", "ss_cold_fast", corners, searches)}
    assert rows["a", "rise"]["offset_ps"] == searches["a_rise"].good - 20
    assert rows["a", "rise"]["value_ns"] == pytest.approx(0.030 - searches["a_rise"].good / 1000 + 0.020)
    unbracketed = {case: input_timing.Search(-960, 1600, "high", 7) for case in decks.CASES}
    assert all(row["offset_ps"] is None for row in input_timing.rows_of("hold", "ss_cold_fast", corners, unbracketed))


def test_edge_outside_the_bracket_is_not_a_figure():
    assert not bisect(2000, "low").bracketed()
    assert not bisect(-2000, "low").bracketed()
    assert not bisect(5000, "high", low=-960, high=1600).bracketed()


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


def test_missed_address_writes_the_other_row_or_both():
    steps = [decks.write(0, 0), decks.write(15, 0xFFFF, test="a_rise")]
    other = decks.miss(steps, "setup", {1: "other row"})
    both = decks.miss(steps, "setup", {1: "both rows"})
    assert decks.run_ideal(other)[-1][0] == {0: 0xFFFF}
    assert decks.run_ideal(both)[-1][0] == {0: 0xFFFF, 15: 0xFFFF}


def test_missed_hold_takes_the_next_step_level():
    # a D hold miss writes the next step's data, an EN hold miss turns the write into an idle cycle
    steps = [decks.write(15, 0xFFFF), decks.write(15, 0, test="d_rise"), decks.read(15, 0, 0xFFFF, ["d_rise"])]
    assert decks.run_ideal(decks.miss(steps, "hold", {1: "other data"}))[-1] == ({15: 0xFFFF}, 0xFFFF)
    steps = [decks.write(15, 0xFFFF), decks.write(15, 0, test="en_fall"), decks.idle(15, 0, we=1)]
    assert decks.run_ideal(decks.miss(steps, "hold", {1: "both"}))[-1][0] == {15: 0xFFFF}


def test_missed_clock_gate_writes_the_old_register_word():
    steps = [decks.write(15, 0), decks.idle(15, 0xFFFF, we=1), decks.write(15, 0xFFFF, test="en_rise")]
    ops = decks.miss(steps, "setup", {2: "clock gate"})
    assert (ops[2]["kind"], ops[2]["clock"]) == ("write", False)
    assert decks.run_ideal(ops)[-1][0] == {15: 0}
    ops = decks.miss(steps, "setup", {2: "registers"})
    assert (ops[2]["kind"], ops[2]["clock"]) == ("idle", True)


def test_unknown_miss_is_refused():
    steps = decks.setup_steps()
    edge = decks.test_edges(steps, "setup")[0][0]
    with pytest.raises(ValueError):
        decks.miss(steps, "setup", {edge: "other data"})
    with pytest.raises(ValueError):
        decks.miss(steps, "setup", {0: "other row"})


def test_each_missed_edge_convicts_its_own_case_only():
    print("input_timing: every missed edge, alone and in pairs, on an ideal memory")
    for figure in ("setup", "hold"):
        assert decks.check_cases(decks.STEPS[figure](), figure)


def test_any_set_of_missed_edges_convicts_exactly_its_cases():
    for figure in ("setup", "hold"):
        steps = decks.STEPS[figure]()
        edges = decks.test_edges(steps, figure)
        for count in range(len(edges) + 1):
            for chosen in itertools.combinations(edges, count):
                for turn in range(3):
                    misses = {index: decks.MISSES[group][turn % len(decks.MISSES[group])]
                              for index, _, group, _, _ in chosen}
                    cases, stray = decks.convicted(steps, decks.miss(steps, figure, misses))
                    harmless = {index for index, way in misses.items() if way == "clock gate"
                                and decks.convicted(steps, decks.miss(steps, figure, {index: way}))[0] == set()}
                    assert not stray
                    assert cases == {case for index, case, _, _, _ in chosen if index not in harmless}


def test_plan_whose_case_leans_on_another_is_refused():
    # en_fall reads back the word that the en_rise write should have left, so a missed en_rise convicts both
    R, O, Z = decks.CRITICAL_ROW, decks.ONES, decks.ZEROS
    steps = [decks.idle(), decks.write(R, Z), decks.idle(R, O, we=1),
             decks.write(R, O, test="en_rise"), decks.read(R, O, O, ["en_rise"]), decks.write(0, Z),
             decks.idle(R, Z, we=1, test="en_fall"), decks.read(R, O, Z, ["en_fall"]), decks.idle()]
    with pytest.raises(ValueError, match="en_rise"):
        decks.check_cases(steps, "setup")


def test_plan_that_cannot_see_a_write_to_both_rows_is_refused():
    R, O, Z = decks.CRITICAL_ROW, decks.ONES, decks.ZEROS
    steps = [decks.idle(), decks.write(R, Z), decks.write(0, O), decks.write(R, O, test="a_rise"),
             decks.read(R, O, O, ["a_rise"]), decks.idle()]
    with pytest.raises(ValueError, match="both rows"):
        decks.check_cases(steps, "setup")


def test_edge_in_the_wrong_direction_is_refused():
    steps = [decks.write(15, 0), decks.write(0, 0, test="a_rise")]
    with pytest.raises(ValueError):
        decks.test_edges(steps, "setup")


# table
CONDITIONS = {"ss_cold_fast": (1.62, -20), "ff_hot_fast": (1.98, 85), "ss_cold_low": (1.35, 0),
              "ff_hot_low": (1.45, 70), "ss_hot_fast": (1.62, 85)}


def row(figure, mode, pin, edge, value, corner):
    """A table row whose source offset lies 30 ps after its pin-to-pin figure."""
    vdd, temp = CONDITIONS[corner]
    return {"figure": figure, "mode": mode, "pin": pin, "edge": edge, "value_ns": value, "corner": corner,
            "vdd": vdd, "temp": temp, "source": "extracted",
            "offset_ps": None if value is None else round(value * 1000) + 30}


def end_rows(figure, mode, corner, values):
    """Rows of every case at one end, values by case name."""
    return [row(figure, mode, *case.split("_"), values[case], corner) for case in decks.CASES]


# setup in fast mode: A and EN/WE worst at the slow end, D (latest allowed change) worst at the fast end
SETUP_SS = {"a_rise": 0.006, "a_fall": 0.046, "d_rise": -0.285, "d_fall": -0.332, "en_rise": -0.194,
            "en_fall": 0.015, "we_rise": 0.032, "we_fall": 0.015}
SETUP_FF = {"a_rise": 0.030, "a_fall": 0.020, "d_rise": -0.150, "d_fall": -0.180, "en_rise": 0.050,
            "en_fall": 0.010, "we_rise": 0.020, "we_fall": 0.012}

# hold in low mode: D worst at the slow end, the others at the fast end
HOLD_SS = {"a_rise": 0.020, "a_fall": 0.010, "d_rise": 0.610, "d_fall": 0.640, "en_rise": 0.015,
           "en_fall": 0.005, "we_rise": 0.015, "we_fall": 0.012}
HOLD_FF = {"a_rise": 0.038, "a_fall": 0.016, "d_rise": 0.334, "d_fall": 0.355, "en_rise": 0.030,
           "en_fall": 0.023, "we_rise": 0.030, "we_fall": 0.023}


def both_ends():
    return (end_rows("setup", "fast", "ss_cold_fast", SETUP_SS) + end_rows("setup", "fast", "ff_hot_fast", SETUP_FF)
            + end_rows("hold", "low", "ss_cold_low", HOLD_SS) + end_rows("hold", "low", "ff_hot_low", HOLD_FF)
            + [row("cycle", "fast", "clk", "rise", 2.78, "ss_cold_fast")])


def summary_lines(rows):
    quoted, problems = input_timing.summarise(rows)
    assert problems == []
    return {(item["figure"], item["mode"], item["pin"]): (round(item["value_ns"], 3), item["corner"])
            for item in quoted}


KNOWN_SUMMARY = {
    ("setup", "fast", "a"): (0.046, "ss_cold_fast"),
    ("setup", "fast", "en/we"): (0.050, "ff_hot_fast"),
    ("setup", "fast", "d"): (-0.150, "ff_hot_fast"),
    ("setup", "fast", "all"): (0.050, "ff_hot_fast"),
    ("hold", "low", "a"): (0.038, "ff_hot_low"),
    ("hold", "low", "en/we"): (0.030, "ff_hot_low"),
    ("hold", "low", "d"): (0.640, "ss_cold_low"),
    ("hold", "low", "all"): (0.640, "ss_cold_low"),
    ("cycle", "fast", "all"): (2.78, "ss_cold_fast"),
}


def test_summary_takes_the_worst_over_both_ends():
    print("input_timing: summary of a table with known worst conditions")
    assert summary_lines(both_ends()) == KNOWN_SUMMARY


def test_summary_is_the_same_in_both_orders():
    rows = both_ends()
    assert summary_lines(rows[::-1]) == KNOWN_SUMMARY
    slow_last = [item for item in rows if item["corner"].startswith("ff")] + \
        [item for item in rows if item["corner"].startswith("ss")]
    assert summary_lines(slow_last) == KNOWN_SUMMARY


def test_summary_follows_a_swapped_end():
    # the same figures with the ends swapped must move every condition to the other end
    rows = (end_rows("hold", "low", "ss_cold_low", HOLD_FF) + end_rows("hold", "low", "ff_hot_low", HOLD_SS))
    lines = summary_lines(rows)
    assert lines[("hold", "low", "d")] == (0.640, "ff_hot_low")
    assert lines[("hold", "low", "a")] == (0.038, "ss_cold_low")


def test_kept_corner_joins_the_worst():
    rows = both_ends() + end_rows("setup", "fast", "ss_hot_fast", dict(SETUP_SS, we_rise=0.090))
    lines = summary_lines(rows)
    assert lines[("setup", "fast", "en/we")] == (0.090, "ss_hot_fast")
    assert lines[("setup", "fast", "all")] == (0.090, "ss_hot_fast")
    assert lines[("setup", "fast", "a")] == (0.046, "ss_cold_fast")


def test_missing_end_leaves_the_mode_without_a_figure():
    rows = [item for item in both_ends() if item["corner"] != "ff_hot_low"]
    quoted, problems = input_timing.summarise(rows)
    assert any("ff_hot_low" in text for text in problems)
    held = [item for item in quoted if item["figure"] == "hold"]
    assert held and all(item["value_ns"] is None and item["corner"] == "incomplete" for item in held)
    assert all(item["value_ns"] is not None for item in quoted if item["figure"] == "setup")


def test_missing_case_at_one_end_fails():
    rows = [item for item in both_ends() if not (item["corner"] == "ff_hot_fast" and item["pin"] == "d"
                                                  and item["edge"] == "fall")]
    _, problems = input_timing.summarise(rows)
    assert problems == ["setup fast d_fall at ff_hot_fast has no row"]


def test_worst_in_both_orders():
    small = {"value_ns": 0.21, "corner": "a"}
    large = {"value_ns": 0.34, "corner": "b"}
    assert input_timing.worst([small, large])["corner"] == "b"
    assert input_timing.worst([large, small])["corner"] == "b"
    negative = {"value_ns": -0.40, "corner": "c"}
    assert input_timing.worst([negative, small])["corner"] == "a"
    assert input_timing.worst([small, negative])["corner"] == "a"
    with pytest.raises(ValueError):
        input_timing.worst([])


@pytest.mark.parametrize("value", [None, "0.34", "0.3x4", float("nan"), True])
def test_worst_refuses_a_value_that_is_no_figure(value):
    with pytest.raises(ValueError):
        input_timing.worst([{"value_ns": 0.21, "corner": "a"}, {"value_ns": value, "corner": "b"}])


def test_table_quotes_the_worst_and_keeps_other_corners(tmp_path):
    path = str(tmp_path / "table.csv")
    assert input_timing.write_table(both_ends(), path, "test") == []
    with open(path) as handle:
        lines = handle.read().splitlines()
    assert lines[0].startswith("# Generated by benches/input_timing.py (test)")
    assert "setup,fast,a,all,0.046,ss_cold_fast,1.62,-20,extracted,76" in lines
    assert "setup,fast,en/we,all,0.050,ff_hot_fast,1.98,85,extracted,80" in lines
    assert "setup,fast,d,all,-0.150,ff_hot_fast,1.98,85,extracted,-120" in lines
    assert "setup,fast,all,all,0.050,ff_hot_fast,1.98,85,extracted,80" in lines
    assert "hold,low,d,all,0.640,ss_cold_low,1.35,0,extracted,670" in lines
    assert "hold,low,all,all,0.640,ss_cold_low,1.35,0,extracted,670" in lines
    kept = input_timing.kept_rows(path, {("setup", "ss_cold_fast"), ("hold", "ss_cold_low"), ("hold", "ff_hot_low")})
    assert {(item["figure"], item["corner"]) for item in kept} == {("setup", "ff_hot_fast"), ("cycle", "ss_cold_fast")}
    assert [item["value_ns"] for item in kept if item["edge"] == "fall" and item["pin"] == "d"] == [-0.180]
    assert [item["offset_ps"] for item in kept if item["edge"] == "fall" and item["pin"] == "d"] == [-150]


def test_model_reads_the_all_rows_of_the_table(tmp_path):
    print("input_timing: the model bench reads the summary rows")
    path = tmp_path / "table.csv"
    rows = (both_ends() + end_rows("setup", "low", "ss_cold_low", SETUP_SS) + end_rows("setup", "low", "ff_hot_low",
                                                                                       SETUP_FF)
            + end_rows("hold", "fast", "ss_cold_fast", HOLD_FF) + end_rows("hold", "fast", "ff_hot_fast", HOLD_FF)
            + [row("cycle", "low", "clk", "rise", 5.2, "ss_cold_low")])
    assert input_timing.write_table(rows, str(path), "test") == []
    assert characterise.constraints(path.read_text(), 1) == pytest.approx(
        {"T_SETUP_FAST_NS": 0.050, "T_HOLD_FAST_NS": 0.355, "T_CYCLE_FAST_NS": 2.78})
    assert characterise.constraints(path.read_text(), 0) == pytest.approx(
        {"T_SETUP_LOW_NS": 0.050, "T_HOLD_LOW_NS": 0.640, "T_CYCLE_LOW_NS": 5.2})

    # a mode without both ends has no figure that the model could take
    assert input_timing.write_table([item for item in rows if item["corner"] != "ss_cold_low"], str(path), "test")
    with pytest.raises(characterise.BenchError):
        characterise.constraints(path.read_text(), 0)


def test_garbled_kept_value_fails(tmp_path):
    path = tmp_path / "table.csv"
    input_timing.write_table(both_ends(), str(path), "test")
    path.write_text(path.read_text().replace("-0.285", "-0.2x5"))
    with pytest.raises(ValueError):
        input_timing.kept_rows(str(path), set())


def test_unbracketed_case_has_no_figure(tmp_path):
    path = str(tmp_path / "table.csv")
    rows = end_rows("setup", "low", "ss_cold_low", dict(SETUP_SS, a_rise=None)) + \
        end_rows("setup", "low", "ff_hot_low", SETUP_FF)
    problems = input_timing.write_table(rows, path, "test")
    assert problems == ["setup low a_rise at ss_cold_low has no passing and failing point in its bracket"]
    with open(path) as handle:
        text = handle.read()
    assert "setup,low,a,all,unbracketed,unbracketed" in text
    assert "setup,low,all,all,unbracketed,unbracketed" in text
    assert "setup,low,d,all,-0.150,ff_hot_low" in text


# D held for its documented hold: the sign-off testbench's post
import d_hold  # noqa: E402

# the cases' own generator, loaded by path since the read checks' cases have one of the same name
_spec = importlib.util.spec_from_file_location("input_timing_cases", os.path.join(CASES, "make_cases.py"))
make_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(make_cases)

TABLE = """figure,mode,pin,edge,value_ns,corner,vdd,temp,source,offset_ps
hold,fast,d,rise,0.349,ss_cold_fast,1.62,-20,extracted,380
hold,fast,d,fall,0.357,ss_cold_fast,1.62,-20,extracted,390
hold,fast,d,fall,0.224,ff_hot_fast,1.98,85,extracted,250
hold,low,d,rise,0.603,ss_cold_low,1.35,0,extracted,650
hold,low,d,fall,0.654,ss_cold_low,1.35,0,extracted,710
hold,fast,d,all,0.357,ss_cold_fast,1.62,-20,extracted,390
hold,low,d,all,0.654,ss_cold_low,1.35,0,extracted,710
"""


def d_hold_figures(wrong=None, between=None, later=None):
    """Figures of a d_hold run with D changing 0.30 ns after CLK (d15 0.31 ns), one case's edges moved later."""
    parsed = {}
    for text in make_cases.figures("d_hold", wrong=wrong, between=between, edges={"d": 0.300})[2:]:
        name, value = text.split("=")
        parsed[name.strip()] = float(value)
    if later is not None:
        index, extra_ns = later
        for bit in range(16):
            parsed["edge_s%d_d%d" % (index, bit)] += extra_ns * 1e-9
    return parsed


def test_d_hold_counts_no_error_on_a_good_run():
    print("d_hold: a run with every word right")
    errors, held, documented = d_hold.report(d_hold_figures(), 1, TABLE)
    assert (errors, documented) == (0, 0.357)
    assert held == pytest.approx(0.310, abs=1e-6)


@pytest.mark.parametrize("index", [3, 5])
def test_d_hold_takes_the_longer_hold_of_either_write(index):
    print(f"d_hold: the write at step {index} holds D 30 ps longer")
    _, held, _ = d_hold.report(d_hold_figures(later=(index, 0.030)), 0, TABLE)
    assert held == pytest.approx(0.340, abs=1e-6)


def test_d_hold_counts_each_wrong_bit():
    print("d_hold: one bit flipped and one between the rails")
    reads = [index for index, _, _ in decks.checks(decks.STEPS["d_hold"]())]
    assert d_hold.report(d_hold_figures(wrong=(reads[0], 4)), 1, TABLE)[0] == 1
    assert d_hold.report(d_hold_figures(between=(reads[1], 9)), 1, TABLE)[0] == 1


def test_d_hold_refuses_a_run_that_held_d_longer_than_documented():
    with pytest.raises(input_timing.RunError, match="longer than the documented 0.357"):
        d_hold.report(d_hold_figures(later=(5, 0.060)), 1, TABLE)


def test_d_hold_refuses_a_table_without_its_figure():
    with pytest.raises(ValueError, match="0 rows of hold fast d all"):
        d_hold.report(d_hold_figures(), 1, TABLE.replace("hold,fast,d,all", "hold,fast,a,all"))
    with pytest.raises(ValueError, match="reads"):
        decks.documented_hold(TABLE.replace("0.654,ss_cold_low,1.35,0,extracted,710\n", "0.6x4,ss_cold_low,1.35,0,extracted,710\n"), "low")


def test_d_hold_refuses_a_run_without_a_measure():
    figures = d_hold_figures()
    del figures["q_s4_7"]
    with pytest.raises(KeyError):
        d_hold.report(figures, 1, TABLE)


def test_d_hold_deck_holds_d_for_the_documented_figure():
    print("d_hold: each edge moved from its last passing offset by its distance from the documented hold")
    deck = decks.deck("d_hold", TABLE)
    assert ".param d_rise={mode > 0.5 ? 388 : 701}" in deck
    assert ".param d_fall={mode > 0.5 ? 390 : 710}" in deck
    assert ".param tper=1e-08" in deck


def test_d_hold_deck_refuses_an_edge_without_its_offset():
    with pytest.raises(ValueError, match="offset_ps reads ''"):
        decks.d_hold_edges(TABLE.replace("0.603,ss_cold_low,1.35,0,extracted,650", "0.603,ss_cold_low,1.35,0,extracted,"),
                           "low")
    with pytest.raises(ValueError, match="0 rows of hold low d rise at ss_cold_low"):
        decks.d_hold_edges(TABLE.replace("hold,low,d,rise", "hold,low,a,rise"), "low")


def test_d_hold_script_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "d_hold.py")],
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_MODE": "1", "PATH": "/usr/bin:/bin"},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "bit_errors" not in result.stdout
