"""Hold and write margin measurement"""

import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "margins")
sys.path.insert(0, os.path.join(ROOT, "benches"))

import margins  # noqa: E402


def read_cases(name):
    rows = []
    with open(os.path.join(CASES, name)) as handle:
        for line in handle:
            if line.strip() and not line.startswith("#"):
                fields = line.strip().split(",")
                rows.append([fields[0]] + [float(value) for value in fields[1:]])
    return rows


def step_inverter(x, trip, vdd, width=1e-3):
    """Inverter with a linear edge of the given width around its trip point."""
    return vdd * np.clip((trip + width / 2 - x) / width, 0.0, 1.0)


def smooth_inverter(x, trip, vdd, gain):
    return vdd / (1.0 + np.exp(4.0 * gain * (x - trip) / vdd))


def brute_force_snm(x, curve_a, curve_b):
    """Largest square in each lobe by direct search, as an independent reference."""
    grid = np.linspace(0, x[-1], 2001)
    f_a = lambda v: np.interp(v, x, curve_a)
    # curve_b maps qb to q and is decreasing, so invert it for qb as a function of q
    f_b_inverse = lambda v: np.interp(v, curve_b[::-1], x[::-1])
    sides = []
    for lobe in (0, 1):
        best = 0.0
        for x0 in grid:
            if lobe == 0:
                # upper left: bottom-left corner on curve A, top-right corner under curve B
                y0 = f_a(x0)
                s = grid[grid <= x[-1] - x0]
                fits = (x0 + s) <= np.interp(y0 + s, x, curve_b)
            else:
                # lower right: bottom-left corner on curve B, top-right corner under curve A
                y0 = f_b_inverse(x0)
                s = grid[grid <= x[-1] - x0]
                fits = (y0 + s) <= f_a(x0 + s)
            if np.any(fits):
                best = max(best, s[fits].max())
        sides.append(best)
    return min(sides)


def write_hold_folder(folder, vdd, trip_a, trip_b, log="run_clean.log"):
    x = np.linspace(0, vdd, 667)
    unit = x / vdd
    qb = step_inverter(x, trip_a, vdd)
    q = step_inverter(x, trip_b, vdd)
    np.savetxt(os.path.join(folder, "hold_qb_vs_q.txt"), np.column_stack([unit, x, unit, qb]), fmt="%.10e")
    np.savetxt(os.path.join(folder, "hold_q_vs_qb.txt"), np.column_stack([unit, x, unit, q]), fmt="%.10e")
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))


def ramp_cell(vdd, trip_zero, trip_one):
    """Two bitline ramps on an ideal latch that flips at the given bitline voltages."""
    time = np.linspace(0, 500e-9, 2501)
    wbl = vdd * np.interp(time, [0, 5e-9, 205e-9, 220e-9, 230e-9, 500e-9], [1, 1, 0, 0, 1, 1])
    wblb = vdd * np.interp(time, [0, 255e-9, 455e-9, 470e-9, 480e-9, 500e-9], [1, 1, 0, 0, 1, 1])
    q = np.full(time.size, vdd)
    written_zero = np.nonzero((time < 250e-9) & (wbl < trip_zero))[0]
    if written_zero.size:
        q[written_zero[0]:] = 0.0
        written_one = np.nonzero((time > 250e-9) & (wblb < trip_one))[0]
        if written_one.size:
            q[written_one[0]:] = vdd
    return time, wbl, wblb, q, vdd - q


def write_ramp_folder(folder, vdd, trip_zero, trip_one, log="run_clean.log"):
    time, wbl, wblb, q, qb = ramp_cell(vdd, trip_zero, trip_one)
    columns = []
    for vector in (wbl, wblb, q, qb):
        columns += [time, vector]
    np.savetxt(os.path.join(folder, "write_ramp.txt"), np.column_stack(columns), fmt="%.10e")
    shutil.copy(os.path.join(CASES, log), os.path.join(folder, "run.log"))


