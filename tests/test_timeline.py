"""Timelines of the power-up and MODE change benches and their decks"""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import make_decks  # noqa: E402
import patterns  # noqa: E402
from patterns import Op, Segment, Timeline, TimelineError  # noqa: E402

WRITE = Op("write", 3, 0x1234)
READ = Op("read", 3, 0x1234)
LEVELS = (("vdd", 1.62), ("vdd_low", 1.35))


def timeline(*segments, start="vdd"):
    return Timeline(start, segments, LEVELS)


def test_bench_timelines_keep_the_rules():
    for name, build in patterns.TIMELINES.items():
        print(f"timeline: {name}")
        patterns.check_timeline(build())


def test_mode_change_cycles():
    print("timeline: mode change edges, periods and modes")
    cycles = patterns.cycles(patterns.mode_change())
    reads = [cycle for cycle in cycles if cycle.op.kind == "read"]
    assert [cycle.edge_ns for cycle in reads] == [150, 160, 170, 180, 305, 310, 315, 320]
    assert [cycle.period_ns for cycle in reads] == [10] * 4 + [5] * 4
    assert [cycle.mode for cycle in reads] == [0] * 4 + [1] * 4
    assert patterns.supply_points(patterns.mode_change()) == [(0, "vdd"), (40, "vdd"), (140, "vdd_low"),
                                                              (190, "vdd_low"), (290, "vdd")]


def test_power_up_ramp_takes_1_us_before_the_first_clock():
    print("timeline: power-up ramp")
    ramp = patterns.powerup_ramp()
    assert patterns.supply_points(ramp) == [(0, "0"), (10, "0"), (1010, "vdd")]
    clocked = [cycle for cycle in patterns.cycles(ramp) if cycle.clocked]
    assert clocked[0].edge_ns == 1010 and clocked[0].op.kind == "idle"
    assert [cycle.op.kind for cycle in clocked[1:]] == ["write", "read", "write", "read"]


@pytest.mark.parametrize("case, broken", [
    ("access while VDD moves", timeline(Segment((Op("idle"), READ), 0, "vdd_low", ramp=True))),
    ("access right after a ramp", timeline(Segment((Op("idle"),), 0, "vdd_low", ramp=True),
                                           Segment((READ,), 0, "vdd_low"))),
    ("step in VDD", timeline(Segment((Op("idle"), READ), 0, "vdd_low"))),
    ("MODE change right after a write", timeline(Segment((Op("idle"), WRITE), 1, "vdd"),
                                                 Segment((Op("idle"), READ), 0, "vdd"))),
    ("MODE change right before a read", timeline(Segment((Op("idle"), WRITE, Op("idle")), 1, "vdd"),
                                                 Segment((READ,), 0, "vdd"))),
    ("MODE set while VDD still rises", timeline(Segment((Op("idle"),), 0, "vdd_low"),
                                                Segment((Op("idle"),), 0, "vdd", ramp=True),
                                                Segment((Op("idle"), READ), 1, "vdd"))),
    ("fast mode below 1.62 V", timeline(Segment((Op("idle"), READ), 1, "vdd_low"), start="vdd_low")),
    ("fast mode through a ramp down", timeline(Segment((Op("idle"), READ), 1, "vdd"),
                                               Segment((Op("idle"),), 1, "vdd_low", ramp=True))),
    ("no clocked idle cycle first", timeline(Segment((Op("idle"),), 0, "vdd_low", ramp=True, clocked=False),
                                             Segment((WRITE, READ), 0, "vdd_low"), start="0")),
    ("access with the clock stopped", timeline(Segment((Op("idle"), READ), 0, "vdd", clocked=False))),
    ("unknown supply", timeline(Segment((Op("idle"), READ), 0, "vdd_high"))),
])
def test_broken_timelines_fail(case, broken):
    print(f"timeline: {case}")
    with pytest.raises(TimelineError):
        patterns.check_timeline(broken)


