import math
from pathlib import Path

import numpy as np
import pytest
import skrf

from lna_model import GRID, SPOT, ModelError
from lna_model.blocks import (
    TERMINATIONS, read_network, read_noise_factors, read_third_order, read_two_tone, source_impedance,
)
from lna_model.chain import Block, Chain

CASES = Path(__file__).resolve().parent / "cases"
AMPLIFIER = CASES / "model_amplifier.s2p"
FOUR_K_T0 = 4 * 1.380649e-23 * 290


# S-PARAMETERS

def test_read_network_on_the_grid():
    net = read_network(AMPLIFIER, GRID)
    assert net.f == pytest.approx(GRID, abs=1.0)
    assert net.s[:, 0, 0].real == pytest.approx(0.30 + 0.01 * np.arange(15), abs=1e-9)
    assert net.s[7] == pytest.approx(np.array([[0.37, 0.05], [4.0, 0.2]]), abs=1e-9)


def test_read_network_on_some_points():
    net = read_network(AMPLIFIER, [5.2e9, 5.5e9])
    assert net.s[:, 0, 0] == pytest.approx([0.31, 0.37], abs=1e-9)


def test_read_network_port_order_through_ngspice(ngspice):
    # 50 ohm across each port and 0.16 S from port 1 to port 2, so both ports are matched
    # and S21 = 2 * 0.16 * (50 || 50) / 2 = 4, S12 = 0
    deck = """* port order of wrs2p
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 0 portnum 2 z0 50
r1 in 0 50
r2 out 0 50
g1 out 0 in 0 -0.16
.csparam Rbase=50
.control
sp lin 15 5.15e9 5.85e9
wrs2p block.s2p
.endc
.end
"""
    net = read_network(ngspice(deck) / "block.s2p", GRID)
    assert net.s[7] == pytest.approx(np.array([[0, 0], [4, 0]]), abs=1e-5)
    assert Chain([Block("block", net)]).s21_db(SPOT) == pytest.approx(20 * math.log10(4), abs=1e-4)


def test_missing_network(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*nothing.s2p"):
        read_network(tmp_path / "nothing.s2p", GRID)


def test_network_without_option_line(tmp_path):
    path = tmp_path / "block.s2p"
    path.write_text("".join(line for line in AMPLIFIER.read_text().splitlines(True) if not line.startswith("#")))
    with pytest.raises(ModelError, match=r"block.s2p: no option line"):
        read_network(path, GRID)


def test_network_of_three_ports(tmp_path):
    net = skrf.Network(frequency=skrf.Frequency.from_f(GRID, unit="hz"), s=np.zeros((15, 3, 3)), z0=50)
    net.write_touchstone("block", dir=str(tmp_path))
    with pytest.raises(ModelError, match=r"block.s3p: 3 ports, expected 2"):
        read_network(tmp_path / "block.s3p", GRID)


def test_network_missing_a_point(tmp_path):
    path = tmp_path / "block.s2p"
    path.write_text("".join(line for line in AMPLIFIER.read_text().splitlines(True) if "5.500000e+09" not in line))
    with pytest.raises(ModelError, match=r"block.s2p: no point at 5.5 GHz"):
        read_network(path, GRID)


def test_network_off_the_grid():
    with pytest.raises(ModelError, match="no point at 5.525 GHz"):
        read_network(AMPLIFIER, [5.525e9])


# SOURCE TERMINATIONS

def test_source_impedance():
    omega = 2 * math.pi * SPOT
    assert source_impedance(SPOT, 15.0, 0.0, math.inf) == 15.0
    assert source_impedance(SPOT, 50.0, 1.45e-9, math.inf) == pytest.approx(50 + 1j * omega * 1.45e-9, rel=1e-12)
    assert source_impedance(SPOT, 50.0, 0.0, 0.58e-12) == pytest.approx(50 - 1j / (omega * 0.58e-12), rel=1e-12)
    assert source_impedance(GRID, 50.0, 1e-9, 1e-12).shape == GRID.shape


def test_terminations_around_fifty_ohm():
    sources = np.array([source_impedance(SPOT, *termination) for termination in TERMINATIONS])
    assert len(TERMINATIONS) == 5
    assert sources[0] == 50
    assert sources.real == pytest.approx([50, 15, 150, 50, 50])
    assert sources.imag == pytest.approx([0, 0, 0, 50, -50], abs=0.5)


# NOISE TABLES

def inoise_for(factor, resistance):
    return np.sqrt(FOUR_K_T0 * resistance * (np.asarray(factor, dtype=float) - 1))


@pytest.mark.parametrize("z_source", [50, 15, 50 + 50j, 150 - 20j])
def test_noise_factor_from_table(write_wrdata, z_source):
    factors = np.linspace(1.5, 2.9, 15)
    path = write_wrdata({"frequency": GRID, "inoise_spectrum": inoise_for(factors, np.real(z_source))})
    assert read_noise_factors(path, GRID, z_source) == pytest.approx(factors, rel=1e-7)


def test_noise_factor_with_source_per_point(write_wrdata):
    sources = source_impedance(GRID, 15.0, 1e-9, 1e-12)
    path = write_wrdata({"frequency": GRID, "inoise_spectrum": inoise_for(np.full(15, 2.0), 15.0)})
    assert read_noise_factors(path, GRID, sources) == pytest.approx(np.full(15, 2.0), rel=1e-7)


def test_noise_table_on_a_wider_sweep(write_wrdata):
    freq = np.linspace(5.0, 6.0, 21) * 1e9
    path = write_wrdata({"frequency": freq, "inoise_spectrum": inoise_for(1 + freq / 1e10, 50.0)})
    assert read_noise_factors(path, [5.5e9], 50.0) == pytest.approx([1.55], rel=1e-7)


def test_missing_noise_table(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*noise_3.dat"):
        read_noise_factors(tmp_path / "noise_3.dat", GRID, 50.0)


def test_noise_table_with_a_word(tmp_path):
    path = tmp_path / "noise.dat"
    path.write_text(" frequency inoise_spectrum\n 5.5e9 1e-9\n 5.55e9 nan?\n")
    with pytest.raises(ModelError, match=r"noise.dat, line 3: a field is not a number"):
        read_noise_factors(path, [5.5e9], 50.0)


def test_noise_table_without_inoise(write_wrdata):
    path = write_wrdata({"frequency": GRID, "onoise_spectrum": np.full(15, 1e-9)})
    with pytest.raises(ModelError, match="no column inoise_spectrum"):
        read_noise_factors(path, GRID, 50.0)


@pytest.mark.parametrize("value", [0.0, -1e-9])
def test_noise_table_with_inoise_not_positive(write_wrdata, value):
    inoise = np.full(15, 1e-9)
    inoise[4] = value
    path = write_wrdata({"frequency": GRID, "inoise_spectrum": inoise})
    with pytest.raises(ModelError, match="inoise_spectrum is zero or negative"):
        read_noise_factors(path, GRID, 50.0)


def test_noise_table_missing_a_point(write_wrdata):
    path = write_wrdata({"frequency": np.delete(GRID, 7), "inoise_spectrum": np.full(14, 1e-9)})
    with pytest.raises(ModelError, match="table.dat: no point at 5.5 GHz"):
        read_noise_factors(path, GRID, 50.0)


def test_noise_table_with_no_source_resistance(write_wrdata):
    path = write_wrdata({"frequency": GRID, "inoise_spectrum": np.full(15, 1e-9)})
    with pytest.raises(ModelError, match="source resistance is zero or negative"):
        read_noise_factors(path, GRID, 50j)


# TWO-TONE RECORDS

STEP = 2e-12
F1, F2 = 5.45e9, 5.55e9
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (-41 / 10))  # peak EMF of each tone at -41 dBm available


def two_tone(gain_db=10.0, im3_dbc=-50.0):
    """A block of gain_db whose IM3 lies im3_dbc below each tone: IIP3 = -41 - im3_dbc / 2 dBm."""
    t = STEP * np.arange(round(26e-9 / STEP) + 1)
    out = EMF / 2 * 10 ** (gain_db / 20)
    im3 = out * 10 ** (im3_dbc / 20)
    return {
        "time": t,
        "v(out)": out * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t + 1.0))
        + im3 * (np.sin(2 * np.pi * (2 * F1 - F2) * t) + np.sin(2 * np.pi * (2 * F2 - F1) * t)),
        "v(src)": EMF * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t + 0.4)),
    }


