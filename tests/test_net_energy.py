"""Net split of the read energy"""

import os
import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import net_energy  # noqa: E402

CASES = ROOT / "tests" / "cases" / "net_energy"
RUN = CASES / "run"
VDD = 1.8
FEMTO = 1e-15
GEOMETRIES = [("sky130_fd_pr__nfet_01v8", "0.42", "0.15", "1"), ("sky130_fd_pr__nfet_01v8", "0.9", "0.15", "1"),
              ("sky130_fd_pr__pfet_01v8", "0.42", "0.15", "1"), ("sky130_fd_pr__pfet_01v8", "0.84", "0.15", "1")]


def near(expected, rel=1e-9):
    return pytest.approx(expected, rel=rel, abs=0)


def case():
    flat = net_energy.flatten(net_energy.parse((RUN / "run.sp").read_text(), RUN), "sram16x16")
    nets, column, columns = net_energy.select(flat, "column")
    table = net_energy.device_capacitances((CASES / "devices.log").read_text(), GEOMETRIES, VDD)
    return flat, {net.name: net for net in nets}, column, columns, table


def case_raw(folder):
    """The small macro's waveform file, an ASCII raw file typed out here: 61 points 0.5 ns apart, in which
    the read bitline falls from 1.8 V to 0.3 V and back, PRE_B pulses low, ctrl's CKB pulses high, the
    column's RN only ripples and Q0 falls. Returns its path."""
    count = 61
    rbl = [1.8] * count
    rbl[23:34] = [1.425, 1.05, 0.675, 0.3, 0.3, 0.3, 0.3, 0.3, 0.675, 1.05, 1.425]
    pre_b = [1.8] * 23 + [0.0] * 8 + [1.8] * 30
    ckb = [0.0] * 23 + [1.8] * 4 + [0.0] * 34
    rn = [0.0] * count
    rn[22], rn[26] = 5e-3, 4e-3
    q0 = [1.8] * 27 + [1.35, 0.9, 0.45] + [0.0] * 31
    supply = [0.0] * count
    supply[23], supply[31] = -1e-4, -3e-5
    names = [("time", "time"), ("v(xsram.xcol0.rbl)", "voltage"), ("v(xsram.pre_b)", "voltage"),
             ("v(xsram.xctrl.ckb)", "voltage"), ("v(xsram.xcol0.rn)", "voltage"), ("v(q0)", "voltage"),
             ("i(vdd)", "current")]
    lines = ["Title: * small macro, two columns", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             "No. Variables: %d" % len(names), "No. Points: %d" % count, "Variables:"]
    lines += ["\t%d\t%s\t%s" % (index, name, kind) for index, (name, kind) in enumerate(names)]
    lines.append("Values:")
    for index in range(count):
        point = [index * 5e-10, rbl[index], pre_b[index], ckb[index], rn[index], q0[index], supply[index]]
        lines.append(" %d\t%e" % (index, point[0]))
        lines += ["\t%e" % value for value in point[1:]]
    path = Path(folder) / "waves.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def wave(*levels, hold=4):
    """A waveform through the given levels, each held for a few samples, one sample a nanosecond."""
    values = np.repeat(np.array(levels, dtype=float), hold)
    return np.arange(values.size) * 1e-9, values


def lone_net(farads, owner="xctrl"):
    net = net_energy.Net("xsram.xctrl.n", owners={owner}, drivers={owner}, block="ctrl", group="xctrl.n")
    net.capacitors.append((farads, owner))
    return net


def energy(net, time, values, table=None, band=0.05 * VDD):
    results = net_energy.split([net], {"time": time, net.name: values}, table or {}, VDD, time[0], time[-1], band)
    return results[0][3]


