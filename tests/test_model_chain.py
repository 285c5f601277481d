import math

import numpy as np
import pytest
import skrf

from lna_model import GRID, SPOT, ModelError
from lna_model.chain import Block, Chain

FREQUENCY = skrf.Frequency.from_f(GRID, unit="hz")
K_T0 = 1.380649e-23 * 290


def network(s):
    return skrf.Network(frequency=FREQUENCY, s=np.tile(np.asarray(s, dtype=complex), (len(GRID), 1, 1)), z0=50)


def flat(fmin, rn, y_opt):
    return tuple(np.full(len(GRID), value) for value in (fmin, rn, y_opt))


def db(x):
    return 20 * math.log10(abs(x))


def attenuator(loss_db):
    """A matched pad at 290 K: F = L at 50 ohm, and F = 1 / Ga from any source, which gives
    Fmin = L, Yopt = 1/50 S and Rn = 50 (L - 1/L) / 4 ohm."""
    loss = 10 ** (loss_db / 10)
    s = 1 / math.sqrt(loss)
    return Block(f"pad {loss_db:g} dB", network([[0, s], [s, 0]]), flat(loss, 50 * (loss - 1 / loss) / 4, 1 / 50))


# S21 10, S12 0.1, S22 0.5, matched input
AMPLIFIER = [[0, 0.1], [10, 0.5]]
# a 25 ohm resistor to ground: S11 = S22 = -50 / (2 * 25 + 50) = -0.5, S21 = S12 = 0.5
SHUNT = [[-0.5, 0.5], [0.5, -0.5]]


# SMALL SIGNAL

def test_matched_pads():
    chain = Chain([attenuator(3), attenuator(6)])
    assert chain.s21_db(SPOT) == pytest.approx(-9.0, abs=1e-9)
    assert abs(chain.network.s[7, 0, 0]) < 1e-12
    assert chain.s11_db(SPOT) == -math.inf


def test_amplifier_into_shunt_resistor():
    # S21 = 10 * 0.5 / (1 - 0.5 * -0.5) = 4, S11 = 0.1 * 10 * -0.5 / 1.25 = -0.4
    chain = Chain([Block("amplifier", network(AMPLIFIER)), Block("shunt", network(SHUNT))])
    assert chain.network.s[7, 1, 0] == pytest.approx(4.0, rel=1e-12)
    assert chain.network.s[7, 0, 0] == pytest.approx(-0.4, rel=1e-12)
    assert chain.s21_db(SPOT) == pytest.approx(db(4), abs=1e-9)
    assert chain.s11_db(SPOT) == pytest.approx(db(0.4), abs=1e-9)


def test_amplifier_with_swapped_ports():
    # S21 = 0.1 * 0.5 / (1 - 0 * -0.5) = 0.05, S11 = 0.5 + 10 * 0.1 * -0.5 / 1 = 0
    swapped = network(AMPLIFIER).flipped()
    chain = Chain([Block("amplifier", swapped), Block("shunt", network(SHUNT))])
    assert chain.network.s[7, 1, 0] == pytest.approx(0.05, rel=1e-12)
    assert abs(chain.network.s[7, 0, 0]) < 1e-12


def test_frequency_off_the_grid():
    chain = Chain([attenuator(3)])
    with pytest.raises(ModelError, match="5.525 GHz is not a point"):
        chain.s21_db(5.525e9)


def test_blocks_on_other_frequencies():
    other = skrf.Network(frequency=skrf.Frequency.from_f(GRID + 1e6, unit="hz"), s=np.zeros((15, 2, 2)), z0=50)
    with pytest.raises(ModelError, match="block late: not on the frequencies of block pad 3 dB"):
        Chain([attenuator(3), Block("late", other)])


def test_no_blocks():
    with pytest.raises(ModelError, match="at least one block"):
        Chain([])


# NOISE

