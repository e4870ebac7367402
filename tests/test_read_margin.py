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
NODES = {"SO": "so", "SAE": "sae", "SETUP_SO": "setup_so", "SETUP_SAE": "setup_sae", "SETUP_Q": "setup_q"}


def pwl(points):
    return "PWL(" + " ".join(f"{time:.6g} {value:.6g}" for time, value in points) + ")"


def deck(so_at=2e-9, sae_at=3e-9, setup_leads=(), captured=(), setup_rises=STEPS):
    """Ideal waveforms with known edges in place of the read path and the setup latch."""
    so = [(0, 0)] if so_at is None else [(0, 0), (so_at, 0), (so_at + EDGE, VDD)]
    sae = [(0, 0), (1e-9, 0), (1e-9 + EDGE, VDD), (sae_at, VDD), (sae_at + EDGE, 0)]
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
             ".csparam step=5e-12", f".csparam sweep_start={START}", f".csparam sweep_period={PERIOD}",
             f".csparam stop={stop}"]
    return "\n".join(lines) + "\n" + make_decks.read_margin_control(NODES, STEPS)


def run(text, tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+_ps) = (\S+)", result.stdout, re.MULTILINE)}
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


@pytest.mark.parametrize("mode, setup", [("fast", 88e-12), ("low", 158e-12)])
def test_sweep_brackets_the_setup_and_lets_the_latch_recover(mode, setup):
    print(f"{mode} mode: longest lead against twice the setup time, recovery before the longest lead")
    period, step = make_decks.SWEEP_PERIOD[mode], make_decks.LEAD_STEP[mode]
    longest = (make_decks.SETUP_STEPS - 1) * step
    assert longest >= 2 * setup
    # the longest lead's bitline falls at SAE's fall less the lead; the step before ended at its return
    recovery = (1 + make_decks.SAE_FALL_AT - make_decks.RETURN_AT) * period - longest
    assert recovery >= 250e-12


def test_sweep_outlasts_the_critical_read():
    print("the sweep's end against SAE's fall at ss, 1.35 V and 0 C (5.72 ns in a run of the testbench)")
    stop = make_decks.SWEEP_START_NS * 1e-9 + make_decks.SETUP_STEPS * make_decks.SWEEP_PERIOD["low"]
    assert stop >= 5.72e-9 + 1e-9
