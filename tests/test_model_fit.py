# ============================================================================
# test_model_fit.py  Tests of the model's parameter fits
# ============================================================================

import math

import numpy as np
import pytest

from model import fit

PASS = {"pass_k": 0.12, "pass_vt": 0.88, "pass_alpha": 1.1, "pass_knee": 0.07,
        "pass_lambda": 0.6, "pass_vdsat": 0.1}


def amplifier():
    params = dict(PASS)
    params.update({"sensor_ratio": 580, "tail_floor": 0.15e-6, "amp_slope": 1.35,
                   "amp_ispec": 9e-6, "amp_va": 7.5, "mirror_beta": 1.2e-4,
                   "mirror_vt": 0.5, "amp_va_vss": 60, "buf_floor": 0.15e-6,
                   "buf_share": 0.25})
    return params


# ------------------------------------------------------------------- pass
def test_pass_law_recovered_from_its_sweep():
    vsg = np.linspace(0.6, 1.1, 101)
    shape = (1 + PASS["pass_lambda"] * 0.25) * math.tanh(0.25 / PASS["pass_vdsat"])
    current = fit.pass_current(PASS, vsg, 0.25)
    params = fit.fit_pass_vsg(vsg, current, shape)
    assert params["pass_fit_error_pct"] < 0.01
    for name in ("pass_k", "pass_vt", "pass_alpha", "pass_knee"):
        assert params[name] == pytest.approx(PASS[name], rel=1e-3)


def test_pass_output_shape_recovered_from_its_sweep():
    vsd = np.linspace(0.02, 0.6, 60)
    current = fit.pass_current(PASS, 0.92, vsd)
    params = fit.fit_pass_vsd(vsd, current, 0.25)
    assert params["pass_vdsat"] == pytest.approx(0.1, rel=1e-3)
    assert params["pass_lambda"] == pytest.approx(0.6, rel=1e-3)


def test_pass_matched_at_the_operating_point():
    off = dict(PASS, pass_k=0.1, pass_vt=0.86)
    current = float(fit.pass_current(PASS, 0.92, 0.25))
    gm, gds = fit.pass_slopes(PASS, 0.92, 0.25)
    matched = dict(off, **fit.match_pass(off, 0.92, 0.25, current, gm, 2 * gds))
    assert float(fit.pass_current(matched, 0.92, 0.25)) == pytest.approx(current, rel=1e-4)
    assert fit.pass_slopes(matched, 0.92, 0.25)[0] == pytest.approx(gm, rel=1e-3)
    assert fit.pass_slopes(matched, 0.92, 0.25)[1] == pytest.approx(2 * gds, rel=1e-3)


def test_pass_law_error_is_the_worst_point():
    vsg = np.linspace(0.8, 1.0, 41)
    current = fit.pass_current(PASS, vsg, 0.25)
    for first, second in ((1.1, 0.95), (0.95, 1.1)):
        bumped = current.copy()
        bumped[10] *= first
        bumped[30] *= second
        error = fit.law_error_pct(PASS, vsg, bumped, 0.25, low=0, high=1)
        assert error == pytest.approx(100 * (1 - 1 / 1.1), rel=1e-6)


def test_pass_law_error_outside_the_range_fails():
    with pytest.raises(fit.FitError, match="no sweep point"):
        fit.law_error_pct(PASS, np.array([0.5]), np.array([1e-9]), 0.25)


def test_pass_output_conductance_out_of_reach_fails():
    current = float(fit.pass_current(PASS, 0.92, 0.25))
    gm, _ = fit.pass_slopes(PASS, 0.92, 0.25)
    with pytest.raises(fit.FitError, match="lambda"):
        fit.match_pass(PASS, 0.92, 0.25, current, gm, -1.0)


def test_pass_sweep_too_short_fails():
    with pytest.raises(fit.FitError, match="fewer than 8"):
        fit.fit_pass_vsg(np.array([0.9, 1.0]), np.array([1e-3, 2e-3]), 1.0)


