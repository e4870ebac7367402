"""Model bench: measurement parsing, parameters, the model's access in Icarus"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
import sets  # noqa: E402

REPLICA = {"i_hold": -400e-6, "v_trip": 0.8, "z_real": 280.6578, "z_imag": -5290.28}
# clock to each node of the two reads, in seconds; the rising read is the slower
ACCESS = {"t_access_ns": 2.6,
          "t_fall_rd": 0.9e-9, "t_fall_rwl": 1.1e-9, "t_fall_trip": 1.2e-9, "t_fall_req": 1.5e-9, "t_fall_q": 1.9e-9,
          "t_rise_rd": 1.0e-9, "t_rise_rwl": 1.25e-9, "t_rise_trip": 1.4e-9, "t_rise_req": 1.8e-9, "t_rise_q": 2.6e-9}


def test_measures_read_a_log():
    print("model: access log")
    values = characterise.measures((CASES / "access.log").read_text(), characterise.ACCESS)
    assert values["t_fall_rd"] == pytest.approx(1.104924e-09)
    assert values["t_rise_req"] == pytest.approx(2.026030e-09)
    assert values["t_access_ns"] == pytest.approx(2.79377)


def test_measures_refuse_a_failed_measure():
    with pytest.raises(characterise.BenchError, match="t_rise_trip"):
        characterise.measures((CASES / "access_failed.log").read_text(), characterise.ACCESS)


def test_measures_refuse_a_garbled_log():
    with pytest.raises(characterise.BenchError):
        characterise.measures((CASES / "replica_dc_garbled.log").read_text(), characterise.REPLICA_DC)


def test_measures_refuse_an_empty_log():
    with pytest.raises(characterise.BenchError):
        characterise.measures("", characterise.ACCESS)


def test_capacitance_and_current_from_the_replica():
    # 100 kohm in parallel with 30 fF at 1 GHz gives the impedance of the case file
    print("model: replica parameters")
    replica = characterise.measures((CASES / "replica_dc.log").read_text(), characterise.REPLICA_DC)
    params = characterise.parameters(ACCESS, replica, 1.62)
    assert params["C_RBL_FF"] == pytest.approx(30.0, rel=1e-3)
    assert params["I_READ_UA"] == pytest.approx(468.1322)
    assert params["V_TRIP"] == pytest.approx(0.8708231)


def test_segments_come_from_the_slower_read():
    print("model: segments of the rising read, the slower one")
    terms = characterise.parameters(ACCESS, REPLICA, 1.62)
    assert terms["T_LAUNCH_NS"] == pytest.approx(1.0)
    assert terms["T_WORDLINE_NS"] == pytest.approx(0.25)
    assert terms["BITLINE_TRANSIENT_NS"] == pytest.approx(0.15)
    assert terms["T_TAP_NS"] == pytest.approx(0.4)
    assert terms["T_SAE_Q_NS"] == pytest.approx(0.8)


def test_segments_follow_the_slower_read_in_either_order():
    swapped = {name.replace("fall", "x").replace("rise", "fall").replace("x", "rise") if name != "t_access_ns"
               else name: value for name, value in ACCESS.items()}
    for access in (ACCESS, swapped):
        assert characterise.parameters(access, REPLICA, 1.62)["T_SAE_Q_NS"] == pytest.approx(0.8)


def test_a_path_out_of_order_is_refused():
    print("model: SAE_REQ before the detector trip")
    with pytest.raises(characterise.BenchError, match="out of order"):
        characterise.parameters(dict(ACCESS, t_rise_req=1.3e-9), REPLICA, 1.62)


def test_bitline_term_follows_its_equation():
    params = {"C_RBL_FF": 30.0, "V_TRIP": 0.9, "I_READ_UA": 60.0}
    assert characterise.bitline_ns(params, 1.8) == pytest.approx(0.45)
    assert characterise.bitline_ns(params, 1.5) == pytest.approx(0.30)


def test_current_of_the_wrong_sign_is_refused():
    with pytest.raises(characterise.BenchError):
        characterise.parameters(ACCESS, dict(REPLICA, i_hold=400e-6), 1.62)


def test_trip_outside_the_supply_is_refused():
    with pytest.raises(characterise.BenchError):
        characterise.parameters(ACCESS, dict(REPLICA, v_trip=1.7), 1.62)


def test_constraints_take_the_quoted_rows():
    table = (CASES / "input_timing.csv").read_text()
    assert characterise.constraints(table, 1) == {"T_SETUP_FAST_NS": 0.42, "T_HOLD_FAST_NS": 0.12,
                                                  "T_CYCLE_FAST_NS": 7.5}


def test_constraints_refuse_a_missing_figure():
    with pytest.raises(characterise.BenchError, match="cycle"):
        characterise.constraints((CASES / "input_timing.csv").read_text(), 0)


def test_constraints_refuse_a_garbled_value():
    table = (CASES / "input_timing.csv").read_text().replace("0.42", "0.4x2")
    with pytest.raises(characterise.BenchError):
        characterise.constraints(table, 1)


def test_error_is_relative_to_the_transistors():
    assert characterise.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert characterise.error_pct(1.8, 2.0) == pytest.approx(10.0)
    with pytest.raises(characterise.BenchError):
        characterise.error_pct(1.0, 0.0)


def test_trip_is_written_into_the_access_deck():
    deck = characterise.with_trip(characterise.access_body(), 0.8712)
    assert ".param v_trip=0.8712" in deck
    assert "val={v_trip} fall=1" in deck
    with pytest.raises(characterise.BenchError):
        characterise.with_trip("* deck\n.end\n", 0.8)


def test_access_testbench_takes_the_level_inline():
    body = characterise.access_body()
    assert ".subckt critical_path" in body
    assert ".include" not in body.lower()


def uniform_set(values, constraints):
    """A parameter set whose every term of each mode holds one value at all four ends."""
    params = dict(constraints)
    for mode in sets.MODES:
        for printed, value in values[mode].items():
            for supply_end in sets.SUPPLY_ENDS[mode]:
                for temp_end in sets.TEMP_ENDS[mode]:
                    params[sets.parameter(printed, mode, supply_end, temp_end)] = value
    return params


CONSTRAINTS = {"T_SETUP_FAST_NS": 0.4, "T_HOLD_FAST_NS": 0.1, "T_CYCLE_FAST_NS": 8.0,
               "T_SETUP_LOW_NS": 0.6, "T_HOLD_LOW_NS": 0.2, "T_CYCLE_LOW_NS": 12.0}
TERMS = {"t_launch_ns": 1.0, "t_wordline_ns": 0.25, "c_rbl_ff": 30.0, "v_trip": 0.9, "i_read_ua": 60.0,
         "t_tap_ns": 0.2, "t_sae_q_ns": 0.35}


def test_model_access_is_the_sum_of_its_terms(tmp_path):
    print("model: Icarus access of known terms, the same at every end")
    params = uniform_set({1: TERMS, 0: dict(TERMS, t_tap_ns=0.7)}, CONSTRAINTS)
    fast = characterise.run_model(params, 1.8, 1, 27.0, 10.0, tmp_path / "fast")
    low = characterise.run_model(params, 1.8, 0, 27.0, 15.0, tmp_path / "low")
    assert fast == pytest.approx(1.0 + 0.25 + 0.45 + 0.2 + 0.35, abs=0.002)
    assert low == pytest.approx(1.0 + 0.25 + 0.45 + 0.7 + 0.35, abs=0.002)


def test_model_delays_follow_their_rate_between_the_ends(tmp_path):
    print("model: launch of 1 ns at 1.62 V and 0.5 ns at 1.98 V, cold and hot")
    params = uniform_set({1: TERMS, 0: TERMS}, CONSTRAINTS)
    for temp_end in ("COLD", "HOT"):
        params[f"T_LAUNCH_FAST_VMAX_{temp_end}_NS"] = 0.5
    rest = 0.25 + 0.2 + 0.35
    ends = {1.62: 1.0, 1.98: 0.5, 1.80: 1 / 1.5}
    for vdd, launch in ends.items():
        measured = characterise.run_model(params, vdd, 1, 40.0, 10.0, tmp_path / f"v{vdd}")
        assert measured == pytest.approx(launch + rest + 30.0 * (vdd - 0.9) / 60.0, abs=0.002)


def test_model_terms_follow_the_temperature_between_its_ends(tmp_path):
    print("model: tap of 0.7 ns at 0 C and 1.4 ns at 70 C in low-voltage mode, rate linear in temperature")
    params = uniform_set({1: TERMS, 0: dict(TERMS, t_tap_ns=0.7)}, CONSTRAINTS)
    for supply_end in ("VMIN", "VMAX"):
        params[f"T_TAP_LOW_{supply_end}_HOT_NS"] = 1.4
    base = 1.0 + 0.25 + 30.0 * (1.4 - 0.9) / 60.0 + 0.35
    for temp, tap in ((0.0, 0.7), (70.0, 1.4), (35.0, 1 / 1.0714285714285714), (-20.0, 0.7)):
        measured = characterise.run_model(params, 1.4, 0, temp, 15.0, tmp_path / f"t{temp}")
        assert measured == pytest.approx(base + tap, abs=0.002)


def test_model_refuses_a_missing_parameter(tmp_path):
    params = {"T_LAUNCH_FAST_VMIN_COLD_NS": 1.0}
    with pytest.raises(characterise.BenchError):
        characterise.run_model(params, 1.8, 1, 27.0, 10.0, tmp_path)


def test_model_refuses_an_unset_temperature(tmp_path):
    params = uniform_set({1: TERMS, 0: TERMS}, CONSTRAINTS)
    with pytest.raises(characterise.BenchError, match="TEMP_C is not set"):
        characterise.run_model(params, 1.8, 1, -1000.0, 10.0, tmp_path)


def test_header_parameters_win_over_the_bench_defaults():
    header = ".param vdd=1.35\n.param mode=0.0\n"
    body = "* bench\n.param mode=1\n.param tper={mode > 0.5 ? 6n : 9n}\n.include x.spice\n"
    deck = characterise.compose(header, "", "", body)
    assert ".param mode=1" not in deck
    assert ".param mode=0.0" in deck
    assert ".param tper={mode > 0.5 ? 6n : 9n}" in deck
    assert ".include" not in deck


def test_header_without_mode_is_refused():
    with pytest.raises(characterise.BenchError):
        characterise.compose(".param vdd=1.8\n", "", "", "* bench\n.param mode=1\n")
