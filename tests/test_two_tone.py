import math

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.two_tone import F1, F2, FILES, LOWER_IM3, UPPER_IM3, figures, measure, two_levels

STEP = 2e-12
LOW_DBM = -51.0
HIGH_DBM = -46.0


def record(duration=20e-9, start=6e-9, step=STEP):
    return start + step * np.arange(round(duration / step) + 1)


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.sin(2 * np.pi * f * t + phase)


def emf(level_dbm):
    """Peak EMF of a 50 ohm source that makes level_dbm available."""
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def peak(level_dbm):
    """Peak voltage that delivers level_dbm into 50 ohm."""
    return math.sqrt(2 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def source(t, level_dbm, second=1.0):
    return tone(t, emf(level_dbm), F1) + tone(t, emf(level_dbm) * second, F2, 0.4)


def cubic(t, level_dbm, gain_db=20.0, iip3_dbm=-10.0):
    """A matched amplifier a x + c x^3 of the voltage across its 50 ohm input, c set by the intercept."""
    vin = source(t, level_dbm) / 2
    a = 10 ** (gain_db / 20)
    c = -4 / 3 * a / (2 * 50 * 1e-3 * 10 ** (iip3_dbm / 10))
    return 1.1 + a * vin + c * vin**3


def load(t, level_dbm, gain_db=20.0, lower_dbc=-60.0, upper_dbc=-60.0):
    """Tones at the load of a matched amplifier, each IM3 product given against its neighbouring tone."""
    fundamental = emf(level_dbm) / 2 * 10 ** (gain_db / 20)
    return (
        1.1
        + tone(t, fundamental, F1, 1.0)
        + tone(t, fundamental, F2, 2.0)
        + tone(t, fundamental * 10 ** (lower_dbc / 20), LOWER_IM3, 0.3)
        + tone(t, fundamental * 10 ** (upper_dbc / 20), UPPER_IM3, 2.5)
    )


def both(amplifier=cubic, t=None, **options):
    t = record() if t is None else t
    return [(t, amplifier(t, dbm, **options), source(t, dbm)) for dbm in (LOW_DBM, HIGH_DBM)]


# KNOWN ANSWERS

def test_known_cubic():
    got = two_levels(*both())
    assert got["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert got["iip3_high_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert got["im3_slope_far_from_3"] == 0
    assert got["gain_db"] == pytest.approx(20.0, abs=0.01)
    assert got["gain_high_db"] == pytest.approx(20.0, abs=0.01)
    assert got["pin_dbm"] == pytest.approx(LOW_DBM, abs=1e-4)
    assert got["pin_high_dbm"] == pytest.approx(HIGH_DBM, abs=1e-4)


@pytest.mark.parametrize("iip3_dbm", [-20.0, -10.0, 0.0])
def test_intercept_follows_the_cubic(iip3_dbm):
    got = two_levels(*both(iip3_dbm=iip3_dbm))
    assert got["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.05)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.02)


def test_solver_steps_are_resampled():
    # the solver's points, shortened at random, give the same answer as a uniform record
    rng = np.random.default_rng(1)
    steps = STEP * rng.choice([1.0, 1.0, 1.0, 0.5, 0.13], size=16000)
    t = 5e-9 + np.concatenate(([0.0], np.cumsum(steps)))
    got = two_levels(*both(t=t[t <= 26e-9]))
    assert got["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_known_products_at_one_level():
    # IM3 60 dB below each tone at -51 dBm in: IIP3 = -51 + 60 / 2 = -21 dBm
    t = record()
    got = figures(t, load(t, LOW_DBM), source(t, LOW_DBM))
    assert got["iip3_lower_dbm"] == pytest.approx(-21.0, abs=1e-4)
    assert got["gain_db"] == pytest.approx(20.0, abs=1e-4)
    assert got["im3_lower_dbm"] == pytest.approx(LOW_DBM + 20 - 60, abs=1e-4)


@pytest.mark.parametrize("lower, upper, side", [(-50.0, -56.0, "lower"), (-56.0, -50.0, "upper")])
def test_worse_side_is_the_figure_with_its_slope(lower, upper, side):
    # the worse side grows 2 dB per dB and the other 3
    t = record()
    low = (t, load(t, LOW_DBM, lower_dbc=lower, upper_dbc=upper), source(t, LOW_DBM))
    high_dbc = {"lower": (lower + 5, upper + 10), "upper": (lower + 10, upper + 5)}[side]
    high = (t, load(t, HIGH_DBM, lower_dbc=high_dbc[0], upper_dbc=high_dbc[1]), source(t, HIGH_DBM))
    got = two_levels(low, high)
    assert got["iip3_dbm"] == pytest.approx(LOW_DBM + 25, abs=1e-4)
    assert got["im3_slope"] == pytest.approx(2.0, abs=1e-4)
    assert got["im3_slope_far_from_3"] == 1
    other = "upper" if side == "lower" else "lower"
    assert got[f"im3_slope_{other}"] == pytest.approx(3.0, abs=1e-4)


def test_slope_off_cubic_is_printed_and_flagged():
    # a product that rises 4 dB per dB, as in a partial cancellation
    t = record()
    low = (t, load(t, LOW_DBM, lower_dbc=-60, upper_dbc=-60), source(t, LOW_DBM))
    high = (t, load(t, HIGH_DBM, lower_dbc=-45, upper_dbc=-45), source(t, HIGH_DBM))
    got = two_levels(low, high)
    assert got["im3_slope"] == pytest.approx(4.0, abs=1e-4)
    assert got["im3_slope_far_from_3"] == 1
    assert got["iip3_dbm"] == pytest.approx(LOW_DBM + 30, abs=1e-4)


def test_each_product_is_read_against_its_own_tone():
    # the lower tone 1 dB above the upper one, both products at -100 dBm: the sides differ by 0.5 dB
    t = record()
    lower_tone, upper_tone, product = [peak(dbm) for dbm in (-34.0, -35.0, -100.0)]
    vout = (
        tone(t, lower_tone, F1) + tone(t, upper_tone, F2)
        + tone(t, product, LOWER_IM3) + tone(t, product, UPPER_IM3)
    )
    got = figures(t, vout, source(t, LOW_DBM))
    assert got["iip3_lower_dbm"] == pytest.approx(LOW_DBM + (-34 + 100) / 2, abs=1e-4)
    assert got["iip3_upper_dbm"] == pytest.approx(LOW_DBM + (-35 + 100) / 2, abs=1e-4)


def test_other_products_are_not_read_as_im3():
    # fifth-order products and harmonics land outside the two IM3 bins
    t = record()
    vout = load(t, LOW_DBM) + tone(t, 1e-4, 3 * F1 - 2 * F2) + tone(t, 1e-4, 3 * F2 - 2 * F1) + tone(t, 0.01, 2 * F1)
    got = figures(t, vout, source(t, LOW_DBM))
    assert got["iip3_lower_dbm"] == pytest.approx(LOW_DBM + 30, abs=1e-4)


def test_settling_part_is_left_out():
    t = record(duration=26e-9, start=0.0)
    vout = load(t, LOW_DBM)
    early = t < 3e-9
    vout[early] += 0.5 * np.exp(-t[early] / 1e-9)
    got = figures(t, vout, source(t, LOW_DBM))
    assert got["iip3_lower_dbm"] == pytest.approx(LOW_DBM + 30, abs=1e-4)


# BAD INPUT

def test_im3_in_the_floor_fails():
    t = record()
    vout = load(t, LOW_DBM, lower_dbc=-90, upper_dbc=-90) + tone(t, peak(-135.0), 5.5e9)
    with pytest.raises(MeasureError, match="numerical floor"):
        figures(t, vout, source(t, LOW_DBM))


def test_floor_at_the_higher_level_fails():
    t = record()
    low = (t, load(t, LOW_DBM), source(t, LOW_DBM))
    high = (t, load(t, HIGH_DBM, lower_dbc=-55, upper_dbc=-55) + tone(t, peak(-95.0), 5.6e9), source(t, HIGH_DBM))
    with pytest.raises(MeasureError, match="at -46 dBm an IM3 product"):
        two_levels(low, high)


def test_levels_in_the_wrong_order_fail():
    low, high = both()
    with pytest.raises(MeasureError, match="higher level"):
        two_levels(high, low)


def test_unequal_source_tones_fail():
    t = record()
    with pytest.raises(MeasureError, match="source tones differ"):
        figures(t, load(t, LOW_DBM), source(t, LOW_DBM, second=1.05))


def test_missing_source_tone_fails():
    t = record()
    with pytest.raises(MeasureError, match="no two tones"):
        figures(t, load(t, LOW_DBM), tone(t, emf(LOW_DBM), F1))


def test_no_output_fails():
    t = record()
    with pytest.raises(MeasureError, match="no fundamental"):
        figures(t, np.full_like(t, 1.1), source(t, LOW_DBM))


def test_short_record_fails():
    t = record(duration=19e-9)
    with pytest.raises(MeasureError, match="need at least 20 ns"):
        figures(t, load(t, LOW_DBM), source(t, LOW_DBM))


def test_coarse_step_fails():
    t = record(step=5e-12)
    with pytest.raises(MeasureError, match="samples a period"):
        figures(t, load(t, LOW_DBM), source(t, LOW_DBM))


def test_time_going_back_fails():
    t = record()
    t[500] = t[498]
    with pytest.raises(MeasureError, match="strictly increasing"):
        figures(t, load(t, LOW_DBM), source(t, LOW_DBM))


def test_missing_level_fails(write_wrdata, tmp_path):
    t = record()
    write_wrdata({"time": t, "v(rfout)": load(t, LOW_DBM), "v(src)": source(t, LOW_DBM)}, FILES[0])
    with pytest.raises(MeasureError, match="two_tone_high.dat"):
        measure(tmp_path)


def test_missing_column_fails(write_wrdata, tmp_path):
    t = record()
    for name, dbm in zip(FILES, (LOW_DBM, HIGH_DBM)):
        write_wrdata({"time": t, "v(rfout)": load(t, dbm)}, name)
    with pytest.raises(MeasureError, match="no column v\\(src\\)"):
        measure(tmp_path)


@pytest.mark.parametrize("text, message", [("", "empty"), (" time v(rfout) v(src)\n 0.0 0.0", "truncated")])
def test_bad_file_fails(tmp_path, text, message):
    for name in FILES:
        (tmp_path / name).write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(tmp_path)


def test_cli_prints_figures(write_wrdata, cli, figures_of, tmp_path):
    for name, (t, vout, vsrc) in zip(FILES, both()):
        write_wrdata({"time": t, "v(rfout)": vout, "v(src)": vsrc}, name)
    run = cli("two_tone", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got)[:2] == ["iip3_dbm", "im3_slope"]
    assert got["iip3_dbm"] == pytest.approx(-10.0, abs=0.01)


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("two_tone", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "two_tone_low.dat" in run.stderr