# -------------------------------------------------------- transconductance
def test_transconductance_law_recovered():
    tails = np.array([0.16e-6, 0.3e-6, 2e-6, 17.8e-6])
    v_eff = 1.35 * fit.thermal_voltage(85) * (1 + np.sqrt(1 + tails / 9e-6)) / 2
    params = fit.fit_transconductance(tails, tails / (2 * v_eff), 85)
    assert params["amp_slope"] == pytest.approx(1.35, rel=1e-6)
    assert params["amp_ispec"] == pytest.approx(9e-6, rel=1e-6)
    assert params["amp_fit_error_pct"] < 1e-4


@pytest.mark.parametrize("index", [1, 2])
def test_transconductance_error_is_the_worst_middle_point(index):
    tails = np.array([0.16e-6, 0.3e-6, 2e-6, 17.8e-6])
    v_eff = 1.35 * fit.thermal_voltage(27) * (1 + np.sqrt(1 + tails / 9e-6)) / 2
    gm = tails / (2 * v_eff)
    gm[index] *= 2
    error = fit.fit_transconductance(tails, gm, 27)["amp_fit_error_pct"]
    assert error == pytest.approx(100, rel=1e-3)


@pytest.mark.parametrize("first, second", [(2.0, 0.8), (0.8, 2.0)])
def test_transconductance_law_error_in_both_orders(first, second):
    params = {"amp_slope": 1.35, "amp_ispec": 9e-6}
    tails = [0.2e-6, 2e-6, 17e-6]
    gm = [tail / (2 * fit.effective_voltage(params, tail, 27)) for tail in tails]
    gm[0] *= first
    gm[2] *= second
    assert fit.transconductance_error_pct(params, tails, gm, 27) == pytest.approx(100)


def test_transconductance_with_falling_tails_fails():
    with pytest.raises(fit.FitError, match="rise"):
        fit.fit_transconductance([2e-6, 1e-6], [1e-5, 2e-5], 27)


def test_transconductance_with_negative_gm_fails():
    with pytest.raises(fit.FitError, match="positive"):
        fit.fit_transconductance([1e-6, 2e-6], [1e-5, -2e-5], 27)


# ------------------------------------------------------- amplifier output
def balanced_point(params, temp):
    # fb where the amplifier's current into the gate is zero
    point = {"vin": 1.745, "gate": 0.826, "vout": 1.4967, "vref": 0.9}
    low, high = 0.85, 0.95
    for _ in range(80):
        point["fb"] = (low + high) / 2
        if fit.amplifier_current(params, point, temp) < 0:
            low = point["fb"]
        else:
            high = point["fb"]
    return point


def measured(params, point, temp):
    slopes = fit.pin_slopes(params, point, temp)
    return {net: complex(slopes[net]) for net in ("gate", "vout", "vin")}, -slopes["fb"]


def test_output_fit_recovers_the_amplifier():
    params = amplifier()
    point = balanced_point(params, 85)
    y, gm = measured(params, point, 85)
    start = dict(params, amp_va=3, mirror_beta=4e-4, amp_ispec=3e-6, mirror_vt=0.3, amp_va_vss=10)
    omega = 2 * math.pi * 5e4
    tail = params["tail_floor"] + float(fit.pass_current(
        params, point["vin"] - point["gate"], point["vin"] - point["vout"])) / params["sensor_ratio"]
    share = fit.logistic((point["fb"] - point["vref"]) / fit.effective_voltage(params, tail, 85))
    result = fit.fit_output(start, point, y, complex(gm, -gm * share * omega * 2e-8), 85, omega)
    assert result["amp_va"] == pytest.approx(7.5, rel=1e-3)
    assert result["mirror_beta"] == pytest.approx(1.2e-4, rel=1e-3)
    assert result["amp_ispec"] == pytest.approx(9e-6, rel=1e-3)
    assert result["amp_va_vss"] == pytest.approx(60, rel=1e-2)
    assert result["mirror_vt"] == pytest.approx(0.5, abs=1e-3)
    assert result["mirror_tau"] == pytest.approx(2e-8, rel=2e-2)


def test_output_fit_with_the_wrong_sign_of_gm_fails():
    params = amplifier()
    point = balanced_point(params, 85)
    y, gm = measured(params, point, 85)
    with pytest.raises(fit.FitError):
        fit.fit_output(params, point, y, complex(-gm, 0), 85, 3e5)


