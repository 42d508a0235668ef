import math

import pytest

from tuplatch import model_fit
from tuplatch.model_fit import Case

SWING = 1200.0


def delay(t0, t0_code, tau, code, v_eff):
    return t0 + t0_code * abs(code) + tau * math.log(SWING / abs(v_eff))


def synthetic(trips, one=(0.2, 0.001, 0.05), zero=(0.08, 0.0002, 0.004)):
    cases = []
    for code, splits in ((0, (20, 40, 160, 320)), (31, (40, 160)), (-31, (40, 160))):
        for split in splits:
            cases.append(Case(code, 1, 0, trips[code] + split, delay(*one, code, split)))
            cases.append(Case(code, 0, 0, trips[code] - split, delay(*zero, code, split)))
    return cases


LOG = """\
Doing analysis at TEMP = 27.000000
trip code=0 trip_mv=1.5
case code=0 data=1 group=0 v_in_mv=21.5 margin_mv=20 delay_ns=0.41
case code=0 data=0 group=1 v_in_mv=-80.046 margin_mv=80.046 delay_ns=0.0823
trip code=31 trip_mv=49.468
t_se_ns = 0.75
trim 0 data 1: DOUT already held the data at SE, so the case is repeated
"""


def test_log_known_values():
    cases, trips, figures = model_fit.parse_transistor_log(LOG)
    assert trips == {0: 1.5, 31: 49.468}
    assert cases[0] == Case(0, 1, 0, 21.5, 0.41)
    assert cases[1] == Case(0, 0, 1, -80.046, 0.0823)
    assert figures["t_se_ns"] == 0.75


@pytest.mark.parametrize("bad", [
    "case code=0 data=1 group=0 v_in_mv=21.5 margin_mv=20",
    "case code=0 data=2 group=0 v_in_mv=21.5 margin_mv=20 delay_ns=0.4",
    "case code=0.5 data=1 group=0 v_in_mv=21.5 margin_mv=20 delay_ns=0.4",
    "case code=0 data=1 group=0 v_in_mv=abc margin_mv=20 delay_ns=0.4",
    "trip code=0 trip_mv=",
])
def test_log_garbled_line_fails(bad):
    with pytest.raises(ValueError):
        model_fit.parse_transistor_log(LOG + bad + "\n")


def test_log_repeated_trip_and_empty_fail():
    with pytest.raises(ValueError):
        model_fit.parse_transistor_log(LOG + "trip code=31 trip_mv=40\n")
    with pytest.raises(ValueError):
        model_fit.parse_transistor_log("t_se_ns = 0.75\n")


def test_trim_steps_known_answer():
    v_os, lsb_pos, lsb_neg = model_fit.trim_steps({0: 1.0, 31: 43.0, -31: -40.0})
    assert v_os == 1.0
    assert lsb_pos == pytest.approx(42 / 31)
    assert lsb_neg == pytest.approx(41 / 31)


def test_trim_steps_swapped_sign_or_missing_fails():
    with pytest.raises(ValueError):
        model_fit.trim_steps({0: 1.0, 31: -40.0, -31: 43.0})
    with pytest.raises(ValueError):
        model_fit.trim_steps({31: 43.0, -31: -40.0})
    with pytest.raises(ValueError):
        model_fit.trim_steps({0: 1.0, 31: 43.0})


def test_fit_recovers_known_parameters():
    trips = {0: 2.0, 31: 44.0, -31: -39.0}
    fitted = model_fit.fit_delays(synthetic(trips), trips, SWING)
    assert fitted["t0_one_ns"] == pytest.approx(0.2, abs=1e-9)
    assert fitted["t0_code_one_ns"] == pytest.approx(0.001, abs=1e-9)
    assert fitted["tau_one_ns"] == pytest.approx(0.05, abs=1e-9)
    assert fitted["t0_zero_ns"] == pytest.approx(0.08, abs=1e-9)
    assert fitted["t0_code_zero_ns"] == pytest.approx(0.0002, abs=1e-9)
    assert fitted["tau_zero_ns"] == pytest.approx(0.004, abs=1e-9)
    assert fitted["fit_rms_one_ps"] < 1e-6


def test_fit_tau_doubles_with_the_delays_slope():
    trips = {0: 0.0, 31: 40.0, -31: -40.0}
    fitted = model_fit.fit_delays(synthetic(trips, one=(0.2, 0.001, 0.1)), trips, SWING)
    assert fitted["tau_one_ns"] == pytest.approx(0.1, abs=1e-9)


def test_fit_takes_the_input_from_the_trip_point():
    # inputs given from zero where they should be from the trip point land on the wrong side
    trips = {0: 0.0, 31: 40.0, -31: -40.0}
    cases = synthetic(trips)
    shifted = {0: 0.0, 31: -40.0, -31: 40.0}
    with pytest.raises(ValueError):
        model_fit.fit_delays(cases, shifted, SWING)


