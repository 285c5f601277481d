import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.tran import F0, figures, measure

PERIOD = 1 / F0
SOURCE = 0.2  # EMF amplitude in V
MATCHED = SOURCE / 2  # load amplitude at 0 dB
ONE_DB = 10 ** (1 / 20)


def record(periods=30.0, per_period=20, start=0.0):
    step = PERIOD / per_period
    return start + step * np.arange(round(periods * per_period) + 1)


def tone(t, amplitude, phase=0.0, offset=0.0):
    return offset + amplitude * np.sin(2 * np.pi * F0 * t + phase)


def columns(t, vout, vsrc):
    return {"time": t, "v(rfout)": vout, "v(src)": vsrc}


# KNOWN TONES

def test_one_db_gain(write_wrdata):
    t = record(start=3e-9)
    vout = tone(t, MATCHED * ONE_DB, phase=2.0, offset=1.3) + 0.03 * np.cos(2 * np.pi * 2 * F0 * t)
    got = measure(write_wrdata(columns(t, vout, tone(t, SOURCE))))
    assert got["gain_db"] == pytest.approx(1.0, abs=1e-6)
    assert got["vout_mv"] == pytest.approx(1e3 * MATCHED * ONE_DB, abs=1e-6)


@pytest.mark.parametrize("ratio, expected_db", [(1.0, 0.0), (0.5, -6.0206), (2.0, 6.0206)])
def test_gain_refers_the_load_to_half_the_emf(ratio, expected_db):
    t = record()
    got = figures(t, tone(t, MATCHED * ratio), tone(t, SOURCE))
    assert got["gain_db"] == pytest.approx(expected_db, abs=1e-4)


def test_source_amplitude_scales_out():
    t = record()
    got = figures(t, tone(t, 0.5 * ONE_DB), tone(t, 1.0))
    assert got["gain_db"] == pytest.approx(1.0, abs=1e-6)
    assert got["vout_mv"] == pytest.approx(500 * ONE_DB, abs=1e-6)


def test_step_that_does_not_divide_the_period():
    t = record(periods=40, per_period=13.7)
    got = figures(t, tone(t, MATCHED * ONE_DB, phase=1.0), tone(t, SOURCE))
    assert got["gain_db"] == pytest.approx(1.0, abs=0.01)


def test_other_tones_are_rejected():
    t = record()
    vout = tone(t, MATCHED) + 0.2 * np.sin(2 * np.pi * 2 * F0 * t) + 0.1 * np.cos(2 * np.pi * 3 * F0 * t)
    got = figures(t, vout, tone(t, SOURCE))
    assert got["gain_db"] == pytest.approx(0.0, abs=1e-9)


# WINDOW

def test_window_drops_a_leading_part_period():
    # the first half period holds a start-up kick, and only whole periods at the end are read
    t = record(periods=20.5)
    vout = tone(t, MATCHED * ONE_DB)
    vout[t < PERIOD / 2] += 1.0
    got = figures(t, vout, tone(t, SOURCE))
    assert got["gain_db"] == pytest.approx(1.0, abs=1e-6)


# BAD INPUT

def test_uneven_step_fails():
    t = record()
    t[100:] += 0.1 * (t[1] - t[0])
    with pytest.raises(MeasureError, match="not uniform"):
        figures(t, tone(t, MATCHED), tone(t, SOURCE))


def test_time_going_back_fails():
    t = record()
    t[[10, 11]] = t[[11, 10]]
    with pytest.raises(MeasureError, match="not strictly increasing"):
        figures(t, tone(t, MATCHED), tone(t, SOURCE))


def test_too_few_samples_a_period_fails():
    t = record(per_period=9)
    with pytest.raises(MeasureError, match="samples a period, need at least 10"):
        figures(t, tone(t, MATCHED), tone(t, SOURCE))


def test_too_few_periods_fails():
    t = record(periods=19.9)
    with pytest.raises(MeasureError, match="need at least 20"):
        figures(t, tone(t, MATCHED), tone(t, SOURCE))


@pytest.mark.parametrize("silent, message", [("vsrc", "in v\\(src\\)"), ("vout", "in v\\(rfout\\)")])
def test_no_tone_fails(silent, message):
    t = record()
    vout, vsrc = tone(t, MATCHED), tone(t, SOURCE)
    if silent == "vsrc":
        vsrc = np.zeros_like(t)
    else:
        vout = np.zeros_like(t)
    with pytest.raises(MeasureError, match=message):
        figures(t, vout, vsrc)


def test_missing_column_fails(write_wrdata):
    t = record()
    with pytest.raises(MeasureError, match="no column v\\(src\\)"):
        measure(write_wrdata({"time": t, "v(rfout)": tone(t, MATCHED)}))


def test_complex_column_fails(tmp_path):
    t = record()
    rows = "".join(f" {x:.8e}  {y:.8e}  0.0  {z:.8e} \n" for x, y, z in zip(t, tone(t, MATCHED), tone(t, SOURCE)))
    path = tmp_path / "tran.dat"
    path.write_text(" time            v(rfout)        v(rfout)        v(src)         \n" + rows)
    with pytest.raises(MeasureError, match="complex columns"):
        measure(path)


@pytest.mark.parametrize("text, message", [("", "empty"), (" time v(rfout) v(src)\n 0.0 0.0", "truncated")])
def test_bad_file_fails(tmp_path, text, message):
    path = tmp_path / "tran.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_cli_prints_figures(write_wrdata, cli, figures_of, tmp_path):
    t = record()
    write_wrdata(columns(t, tone(t, MATCHED * ONE_DB), tone(t, SOURCE)), "tran.dat")
    run = cli("tran", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got) == ["gain_db", "vout_mv"]
    assert got["gain_db"] == pytest.approx(1.0, abs=1e-6)


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("tran", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "tran.dat: No such file" in run.stderr


# NGSPICE

def test_ngspice_one_db_stage(ngspice):
    # a matched 50 ohm input, so v(in) is half the EMF, copied to the load 1 dB up
    folder = ngspice(
        f"""* one dB stage
vs src 0 dc 0 sin(0 {SOURCE} 5.5g)
rs src in 50
rin in 0 50
eout rfout 0 in 0 {ONE_DB:.9f}
rload rfout 0 50
.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 1n
linearize v(rfout) v(src)
wrdata tran.dat v(rfout) v(src)
.endc
.end
"""
    )
    got = measure(folder / "tran.dat")
    assert got["gain_db"] == pytest.approx(1.0, abs=1e-3)
    assert got["vout_mv"] == pytest.approx(1e3 * MATCHED * ONE_DB, rel=1e-3)
