"""Read margin measurement of the read_margin testbench"""

import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import make_decks  # noqa: E402

VDD = 1.8
EDGE = 10e-12
START = 0.2e-9
PERIOD = 1e-9
STEPS = 8
HOLD_READ = 0.8e-9
NODES = {"SO": "so", "SAE": "sae", "SETUP_SO": "setup_so", "SETUP_SAE": "setup_sae", "SETUP_Q": "setup_q",
         "LAT": "lat", "Q": "q"}


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def steps(changes, start):
    """Levels of a node from its start level and (time, level) changes."""
    points = [(0, start)]
    for time, level in changes:
        points += [(time, points[-1][1]), (time + EDGE, level)]
    return points


def deck(so_at=2e-9, sae_at=3e-9, setup_leads=(), captured=(), setup_rises=STEPS, so_back=None, lat=None, q=None,
         nodes=NODES, hold_read=HOLD_READ):
    """Ideal waveforms with known edges in place of the read path and the setup latch.

    By default LAT follows SO and Q is its inverse, as in a latch that stays open."""
    so_changes = [] if so_at is None else [(so_at, VDD)]
    if so_back is not None:
        so_changes.append((so_back, 0))
    so = steps(so_changes, 0)
    lat = so_changes if lat is None else lat
    q = [(time, VDD - level) for time, level in lat] if q is None else q
    sae = [(0, 0), (1e-9, 0), (1e-9 + EDGE, VDD)]
    if sae_at is not None:
        sae += [(sae_at, VDD), (sae_at + EDGE, 0)]
    setup_so, setup_sae, setup_q = [(0, 0)], [(0, VDD)], [(0, VDD)]
    for k, (lead, capture) in enumerate(zip(setup_leads, captured)):
        begin = START + k * PERIOD
        fall = begin + 0.5 * PERIOD
        back = begin + 0.85 * PERIOD
        if k < setup_rises:
            setup_so += [(fall - lead, 0), (fall - lead + EDGE, VDD), (back, VDD), (back + EDGE, 0)]
        setup_sae += [(fall, VDD), (fall + EDGE, 0), (back, 0), (back + EDGE, VDD)]
        level = 0 if capture else VDD
        setup_q += [(begin + 0.6 * PERIOD, setup_q[-1][1]), (begin + 0.6 * PERIOD + EDGE, level),
                    (back, level), (back + EDGE, VDD)]
    stop = START + STEPS * PERIOD
    lines = ["* read margin measurement on ideal waveforms",
             f"Vvdd vdd 0 {VDD}",
             f"Vso so 0 {pwl(so)}", f"Vsae sae 0 {pwl(sae)}",
             f"Vsetup_so setup_so 0 {pwl(setup_so)}", f"Vsetup_sae setup_sae 0 {pwl(setup_sae)}",
             f"Vsetup_q setup_q 0 {pwl(setup_q)}",
             f"Vlat lat 0 {pwl(steps(lat, 0))}", f"Vq q 0 {pwl(steps(q, VDD))}",
             ".csparam step=5e-12", f".csparam sweep_start={START}", f".csparam sweep_period={PERIOD}",
             f".csparam hold_read={hold_read}", f".csparam stop={stop}"]
    return "\n".join(lines) + "\n" + make_decks.read_margin_control(nodes, STEPS)


def run(text, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE)}
    return result.returncode, figures


LEADS = [k * 20e-12 for k in range(STEPS)]


def test_known_lead_and_setup(tmp_path):
    print("SO at 2 ns, SAE falls at 3 ns, the latch captures from a 60 ps lead")
    code, figures = run(deck(setup_leads=LEADS, captured=[lead >= 59e-12 for lead in LEADS]), tmp_path)
    assert code == 0
    assert figures["lead_ps"] == pytest.approx(1000, abs=1)
    assert figures["setup_ps"] == pytest.approx(60, abs=1)
    assert figures["margin_ps"] == pytest.approx(940, abs=2)


def test_sae_before_so_gives_a_negative_margin(tmp_path):
    print("SAE falls 300 ps before SO rises")
    code, figures = run(deck(so_at=3e-9, sae_at=2.7e-9, setup_leads=LEADS, captured=[lead >= 59e-12 for lead in LEADS]),
                        tmp_path)
    assert code == 0
    assert figures["lead_ps"] == pytest.approx(-300, abs=1)
    assert figures["margin_ps"] == pytest.approx(-360, abs=2)


def test_setup_is_taken_above_the_highest_miss(tmp_path):
    print("a capture below a miss, and a miss between captures")
    lone_capture = [lead >= 99e-12 or abs(lead - 40e-12) < 1e-12 for lead in LEADS]
    code, figures = run(deck(setup_leads=LEADS, captured=lone_capture), tmp_path)
    assert code == 0 and figures["setup_ps"] == pytest.approx(100, abs=1)
    lone_miss = [lead >= 59e-12 and abs(lead - 100e-12) > 1e-12 for lead in LEADS]
    code, figures = run(deck(setup_leads=LEADS, captured=lone_miss), tmp_path)
    assert code == 0 and figures["setup_ps"] == pytest.approx(120, abs=1)


def test_unbracketed_setup_fails(tmp_path):
    print("every step captures, then no step captures")
    code, figures = run(deck(setup_leads=LEADS, captured=[True] * STEPS), tmp_path)
    assert code != 0 and "margin_ps" not in figures
    code, figures = run(deck(setup_leads=LEADS, captured=[False] * STEPS), tmp_path)
    assert code != 0 and "margin_ps" not in figures


