import math

import numpy as np
import pytest

from kuslo import model

NOMINAL = dict(icp_up=330e-6, icp_dn=330e-6, r=9.4e3, c1=24e-12, c2=1.6e-12, kvco=190e6)


def nominal(**changes):
    return model.LoopParameters(**{**NOMINAL, **changes})


def textbook_unity_gain(p):
    """Unity gain of the third-order loop without delay, from its cubic in omega squared."""
    k = p.icp * p.kvco / (p.n * (p.c1 + p.c2))
    wz = 1 / (p.r * p.c1)
    wp = (p.c1 + p.c2) / (p.r * p.c1 * p.c2)
    roots = np.roots([1 / wp**2, 1, -k**2 / wz**2, -k**2])
    u = max(root.real for root in roots if abs(root.imag) < 1e-6 * abs(root))
    w = math.sqrt(u)
    return w / (2 * math.pi), math.degrees(math.atan(w / wz) - math.atan(w / wp))


# nominal loop of the architecture
def test_nominal_loop_with_delay():
    p = nominal()
    assert model.unity_gain_hz(p) == pytest.approx(2.76e6, rel=0.01)
    assert model.phase_margin_deg(p) == pytest.approx(57.0, abs=0.3)
    assert p.zero_hz == pytest.approx(0.705e6, rel=0.005)
    assert p.pole_hz == pytest.approx(11.29e6, rel=0.005)


def test_textbook_closed_form_without_delay():
    p = nominal(pfd_delay=0, divider_delay=0)
    frequency, margin = textbook_unity_gain(p)
    assert model.unity_gain_hz(p) == pytest.approx(frequency, rel=1e-6)
    assert model.phase_margin_deg(p) == pytest.approx(margin, abs=1e-4)
    assert frequency == pytest.approx(2.756e6, rel=0.002)
    assert margin == pytest.approx(61.92, abs=0.02)


def test_gain_scales_as_icp_kvco_over_n():
    p = nominal(pfd_delay=0, divider_delay=0)
    f = 50e3
    expected = p.icp * p.kvco / (p.n * (p.c1 + p.c2) * (2 * math.pi * f) ** 2)
    assert abs(model.open_loop(p, f)) == pytest.approx(expected, rel=0.01)
    assert abs(model.open_loop(nominal(kvco=380e6, pfd_delay=0, divider_delay=0), f)) == pytest.approx(2 * expected, rel=0.01)


def test_filter_impedance_limits():
    p = nominal()
    assert model.filter_impedance(p, 1e3).imag == pytest.approx(-1 / (2 * math.pi * 1e3 * (p.c1 + p.c2)), rel=1e-3)
    series = p.r + 1 / (2j * math.pi * 3e6 * p.c1)
    shunt = 1 / (2j * math.pi * 3e6 * p.c2)
    assert model.filter_impedance(p, 3e6) == pytest.approx(series * shunt / (series + shunt), rel=1e-12)


@pytest.mark.parametrize("delay", [2e-9, 10e-9])
def test_delay_lowers_margin_by_its_phase_at_crossover(delay):
    bare = nominal(pfd_delay=0, divider_delay=0)
    delayed = nominal(pfd_delay=delay, divider_delay=0)
    crossover = model.unity_gain_hz(bare)
    assert model.unity_gain_hz(delayed) == pytest.approx(crossover, rel=1e-9)
    lost = model.phase_margin_deg(bare) - model.phase_margin_deg(delayed)
    assert lost == pytest.approx(360 * crossover * delay, rel=1e-6)


def test_tuning_lag_known_answer():
    p = nominal(tuning_lag_share=0.2, tuning_lag_tau=40e-9)
    corner = 1 / (2 * math.pi * 40e-9)
    assert model.tuning_lag(p, corner) == pytest.approx(1 - 0.2 * 1j / (1 + 1j))
    assert model.tuning_lag(p, 1e3) == pytest.approx(1, abs=1e-3)
    assert model.tuning_lag(p, 1e9) == pytest.approx(0.8, abs=1e-3)
    assert model.tuning_lag(nominal(), corner) == 1


def test_tuning_lag_lowers_gain_and_margin():
    bare, lagging = nominal(), nominal(tuning_lag_share=0.2, tuning_lag_tau=40e-9)
    crossover = model.unity_gain_hz(bare)
    lag = model.tuning_lag(lagging, crossover)
    assert abs(model.open_loop(lagging, crossover)) == pytest.approx(abs(lag), rel=1e-9)
    assert model.unity_gain_hz(lagging) < crossover
    assert model.phase_margin_deg(lagging) < model.phase_margin_deg(bare) - 2


def test_closed_loop_and_error_transfer():
    p = nominal()
    assert abs(model.closed_loop(p, 1e3)) == pytest.approx(p.n, rel=1e-4)
    assert abs(model.closed_loop(p, 60e6)) < 0.1 * p.n
    assert abs(model.error_transfer(p, 1e3)) < 1e-4
    assert abs(model.error_transfer(p, 60e6)) == pytest.approx(1, abs=0.05)
    f = np.array([1e5, 1e6, 1e7])
    total = model.closed_loop(p, f) / p.n + model.error_transfer(p, f)
    assert np.allclose(total, 1)