def test_matched_pads_noise():
    # F = L1 + (L2 - 1) L1 = L1 L2
    chain = Chain([attenuator(3), attenuator(6)])
    assert chain.noise_figure_db(SPOT) == pytest.approx(9.0, abs=1e-9)
    shares = chain.noise_shares(SPOT)
    assert shares["pad 3 dB"] == pytest.approx(10**0.3 - 1, rel=1e-9)
    assert shares["pad 6 dB"] == pytest.approx((10**0.6 - 1) * 10**0.3, rel=1e-9)


def test_pad_behind_amplifier():
    # a 20 dB matched amplifier of F 2 ahead of a 10 dB pad: F = 2 + 9 / 100,
    # and behind it: F = 10 + 1 * 10
    amplifier = Block("amplifier", network([[0, 0], [10, 0]]), flat(2.0, 10.0, 1 / 50))
    chain = Chain([amplifier, attenuator(10)])
    assert chain.noise_figure_db(SPOT) == pytest.approx(10 * math.log10(2.09), abs=1e-9)
    chain = Chain([attenuator(10), amplifier])
    assert chain.noise_figure_db(SPOT) == pytest.approx(10 * math.log10(20), abs=1e-9)


def noisy(block):
    """The block's network carrying its noise, for skrf's own cascade."""
    fmin, rn, y_opt = (value[0] for value in block.noise)
    net = block.network.copy()
    net.set_noise_a(FREQUENCY, nfmin_db=10 * math.log10(fmin), gamma_opt=(1 - 50 * y_opt) / (1 + 50 * y_opt), rn=rn)
    return net


def test_noisy_stage_behind_mismatched_stage_against_skrf():
    # skrf 2.3 cascades the noise correlation matrices of 2-ports, which needs no Friis
    first = Block("first", network([[0.3 + 0.2j, 0.05], [4 - 2j, 0.6 - 0.3j]]), flat(1.4, 20.0, 0.015 - 0.01j))
    second = Block("second", network([[0.2 - 0.4j, 0.1], [3 + 1j, 0.2]]), flat(2.5, 40.0, 0.03 + 0.01j))
    third = Block("third", network([[0.1, 0.02], [1.5, -0.4j]]), flat(3.0, 60.0, 0.01))
    chain = Chain([first, second, third])
    reference = noisy(first) ** noisy(second) ** noisy(third)
    assert chain.noise_figure_db(SPOT) == pytest.approx(10 * math.log10(reference.nf(50.0)[7]), abs=1e-9)
    # the second stage is driven from S22 of the first, not from 50 ohm
    ahead = chain.stage_gains_ahead(SPOT)
    assert ahead[1].source_reflection == pytest.approx(0.6 - 0.3j, rel=1e-12)
    shares = chain.noise_shares(SPOT)
    assert 1 + sum(shares.values()) == pytest.approx(reference.nf(50.0)[7], rel=1e-9)


def test_noise_needs_every_block():
    chain = Chain([attenuator(3), Block("load", network(SHUNT))])
    with pytest.raises(ModelError, match="block load has no noise parameters"):
        chain.noise_figure_db(SPOT)


# INTERCEPT

def matched(gain_db, iip3_dbm=math.inf, name="stage"):
    return Block(name, network([[0, 0], [10 ** (gain_db / 20), 0]]), iip3_dbm=iip3_dbm)


def test_two_stage_intercept():
    # 1 / IIP3 = 1 + 10 / 10 per mW
    chain = Chain([matched(10, 0.0, "first"), matched(10, 10.0, "second")])
    assert chain.iip3_in_phase_dbm(SPOT) == pytest.approx(-10 * math.log10(2), abs=1e-9)
    assert chain.iip3_shares(SPOT) == pytest.approx({"first": 1e3, "second": 1e3}, rel=1e-9)


def test_two_stage_intercept_in_the_other_order():
    # 1 / IIP3 = 0.1 + 10 per mW
    chain = Chain([matched(10, 10.0, "first"), matched(10, 0.0, "second")])
    assert chain.iip3_in_phase_dbm(SPOT) == pytest.approx(-10 * math.log10(10.1), abs=1e-9)