def test_missing_edges_fail(tmp_path):
    print("SO never rises, then the setup latch's SO misses its last step")
    code, figures = run(deck(so_at=None, setup_leads=LEADS, captured=[lead >= 59e-12 for lead in LEADS]), tmp_path)
    assert code != 0 and "margin_ps" not in figures
    code, figures = run(deck(setup_leads=LEADS, captured=[lead >= 59e-12 for lead in LEADS], setup_rises=STEPS - 1),
                        tmp_path)
    assert code != 0 and "margin_ps" not in figures


RIGHT = [lead >= 59e-12 for lead in LEADS]


def test_held_value_of_a_right_read(tmp_path):
    print("SO rises at 2 ns and the latch holds LAT high and Q low after SAE falls at 3 ns")
    code, figures = run(deck(setup_leads=LEADS, captured=RIGHT), tmp_path)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["margin_ps"] == pytest.approx(940, abs=2)


def test_so_falling_back_before_sae_falls_is_an_error(tmp_path):
    print("SO rises at 2 ns and falls back at 2.5 ns, so the latch closes on a 0")
    code, figures = run(deck(so_back=2.5e-9, setup_leads=LEADS, captured=RIGHT), tmp_path)
    assert code == 0
    assert figures["lead_ps"] == pytest.approx(1000, abs=1)
    assert figures["bit_errors"] == 1


@pytest.mark.parametrize("case, so_at, so_back, lat, errors", [
    # SO arrives 50 ps before SAE falls and LAT resolves high 100 ps after it
    ("late resolve", 2.95e-9, None, [(3.1e-9, VDD)], 0),
    # an open latch follows SO down 600 ps after SAE falls, before the read at 800 ps
    ("open latch", 2e-9, 3.6e-9, None, 1),
    # a change after the read at 800 ps is not counted
    ("after the read", 2e-9, None, [(2e-9, VDD), (4.2e-9, 0)], 0),
])
def test_held_value_is_read_a_fixed_time_after_sae_falls(tmp_path, case, so_at, so_back, lat, errors):
    print(f"{case}: LAT at SAE's rise, at its fall, 400 ps and 1.6 ns after its fall differs from the count")
    code, figures = run(deck(so_at=so_at, so_back=so_back, lat=lat, setup_leads=LEADS, captured=RIGHT), tmp_path)
    assert code == 0
    assert figures["bit_errors"] == errors


@pytest.mark.parametrize("case, lat, q", [
    ("Q left high", [(2e-9, VDD)], []),
    ("LAT left low", [], [(2e-9, 0)]),
])
def test_latch_and_output_must_both_hold(tmp_path, case, lat, q):
    print(f"{case}: one of LAT and Q holds the right value")
    code, figures = run(deck(lat=lat, q=q, setup_leads=LEADS, captured=RIGHT), tmp_path)
    assert code == 0
    assert figures["bit_errors"] == 1


@pytest.mark.parametrize("case, changes", [
    ("LAT missing", {"nodes": {**NODES, "LAT": "nosuch"}}),
    ("Q missing", {"nodes": {**NODES, "Q": "nosuch"}}),
    ("SAE never falls", {"sae_at": None}),
    ("read after the run's end", {"hold_read": 6e-9}),
])
def test_unread_held_value_fails(tmp_path, case, changes):
    print(f"{case}: the run must fail without a count")
    code, figures = run(deck(setup_leads=LEADS, captured=RIGHT, **changes), tmp_path)
    assert code != 0
    assert "bit_errors" not in figures


@pytest.mark.parametrize("mode", ["fast", "low"])
def test_sweep_brackets_the_setup_and_lets_the_latch_recover(mode):
    print(f"{mode} mode: longest lead against twice the setup time and SO's delay, recovery before the longest lead")
    period, step = make_decks.SWEEP_PERIOD[mode], make_decks.LEAD_STEP[mode]
    longest = (make_decks.SETUP_STEPS - 1) * step
    assert longest >= 2 * make_decks.SETUP_WORST[mode] + make_decks.SO_DELAY[mode]
    # the longest lead's bitline falls at SAE's fall less the lead; the step before ended at its return
    recovery = (1 + make_decks.SAE_FALL_AT - make_decks.RETURN_AT) * period - longest
    assert recovery >= 250e-12


def test_sweep_outlasts_the_critical_read():
    print("the sweep's end against SAE's fall at ss, 1.35 V and 0 C (5.72 ns in a run of the testbench)")
    stop = make_decks.SWEEP_START_NS * 1e-9 + make_decks.SETUP_STEPS * make_decks.SWEEP_PERIOD["low"]
    assert stop >= 5.72e-9 + 1e-9


@pytest.mark.parametrize("mode, sae_fall, so_back", [("fast", 3.54e-9, 1.15e-9), ("low", 5.72e-9, 1.92e-9)])
def test_held_value_is_read_after_the_precharge_and_inside_the_run(mode, sae_fall, so_back):
    print(f"{mode} mode: the read of the held value against SO's return below 10% and the sweep's end")
    hold_read = make_decks.HOLD_READ[mode]
    assert hold_read > so_back
    stop = make_decks.SWEEP_START_NS * 1e-9 + make_decks.SETUP_STEPS * make_decks.SWEEP_PERIOD[mode]
    assert stop >= sae_fall + hold_read + 1e-9
