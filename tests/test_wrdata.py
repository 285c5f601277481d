import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.wrdata import read_wrdata

HEADER = " time            v(rfout)        v(src)         \n"
GOOD = HEADER + (
    " 0.00000000e+00  1.00000000e+00 -2.00000000e-01 \n"
    " 1.00000000e-11  1.50000000e+00  3.00000000e-01 \n"
)


def test_real_columns(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(GOOD)
    table = read_wrdata(path, ["time", "v(src)"])
    assert list(table) == ["time", "v(rfout)", "v(src)"]
    np.testing.assert_array_equal(table["time"], [0.0, 1e-11])
    np.testing.assert_array_equal(table["v(rfout)"], [1.0, 1.5])
    np.testing.assert_array_equal(table["v(src)"], [-0.2, 0.3])
    assert not np.iscomplexobj(table["v(src)"])


def test_columns_keep_their_rows(write_wrdata):
    table = read_wrdata(write_wrdata({"frequency": [1.0, 2.0, 3.0], "onoise_spectrum": [3e-9, 1e-9, 2e-9]}))
    np.testing.assert_array_equal(table["frequency"], [1.0, 2.0, 3.0])
    np.testing.assert_array_equal(table["onoise_spectrum"], [3e-9, 1e-9, 2e-9])


def test_ngspice_complex_vectors_are_real_then_imaginary(ngspice):
    # an RC low pass with its corner at 1 MHz: 1 / (1 + j f / 1 MHz)
    folder = ngspice(
        """* rc low pass
vin in 0 dc 0 ac 1
r1 in out 1k
c1 out 0 {1/(2*3.141592653589793*1k*1meg)}
.control
set wr_vecnames
ac lin 3 0.5meg 1.5meg
wrdata multiscale.dat v(out) v(in)
set wr_singlescale
wrdata ac.dat v(out) v(in)
unset wr_vecnames
wrdata nonames.dat v(out)
.endc
.end
"""
    )
    table = read_wrdata(folder / "ac.dat", ["frequency", "v(out)", "v(in)"])
    np.testing.assert_allclose(table["frequency"], [0.5e6, 1e6, 1.5e6], rtol=1e-9)
    np.testing.assert_allclose(table["v(out)"], [0.8 - 0.4j, 0.5 - 0.5j, (1 - 1.5j) / 3.25], atol=1e-8)
    np.testing.assert_allclose(table["v(in)"], [1, 1, 1], atol=1e-12)

    with pytest.raises(MeasureError, match="appears twice \\(set wr_singlescale\\)"):
        read_wrdata(folder / "multiscale.dat")
    with pytest.raises(MeasureError, match="not column names \\(set wr_vecnames\\)"):
        read_wrdata(folder / "nonames.dat")


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "empty"),
        ("  \n\n", "empty"),
        (HEADER, "no rows"),
        (GOOD[:-3], "truncated"),
        ("\n" + GOOD, "first line is blank"),
        (GOOD.replace(" 3.00000000e-01 \n", "\n"), "line 3: 2 fields where the header names 3"),
        (GOOD.replace(" 3.00000000e-01 \n", " 3.00000000e-01  7.0 \n"), "line 3: 4 fields"),
        (GOOD.replace("1.50000000e+00", "1.5000O000e+00"), "line 3: a field is not a number"),
        (GOOD.replace("1.50000000e+00", "inf"), "NaN or infinite"),
        (GOOD.replace("1.50000000e+00", "-nan"), "NaN or infinite"),
        (GOOD.replace("\n 1.0", "\n\n 1.0"), "line 3: 0 fields"),
    ],
    ids=["empty", "blank", "header-only", "truncated", "blank-first-line", "short-row", "long-row",
         "garbled", "inf", "nan", "blank-line-between-rows"],
)
def test_bad_table_fails(tmp_path, text, message):
    path = tmp_path / "tran.dat"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_trailing_blank_line_is_not_a_row(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(GOOD + "\n")
    assert len(read_wrdata(path)["time"]) == 2


def test_missing_column_is_named(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_text(GOOD)
    with pytest.raises(MeasureError, match="no column v\\(rfin\\), i\\(vdd\\) \\(found time, v\\(rfout\\), v\\(src\\)\\)"):
        read_wrdata(path, ["time", "v(rfin)", "i(vdd)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read .*tran.dat: No such file"):
        read_wrdata(tmp_path / "tran.dat")


def test_binary_file_fails(tmp_path):
    path = tmp_path / "tran.dat"
    path.write_bytes(b"\xff\xfe\x00time\n")
    with pytest.raises(MeasureError, match="not a text file"):
        read_wrdata(path)