def test_buffer_idle_currents_cancel_without_skew():
    params = amplifier()
    point = balanced_point(params, 27)
    plain = dict(params, amp_va=1e12)
    heavy = dict(plain, buf_floor=2e-6, buf_share=1.0)
    assert fit.amplifier_current(heavy, point, 27) == pytest.approx(
        fit.amplifier_current(plain, point, 27), abs=1e-15)


# ---------------------------------------------------- compensation buffers
OMEGA = 2 * np.pi * np.logspace(4, 6.5, 26)


def conveyed(size, tau, conductance, direct):
    return (conductance - 1j * OMEGA * direct
            - 1j * OMEGA * size / (1 + 1j * OMEGA * tau))


def test_single_pole_recovered_behind_a_known_coupling():
    y = conveyed(2e-12, 4e-7, 4e-8, 3e-12)
    pole = fit.fit_single_pole(OMEGA, y, 3e-12)
    assert pole["size"] == pytest.approx(2e-12, rel=1e-4)
    assert pole["tau"] == pytest.approx(4e-7, rel=1e-4)
    assert pole["conductance"] == pytest.approx(4e-8, rel=1e-3)


def test_single_pole_recovered_with_its_coupling():
    y = conveyed(3.5e-12, 6e-7, -1e-7, -0.2e-12)
    pole = fit.fit_single_pole(OMEGA, y)
    assert pole["size"] == pytest.approx(3.5e-12, rel=1e-4)
    assert pole["tau"] == pytest.approx(6e-7, rel=1e-4)
    assert pole["direct"] == pytest.approx(-0.2e-12, rel=1e-3)


def test_two_poles_fail_the_single_pole_fit():
    y = (-1j * OMEGA * 2e-12 / (1 + 1j * OMEGA * 4e-7)
         - 1j * OMEGA * 2e-12 / (1 + 1j * OMEGA * 4e-9) ** 3)
    with pytest.raises(fit.FitError, match="within"):
        fit.fit_single_pole(OMEGA[-8:] * 30, y[-8:], 0.0)


def test_buffer_conductance_in_weak_inversion():
    g = fit.buffer_conductance(1e-13, 1.4, 1e-5, 27)
    assert g == pytest.approx(2.4 * 1e-13 / (1.4 * fit.thermal_voltage(27)), rel=1e-3)


def test_buffer_law_recovered():
    i_sense = np.array([0.04e-6, 0.22e-6, 2e-6, 17.5e-6])
    i_buf = 0.17e-6 + 0.23 * i_sense
    tau = 4.5e-12 / fit.buffer_conductance(i_buf, 1.4, 8e-6, 27)
    law = fit.fit_buffer_law(i_sense, tau, 0.23, 1.4, 27, 3e-12)
    assert law["buf_floor"] == pytest.approx(0.17e-6, rel=1e-3)
    assert law["buf_ispec"] == pytest.approx(8e-6, rel=1e-2)
    assert law["buffer_capacitance"] == pytest.approx(4.5e-12, rel=1e-3)


def test_buffer_law_holds_at_least_its_coupling_capacitor():
    i_sense = np.array([0.03e-6, 0.22e-6, 2e-6, 17.6e-6])
    i_buf = 0.11e-6 + 0.0625 * i_sense
    tau = 2.8e-12 / fit.buffer_conductance(i_buf, 1.37, 0.4e-6, 85)
    law = fit.fit_buffer_law(i_sense, tau * 1.2, 0.0625, 1.37, 85, 3.8e-12)
    assert law["buffer_capacitance"] >= 3.8e-12


def test_buffer_law_with_a_rising_time_constant_fails():
    with pytest.raises(fit.FitError, match="misses"):
        fit.fit_buffer_law([0.04e-6, 2e-6, 17.5e-6], [1e-7, 4e-7, 2e-6], 0.23, 1.4, 27, 3e-12)


def test_buffer_share_from_the_supply_slope():
    i_sense = np.array([0.04e-6, 0.22e-6, 2e-6, 17.5e-6])
    rest = 5e-6 + (5 + fit.SHARE_BRANCH) * 0.23 * i_sense
    assert fit.fit_buffer_share(i_sense, rest) == pytest.approx(0.23)


def test_buffer_share_out_of_range_fails():
    with pytest.raises(fit.FitError, match="share"):
        fit.fit_buffer_share([1e-6, 2e-6], [5e-6, 4e-6])