def test_linear_pad_adds_nothing_but_its_loss():
    # 1 / IIP3 = 1 + 10 / 10^0.3 / 10 per mW
    chain = Chain([matched(10, 0.0, "first"), attenuator(3), matched(10, 10.0, "second")])
    assert chain.iip3_in_phase_dbm(SPOT) == pytest.approx(-10 * math.log10(1 + 10**-0.3), abs=1e-9)
    assert chain.iip3_shares(SPOT)["pad 3 dB"] == 0.0


def test_intercept_through_mismatch():
    # the shunt 25 ohm sees |S21|^2 / |1 - S22 S11|^2 = 100 / 1.25^2 = 64 ahead of it,
    # and the last stage |4|^2 = 16 (the matched stage reflects nothing)
    # 1 / IIP3 = 1 + 16 / 10 per mW
    amplifier = Block("amplifier", network([[0, 0], [10, 0.5]]), iip3_dbm=0.0)
    chain = Chain([amplifier, Block("shunt", network(SHUNT)), matched(6, 10.0, "last")])
    gains = [ahead.incident_gain for ahead in chain.stage_gains_ahead(SPOT)]
    assert gains == pytest.approx([1.0, 64.0, 16.0], rel=1e-9)
    assert chain.iip3_in_phase_dbm(SPOT) == pytest.approx(-10 * math.log10(2.6), abs=1e-9)


def test_linear_chain_intercept():
    assert Chain([attenuator(3), attenuator(6)]).iip3_in_phase_dbm(SPOT) == math.inf


# INTERCEPT WITH PHASE

def cubic_stage(gain, iip3_dbm, sign=1, name="stage"):
    """A matched stage whose coefficient gives iip3_dbm alone: |c| = gain / (2 IIP3)."""
    c = sign * gain / (2 * 10 ** (iip3_dbm / 10) / 1e3)
    return Block(name, network([[0, 0], [gain, 0]]), third_order=(c, c))


def test_one_stage_keeps_its_intercept():
    assert Chain([cubic_stage(3.0, 5.0)]).iip3_dbm(SPOT) == pytest.approx(5.0, abs=1e-9)


def test_products_in_phase_give_the_usual_cascade():
    # 1 / IIP3 = 1 + 10 / 10 per mW, as the in-phase cascade
    chain = Chain([cubic_stage(10**0.5, 0.0, name="first"), cubic_stage(10**0.5, 10.0, name="second")])
    assert chain.iip3_dbm(SPOT) == pytest.approx(-10 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_products_in_opposition_cancel_in_part(order):
    # 1 / IIP3 = |1 - 10 / 20| per mW, whichever stage carries the opposite sign
    stages = [cubic_stage(10**0.5, 0.0, order, "first"), cubic_stage(10**0.5, 10 * math.log10(20), -order, "second")]
    assert Chain(stages).iip3_dbm(SPOT) == pytest.approx(-10 * math.log10(0.5), abs=1e-9)


def test_product_through_a_mismatched_load():
    # amplifier S21 10, S22 0.5, into the shunt 25 ohm (S11 -0.5): its product reaches the load
    # through 0.5 / (1 + 0.25), and the chain's S21 is 10 x 0.5 / 1.25 = 4, so IIP3 = 4 / (2 x 0.4 |c|)
    c = 1.0
    amplifier = Block("amplifier", network([[0, 0], [10, 0.5]]), third_order=(c, c))
    chain = Chain([amplifier, Block("shunt", network(SHUNT))])
    assert chain.iip3_dbm(SPOT) == pytest.approx(10 * math.log10(4 / (2 * 0.4 * c) * 1e3), abs=1e-9)


def test_linear_chain_has_no_product():
    assert Chain([attenuator(3), attenuator(6)]).iip3_dbm(SPOT) == math.inf