def test_bandwidth_3db_against_textbook_response():
    p = nominal(pfd_delay=0, divider_delay=0)
    wz = 1 / (p.r * p.c1)
    wp = (p.c1 + p.c2) / (p.r * p.c1 * p.c2)
    k = p.icp * p.kvco / (p.n * (p.c1 + p.c2))
    f = np.geomspace(1e5, 1e8, 20001)
    s = 2j * math.pi * f
    g = k * (1 + s / wz) / (s**2 * (1 + s / wp))
    response = np.abs(g / (1 + g))
    expected = f[np.argmax(response < 1 / math.sqrt(2))]
    assert model.bandwidth_3db_hz(p) == pytest.approx(expected, rel=1e-3)
    assert model.bandwidth_3db_hz(nominal()) > model.unity_gain_hz(nominal())


def test_icp_is_the_weaker_side_in_either_order():
    assert nominal(icp_up=300e-6, icp_dn=330e-6).icp == 300e-6
    assert nominal(icp_up=330e-6, icp_dn=300e-6).icp == 300e-6


@pytest.mark.parametrize("field, value", [
    ("c1", 0.0), ("c2", -1.6e-12), ("r", float("nan")), ("kvco", float("inf")), ("icp_up", 0.0),
    ("icp_dn", -1e-6), ("pfd_delay", -1e-9), ("n", 0), ("n", 31.5), ("n", None), ("n", float("inf")), ("c1", "24p"), ("kvco", None),
    ("tuning_lag_share", 1.0), ("tuning_lag_share", -0.1), ("tuning_lag_tau", -1e-9),
])
def test_nonsense_parameters_fail(field, value):
    with pytest.raises(ValueError):
        nominal(**{field: value})


@pytest.mark.parametrize("f", [0.0, -1e6, float("nan")])
def test_nonsense_frequency_fails(f):
    with pytest.raises(ValueError):
        model.open_loop(nominal(), f)


def test_loop_without_crossing_fails():
    with pytest.raises(ValueError):
        model.unity_gain_hz(nominal(kvco=1e-3))


# time-domain loop
LOCKED_HZ = 32 * 125e6


def linear_curve(kvco=190e6, centre=0.9):
    return model.TuningCurve([centre - 0.5, centre + 0.5], [LOCKED_HZ - 0.5 * kvco, LOCKED_HZ + 0.5 * kvco])


def test_tuning_curve_interpolates_and_extends():
    curve = model.TuningCurve([1.0, 0.5, 1.5], [4.0e9, 3.9e9, 4.2e9])
    assert curve(0.75) == pytest.approx(3.95e9)
    assert curve(0.25) == pytest.approx(3.85e9)
    assert curve(1.75) == pytest.approx(4.3e9)
    assert curve.slope(0.7) == pytest.approx(200e6)
    assert curve.slope(1.2) == pytest.approx(400e6)


@pytest.mark.parametrize("vctrl, frequency", [([0.5, 0.5], [3.9e9, 4.0e9]), ([0.5], [4e9]), ([0.5, 1.0], [4e9, float("nan")]),
                                              ([0.5, 1.0], [-1.0, 4e9])])
def test_bad_tuning_curve_fails(vctrl, frequency):
    with pytest.raises(ValueError):
        model.TuningCurve(vctrl, frequency)


def test_locked_loop_stays_locked():
    response = model.phase_step_response(nominal(), linear_curve(), 0.9, 0.9, 0.0, 40, 270e-12, 100e-12)
    assert np.max(np.abs(response["errors"])) < 1e-15
    assert np.max(np.abs(response["vc1"] - 0.9)) < 1e-9


def test_first_pulse_charge():
    p = nominal(icp_up=300e-6, icp_dn=330e-6)
    pulse, error = 270e-12, -1e-9
    response = model.phase_step_response(p, linear_curve(kvco=1e3), 0.9, 0.9, error, 3, pulse, 100e-12)
    after = p.c2 * response["vctrl"][1] + p.c1 * response["vc1"][1]
    before = (p.c1 + p.c2) * 0.9
    assert after - before == pytest.approx(p.icp_up * pulse - p.icp_dn * (pulse - error), rel=1e-6)


def test_frequency_offset_walks_the_divider_edge():
    # filter too large to move, so the VCO runs at its start frequency
    p = nominal(c1=1.0, c2=1.0)
    curve = model.TuningCurve([0.0, 2.0], [LOCKED_HZ * 1.001 - 1e6, LOCKED_HZ * 1.001 + 1e6])
    response = model.phase_step_response(p, curve, 1.0, 1.0, 2e-9, 20, 270e-12)
    step = 8e-9 * 0.001 / 1.001
    assert np.allclose(response["errors"], 2e-9 - step * np.arange(20), atol=1e-15)