def test_values():
    print("SPICE values with and without a scale")
    assert net_energy.value("8.36f") == near(8.36e-15)
    assert net_energy.value("5.8e-17") == near(5.8e-17)
    assert net_energy.value("1.2p") == near(1.2e-12)
    assert net_energy.value("3ff") == near(3e-15)
    assert net_energy.value("2meg") == near(2e6)
    for garbled in ("3.1x", "{cwire}", "", "f", "1e-1.5"):
        with pytest.raises(net_energy.NetEnergyError):
            net_energy.value(garbled)


def test_known_rc():
    print("10 fF rising 0 to 1.8 V draws C dV VDD")
    time, values = wave(0.0, 1.8)
    assert energy(lone_net(10 * FEMTO), time, values) == near(10 * FEMTO * 1.8 * VDD, rel=1e-12)
    time, values = wave(0.3, 1.5)
    assert energy(lone_net(10 * FEMTO), time, values) == near(10 * FEMTO * 1.2 * VDD, rel=1e-12)


def test_factor_of_two():
    print("twice the capacitor or twice the swing, twice the energy")
    time, values = wave(0.0, 0.9)
    once = energy(lone_net(10 * FEMTO), time, values)
    assert energy(lone_net(20 * FEMTO), time, values) == near(2 * once, rel=1e-9)
    assert energy(lone_net(10 * FEMTO), *wave(0.0, 1.8)) == near(2 * once, rel=1e-9)
    assert energy(lone_net(10 * FEMTO), *wave(0.0, 1.8)) != near(once, rel=0.3)


def test_falling_pulsing_and_ripple():
    print("a fall draws nothing, a pulse counts its rise once, ripple under the band nothing")
    net = lone_net(10 * FEMTO)
    assert energy(net, *wave(1.8, 0.0)) == 0.0
    assert energy(net, *wave(0.0, 1.8, 0.0)) == near(10 * FEMTO * 1.8 * VDD)
    assert energy(net, *wave(1.8, 0.0, 1.8)) == near(10 * FEMTO * 1.8 * VDD)
    assert energy(net, *wave(0.0, 1.8, 0.0, 1.8)) == near(2 * 10 * FEMTO * 1.8 * VDD)
    assert energy(net, *wave(0.0, 0.05, 0.0, 0.04, 0.0)) == 0.0
    # take out ringing around the rails, as trapezoidal integration leaves it
    time = np.arange(40) * 1e-9
    ringing = np.where(np.arange(40) < 10, 1.8, 0.2 * (-0.8) ** (np.arange(40) - 10.0))
    assert net_energy.rises(net_energy.smooth(ringing, VDD), 0.05 * VDD) < 1e-3
    assert net_energy.rises(np.clip(ringing, 0, VDD), 0.0) > 0.1
    assert energy(net, time, ringing) < 1e-18
    peak = np.array([0.0, 0.0, 0.0, 1.8, 0.0, 0.0, 0.0])
    assert net_energy.rises(net_energy.smooth(peak, VDD), 0.05 * VDD) == near(1.8)


def test_window_is_the_measured_cycle():
    print("only the rises inside the measured cycle count")
    time, values = wave(0.0, 1.8, 0.0, 1.8)
    results = net_energy.split([lone_net(FEMTO)], {"time": time, "xsram.xctrl.n": values}, {}, VDD, 6e-9, 13e-9,
                               0.05 * VDD)
    assert results[0][2] == near(1.8)
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.split([lone_net(FEMTO)], {"time": time, "xsram.xctrl.n": values}, {}, VDD, 6e-9, 30e-9, 0.1)


def test_case_picks_the_macro_nets():
    print("nets of the small macro: one column for both, the shared precharge once, no testbench nets")
    flat, nets, column, columns, _ = case()
    assert (column, columns) == ("xcol0", 2)
    assert sorted(nets) == ["q0", "xsram.pre_b", "xsram.xcol0.rbl", "xsram.xcol0.rn", "xsram.xctrl.ckb"]
    assert nets["xsram.xcol0.rbl"].scale == 2 and nets["q0"].scale == 2 and nets["xsram.pre_b"].scale == 1
    assert nets["xsram.xcol0.rbl"].group == "rbl" and nets["xsram.pre_b"].block == "ctrl"
    assert sorted({net_energy.geometry(device) for net in nets.values()
                   for device in [d for d, _ in net.terminals] + net.gates}) == GEOMETRIES
    other, _, _ = net_energy.select(flat, "column", "xcol1")
    assert "xsram.xcol1.rbl" in [net.name for net in other]
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.select(flat, "column", "xctrl")