def test_fit_needs_cases_and_trips():
    trips = {0: 0.0, 31: 40.0, -31: -40.0}
    cases = [c for c in synthetic(trips) if c.code == 0]
    with pytest.raises(ValueError):
        model_fit.fit_delays(cases, trips, SWING)
    with pytest.raises(ValueError):
        model_fit.fit_delays(synthetic(trips), {0: 0.0, 31: 40.0}, SWING)


def transistor_cases(delays):
    return [Case(0, 1 - k % 2, 1, 80.0 if k % 2 == 0 else -80.0, d) for k, d in enumerate(delays)]


def model_cases(delays):
    return [(0, 80.0 if k % 2 == 0 else -80.0, 1 - k % 2, d) for k, d in enumerate(delays)]


def test_compare_known_error_both_orders():
    error, worst_t, worst_m = model_fit.compare(transistor_cases([0.4, 0.08]), model_cases([0.44, 0.08]))
    assert error == pytest.approx(10.0)
    assert (worst_t, worst_m) == (0.4, 0.44)
    error, worst_t, worst_m = model_fit.compare(transistor_cases([0.08, 0.4]), model_cases([0.072, 0.38]))
    assert error == pytest.approx(10.0)
    assert (worst_t, worst_m) == (0.4, 0.38)


def test_compare_catches_factor_two():
    error, _, _ = model_fit.compare(transistor_cases([0.4, 0.08]), model_cases([0.4, 0.16]))
    assert error == pytest.approx(100.0)


def test_compare_mismatch_fails():
    with pytest.raises(ValueError):
        model_fit.compare(transistor_cases([0.4, 0.08]), model_cases([0.4]))
    with pytest.raises(ValueError):
        model_fit.compare(transistor_cases([0.4]), [(0, 80.0, 0, 0.4)])
    with pytest.raises(ValueError):
        model_fit.compare(transistor_cases([0.4]), [(31, 80.0, 1, 0.4)])
    with pytest.raises(ValueError):
        model_fit.compare(transistor_cases([-1.0]), model_cases([0.4]))
    with pytest.raises(ValueError):
        model_fit.compare([], [])


def test_model_output_parse():
    text = "case code=31 v_in_mv=129.3 decision=1 delay_ns=0.38\ncases = 1\n"
    assert model_fit.parse_model_output(text) == [(31, 129.3, 1, 0.38)]
    with pytest.raises(ValueError):
        model_fit.parse_model_output("case code=31 v_in_mv=129.3 decision=1 delay_ns=0.38\n")
    with pytest.raises(ValueError):
        model_fit.parse_model_output("case code=31 v_in_mv=129.3 decision=2 delay_ns=0.38\ncases = 1\n")
    with pytest.raises(ValueError):
        model_fit.parse_model_output("cases = 2\ncase code=31 v_in_mv=129.3 decision=1 delay_ns=0.38\n")


def full_params():
    return {key: float(k + 1) for k, key in enumerate(model_fit.PARAM_KEYS)}


def test_params_round_trip_and_faults():
    params = full_params()
    text = model_fit.format_params(params, ["generated"])
    assert text.startswith("# generated\n")
    assert model_fit.read_params(text) == params
    with pytest.raises(ValueError):
        model_fit.read_params(text.replace("vdd_v 1", "vdd_v"))
    with pytest.raises(ValueError):
        model_fit.read_params(text + "vdd_v 1.2\n")
    with pytest.raises(ValueError):
        model_fit.read_params(text + "nokey 1\n")
    with pytest.raises(ValueError):
        model_fit.read_params(text.replace("tau_one_ns 10", "tau_one_ns x"))
    with pytest.raises(ValueError):
        model_fit.read_params("\n".join(text.splitlines()[:-1]))


def test_split_at_se_known_answer():
    params = full_params()
    params.update(i_cell_ua=20.0, c_bl_ff=100.0, t_se_ns=0.72, t_wl_ns=0.12, v_swing_mv=1200.0)
    assert model_fit.split_at_se_mv(params) == pytest.approx(120.0)
    params.update(t_se_ns=0.12, t_wl_ns=0.72)
    assert model_fit.split_at_se_mv(params) == pytest.approx(-120.0)


def test_fit_fails_on_a_case_read_wrong():
    trips = {0: 0.0, 31: 40.0, -31: -40.0}
    cases = synthetic(trips)
    cases[0] = Case(cases[0].code, cases[0].data, 0, cases[0].v_in_mv, -1.0)
    with pytest.raises(ValueError):
        model_fit.fit_delays(cases, trips, SWING)