@pytest.mark.parametrize("error", [-1e-9, 1e-9])
def test_step_is_corrected_with_the_right_sign(error):
    response = model.phase_step_response(nominal(), linear_curve(), 0.9, 0.9, error, 150, 270e-12, 100e-12)
    errors = response["errors"]
    assert abs(errors[1]) < abs(error) and np.sign(errors[1]) == np.sign(error)
    assert np.sign(response["vctrl"][1] - 0.9) == np.sign(error)
    assert abs(errors[-1]) < 1e-12
    assert abs(response["vc1"][-1] - 0.9) < 1e-3


@pytest.mark.parametrize("change", [dict(vctrl=float("nan")), dict(first_error=5e-9), dict(cycles=1), dict(reset_pulse=0.0),
                                    dict(tuning=None)])
def test_nonsense_step_input_fails(change):
    arguments = dict(p=nominal(), tuning=linear_curve(), vctrl=0.9, vc1=0.9, first_error=-1e-9, cycles=20, reset_pulse=270e-12)
    arguments.update(change)
    with pytest.raises(ValueError):
        model.phase_step_response(**arguments)


def test_tuning_lag_slows_the_first_correction():
    bare = model.phase_step_response(nominal(), linear_curve(), 0.9, 0.9, -1e-9, 150, 270e-12)
    lagging = model.phase_step_response(nominal(tuning_lag_share=0.3, tuning_lag_tau=40e-9), linear_curve(), 0.9, 0.9,
                                        -1e-9, 150, 270e-12)
    assert lagging["errors"][2] < bare["errors"][2] < 0
    assert abs(lagging["errors"][-1]) < 1e-12 and abs(lagging["vc1"][-1] - 0.9) < 1e-3


def test_scaled_curve_takes_the_new_slope_and_keeps_its_centre():
    curve = model.TuningCurve([0.5, 0.85, 0.95, 1.3], [3.9e9, 3.97e9, 4.0e9, 4.06e9])
    scaled = curve.scaled(0.9, 600e6, 0.1)
    assert scaled(0.9) == pytest.approx(curve(0.9))
    assert (scaled(0.95) - scaled(0.85)) / 0.1 == pytest.approx(600e6)
    assert scaled(0.5) == pytest.approx(curve(0.9) - 2 * (curve(0.9) - 3.9e9))


@pytest.mark.parametrize("kvco", [0.0, -1e8, float("nan")])
def test_scaling_to_a_nonsense_gain_fails(kvco):
    with pytest.raises(ValueError):
        linear_curve().scaled(0.9, kvco, 0.05)


# linear loop in time
def second_order(p, first_error, time):
    """Phase error of the type-II loop without C2 or delay after a step, zeta below 1."""
    gain = p.icp * p.kvco / p.n
    wn = math.sqrt(gain / p.c1)
    zeta = gain * p.r / (2 * wn)
    wd = wn * math.sqrt(1 - zeta**2)
    return first_error * np.exp(-zeta * wn * time) * (np.cos(wd * time) - zeta * wn / wd * np.sin(wd * time))


@pytest.mark.parametrize("error", [-1e-9, 100e-12])
def test_linear_step_matches_the_second_order_closed_form(error):
    p = nominal(r=4.7e3, c2=1e-16, pfd_delay=0.0, divider_delay=0.0)
    response = model.linear_step_response(p, 0.9, 0.9, error, 100)
    assert np.max(np.abs(response["errors"] - second_order(p, error, response["time"]))) < 1e-3 * abs(error)
    assert response["errors"][0] == error


def test_linear_step_follows_the_gain():
    bare = model.linear_step_response(nominal(), 0.9, 0.9, -1e-9, 40)
    doubled = model.linear_step_response(nominal(kvco=380e6), 0.9, 0.9, -1e-9, 40)
    assert bare["errors"][5] < doubled["errors"][5] < 0
    halved = model.linear_step_response(nominal(icp_up=165e-6, icp_dn=165e-6), 0.9, 0.9, -1e-9, 40)
    assert halved["errors"][5] < bare["errors"][5]


def test_linear_step_waits_for_the_delay():
    p = nominal(pfd_delay=12e-9, divider_delay=0.0)
    response = model.linear_step_response(p, 0.9, 0.9, -1e-9, 3)
    assert response["errors"][1] == -1e-9
    assert response["vc1"][1] == 0.9 and response["vc1"][2] < 0.9


def test_linear_and_time_domain_models_agree_roughly():
    timed = model.phase_step_response(nominal(), linear_curve(), 0.9, 0.9, -1e-9, 112, 270e-12, 100e-12)
    linear = model.linear_step_response(nominal(), 0.9, 0.9, -1e-9, 112)
    assert np.max(np.abs(linear["errors"] - timed["errors"])) < 0.15e-9
    assert abs(linear["errors"][-1]) < 5e-12


@pytest.mark.parametrize("change", [dict(vctrl=float("nan")), dict(cycles=1), dict(steps=2), dict(first_error=None)])
def test_nonsense_linear_input_fails(change):
    arguments = dict(p=nominal(), vctrl=0.9, vc1=0.9, first_error=-1e-9, cycles=20)
    arguments.update(change)
    with pytest.raises(ValueError):
        model.linear_step_response(**arguments)
