import math
from pathlib import Path

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.detector_law import amplitude, law_figures, measure, read_law, rise, thermal_voltage

CASES = Path(__file__).parent / "cases"

# Modified Bessel function I0 at 1 and 2, from the tables
I0_OF_1 = 1.2660658777520082
I0_OF_2 = 2.2795853023360673


# THERMAL VOLTAGE

@pytest.mark.parametrize("temp_c, expected", [(27, 0.0258649), (-40, 0.0200913), (85, 0.0308630)])
def test_thermal_voltage(temp_c, expected):
    assert thermal_voltage(temp_c) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("temp_c", [-273.15, -300.0, math.nan, math.inf])
def test_impossible_temperature_fails(temp_c):
    with pytest.raises(MeasureError, match="not a temperature"):
        thermal_voltage(temp_c)


# KNOWN RISES

@pytest.mark.parametrize("temp_c", [-40, 27, 85])
@pytest.mark.parametrize("x, i0", [(1.0, I0_OF_1), (2.0, I0_OF_2)])
def test_rise_against_table(temp_c, x, i0):
    vt = thermal_voltage(temp_c)
    assert rise(x * vt, temp_c) == pytest.approx(vt * math.log(i0), rel=1e-9)


def test_rise_is_square_law_when_small():
    vt = thermal_voltage(27)
    assert rise(1e-4, 27) == pytest.approx(1e-8 / (4 * vt), rel=1e-5)


def test_rise_is_linear_when_large():
    # ln I0(x) tends to x - ln(2 pi x) / 2
    vt = thermal_voltage(27)
    a = 2000 * vt
    assert rise(a, 27) == pytest.approx(a - vt * math.log(2 * math.pi * 2000) / 2, rel=1e-6)


def test_rise_ignores_the_sign_of_the_amplitude():
    assert rise(-0.03, 27) == rise(0.03, 27)


# INVERSION

@pytest.mark.parametrize("temp_c", [-40, 27, 85])
@pytest.mark.parametrize("peak", [1e-3, 0.01, 0.045, 0.1, 0.5])
def test_amplitude_inverts_rise(temp_c, peak):
    assert amplitude(float(rise(peak, temp_c)), temp_c) == pytest.approx(peak, rel=1e-9)


def test_amplitude_from_table():
    vt = thermal_voltage(27)
    assert amplitude(vt * math.log(I0_OF_2), 27) == pytest.approx(2 * vt, rel=1e-9)


def test_twice_the_rise_is_not_twice_the_amplitude():
    # square law at small signal, so twice the rise is sqrt(2) times the amplitude
    small = amplitude(1e-4, 27)
    assert amplitude(2e-4, 27) / small == pytest.approx(math.sqrt(2), rel=1e-3)


def test_temperature_moves_the_amplitude():
    # at a fixed rise a hot junction needs more amplitude, about sqrt(VT) in the square law
    cold, hot = amplitude(1e-4, -40), amplitude(1e-4, 85)
    assert hot / cold == pytest.approx(math.sqrt(thermal_voltage(85) / thermal_voltage(-40)), rel=1e-3)


@pytest.mark.parametrize("rise_v", [0.0, -1e-3])
def test_no_rise_is_no_amplitude(rise_v):
    assert amplitude(rise_v, 27) == 0.0


def test_nan_rise_fails():
    with pytest.raises(MeasureError, match="not a number"):
        amplitude(math.nan, 27)


# LAW FIGURES

@pytest.mark.parametrize("name", ["detector_law_worst_low.txt", "detector_law_worst_high.txt"])
def test_worst_law_error_in_either_direction(name):
    # amplitude errors of -0.4, +0.2, 0 dB (low) and 0, -0.2, +0.4 dB (high) against the drive
    got = measure(CASES / name)
    base_db = 20 * math.log10(got["base_ratio"])
    assert got["law_error_db"] == pytest.approx(0.4 - 0.2 / 3, abs=1e-6)
    assert base_db == pytest.approx(-0.2 / 3 if "low" in name else 0.2 / 3, abs=1e-6)


