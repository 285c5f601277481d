import math

import numpy as np
import pytest

from lna_model import GRID, ModelError
from lna_model.blocks import TERMINATIONS, source_impedance
from lna_model.cascade import (
    available_gain, db10, dbm_to_w, fit_noise_parameters, friis, iip3_cascade, noise_factor, output_reflection,
    w_to_dbm,
)

# Fmin 1.4, Rn 20 ohm, Zopt 30 + j20 ohm
FMIN, RN, Y_OPT = 1.4, 20.0, 1 / (30 + 20j)
SOURCES = np.array([50, 15, 150, 50 + 50j, 50 - 50j])


# FRIIS

def test_three_stage_friis():
    assert friis([2, 4, 8], [10, 20, 5]) == pytest.approx(2 + 3 / 10 + 7 / 200, rel=1e-12)


def test_last_gain_is_not_used():
    assert friis([2, 4], [10, 1e-3]) == friis([2, 4], [10, 1e3])


def test_stage_order_matters():
    assert friis([4, 2], [20, 10]) == pytest.approx(4 + 1 / 20, rel=1e-12)
    assert friis([2, 4], [10, 20]) == pytest.approx(2 + 3 / 10, rel=1e-12)


def test_friis_per_point():
    got = friis([np.array([2.0, 3.0]), np.array([11.0, 21.0])], [np.array([10.0, 20.0]), np.ones(2)])
    assert got == pytest.approx([3.0, 4.0], rel=1e-12)


@pytest.mark.parametrize(
    "factors, gains, message",
    [
        ([2, 4], [10], "2 noise factors but 1 gains"),
        ([], [], "no stages"),
        ([2, 0.9], [10, 10], "stage 2: noise factor below 1"),
        ([2, 4], [0, 10], "stage 1: available gain not positive"),
        ([2, 4], [-3, 10], "stage 1: available gain not positive"),
    ],
)
def test_friis_refuses(factors, gains, message):
    with pytest.raises(ModelError, match=message):
        friis(factors, gains)


# NOISE PARAMETERS

def test_noise_factor_at_optimum_and_away():
    assert noise_factor(FMIN, RN, Y_OPT, Y_OPT) == pytest.approx(FMIN, rel=1e-12)
    # 50 ohm against Yopt = 0.02307692 - j0.01538462 S
    expected = FMIN + RN / 0.02 * abs(0.02 - Y_OPT) ** 2
    assert noise_factor(FMIN, RN, Y_OPT, 0.02) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(1.4 + 1000 * (0.00307692**2 + 0.01538462**2), rel=1e-6)


def test_fit_recovers_parameters():
    factors = noise_factor(FMIN, RN, Y_OPT, 1 / SOURCES)
    fmin, rn, y_opt = fit_noise_parameters(SOURCES, factors)
    assert fmin == pytest.approx(FMIN, rel=1e-9)
    assert rn == pytest.approx(RN, rel=1e-9)
    assert 1 / y_opt == pytest.approx(30 + 20j, rel=1e-9)


def test_fit_per_point():
    fmins = np.array([1.2, 1.5, 2.0])
    rns = np.array([10.0, 20.0, 40.0])
    y_opts = 1 / np.array([20 - 10j, 50, 100 + 60j])
    sources = np.tile(SOURCES[:, None], (1, 3))
    factors = noise_factor(fmins, rns, y_opts, 1 / sources)
    fmin, rn, y_opt = fit_noise_parameters(sources, factors)
    assert fmin == pytest.approx(fmins, rel=1e-9)
    assert rn == pytest.approx(rns, rel=1e-9)
    assert y_opt == pytest.approx(y_opts, rel=1e-9)


@pytest.mark.parametrize("r_opt", [5, 15, 50, 150, 500])
@pytest.mark.parametrize("q_opt", [-1, 0, 1])
def test_terminations_hold_the_fit_across_the_band(r_opt, q_opt):
    # each F off by up to 1e-7, ten times the rounding of the noise tables
    z_opt = r_opt * (1 + 1j * q_opt)
    sources = np.array([source_impedance(GRID, *termination) for termination in TERMINATIONS])
    factors = noise_factor(1.5, 30.0, 1 / z_opt, 1 / sources)
    error = 1e-7 * np.cos(np.arange(factors.size)).reshape(factors.shape)
    fmin, rn, y_opt = fit_noise_parameters(sources, factors * (1 + error))
    assert fmin == pytest.approx(1.5, abs=1e-4)
    assert rn == pytest.approx(30.0, rel=1e-4)
    assert np.abs(y_opt * z_opt - 1) == pytest.approx(0, abs=1e-4)


def test_fit_needs_four_terminations():
    factors = noise_factor(FMIN, RN, Y_OPT, 1 / SOURCES[:3])
    with pytest.raises(ModelError, match="3 source terminations, the noise fit needs at least 4"):
        fit_noise_parameters(SOURCES[:3], factors)


def test_fit_refuses_real_terminations_only():
    sources = np.array([15, 30, 50, 100, 150])
    with pytest.raises(ModelError, match="singular"):
        fit_noise_parameters(sources, noise_factor(FMIN, RN, Y_OPT, 1 / sources))


def test_fit_refuses_repeated_terminations():
    sources = np.array([50, 50, 50 + 50j, 50 + 50j, 15])
    with pytest.raises(ModelError, match="singular"):
        fit_noise_parameters(sources, noise_factor(FMIN, RN, Y_OPT, 1 / sources))