def test_supply_level_expressions():
    print("timeline: VDD as a deck expression")
    points = [(0.0, "vdd"), (40.0, "vdd"), (140.0, "vdd_low"), (190.0, "vdd_low")]
    assert make_decks.supply_level(points, 20.0) == "{vdd}"
    assert make_decks.supply_level(points, 65.0) == "{vdd*0.75+vdd_low*0.25}"
    assert make_decks.supply_level(points, 140.0) == "{vdd_low}"
    assert make_decks.supply_level(points, 500.0) == "{vdd_low}"
    ramp = [(0.0, "0"), (10.0, "0"), (1010.0, "vdd")]
    assert make_decks.supply_level(ramp, 5.0) == "0"
    assert make_decks.supply_level(ramp, 260.0) == "{vdd*0.25}"


def pwl(deck, name):
    """(time in ns, value) pairs of a PWL source in a deck."""
    match = re.search(rf"^{name} \S+ 0 PWL\((.*?)\)$", deck, re.M | re.S)
    assert match, name
    words = match.group(1).replace("\n+", " ").split()
    return [(float(words[i].rstrip("n")), words[i + 1]) for i in range(0, len(words), 2)]


def test_mode_change_deck_sources():
    print("timeline: mode change deck")
    deck = make_decks.mode_change_deck()
    assert pwl(deck, "VDD") == [(0, "{vdd}"), (40, "{vdd}"), (140, "{vdd_low}"), (190, "{vdd_low}"), (290, "{vdd}")]
    assert pwl(deck, "VDRV") == pwl(deck, "VDD")
    # MODE's source is inverted: it sits at VDD while MODE is 0
    assert pwl(deck, "Vmode") == [(0, "0"), (37.45, "0"), (37.55, "{vdd}"), (40, "{vdd}"), (140, "{vdd_low}"),
                                  (190, "{vdd_low}"), (290, "{vdd}"), (294.95, "{vdd}"), (295.05, "0")]
    clock = pwl(deck, "Vclk")
    rises = [time for (time, value), (_, after) in zip(clock, clock[1:]) if value != "0" and after == "0"]
    edges = [cycle.edge_ns for cycle in patterns.cycles(patterns.mode_change())]
    assert rises == edges
    assert ".param vdd_low=1.35" in deck and ".tran 0.5n 325n\n" in deck and "uic" not in deck


def test_power_up_ramp_deck_sources():
    print("timeline: power-up ramp deck")
    deck = make_decks.powerup_ramp_deck()
    assert pwl(deck, "VDD") == [(0, "0"), (10, "0"), (1010, "{vdd}")]
    assert not re.search(r"^\.ic", deck, re.M) and ".tran 0.5n 1060n uic\n" in deck
    assert pwl(deck, "Vmode") == [(0, "0"), (10, "0"), (1010, "{vdd}")]
    clock = pwl(deck, "Vclk")
    assert clock[:4] == [(0, "0"), (10, "0"), (1010, "{vdd}"), (1010.1, "0")]
    # EN's source follows the ramp and falls half a cycle before the first write
    assert pwl(deck, "Ven") == [(0, "0"), (10, "0"), (1010, "{vdd}"), (1014.95, "{vdd}"), (1015.05, "0")]


def test_committed_decks_are_the_generator_output():
    for name, text in make_decks.decks().items():
        print(f"timeline: benches/{name}.sp against make_decks")
        assert (ROOT / "benches" / f"{name}.sp").read_text() == text, f"run python3 benches/make_decks.py ({name})"


def test_cycles_follow_each_segment_mode():
    print("timeline: period of each mode")
    mixed = timeline(Segment((Op("idle"), READ, Op("idle")), 1, "vdd"), Segment((Op("idle"), READ), 0, "vdd"))
    assert [cycle.edge_ns for cycle in patterns.cycles(mixed)] == [5, 10, 15, 20, 30]
    assert patterns.end_ns(mixed) == 40