def test_case_capacitances():
    print("the read bitline's wire, junctions, overlaps and gates")
    _, nets, _, _, table = case()
    parts = {category: sum(owners.values()) for category, owners in
             net_energy.capacitance(nets["xsram.xcol0.rbl"], table).items()}
    # the coupling capacitor to RWL counts in full, with its sign, beside the one to ground
    assert parts["wire"] == near(12 * FEMTO)
    junction = (0.12 + 1.0 * 0.2 + 0.04 * (1.9 - 0.9)) + (0.14 + 0.6 * 0.25 + 0.08 * (2.34 - 0.84))
    assert parts["junction"] == near(junction * FEMTO)
    assert parts["overlap"] == near((0.2 + 0.06) * FEMTO)
    assert parts["gate"] == near((0.5 + 0.4) * FEMTO)
    assert parts["load"] == 0.0
    load = net_energy.capacitance(nets["q0"], table)
    assert sum(load["load"].values()) == near(5 * FEMTO)
    assert sum(load["wire"].values()) == near(1 * FEMTO)


def test_coupling_counts_on_both_nets():
    print("a coupling capacitor adds to both nets, and only the rising one draws")
    text = "* coupling\n.subckt top A B VDD VSS\nCab A B 4f\nXn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n"
    text += "VDD vdd 0 1.8\nXtop a b vdd 0 top\n"
    flat = net_energy.flatten(net_energy.parse(text, CASES), "top")
    nets = {net.name: net for net in net_energy.nets_of(flat).values()}
    assert [farads for farads, _ in nets["a"].capacitors] == [near(4 * FEMTO)]
    assert [farads for farads, _ in nets["b"].capacitors] == [near(4 * FEMTO)]
    for net in nets.values():
        net.terminals, net.gates = [], []
    time, rising = wave(0.0, 1.8)
    waves = {"time": time, "a": rising, "b": rising[::-1].copy()}
    results = {net.name: joules for net, _, _, joules in
               net_energy.split(list(nets.values()), waves, {}, VDD, time[0], time[-1], 0.09)}
    assert results["a"] == near(4 * FEMTO * 1.8 * VDD)
    assert results["b"] == 0.0
    waves["a"], waves["b"] = waves["b"], waves["a"]
    results = {net.name: joules for net, _, _, joules in
               net_energy.split(list(nets.values()), waves, {}, VDD, time[0], time[-1], 0.09)}
    assert results["a"] == 0.0 and results["b"] == near(4 * FEMTO * 1.8 * VDD)


def test_case_split_known_answer(tmp_path):
    print("energy of the small macro from its waveform file")
    flat, nets, column, columns, table = case()
    waves = net_energy.read_raw(case_raw(tmp_path))
    results = {net.name: (rise, joules) for net, _, rise, joules in
               net_energy.split(list(nets.values()), waves, table, VDD, 10e-9, 20e-9, 0.05 * VDD)}
    assert results["q0"] == (0.0, 0.0)
    assert results["xsram.xcol0.rn"] == (0.0, 0.0)
    assert results["xsram.xctrl.ckb"][0] == near(1.8)
    assert results["xsram.pre_b"][0] == near(1.8)
    assert results["xsram.xcol0.rbl"][0] == near(1.5)
    rbl = 12 + 0.77 + 0.26 + 0.9
    assert results["xsram.xcol0.rbl"][1] == near(rbl * FEMTO * 1.5 * VDD * 2)