def test_fit_refuses_factors_of_no_two_port():
    factors = noise_factor(FMIN, RN, Y_OPT, 1 / SOURCES)
    factors[3] *= 1.05
    with pytest.raises(ModelError, match="not those of one noisy 2-port"):
        fit_noise_parameters(SOURCES, factors)


def test_fit_refuses_terminations_in_another_order():
    factors = noise_factor(FMIN, RN, Y_OPT, 1 / SOURCES)
    with pytest.raises(ModelError, match="not those of one noisy 2-port"):
        fit_noise_parameters(SOURCES, factors[[0, 2, 1, 3, 4]])


def test_swapped_reactive_terminations_conjugate_yopt():
    # the one mix-up the fit cannot see, since the table is symmetric about the real axis
    factors = noise_factor(FMIN, RN, Y_OPT, 1 / SOURCES)
    fmin, rn, y_opt = fit_noise_parameters(SOURCES, factors[[0, 1, 2, 4, 3]])
    assert (fmin, rn) == pytest.approx((FMIN, RN), rel=1e-9)
    assert 1 / y_opt == pytest.approx(30 - 20j, rel=1e-9)


def test_fit_refuses_fmin_below_one():
    # the same Rn and Yopt with Fmin 0.9, which no 2-port has
    with pytest.raises(ModelError, match="Fmin = 0.9"):
        fit_noise_parameters(SOURCES, noise_factor(0.9, RN, Y_OPT, 1 / SOURCES))


def test_fit_refuses_negative_rn():
    with pytest.raises(ModelError, match="Rn = -20"):
        fit_noise_parameters(SOURCES, noise_factor(3.0, -RN, Y_OPT, 1 / SOURCES))


def test_fit_refuses_shapes_that_differ():
    with pytest.raises(ModelError, match="shape"):
        fit_noise_parameters(SOURCES, np.full(4, 2.0))


# TWO-PORTS

# unilateral amplifier, S11 0.5, S21 4, S22 0.2
UNILATERAL = np.array([[0.5, 0], [4, 0.2]])
# S11 0.5, S21 4, S12 0.05, S22 0.2
AMPLIFIER = np.array([[0.5, 0.05], [4, 0.2]])


def test_available_gain_of_a_unilateral_amplifier():
    # matched source: |S21|^2 / (1 - |S22|^2)
    assert available_gain(UNILATERAL, 0) == pytest.approx(16 / 0.96, rel=1e-12)
    # source 0.5 conjugate to S11: |S21|^2 / (1 - |S11|^2) / (1 - |S22|^2)
    assert available_gain(UNILATERAL, 0.5) == pytest.approx(16 / 0.75 / 0.96, rel=1e-12)


def test_output_reflection_and_available_gain_with_feedback():
    # source -0.5: 1 - S11 Gs = 1.25, Gout = 0.2 + 0.05 * 4 * (-0.5) / 1.25 = 0.12
    assert output_reflection(AMPLIFIER, -0.5) == pytest.approx(0.12, rel=1e-12)
    expected = 16 * 0.75 / (1.25**2 * (1 - 0.12**2))
    assert available_gain(AMPLIFIER, -0.5) == pytest.approx(expected, rel=1e-12)


def test_swapped_ports_change_the_gain():
    swapped = AMPLIFIER[::-1, ::-1]
    assert available_gain(swapped, 0) == pytest.approx(0.05**2 / (1 - 0.25), rel=1e-12)
    assert output_reflection(swapped, 0) == pytest.approx(0.5, rel=1e-12)


def test_two_ports_per_point():
    s = np.stack([UNILATERAL, AMPLIFIER])
    assert output_reflection(s, -0.5) == pytest.approx([0.2, 0.12], rel=1e-12)


# INTERCEPTS

def test_intercept_of_two_stages():
    # 0 dBm, then 10 dB ahead of a 10 dBm stage: 1 / IIP3 = 1 + 10 / 10 per mW
    got = iip3_cascade(dbm_to_w([0.0, 10.0]), [1.0, 10.0])
    assert w_to_dbm(got) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_intercept_stages_in_both_orders():
    # 10 dBm, then 10 dB ahead of a 0 dBm stage: 1 / IIP3 = 0.1 + 10 per mW
    got = iip3_cascade(dbm_to_w([10.0, 0.0]), [1.0, 10.0])
    assert w_to_dbm(got) == pytest.approx(-10 * math.log10(10.1), abs=1e-9)


def test_linear_stage_adds_nothing():
    got = iip3_cascade([1e-3, math.inf, 1e-2], [1.0, 10.0, 10.0])
    assert w_to_dbm(got) == pytest.approx(-10 * math.log10(2), abs=1e-9)


def test_linear_chain_has_no_intercept():
    assert iip3_cascade([math.inf, math.inf], [1.0, 3.0]) == math.inf


@pytest.mark.parametrize(
    "intercepts, gains, message",
    [
        ([1e-3], [1.0, 2.0], "1 intercepts but 2 gains"),
        ([1e-3, 0.0], [1.0, 2.0], "stage 2: intercept not positive"),
        ([1e-3, math.nan], [1.0, 2.0], "stage 2: intercept not positive"),
        ([1e-3, 1e-3], [1.0, 0.0], "stage 2: gain ahead not positive"),
    ],
)
def test_intercept_refuses(intercepts, gains, message):
    with pytest.raises(ModelError, match=message):
        iip3_cascade(intercepts, gains)


def test_decibel_helpers():
    assert db10(2.0) == pytest.approx(3.0103, abs=1e-4)
    assert dbm_to_w(30.0) == pytest.approx(1.0, rel=1e-12)
    assert w_to_dbm(1e-3) == pytest.approx(0.0, abs=1e-12)