def test_exact_law_has_no_error():
    points = {drive: float(rise(0.9 * drive, 85)) for drive in (0.01, 0.045, 0.1)}
    got = law_figures(85, points)
    assert got["law_error_db"] == pytest.approx(0.0, abs=1e-9)
    assert got["base_ratio"] == pytest.approx(0.9, rel=1e-9)


def test_law_at_wrong_temperature_shows_error():
    # rises made at 85 C and read as 27 C bend the law by about 0.15 dB
    points = {drive: float(rise(drive, 85)) for drive in (0.01, 0.045, 0.1)}
    assert law_figures(27, points)["law_error_db"] > 0.1


def test_zero_rise_at_a_drive_fails():
    with pytest.raises(MeasureError, match="no rise at a drive of 10 mV"):
        law_figures(27, {0.01: 0.0, 0.1: 0.05})


# LAW FILE

def write(tmp_path, text, name="law.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_read_law(tmp_path):
    temp_c, points = read_law(write(tmp_path, "temp_c -40\n\nrise 0.01 0.001\nrise 0.1 0.05\n"))
    assert temp_c == -40
    assert points == {0.01: 0.001, 0.1: 0.05}


@pytest.mark.parametrize(
    "text, message",
    [
        ("rise 0.01 0.001\nrise 0.1 0.05\n", "no temp_c line"),
        ("temp_c 27\ntemp_c 28\nrise 0.01 0.001\nrise 0.1 0.05\n", "temp_c given twice"),
        ("temp_c 27\nrise 0.01 0.001\n", "1 rise lines, need at least 2"),
        ("temp_c 27\nrise 0.01 0.001\nrise 0.01 0.002\n", "a second rise at 0.01 V"),
        ("temp_c 27\nrise 0.01 0.OO1\nrise 0.1 0.05\n", "line 2: a field is not a number"),
        ("temp_c 27\nrise 0.01 nan\nrise 0.1 0.05\n", "line 2: not a finite number"),
        ("temp_c 27\nrise 0 0.001\nrise 0.1 0.05\n", "drive amplitude must be positive"),
        ("temp_c 27\nrise 0.01\nrise 0.1 0.05\n", "line 2: not a law line"),
        ("temp_c 27\nfall 0.01 0.001\nrise 0.1 0.05\n", "line 2: not a law line"),
        ("", "empty file"),
        ("temp_c 27\nrise 0.01 0.001\nrise 0.1 0.05", "truncated"),
    ],
)
def test_bad_law_file_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read_law(write(tmp_path, text))


def test_cli_prints_figures(tmp_path, cli, figures_of):
    (tmp_path / "law.txt").write_text((CASES / "detector_law_worst_high.txt").read_text())
    run = cli("detector_law", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got) == ["law_error_db", "base_ratio"]
    assert got["law_error_db"] == pytest.approx(0.4 - 0.2 / 3, abs=1e-6)


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("detector_law", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "law.txt: No such file" in run.stderr


# NGSPICE

def test_ngspice_diode_follows_the_law(ngspice):
    # An ideal diode into a large hold capacitor and a current sink is the law exactly,
    # so the simulated rise at 85 C must invert to the drive amplitude.
    peak = 0.05
    folder = ngspice(
        f"""* diode detector
.temp 85
.model ideal d(is=1e-15 n=1 rs=0 cjo=0 tt=0)
vbias bias 0 1
vdrive in bias dc 0 sin(0 {peak} 100meg)
d1 in hold ideal
c1 hold 0 10n
i1 hold 0 100u
d2 bias still ideal
c2 still 0 10n
i2 still 0 100u
.control
tran 0.25n 40u 30u 0.25n
meas tran level avg v(hold) from=30u to=40u
meas tran base avg v(still) from=30u to=40u
let rise = level - base
echo "rise $&rise" > rise.txt
.endc
.end
"""
    )
    rise_v = float((folder / "rise.txt").read_text().split()[1])
    assert amplitude(rise_v, 85) == pytest.approx(peak, rel=5e-3)
