import math

import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.compression import TONE, figures, measure

STEP = 2e-12
LEVELS = [-45.0, -40.0, -34.0, -31.0, -28.0, -26.0, -24.0, -22.0, -20.0, -18.0]


def record(duration=4e-9, start=6e-9):
    return start + STEP * np.arange(round(duration / STEP) + 1)


def emf(level_dbm):
    return math.sqrt(8 * 50 * 1e-3 * 10 ** (level_dbm / 10))


def cubic_p1db(a, c):
    """Available input power at which a x - c x^3 of the 50 ohm input voltage has lost 1 dB."""
    amplitude = math.sqrt((1 - 10 ** (-1 / 20)) * 4 / 3 * a / c)
    return 10 * math.log10(amplitude**2 / 100 / 1e-3)


def sweep(levels=LEVELS, gain_db=20.0, c=5e3):
    a = 10 ** (gain_db / 20)
    runs = []
    for level in levels:
        t = record()
        vsrc = emf(level) * np.sin(2 * np.pi * TONE * t)
        vin = vsrc / 2
        runs.append((t, 0.9 + a * vin - c * vin**3, vsrc))
    return runs


# KNOWN ANSWERS

def test_known_cubic():
    got = figures(sweep(levels=np.arange(-45.0, -17.0, 0.5)))
    expected = cubic_p1db(10.0, 5e3)
    # the lowest level is 0.01 dB into compression already, so the reading is 0.03 dB early
    assert got["p1db_in_dbm"] == pytest.approx(expected, abs=0.05)
    assert got["p1db_out_dbm"] == pytest.approx(expected + 19.0, abs=0.05)
    assert got["gain_small_db"] == pytest.approx(20.0, abs=0.02)


def test_coarse_levels_interpolate_near_the_answer():
    got = figures(sweep())
    assert got["p1db_in_dbm"] == pytest.approx(cubic_p1db(10.0, 5e3), abs=0.3)


def test_order_of_files_does_not_matter():
    runs = sweep()
    assert figures(runs[::-1]) == figures(runs)


# BAD INPUT

def test_sweep_short_of_compression_fails():
    with pytest.raises(MeasureError, match="short of 1 dB"):
        figures(sweep(levels=LEVELS[:5]))


def test_lowest_level_not_small_signal_fails():
    with pytest.raises(MeasureError, match="not small-signal"):
        figures(sweep(levels=[-26.0, -24.0, -22.0, -20.0, -18.0]))


def test_too_few_levels_fail():
    with pytest.raises(MeasureError, match="need at least 3"):
        figures(sweep(levels=[-45.0, -20.0]))


def test_no_files_fail(tmp_path):
    with pytest.raises(MeasureError, match="no file compression_"):
        measure(tmp_path)


def test_cli_prints_figures(write_wrdata, cli, figures_of, tmp_path):
    for level, (t, vout, vsrc) in zip(LEVELS, sweep()):
        write_wrdata({"time": t, "v(rfout)": vout, "v(src)": vsrc}, f"compression_{level:g}.dat")
    run = cli("compression", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got)[0] == "p1db_in_dbm"
    assert got["p1db_in_dbm"] == pytest.approx(cubic_p1db(10.0, 5e3), abs=0.3)
