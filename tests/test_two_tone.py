import math

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.two_tone import F1, F2, LOWER_IM3, UPPER_IM3, figures, measure

STEP = 2e-12
PIN_DBM = -41.0
EMF = math.sqrt(8 * 50 * 1e-3 * 10 ** (PIN_DBM / 10))  # peak EMF of each tone


def record(duration=26e-9, start=0.0):
    return start + STEP * np.arange(round(duration / STEP) + 1)


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f * t + phase)


def peak(level_dbm):
    """Peak voltage that delivers level_dbm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def source(t, second=1.0):
    return tone(t, EMF, F1) + tone(t, EMF * second, F2, 0.4)


def load(t, gain_db=16.0, lower_dbc=-58.0, upper_dbc=-58.0, offset=1.1):
    """Tones at the load of a matched amplifier, each IM3 product given against its neighbouring tone."""
    fundamental = EMF / 2 * 10 ** (gain_db / 20)
    return (
        offset
        + tone(t, fundamental, F1, 1.0)
        + tone(t, fundamental, F2, 2.0)
        + tone(t, fundamental * 10 ** (lower_dbc / 20), LOWER_IM3, 0.3)
        + tone(t, fundamental * 10 ** (upper_dbc / 20), UPPER_IM3, 2.5)
    )


# KNOWN ANSWERS

def test_known_intercept():
    # IM3 58 dB below each tone at -41 dBm in: IIP3 = -41 + 58 / 2 = -12 dBm
    t = record()
    got = figures(t, load(t), source(t))
    assert got["iip3_dbm"] == pytest.approx(-12.0, abs=1e-6)
    assert got["gain_db"] == pytest.approx(16.0, abs=1e-6)
    assert got["pin_dbm"] == pytest.approx(PIN_DBM, abs=1e-6)
    assert got["im3_lower_dbm"] == pytest.approx(PIN_DBM + 16 - 58, abs=1e-6)
    assert got["im3_upper_dbm"] == pytest.approx(PIN_DBM + 16 - 58, abs=1e-6)


@pytest.mark.parametrize("gain_db", [0.0, 10.0, 20.0])
def test_gain_moves_output_levels_not_intercept(gain_db):
    t = record()
    got = figures(t, load(t, gain_db=gain_db, lower_dbc=-40, upper_dbc=-40), source(t))
    assert got["gain_db"] == pytest.approx(gain_db, abs=1e-6)
    assert got["iip3_dbm"] == pytest.approx(PIN_DBM + 20, abs=1e-6)


def test_source_level_scales_out():
    # twice the EMF is 6 dB more in, and the same IM3 ratio then means 6 dB more IIP3
    t = record()
    got = figures(t, 2 * (load(t, lower_dbc=-50, upper_dbc=-50) - 1.1), 2 * source(t))
    assert got["pin_dbm"] == pytest.approx(PIN_DBM + 20 * math.log10(2), abs=1e-6)
    assert got["iip3_dbm"] == pytest.approx(PIN_DBM + 20 * math.log10(2) + 25, abs=1e-6)


@pytest.mark.parametrize("lower, upper, expected", [(-50.0, -56.0, -16.0), (-56.0, -50.0, -16.0)])
def test_worse_side_is_the_figure(lower, upper, expected):
    t = record()
    got = figures(t, load(t, lower_dbc=lower, upper_dbc=upper), source(t))
    assert got["iip3_dbm"] == pytest.approx(expected, abs=1e-6)
    assert got["iip3_lower_dbm"] == pytest.approx(PIN_DBM - lower / 2, abs=1e-6)
    assert got["iip3_upper_dbm"] == pytest.approx(PIN_DBM - upper / 2, abs=1e-6)


def test_each_product_is_read_against_its_own_tone():
    # the lower tone 1 dB above the upper one, both products at -70 dBm: the sides differ by 0.5 dB
    t = record()
    lower_tone, upper_tone, product = [peak(level) for level in (-24.0, -25.0, -70.0)]
    vout = (
        tone(t, lower_tone, F1) + tone(t, upper_tone, F2)
        + tone(t, product, LOWER_IM3) + tone(t, product, UPPER_IM3)
    )
    got = figures(t, vout, source(t))
    assert got["iip3_lower_dbm"] == pytest.approx(PIN_DBM + (-24 + 70) / 2, abs=1e-6)
    assert got["iip3_upper_dbm"] == pytest.approx(PIN_DBM + (-25 + 70) / 2, abs=1e-6)
    assert got["iip3_dbm"] == pytest.approx(PIN_DBM + 22.5, abs=1e-6)
    assert got["gain_db"] == pytest.approx(-24.5 - PIN_DBM, abs=1e-6)


def test_other_products_are_not_read_as_im3():
    # fifth-order products and harmonics land outside the two IM3 bins
    t = record()
    vout = load(t, lower_dbc=-60, upper_dbc=-60)
    vout += tone(t, 1e-3, 3 * F1 - 2 * F2) + tone(t, 1e-3, 3 * F2 - 2 * F1) + tone(t, 0.01, 2 * F1)
    got = figures(t, vout, source(t))
    assert got["iip3_dbm"] == pytest.approx(PIN_DBM + 30, abs=1e-6)


def test_settling_part_is_left_out():
    t = record()
    vout = load(t)
    vout[t < 3e-9] += 0.5 * np.exp(-t[t < 3e-9] / 1e-9)
    got = figures(t, vout, source(t))
    assert got["iip3_dbm"] == pytest.approx(-12.0, abs=1e-6)


# BAD INPUT

def test_unequal_source_tones_fail():
    t = record()
    with pytest.raises(MeasureError, match="source tones differ"):
        figures(t, load(t), source(t, second=1.05))


def test_missing_source_tone_fails():
    t = record()
    with pytest.raises(MeasureError, match="no two tones"):
        figures(t, load(t), tone(t, EMF, F1))


def test_no_output_fails():
    t = record()
    with pytest.raises(MeasureError, match="no fundamental"):
        figures(t, np.full_like(t, 1.1), source(t))


def test_im3_in_the_floor_fails():
    t = record()
    vout = load(t, lower_dbc=-120, upper_dbc=-120) + tone(t, 1e-6, 5.5e9)
    with pytest.raises(MeasureError, match="numerical floor"):
        figures(t, vout, source(t))


def test_short_record_fails():
    t = record(duration=19e-9)
    with pytest.raises(MeasureError, match="need at least 20 ns"):
        figures(t, load(t), source(t))


def test_uneven_step_fails():
    t = record()
    t[500:] += 0.2 * STEP
    with pytest.raises(MeasureError, match="not uniform"):
        figures(t, load(t), source(t))


def test_coarse_step_fails():
    t = 20e-12 * np.arange(1301)
    with pytest.raises(MeasureError, match="samples a period"):
        figures(t, load(t), source(t))


def test_missing_column_fails(write_wrdata):
    t = record()
    with pytest.raises(MeasureError, match="no column v\\(src\\)"):
        measure(write_wrdata({"time": t, "v(rfout)": load(t)}))


@pytest.mark.parametrize("text, message", [("", "empty"), (" time v(rfout) v(src)\n 0.0 0.0", "truncated")])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "two_tone.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_cli_prints_figures(write_wrdata, cli, figures_of, tmp_path):
    t = record()
    write_wrdata({"time": t, "v(rfout)": load(t), "v(src)": source(t)}, "two_tone.dat")
    run = cli("two_tone", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got)[:2] == ["iip3_dbm", "gain_db"]
    assert got["iip3_dbm"] == pytest.approx(-12.0, abs=1e-4)


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("two_tone", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "two_tone.dat: No such file" in run.stderr