def test_two_tone_intercept(write_wrdata):
    iip3_dbm, gain_db = read_two_tone(write_wrdata(two_tone(gain_db=10.0, im3_dbc=-50.0)))
    assert iip3_dbm == pytest.approx(-16.0, abs=1e-6)
    assert gain_db == pytest.approx(10.0, abs=1e-6)


def test_two_tone_without_output(write_wrdata):
    record = two_tone()
    record["v(rfout)"] = record.pop("v(out)")
    with pytest.raises(ModelError, match=r"table.dat: no column v\(out\)"):
        read_two_tone(write_wrdata(record))


def test_two_tone_with_a_silent_output(write_wrdata):
    record = two_tone()
    record["v(out)"] = np.full(record["time"].shape, 1.2)
    with pytest.raises(ModelError, match=r"table.dat: no fundamental tones in v\(out\)"):
        read_two_tone(write_wrdata(record))


def test_missing_two_tone_record(tmp_path):
    with pytest.raises(ModelError, match="cannot read .*two_tone.dat"):
        read_two_tone(tmp_path / "two_tone.dat")


def cubic(gain, k3, phase=0.4):
    """A matched block v_out = gain v_in + k3 v_in^3, v_in half the EMF: c = 3/4 k3 Z0 on both sides."""
    record = two_tone()
    t = record["time"]
    v_in = EMF / 2 * (np.sin(2 * np.pi * F1 * t) + np.sin(2 * np.pi * F2 * t + phase))
    record["v(src)"] = 2 * v_in
    record["v(out)"] = gain * v_in + k3 * v_in**3
    return record


@pytest.mark.parametrize("k3", [-2.0, 2.0])
def test_third_order_of_a_cubic(write_wrdata, k3):
    lower, upper = read_third_order(write_wrdata(cubic(10.0, k3)))
    assert lower == pytest.approx(0.75 * k3 * 50, rel=1e-4)
    assert upper == pytest.approx(0.75 * k3 * 50, rel=1e-4)


def test_third_order_agrees_with_the_intercept(write_wrdata):
    # |S21| / (2 |c|) = 10 / 150 W per tone
    path = write_wrdata(cubic(10.0, -2.0))
    lower, _ = read_third_order(path)
    iip3_dbm, _ = read_two_tone(path)
    assert 10 * math.log10(10 / (2 * abs(lower)) * 1e3) == pytest.approx(iip3_dbm, abs=0.01)
    assert iip3_dbm == pytest.approx(10 * math.log10(10 / 150 * 1e3), abs=0.01)


def test_third_order_without_output(write_wrdata):
    record = cubic(10.0, -2.0)
    record.pop("v(out)")
    with pytest.raises(ModelError, match=r"no column v\(out\)"):
        read_third_order(write_wrdata(record))
