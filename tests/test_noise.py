import math

import numpy as np
import pytest

from lna_measure import MeasureError, main
from lna_measure.noise import figures, measure
from lna_measure.wrdata import read_wrdata

GHZ = 1e9
FOUR_K_T0_RS = 4 * 1.380649e-23 * 290 * 50


def inoise_for(factor):
    """Input noise of an amplifier of noise factor F behind a noiseless source."""
    return np.sqrt(FOUR_K_T0_RS * (np.asarray(factor, dtype=float) - 1))


@pytest.mark.parametrize("order", [1, -1])
def test_series_resistor_noise_figure(write_wrdata, order):
    # a noiseless 50 ohm source and a series resistor R at 290 K: F = 1 + R / 50
    freq = np.array([5.0, 5.14, 5.15, 5.3, 5.5, 5.7, 5.85, 5.86, 6.0]) * GHZ
    in_band = np.array([100, 50, 50, 50, 75])[::order]
    resistor = np.array([5, 500, *in_band, 500, 5])
    path = write_wrdata({"frequency": freq, "inoise_spectrum": inoise_for(1 + resistor / 50)})
    got = measure(path)
    assert got["nf_max_db"] == pytest.approx(10 * math.log10(3), abs=1e-6)
    assert got["nf_5g5_db"] == pytest.approx(10 * math.log10(2), abs=1e-6)


def test_spot_is_interpolated_linearly():
    freq = np.array([5.1, 5.2, 5.3, 5.4, 5.6, 5.7, 5.8, 5.9]) * GHZ
    nf_db = np.array([9, 9, 9, 3, 5, 9, 9, 9])
    got = figures(freq, inoise_for(10 ** (nf_db / 10)))
    assert got["nf_5g5_db"] == pytest.approx(4.0, abs=1e-9)
    assert got["nf_max_db"] == pytest.approx(9.0, abs=1e-9)


def test_cli_prints_figures_from_signoff_dir(write_wrdata, cli, figures_of, tmp_path):
    freq = np.linspace(5.0, 6.0, 21) * GHZ
    write_wrdata({"frequency": freq, "inoise_spectrum": inoise_for(np.full(21, 2.0))}, "noise.dat")
    run = cli("noise", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    assert list(figures_of(run.stdout)) == ["nf_max_db", "nf_5g5_db"]
    assert figures_of(run.stdout)["nf_max_db"] == pytest.approx(3.0103, abs=1e-4)


# The series resistor sits at the corner temperature and adds R T / (50 T0) to F, so a
# source referred to 290 K gives F = 1 + T / T0 with T the corner temperature.
NOISE_DECK = """* noise reference
V1 in 0 dc 0 ac 1
RS in a 50 {source}
R1 a out 50
RL out 0 1meg noisy=0
.temp {temp}
.control
set wr_singlescale
set wr_vecnames
noise v(out) V1 lin 29 5g 6.4g
setplot noise1
wrdata noise.dat inoise_spectrum
.endc
.end
"""


def check_series_resistor_figure(ngspice, source, temp):
    got = measure(ngspice(NOISE_DECK.format(source=source, temp=temp)) / "noise.dat")
    expected = 10 * math.log10(1 + (273.15 + temp) / 290)
    assert got["nf_max_db"] == pytest.approx(expected, abs=1e-3)
    assert got["nf_5g5_db"] == pytest.approx(expected, abs=1e-3)


@pytest.mark.xfail(
    strict=True,
    raises=AssertionError,
    reason="ngspice 45 gives a resistor with temp=T the noise of T plus TNOM (43.85 C here), not of T",
)
def test_ngspice_noise_is_referred_to_290_kelvin(ngspice):
    check_series_resistor_figure(ngspice, "temp=16.85", 85)


@pytest.mark.parametrize("corner_temp", [-40, 27, 85])
def test_ngspice_noiseless_source_gives_290_kelvin_figure(ngspice, corner_temp):
    check_series_resistor_figure(ngspice, "noisy=0", corner_temp)


def test_wrdata_reads_complex_columns_as_one(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text(
        " frequency       v(rfout)        v(rfout)        v(src)          v(src)         \n"
        " 1.00000000e+09  5.00000000e-01 -2.50000000e-01  1.00000000e+00  0.00000000e+00 \n"
        " 2.00000000e+09  4.00000000e-01  1.00000000e-01  1.00000000e+00  0.00000000e+00 \n"
    )
    table = read_wrdata(path, ["frequency", "v(rfout)"])
    assert list(table) == ["frequency", "v(rfout)", "v(src)"]
    np.testing.assert_array_equal(table["v(rfout)"], [0.5 - 0.25j, 0.4 + 0.1j])


GOOD = (
    " frequency       inoise_spectrum\n"
    + "".join(f" {f:.8e}  1.28748072e-09 \n" for f in np.linspace(5.0, 6.0, 11) * GHZ)
)


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        (" frequency       inoise_spectrum\n", "no rows"),
        (GOOD[:-20], "truncated"),
        (GOOD.replace("1.28748072e-09 \n", "\n", 1), "line 2: 1 fields"),
        (GOOD.replace("1.28748072e-09", "1.2874x072e-09", 1), "not a number"),
        (GOOD.replace("1.28748072e-09", "nan", 1), "NaN"),
        (GOOD.replace("inoise_spectrum", "onoise_spectrum"), "no column inoise_spectrum"),
        (GOOD.replace("inoise_spectrum", "inoise_spectrum inoise_spectrum")
         .replace("-09 \n", "-09  0.0 \n"), "complex"),
        (GOOD.split("\n", 1)[1], "not column names"),
        (GOOD.replace(" 5.90000000e+09", " 5.79000000e+09").replace(" 6.00000000e+09", " 5.80000000e+09"),
         "not strictly increasing"),
        ("".join(line + "\n" for line in GOOD.splitlines() if " 5.9" not in line and " 6.0" not in line),
         "the sweep 5 to 5.8 GHz does not cover 5.15 to 5.85 GHz"),
    ],
    ids=["empty", "header-only", "truncated", "ragged", "garbled", "nan", "missing-column",
         "complex", "no-header", "not-increasing", "band-not-covered"],
)
def test_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "noise.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_too_few_points_in_band_fails(write_wrdata):
    freq = np.array([5.0, 5.2, 5.4, 5.6, 5.8, 6.0]) * GHZ
    with pytest.raises(MeasureError, match="only 4 points"):
        measure(write_wrdata({"frequency": freq, "inoise_spectrum": inoise_for(np.full(6, 2.0))}))


def test_failure_prints_no_figure(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main(measure, "noise.dat", []) == 1
    assert main(measure, "noise.dat", [str(tmp_path / "missing.dat")]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert "SIGNOFF_DIR is not set" in err and "missing.dat: No such file" in err
