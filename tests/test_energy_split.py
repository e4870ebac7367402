"""Supply split of the energy and leakage testbenches"""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import energy_split  # noqa: E402

DECK = """* small macro
.param vdd=1.8
.subckt column A WDEN VDD VSS
XC0_PU0 xc0_q xc0_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XWRITE_BLP1 A WDEN VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XWRITE_BLN1 A WDEN xwrite_bln VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
.ends
.subckt sram16x16 A VDD VSS
XCTRL A VDD VSS ctrl
XDEC A VDD VSS decoder
XREP A VDD VSS replica
XCOL0 A VDD VSS column
.ends
VDD vdd 0 {vdd}
Xsram a vdd 0 sram16x16
.save vdd#branch
.tran 0.1n 10n
.meas tran read_charge integ i(VDD) from=1n to=2n
.end
"""

LOG = """read_charge         =  -1.000000e-12 from=  1.0e-09 to=  2.0e-09
read_charge_vdd_ctrl =  -5.000000e-13 from=  1.0e-09 to=  2.0e-09
read_charge_vdd_decoder = -2.0e-13
read_charge_vdd_replica = -1.0e-13
read_charge_vdd_write = -3.0e-13
"""


CTRL = """* cells
.subckt ctrl CLK VDD VSS
XCK1 CLK CKN VDD VSS ctrl_inv5
XCK2 CKN CKP VDD VSS ctrl_inv5
XREAD CKP RD VDD VSS ctrl_read
XRT TB CKP T VDD VSS ctrl_dff
XTI T TB VDD VSS ctrl_inv1
XLT TB CKP LT VDD VSS ctrl_latch
XLB LT LTT VDD VSS ctrl_inv2
XDI T EDGEB VDD VSS ctrl_inv1
XDP EDGEB VDD DLINE VDD VSS ctrl_pre
XDM1 DLINE DM1 VDD VSS ctrl_inv1
XDM2 DM1 CLKDB VDD VSS ctrl_inv2
XDM3 CLKDB CLKD VDD VSS ctrl_inv2
XRA0 A0 CKP A0Q VDD VSS ctrl_dff
XRA1 A1 CKP A1Q VDD VSS ctrl_dff
XRA2 A2 CKP A2Q VDD VSS ctrl_dff
XRA3 A3 CKP A3Q VDD VSS ctrl_dff
XREN EN CKP ENQ VDD VSS ctrl_dff
XRWE WE CKP WEQ VDD VSS ctrl_dff
XWG1 EN WE WGN VDD VSS ctrl_nand2
XWGI CKP CKPB VDD VSS ctrl_inv1
XWGL WGN CKP WGE VDD VSS ctrl_latch
XWG2 WGE CKP WCN VDD VSS ctrl_nand2
XWG3 WCN WCLK VDD VSS ctrl_inv3
XWR2 WRN WR VDD VSS ctrl_inv5
.ends
"""


def split(deck=DECK):
    return energy_split.split_deck(energy_split.add_globals(energy_split.split_netlist(deck)), "read_charge")


def test_blocks_get_their_own_supply():
    print("split a small macro's deck")
    lines = split().splitlines()
    assert lines[0] == "* small macro" and lines[1].split()[0] == ".global"
    assert "XCTRL A vdd_ctrl VSS ctrl" in lines
    assert "XDEC A vdd_decoder VSS decoder" in lines
    assert "XREP A vdd_replica VSS replica" in lines
    assert "XWRITE_BLP1 A WDEN vdd_write vdd_write sky130_fd_pr__pfet_01v8 w=1.0 l=0.15" in lines
    assert "XWRITE_BLN1 A WDEN xwrite_bln VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15" in lines
    assert "XC0_PU0 xc0_q xc0_qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15" in lines
    # cells and columns stay on the macro supply
    assert "XCOL0 A VDD VSS column" in lines
    assert "VVDD_CTRL vdd_ctrl 0 {vdd}" in lines
    assert ".meas tran read_charge_vdd_write integ i(VVDD_WRITE) from=1n to=2n" in lines
    assert "vvdd_replica#branch" in [line for line in lines if line.startswith(".save")][0]