@pytest.mark.parametrize("case", read_cases("butterfly.csv"), ids=lambda c: c[0])
def test_butterfly_step_inverters(case):
    name, vdd, trip_a, trip_b, expected_mv = case
    x = np.linspace(0, vdd, 1351)
    snm = margins.butterfly_snm(x, step_inverter(x, trip_a, vdd), step_inverter(x, trip_b, vdd))
    print("butterfly %s: %.1f mV, expected %.1f mV" % (name, 1000 * snm, expected_mv))
    assert abs(1000 * snm - expected_mv) < 3.0


def test_butterfly_swapped_curves_same_smaller_lobe():
    vdd = 1.35
    x = np.linspace(0, vdd, 1351)
    a = step_inverter(x, 0.5, vdd)
    b = step_inverter(x, 0.7, vdd)
    print("swapped curves")
    assert abs(margins.butterfly_snm(x, a, b) - margins.butterfly_snm(x, b, a)) < 2e-3


@pytest.mark.parametrize("gain,trip_a,trip_b", [(4.0, 0.675, 0.675), (8.0, 0.55, 0.75), (8.0, 0.80, 0.62)])
def test_butterfly_smooth_against_brute_force(gain, trip_a, trip_b):
    vdd = 1.35
    x = np.linspace(0, vdd, 901)
    a = smooth_inverter(x, trip_a, vdd, gain)
    b = smooth_inverter(x, trip_b, vdd, gain)
    snm = margins.butterfly_snm(x, a, b)
    reference = brute_force_snm(x, a, b)
    print("smooth gain %.0f: %.1f mV, direct search %.1f mV" % (gain, 1000 * snm, 1000 * reference))
    assert abs(snm - reference) < 3e-3


def test_butterfly_monostable_is_not_positive():
    vdd = 1.35
    x = np.linspace(0, vdd, 1351)
    weak = vdd - 0.8 * x
    snm = margins.butterfly_snm(x, weak, weak)
    print("gain below one: %.1f mV" % (1000 * snm))
    assert snm <= 0


def test_butterfly_rejects_nan():
    x = np.linspace(0, 1.35, 100)
    a = step_inverter(x, 0.6, 1.35)
    a[40] = np.nan
    with pytest.raises(margins.MarginError, match="NaN"):
        margins.butterfly_snm(x, a, a)


@pytest.mark.parametrize("case", read_cases("write.csv"), ids=lambda c: c[0])
def test_write_margin_worse_side(case, tmp_path):
    name, vdd, trip_zero, trip_one, expected_mv = case
    write_ramp_folder(str(tmp_path), vdd, trip_zero, trip_one)
    worse, zero, one = margins.write_margin(str(tmp_path))
    print("write %s: %.1f mV (zero %.1f, one %.1f), expected %.1f" % (name, 1000 * worse, 1000 * zero, 1000 * one, expected_mv))
    assert abs(1000 * worse - expected_mv) < 2.0


def test_write_trip_interpolates():
    sweep = np.linspace(1.35, 0, 136)
    falling = np.where(sweep > 0.333, 1.35, 0.0)
    trip = margins.write_trip(sweep, falling, 1.35 - falling)
    print("write trip %.4f V" % trip)
    assert abs(trip - 0.333) < 0.011


def test_write_trip_needs_starting_state():
    sweep = np.linspace(1.35, 0, 50)
    with pytest.raises(margins.MarginError, match="starting state"):
        margins.write_trip(sweep, np.zeros(50), np.full(50, 1.35))


def test_hold_folder_reads(tmp_path):
    write_hold_folder(str(tmp_path), 1.35, 0.5, 0.7)
    snm = margins.hold_margin(str(tmp_path))
    print("hold folder: %.1f mV" % (1000 * snm))
    assert abs(snm - 0.5) < 3e-3


