"""Model bench: measurement parsing, parameters, the model's access in Icarus"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/model"
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

READ_ROW = {"t_launch": 0.9e-9, "t_wordline": 0.2e-9, "t_bitline": 0.1e-9, "t_tap": 0.3e-9,
            "t_sae_q_fall": 0.40e-9, "t_sae_q_rise": 0.45e-9, "t_sae_q_far": 0.50e-9, "t_sae_q_far_fall": 0.48e-9}
REPLICA = {"i_hold": -400e-6, "v_trip": 0.8, "z_real": 280.6578, "z_imag": -5290.28}


def test_measures_read_a_log():
    print("model: read row log")
    values = characterise.measures((CASES / "read_row.log").read_text(), characterise.READ_ROW)
    assert values["t_launch"] == pytest.approx(1.065307e-09)
    assert values["t_sae_q_far"] == pytest.approx(5.952837e-10)
    assert values["t_sae_q_far_fall"] == pytest.approx(7.728553e-10)


def test_measures_refuse_a_failed_measure():
    with pytest.raises(characterise.BenchError, match="t_tap"):
        characterise.measures((CASES / "read_row_failed.log").read_text(), characterise.READ_ROW)


def test_measures_refuse_a_garbled_log():
    with pytest.raises(characterise.BenchError):
        characterise.measures((CASES / "replica_dc_garbled.log").read_text(), characterise.REPLICA_DC)


def test_measures_refuse_an_empty_log():
    with pytest.raises(characterise.BenchError):
        characterise.measures("", characterise.READ_ROW)


def test_capacitance_and_current_from_the_replica():
    # 100 kohm in parallel with 30 fF at 1 GHz gives the impedance of the case file
    print("model: replica parameters")
    replica = characterise.measures((CASES / "replica_dc.log").read_text(), characterise.REPLICA_DC)
    params = characterise.parameters(READ_ROW, replica, 1.62, 1)
    assert params["C_RBL_FF"] == pytest.approx(30.0, rel=1e-3)
    assert params["I_READ_UA"] == pytest.approx(468.1322)
    assert params["V_TRIP"] == pytest.approx(0.8708231)


def test_bitline_term_follows_its_equation():
    params = {"C_RBL_FF": 30.0, "V_TRIP": 0.9, "I_READ_UA": 60.0}
    assert characterise.bitline_ns(params, 1.8) == pytest.approx(0.45)
    assert characterise.bitline_ns(params, 1.5) == pytest.approx(0.30)


def test_current_of_the_wrong_sign_is_refused():
    with pytest.raises(characterise.BenchError):
        characterise.parameters(READ_ROW, dict(REPLICA, i_hold=400e-6), 1.62, 1)


def test_trip_outside_the_supply_is_refused():
    with pytest.raises(characterise.BenchError):
        characterise.parameters(READ_ROW, dict(REPLICA, v_trip=1.7), 1.62, 1)


def test_sae_to_q_takes_the_slowest_bit_in_any_order():
    for order in [(0.40, 0.45, 0.50, 0.42), (0.50, 0.45, 0.40, 0.42), (0.45, 0.50, 0.40, 0.42),
                  (0.42, 0.45, 0.40, 0.50)]:
        row = dict(READ_ROW, t_sae_q_fall=order[0] * 1e-9, t_sae_q_rise=order[1] * 1e-9,
                   t_sae_q_far=order[2] * 1e-9, t_sae_q_far_fall=order[3] * 1e-9)
        assert characterise.parameters(row, REPLICA, 1.62, 1)["T_SAE_Q_NS"] == pytest.approx(0.50)


def test_tap_goes_to_the_mode_measured():
    fast = characterise.parameters(READ_ROW, REPLICA, 1.62, 1)
    low = characterise.parameters(READ_ROW, REPLICA, 1.35, 0)
    assert (fast["T_TAP_FAST_NS"], fast["T_TAP_LOW_NS"]) == pytest.approx((0.3, 0.0))
    assert (low["T_TAP_FAST_NS"], low["T_TAP_LOW_NS"]) == pytest.approx((0.0, 0.3))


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


def test_trip_is_written_into_the_read_row_deck():
    deck = characterise.with_trip((ROOT / "model/read_row.sp").read_text(), 0.8712)
    assert ".param v_trip=0.8712" in deck
    with pytest.raises(characterise.BenchError):
        characterise.with_trip("* deck\n.end\n", 0.8)


def test_access_testbench_takes_the_level_inline():
    body = characterise.access_body()
    assert ".subckt critical_path" in body
    assert ".include" not in body.lower()


def test_model_access_is_the_sum_of_its_terms(tmp_path):
    print("model: Icarus access of known terms")
    params = {"T_LAUNCH_NS": 1.0, "T_WORDLINE_NS": 0.25, "C_RBL_FF": 30.0, "V_TRIP": 0.9, "I_READ_UA": 60.0,
              "T_TAP_FAST_NS": 0.2, "T_TAP_LOW_NS": 0.7, "T_SAE_Q_NS": 0.35,
              "T_SETUP_FAST_NS": 0.4, "T_HOLD_FAST_NS": 0.1, "T_CYCLE_FAST_NS": 8.0,
              "T_SETUP_LOW_NS": 0.6, "T_HOLD_LOW_NS": 0.2, "T_CYCLE_LOW_NS": 12.0}
    fast = characterise.run_model(params, 1.8, 1, 10.0, tmp_path / "fast")
    low = characterise.run_model(params, 1.8, 0, 15.0, tmp_path / "low")
    assert fast == pytest.approx(1.0 + 0.25 + 0.45 + 0.2 + 0.35, abs=0.002)
    assert low == pytest.approx(1.0 + 0.25 + 0.45 + 0.7 + 0.35, abs=0.002)


def test_model_refuses_a_missing_parameter(tmp_path):
    params = {"T_LAUNCH_NS": 1.0}
    with pytest.raises(characterise.BenchError):
        characterise.run_model(params, 1.8, 1, 10.0, tmp_path)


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