def test_energy_known_answer():
    print("charge to energy at 1.8 V")
    values = energy_split.read_measures(LOG, "read_charge")
    split_pj = energy_split.figures(values, energy_split.supply(DECK), "energy")
    assert split_pj["vdd"] == pytest.approx(1.8)
    assert split_pj["vdd_ctrl"] == pytest.approx(0.9)
    assert split_pj["vdd_write"] == pytest.approx(0.54)
    assert "macro" in energy_split.table(split_pj, "pJ")


def test_leakage_known_answer():
    print("idle current to leakage per bit")
    log = LOG.replace("read_charge", "idle_current").replace("e-12", "e-6").replace("e-13", "e-7")
    values = energy_split.read_measures(log, "idle_current")
    split_na = energy_split.figures(values, 1.45, "leak")
    assert split_na["vdd"] == pytest.approx(1e-6 / 256 * 1e9)
    assert split_na["vdd_decoder"] == pytest.approx(2e-7 / 256 * 1e9)


def test_missing_measure_fails():
    print("a log without one block's measure")
    log = "\n".join(line for line in LOG.splitlines() if "replica" not in line)
    with pytest.raises(energy_split.SplitError):
        energy_split.read_measures(log, "read_charge")


def test_garbled_measure_fails():
    print("a log with an unreadable value")
    with pytest.raises(energy_split.SplitError):
        energy_split.read_measures(LOG.replace("-2.0e-13", "failed"), "read_charge")
    with pytest.raises(energy_split.SplitError):
        energy_split.read_measures(LOG.replace("-3.0e-13", "-3.0e-1x3"), "read_charge")


def test_extracted_column_fails():
    print("an extracted column has no named write-driver devices")
    with pytest.raises(energy_split.SplitError):
        split(DECK.replace("XWRITE_BLP1", "X1").replace("XWRITE_BLN1", "X2"))


def test_deck_without_a_block_fails():
    print("a deck that lacks the replica, or has a second ctrl")
    with pytest.raises(energy_split.SplitError):
        energy_split.split_netlist(DECK.replace("XREP A VDD VSS replica\n", ""))
    with pytest.raises(energy_split.SplitError):
        energy_split.split_netlist(DECK.replace("XDEC A VDD VSS decoder", "XCTRL A VDD VSS ctrl"))


def test_deck_without_supply_measure_fails():
    print("a deck that measures no supply charge, or sets no supply")
    with pytest.raises(energy_split.SplitError):
        split(DECK.replace("integ i(VDD)", "integ i(VDRV)"))
    with pytest.raises(energy_split.SplitError):
        energy_split.supply(DECK.replace(".param vdd=1.8\n", ""))


def test_ctrl_parts_get_their_own_supply():
    print("split the parts of a small ctrl")
    lines = energy_split.split_netlist(CTRL, energy_split.CTRL_PARTS).splitlines()
    assert "XCK2 CKN CKP vdd_clock VSS ctrl_inv5" in lines
    assert "XREAD CKP RD vdd_read VSS ctrl_read" in lines
    assert "XDP EDGEB VDD DLINE vdd_dummy VSS ctrl_pre" in lines
    assert "XRWE WE CKP WEQ vdd_registers VSS ctrl_dff" in lines
    assert "XWG3 WCN WCLK vdd_gate VSS ctrl_inv3" in lines
    # a driver outside every part stays on the block supply
    assert "XWR2 WRN WR VDD VSS ctrl_inv5" in lines
    assert energy_split.defines(CTRL, "ctrl") and not energy_split.defines(CTRL, "sram16x16")


def test_ctrl_without_a_part_fails():
    print("a ctrl that lacks one dummy stage")
    with pytest.raises(energy_split.SplitError):
        energy_split.split_netlist(CTRL.replace("XDM2 DM1 CLKDB VDD VSS ctrl_inv2\n", ""), energy_split.CTRL_PARTS)