def test_groups_and_blocks_sort_in_both_orders(tmp_path):
    print("groups sum their nets and sort largest first, whatever the order of the nets")
    flat, nets, column, columns, table = case()
    waves = net_energy.read_raw(case_raw(tmp_path))
    results = net_energy.split(list(nets.values()), waves, table, VDD, 10e-9, 20e-9, 0.05 * VDD)
    forward = net_energy.group_lines(results)
    backward = net_energy.group_lines(results[::-1])
    assert [(line.block, line.group) for line in forward] == [(line.block, line.group) for line in backward]
    assert forward[0].group == "rbl"
    assert [line.energy for line in forward] == sorted((line.energy for line in forward), reverse=True)
    # two nets of one group, in both orders, sum
    low, high = lone_net(FEMTO), lone_net(3 * FEMTO)
    high.name = "xsram.xctrl.m"
    time, values = wave(0.0, 1.8)
    for order in ([low, high], [high, low]):
        lines = net_energy.group_lines(net_energy.split(order, {"time": time, low.name: values, high.name: values},
                                                        {}, VDD, time[0], time[-1], 0.09))
        assert len(lines) == 1 and lines[0].nets == 2
        assert lines[0].energy == near(4 * FEMTO * 1.8 * VDD)
        assert lines[0].rise(VDD) == near(1.8)


def test_report_accounts_for_the_measured_figure(tmp_path):
    print("the report's assigned, measured and unassigned lines")
    flat, nets, column, columns, table = case()
    waves = net_energy.read_raw(case_raw(tmp_path))
    results = net_energy.split(list(nets.values()), waves, table, VDD, 10e-9, 20e-9, 0.05 * VDD)
    assigned = sum(joules for *_, joules in results)
    text, total, unassigned = net_energy.report(net_energy.group_lines(results), net_energy.share_lines(
        results, flat, VDD), column, columns, 0.2e-12, (0.2, 0.2), VDD, 0.0, [(0.01, assigned)], 0.0)
    assert total == near(assigned)
    assert unassigned == near(0.2e-12 - assigned)
    assert "unassigned" in text and "column x2" in text


def test_device_log():
    print("transistor capacitances from the probe log, PMOS charges negative")
    table = net_energy.device_capacitances((CASES / "devices.log").read_text(), GEOMETRIES, VDD)
    assert table[GEOMETRIES[1]]["gate"] == near(1.0 * FEMTO)
    assert table[GEOMETRIES[1]]["area"] == near(1.0 * FEMTO)
    assert table[GEOMETRIES[3]]["perimeter"] == near(0.08 * FEMTO)
    assert table[GEOMETRIES[3]]["overlap"] == near(0.06 * FEMTO)
    log = (CASES / "devices.log").read_text()
    with pytest.raises(net_energy.SplitError):
        net_energy.device_capacitances(log.replace("a3 ", "x3 "), GEOMETRIES, VDD)
    with pytest.raises(net_energy.SplitError):
        net_energy.device_capacitances(log.replace("-1.33200e-15", "failed"), GEOMETRIES, VDD)
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.device_capacitances(log.replace("-1.33200e-15", "-0.25200e-15"), GEOMETRIES, VDD)


def test_device_deck():
    print("the probe deck holds each size five times, with the run's models")
    deck = net_energy.device_deck([".include /kit/models.spice", ".temp 27"], GEOMETRIES, VDD)
    assert deck.startswith("* transistor capacitances\n.include /kit/models.spice\n.temp 27\n")
    assert deck.count("sky130_fd_pr__pfet_01v8 w=0.84") == 4
    assert "Xp1 ramp op1 low bp1 sky130_fd_pr__nfet_01v8 w=0.9 l=0.15 nf=1 ad=0 pd=1.9 as=0 ps=0" in deck
    assert "Xg3 high g3 high high sky130_fd_pr__pfet_01v8" in deck
    assert ".meas tran a2 integ i(Vba2) from=0 to=1.2e-09" in deck