def truncate(path):
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 2])
        handle.write(lines[len(lines) // 2][:20])


def put_nan(path):
    with open(path) as handle:
        lines = handle.readlines()
    fields = lines[10].split()
    fields[-1] = "nan"
    lines[10] = " ".join(fields) + "\n"
    with open(path, "w") as handle:
        handle.writelines(lines)


def cut_half(path):
    with open(path) as handle:
        lines = handle.readlines()
    with open(path, "w") as handle:
        handle.writelines(lines[: len(lines) // 2])


GARBLES = {
    "missing": (lambda path: os.remove(path), "missing result file"),
    "truncated": (truncate, "fields"),
    "nan": (put_nan, "NaN"),
    "text": (lambda path: open(path, "a").write("garbage here 1 2\n"), "not numeric|fields"),
    "empty": (lambda path: open(path, "w").close(), "empty"),
}


@pytest.mark.parametrize("garble", sorted(GARBLES))
@pytest.mark.parametrize("which", ["hold_qb_vs_q.txt", "hold_q_vs_qb.txt"])
def test_hold_garbled_fails(garble, which, tmp_path):
    write_hold_folder(str(tmp_path), 1.35, 0.6, 0.6)
    action, message = GARBLES[garble]
    action(os.path.join(str(tmp_path), which))
    print("hold garbled %s in %s" % (garble, which))
    with pytest.raises(margins.MarginError, match=message):
        margins.hold_margin(str(tmp_path))


def test_hold_short_sweep_fails(tmp_path):
    write_hold_folder(str(tmp_path), 1.35, 0.6, 0.6)
    cut_half(os.path.join(str(tmp_path), "hold_q_vs_qb.txt"))
    print("hold sweep cut short")
    with pytest.raises(margins.MarginError, match="share one axis"):
        margins.hold_margin(str(tmp_path))


@pytest.mark.parametrize("garble", sorted(GARBLES))
def test_write_garbled_fails(garble, tmp_path):
    write_ramp_folder(str(tmp_path), 1.35, 0.4, 0.4)
    action, message = GARBLES[garble]
    action(os.path.join(str(tmp_path), "write_ramp.txt"))
    print("write garbled %s" % garble)
    with pytest.raises(margins.MarginError, match=message):
        margins.write_margin(str(tmp_path))


@pytest.mark.parametrize("log", ["run_error.log", "run_aborted.log"])
def test_ngspice_error_line_fails(log, tmp_path):
    write_hold_folder(str(tmp_path), 1.35, 0.6, 0.6, log=log)
    print("hold with log %s" % log)
    with pytest.raises(margins.MarginError, match="ngspice error"):
        margins.hold_margin(str(tmp_path))
    write_ramp_folder(str(tmp_path), 1.35, 0.4, 0.4, log=log)
    with pytest.raises(margins.MarginError, match="ngspice error"):
        margins.write_margin(str(tmp_path))


def test_missing_log_fails(tmp_path):
    write_hold_folder(str(tmp_path), 1.35, 0.6, 0.6)
    os.remove(os.path.join(str(tmp_path), "run.log"))
    with pytest.raises(margins.MarginError, match="missing simulator log"):
        margins.hold_margin(str(tmp_path))


def test_main_exit_codes(tmp_path, monkeypatch, capsys):
    write_hold_folder(str(tmp_path), 1.35, 0.5, 0.7)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert margins.main(["margins.py", "hold"]) == 0
    value = float(capsys.readouterr().out.split("=")[1])
    assert abs(value - 500) < 3
    os.remove(os.path.join(str(tmp_path), "hold_q_vs_qb.txt"))
    assert margins.main(["margins.py", "hold"]) == 1
    captured = capsys.readouterr()
    assert "snm_mv" not in captured.out and "missing" in captured.err
    assert margins.main(["margins.py", "write"]) == 1
    monkeypatch.delenv("SIGNOFF_DIR")
    assert margins.main(["margins.py", "hold"]) == 2
    print("main: %.1f mV, then exit 1 on a missing file and 2 with no folder" % value)
