"""Model parameter sets: reading the access runs, the four ends of each mode, the shipped file in Icarus"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model_params"
SHIPPED = ROOT / "model/sram16x16_params.svh"
sys.path.insert(0, str(ROOT / "model"))
import sets  # noqa: E402
import write_params  # noqa: E402


def copy_cases(tmp_path, names=None):
    runs = tmp_path / "access"
    runs.mkdir()
    for folder in sorted(CASES.iterdir()):
        if folder.is_dir() and (names is None or folder.name in names):
            shutil.copytree(folder, runs / folder.name)
    return runs


def test_a_run_reads_its_condition_and_terms():
    print("model params: one access run")
    run = write_params.read_run(CASES / "ss_mode_1.0_temp_-20.0_vdd_1.62")
    assert (run["corner"], run["mode"], run["temp"], run["vdd"]) == ("ss", 1, -20.0, 1.62)
    assert run["terms"]["t_launch_ns"] == pytest.approx(0.9)
    assert run["terms"]["i_read_ua"] == pytest.approx(150)
    assert "bitline_transient_ns" not in run["terms"]
    other = write_params.read_run(CASES / "ss_mode_0_temp_70_vdd_1.45")
    assert (other["mode"], other["temp"], other["vdd"]) == (0, 70.0, 1.45)


TIMING = """# input timing
figure,mode,pin,edge,value_ns,corner,vdd,temp,source
setup,fast,all,all,0.046,ss_cold_fast,1.62,-20,extracted
setup,low,all,all,0.140,ss_cold_low,1.35,0,extracted
hold,fast,all,all,0.285,ss_cold_fast,1.62,-20,extracted
hold,low,all,all,0.495,ss_cold_low,1.35,0,extracted
cycle,fast,clk,rise,2.780,ss_cold_fast,1.62,-20,extracted
cycle,low,clk,rise,5.200,ss_cold_low,1.35,0,extracted
"""
CONSTRAINTS = write_params.input_constraints(TIMING.replace("cycle,fast,clk,rise", "cycle,fast,all,all")
                                             .replace("cycle,low,clk,rise", "cycle,low,all,all"))


def test_constraints_come_from_the_input_timing_table():
    assert CONSTRAINTS["T_HOLD_FAST_NS"] == pytest.approx(0.285)
    assert CONSTRAINTS["T_HOLD_LOW_NS"] == pytest.approx(0.495)
    assert CONSTRAINTS["T_SETUP_LOW_NS"] == pytest.approx(0.140)
    assert CONSTRAINTS["T_CYCLE_FAST_NS"] == pytest.approx(2.78)
    with pytest.raises(write_params.ParamsError):
        write_params.input_constraints(TIMING)


def all_runs():
    return [write_params.read_run(folder) for folder in sorted(CASES.iterdir()) if folder.is_dir()]


def test_each_end_goes_to_its_own_parameter():
    print("model params: the four ends of both modes, runs in both orders")
    runs = all_runs()
    for order in (runs, runs[::-1]):
        corner_sets = dict(write_params.parameter_sets(order, CONSTRAINTS))
        assert list(corner_sets) == ["ss"]
        params = corner_sets["ss"]
        assert params["T_LAUNCH_FAST_VMIN_COLD_NS"] == pytest.approx(0.9)
        assert params["T_LAUNCH_FAST_VMAX_COLD_NS"] == pytest.approx(0.63)
        assert params["T_LAUNCH_FAST_VMIN_HOT_NS"] == pytest.approx(0.855)
        assert params["T_LAUNCH_FAST_VMAX_HOT_NS"] == pytest.approx(0.675)
        assert params["T_TAP_LOW_VMIN_COLD_NS"] == pytest.approx(0.85)
        assert params["T_TAP_LOW_VMAX_HOT_NS"] == pytest.approx(0.65)
        assert params["V_TRIP_LOW_VMAX_COLD"] == pytest.approx(0.725)
        assert params["I_READ_FAST_VMAX_HOT_UA"] == pytest.approx(200)
        assert params["T_HOLD_LOW_NS"] == pytest.approx(0.495)
        assert len(params) == 2 * 7 * 4 + 6


def test_a_run_inside_a_range_is_not_in_a_set(tmp_path):
    print("model params: the typical corner's own point alone makes no set")
    runs = copy_cases(tmp_path, {"tt_mode_1_temp_27_vdd_1.8"})
    with pytest.raises(write_params.ParamsError, match="no run lies at an end"):
        write_params.main([str(runs), "--out", str(tmp_path / "params.svh"), "--source", "cases"])


def test_a_corner_without_an_end_is_refused(tmp_path):
    runs = copy_cases(tmp_path)
    shutil.rmtree(runs / "ss_mode_0_temp_70_vdd_1.45")
    print("model params: no low-voltage run at 1.45 V, 70 C")
    with pytest.raises(write_params.ParamsError, match="no low mode run at 1.45 V, 70 C"):
        write_params.main([str(runs), "--out", str(tmp_path / "params.svh"), "--source", "cases"])


def test_the_file_holds_one_set_for_each_corner(tmp_path):
    runs = copy_cases(tmp_path)
    out = tmp_path / "params.svh"
    write_params.main([str(runs), "--out", str(out), "--source", "cases"])
    defines = [line for line in out.read_text().splitlines() if line.startswith("`define SRAM16X16_")]
    assert [line.split()[1] for line in defines] == ["SRAM16X16_PARAMS_SVH", "SRAM16X16_SS"]
    assert ".T_SAE_Q_LOW_VMAX_HOT_NS(0.78)" in defines[1]


def test_a_log_without_a_term_is_refused(tmp_path):
    runs = copy_cases(tmp_path)
    log = runs / "ss_mode_0_temp_70_vdd_1.35/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("v_trip")))
    print("model params: a run without V_TRIP")
    with pytest.raises(write_params.ParamsError, match="v_trip"):
        write_params.main([str(runs), "--out", str(tmp_path / "params.svh"), "--source", "cases"])


def test_a_garbled_value_or_folder_is_refused(tmp_path):
    runs = copy_cases(tmp_path)
    log = runs / "ss_mode_1_temp_85_vdd_1.62/command.log"
    log.write_text(log.read_text().replace("t_sae_q_ns = 0.57", "t_sae_q_ns = 0.57 ns?"))
    with pytest.raises(write_params.ParamsError, match="t_sae_q_ns"):
        write_params.read_run(runs / "ss_mode_1_temp_85_vdd_1.62")
    with pytest.raises(write_params.ParamsError):
        write_params.read_run(tmp_path / "access")
    with pytest.raises(write_params.ParamsError):
        write_params.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "params.svh")])


def test_the_model_and_the_sets_share_the_ranges():
    print("model params: each mode's supply and temperature ends in the model's own constants")
    text = (ROOT / "model/sram16x16.sv").read_text()
    constants = dict(re.findall(r"localparam real (\w+) = (-?[0-9.]+);", text))
    assert float(constants["VDD_FAST_MIN"]) == sets.SUPPLY_ENDS[1]["VMIN"]
    assert float(constants["VDD_MAX"]) == sets.SUPPLY_ENDS[1]["VMAX"]
    assert float(constants["VDD_LOW_MIN"]) == sets.SUPPLY_ENDS[0]["VMIN"]
    assert float(constants["VDD_LOW_MAX"]) == sets.SUPPLY_ENDS[0]["VMAX"]
    assert float(constants["TEMP_FAST_COLD"]) == sets.TEMP_ENDS[1]["COLD"]
    assert float(constants["TEMP_FAST_HOT"]) == sets.TEMP_ENDS[1]["HOT"]
    assert float(constants["TEMP_LOW_COLD"]) == sets.TEMP_ENDS[0]["COLD"]
    assert float(constants["TEMP_LOW_HOT"]) == sets.TEMP_ENDS[0]["HOT"]


def run_icarus(folder, params_file):
    include = folder / "include"
    include.mkdir()
    shutil.copy(params_file, include / "sram16x16_params.svh")
    binary = folder / "read_back.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-I", str(include), "-o", str(binary),
                               str(CASES / "read_back.sv"), str(ROOT / "model/sram16x16.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True)


def test_the_shipped_file_reads_a_word_back(tmp_path):
    print("model params: the shipped set in Icarus")
    done = run_icarus(tmp_path, SHIPPED)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "read_back = c3a5" in done.stdout
    assert "error" not in done.stdout.lower()


def test_a_set_missing_a_parameter_still_stops_the_model(tmp_path):
    print("model params: a set without T_SAE_Q_LOW_VMAX_HOT_NS")
    text = SHIPPED.read_text()
    line = next(line for line in text.splitlines() if line.startswith("`define SRAM16X16_SS "))
    cut = ", ".join(item for item in line.split(", ") if not item.startswith(".T_SAE_Q_LOW_VMAX_HOT_NS("))
    assert cut != line
    broken = tmp_path / "broken.svh"
    broken.write_text(text.replace(line, cut))
    done = run_icarus(tmp_path, broken)
    assert "a timing parameter is not set" in done.stdout + done.stderr
    assert "read_back =" not in done.stdout


def test_every_shipped_set_is_read_and_complete():
    print("model params: the shipped file's sets, one for each corner")
    shipped = sets.read_sets(SHIPPED.read_text())
    assert sorted(shipped) == sorted(sets.set_name(corner) for corner in write_params.CORNERS)
    for params in shipped.values():
        assert len(params) == 2 * 7 * 4 + 6
        assert min(params.values()) > 0


def test_the_directed_set_is_the_corners(tmp_path):
    print("model params: the set for snfp")
    name, params = sets.directed("snfp")
    assert name == "SRAM16X16_SNFP"
    assert params["T_TAP_FAST_VMIN_COLD_NS"] > 0
    with pytest.raises(sets.SetError, match="no set SRAM16X16_ZZ"):
        sets.directed("zz")
    with pytest.raises(sets.SetError, match="no parameter file"):
        sets.directed("ss", tmp_path / "absent.svh")


def test_a_garbled_set_is_refused():
    with pytest.raises(sets.SetError, match="unreadable argument"):
        sets.read_sets("`define SRAM16X16_SS .T_LAUNCH_FAST_VMIN_COLD_NS(0.9x), .TEMP_C(27)\n")
    with pytest.raises(sets.SetError, match="defines no set"):
        sets.read_sets("// nothing here\n")