def test_rerun_deck():
    print("the rerun saves the nets, starts storing before the cycle and writes a raw file")
    deck = (RUN / "run.sp").read_text()
    rerun = net_energy.rerun_deck(deck, ["q0", "xsram.pre_b"], 10e-9, 20e-9, "net_energy.raw").splitlines()
    assert ".save q0 xsram.pre_b" in rerun
    assert ".tran 0.1n 30n 9e-09" in rerun
    assert rerun[-6:] == [".control", "run", "write net_energy.raw", "quit", ".endc", ".end"]
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.rerun_deck(deck.replace(".tran 0.1n 30n\n", ""), ["q0"], 10e-9, 20e-9, "x.raw")
    assert net_energy.deck_header(deck, RUN) == [".param vdd=1.8"]


def test_garbled_capacitor_fails():
    print("an unreadable capacitor fails, never reads as zero")
    text = (RUN / "run.sp").read_text().replace("CPRE_B PRE_B VSS 8f", "CPRE_B PRE_B VSS 8q")
    with pytest.raises(net_energy.NetEnergyError, match="CPRE_B|cpre_b"):
        net_energy.flatten(net_energy.parse(text, RUN), "sram16x16")


def test_missing_waveform_fails(tmp_path):
    print("a saved net without its waveform, or a truncated or missing raw file, fails")
    flat, nets, column, columns, table = case()
    waves = net_energy.read_raw(case_raw(tmp_path))
    del waves["xsram.pre_b"]
    with pytest.raises(net_energy.NetEnergyError, match="pre_b"):
        net_energy.split(list(nets.values()), waves, table, VDD, 10e-9, 20e-9, 0.09)
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.read_raw(tmp_path / "none.raw")
    text = case_raw(tmp_path).read_text()
    (tmp_path / "short.raw").write_text(text[:text.rindex("\t")])
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.read_raw(tmp_path / "short.raw")
    (tmp_path / "bad.raw").write_text(text.replace("1.800000e+00", "1.8.0e+00", 1))
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.read_raw(tmp_path / "bad.raw")


def test_binary_raw(tmp_path):
    print("the binary raw file that ngspice writes reads as the ASCII one")
    waves = net_energy.read_raw(case_raw(tmp_path))
    text = case_raw(tmp_path).read_text()
    header = text[:text.index("Values:")] + "Binary:\n"
    data = np.column_stack(list(waves.values()))
    (tmp_path / "waves.raw").write_bytes(header.encode() + struct.pack(f"<{data.size}d", *data.ravel()))
    binary = net_energy.read_raw(tmp_path / "waves.raw")
    assert list(binary) == list(waves)
    assert all(np.array_equal(binary[name], waves[name]) for name in waves)
    (tmp_path / "short.raw").write_bytes((tmp_path / "waves.raw").read_bytes()[:-8])
    with pytest.raises(net_energy.NetEnergyError, match="truncated"):
        net_energy.read_raw(tmp_path / "short.raw")


def test_missing_run_files_fail(tmp_path):
    print("a run folder without its log, cells or deck fails")
    assert net_energy.open_run(RUN)[0] == RUN
    for name in ("run.log", "cells.spice", "run.sp"):
        folder = tmp_path / name.replace(".", "_")
        shutil.copytree(RUN, folder)
        os.remove(folder / name)
        with pytest.raises(net_energy.NetEnergyError):
            net_energy.open_run(folder)
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.open_run(tmp_path)


def test_log_without_window_fails():
    print("a log whose read_charge lacks its window, or whose value is garbled")
    log = (RUN / "run.log").read_text()
    assert net_energy.measured_window(log) == (near(10e-9), near(20e-9))
    with pytest.raises(net_energy.NetEnergyError):
        net_energy.measured_window(log.replace("from=", "at="))
    with pytest.raises(net_energy.SplitError):
        net_energy.energy_split.read_measures(log.replace("-5.00000e-14", "failed"), "read_charge", {})
