"""Model parameter sets: reading the access runs, pairing the taps, the shipped file in Icarus"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model_params"
SHIPPED = ROOT / "model/sram16x16_params.svh"
sys.path.insert(0, str(ROOT / "model"))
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
    assert run["params"]["T_LAUNCH_NS"] == pytest.approx(1.1)
    assert run["params"]["I_READ_UA"] == pytest.approx(150)
    assert "T_HOLD_LOW_NS" not in run["params"]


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


def test_the_other_tap_comes_from_the_same_temperature_end():
    print("model params: taps paired cold with cold and hot with hot, in both orders")
    runs = [write_params.read_run(folder) for folder in sorted(CASES.iterdir()) if folder.is_dir()]
    for order in (runs, runs[::-1]):
        sets = {write_params.macro_name(run): params
                for run, _, params in write_params.parameter_sets(order, CONSTRAINTS)}
        assert sets["SRAM16X16_SS_FAST_M20C"]["T_TAP_LOW_NS"] == pytest.approx(1.2)
        assert sets["SRAM16X16_SS_FAST_85C"]["T_TAP_LOW_NS"] == pytest.approx(1.1)
        assert sets["SRAM16X16_SS_LOW_0C"]["T_TAP_FAST_NS"] == pytest.approx(0.5)
        assert sets["SRAM16X16_SS_LOW_70C"]["T_TAP_FAST_NS"] == pytest.approx(0.45)
        assert sets["SRAM16X16_SS_FAST_M20C"]["T_TAP_FAST_NS"] == pytest.approx(0.5)
        assert sets["SRAM16X16_SS_LOW_0C"]["T_LAUNCH_NS"] == pytest.approx(1.8)
        assert sets["SRAM16X16_SS_LOW_0C"]["T_HOLD_FAST_NS"] == pytest.approx(0.285)


def test_a_corner_without_its_other_mode_is_refused(tmp_path):
    runs = copy_cases(tmp_path, {"ss_mode_1.0_temp_-20.0_vdd_1.62", "ss_mode_1.0_temp_85.0_vdd_1.62",
                                 "ss_mode_0.0_temp_0.0_vdd_1.35"})
    with pytest.raises(write_params.ParamsError):
        write_params.main([str(runs), "--out", str(tmp_path / "params.svh"), "--source", "cases"])


def test_a_log_without_a_term_is_refused(tmp_path):
    runs = copy_cases(tmp_path)
    log = runs / "ss_mode_0.0_temp_70.0_vdd_1.35/command.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if not line.startswith("v_trip")))
    print("model params: a run without V_TRIP")
    with pytest.raises(write_params.ParamsError, match="V_TRIP"):
        write_params.main([str(runs), "--out", str(tmp_path / "params.svh"), "--source", "cases"])


def test_a_garbled_value_or_folder_is_refused(tmp_path):
    runs = copy_cases(tmp_path)
    log = runs / "ss_mode_1.0_temp_85.0_vdd_1.62/command.log"
    log.write_text(log.read_text().replace("t_sae_q_ns = 0.6", "t_sae_q_ns = 0.6 ns?"))
    with pytest.raises(write_params.ParamsError, match="T_SAE_Q_NS"):
        write_params.read_run(runs / "ss_mode_1.0_temp_85.0_vdd_1.62")
    with pytest.raises(write_params.ParamsError):
        write_params.read_run(tmp_path / "access")
    with pytest.raises(write_params.ParamsError):
        write_params.main([str(tmp_path / "nothing"), "--out", str(tmp_path / "params.svh")])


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
    print("model params: a set without T_SAE_Q_NS")
    text = SHIPPED.read_text()
    line = next(line for line in text.splitlines() if line.startswith("`define SRAM16X16_SS_FAST_M20C "))
    cut = ", ".join(item for item in line.split(", ") if not item.startswith(".T_SAE_Q_NS("))
    assert cut != line
    broken = tmp_path / "broken.svh"
    broken.write_text(text.replace(line, cut))
    done = run_icarus(tmp_path, broken)
    assert "a timing parameter is not set" in done.stdout + done.stderr
    assert "read_back =" not in done.stdout
