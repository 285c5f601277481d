import math

import pytest

from lna_measure import MeasureError
from lna_measure.noise_share import figures, group_of, measure, read_print

FOUR_K_T0_RS = 4 * 1.380649e-23 * 290 * 50


def table(shares, gain=4.0, extra=()):
    """A noise1 print of devices with the given shares of F - 1, at a voltage gain from the source."""
    lines = ["frequency = 5.5000000000e+09"]
    total = 0.0
    for device, share in shares.items():
        onoise = math.sqrt(share * FOUR_K_T0_RS) * gain
        total += onoise**2
        lines.append(f"onoise_{device} = {onoise:.10e}")
        lines.append(f"onoise_{device}_thermal = {onoise:.10e}")
        lines.append(f"onoise_{device}_1overf = 0.0000000000e+00")
    lines += list(extra)
    lines.append(f"inoise_spectrum = {math.sqrt(total) / gain:.10e}")
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    return "\n".join(lines) + "\n"


def write(tmp_path, text):
    path = tmp_path / "noise_share.txt"
    path.write_text(text)
    return path


PAIR = {
    "q.xlna.xcore.xpair.xq1_1.qnpn13g2": 0.1,
    "q.xlna.xcore.xpair.xq1_2.qnpn13g2": 0.1,
    "r.xlna.xlg.r1": 0.3,
    "n.xlna.xrin.nr1": 0.05,
    "rtest": 0.01,
}


# KNOWN SHARES

def test_shares_and_total(tmp_path):
    got = measure(write(tmp_path, table(PAIR)))
    assert got["f_minus_1"] == pytest.approx(0.56, rel=1e-9)
    assert got["nf_5g5_db"] == pytest.approx(10 * math.log10(1.56), rel=1e-9)
    assert got["share_lg"] == pytest.approx(0.3, rel=1e-9)
    assert got["share_core_pair_q1"] == pytest.approx(0.2, rel=1e-9)
    assert got["share_rin"] == pytest.approx(0.05, rel=1e-9)
    assert got["share_rtest"] == pytest.approx(0.01, rel=1e-9)
    assert got["share_rest"] == 0.0


@pytest.mark.parametrize("gain", [1.0, 31.6])
def test_gain_scales_out(tmp_path, gain):
    got = measure(write(tmp_path, table(PAIR, gain=gain)))
    assert got["share_lg"] == pytest.approx(0.3, rel=1e-9)


@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_largest_shares_lead_in_either_order(tmp_path, first, second):
    got = figures(read_print(write(tmp_path, table({"r.xlna.xlg.r1": first, "r.xlna.xlt.r1": second}))))
    names = [name for name in got if name.startswith("share_") and name != "share_rest"]
    assert names == (["share_lg", "share_lt"] if first > second else ["share_lt", "share_lg"])


def test_small_shares_go_to_the_rest(tmp_path):
    devices = {f"r.xlna.xr{index}.r1": 0.01 * (index + 1) for index in range(10)}
    got = figures(read_print(write(tmp_path, table(devices))), top=3)
    assert list(got)[2:5] == ["share_r9", "share_r8", "share_r7"]
    assert got["share_rest"] == pytest.approx(0.01 * sum(range(1, 8)), rel=1e-9)


@pytest.mark.parametrize(
    "device, group",
    [
        ("q.xlna.xcore.xpair.xq2_7.qnpn13g2", "core.pair.q2"),
        ("n.xlna.xcore.xbias.xrfeed.nr1", "core.bias.rfeed"),
        ("r.xlna.xlg.r1", "lg"),
        ("r.xlna.xcore.xpair.xq1_3.rsub", "core.pair.q1"),
        ("n.xlna.xbuffer.xmsink.nsg13_hv_nmos", "buffer.msink"),
        ("rtest", "rtest"),
    ],
)
def test_group_of_device(device, group):
    assert group_of(device) == group


# EXTRACTED CELL

CELLS = """* lna_core, extracted by Magic
.subckt lna_core b1 e1 b2x e2 vdd vss
X7 xpair_vc1 b1 e1 vss npn13g2 nx=6
X12 xpair_vc1 b1 e1 vss npn13g2 nx=6
X3 c2 xpair_b2 e2 vss npn13g2 nx=5
X9 vss e1 vss rppd l=4.1u w=2.4u b=0
X4 xpair_b2 e2 cap_cmim l=15.5u w=15.5u
Cw0 b1 e1 8.29e-15
.ends lna_core

* buffer
.subckt buffer col rfout nbuf vdd vss
xq4_1 vdd b4 e4 vss npn13G2 nx=4
.ends buffer
"""

EXTRACTED = {
    "q.xlna.xcore.x7.qnpn13g2": 0.15,
    "q.xlna.xcore.x12.qnpn13g2": 0.05,
    "q.xlna.xcore.x3.qnpn13g2": 0.1,
    "n.xlna.xcore.x9.nr1": 0.02,
    "r.xlna.xperiphery.xlg.r1": 0.3,
}


def test_extracted_devices_named_by_model_and_nets(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    got = measure(write(tmp_path, table(EXTRACTED)))
    assert got["share_core_npn13g2_xpair_vc1_b1_e1"] == pytest.approx(0.2, rel=1e-9)
    assert got["share_core_npn13g2_c2_xpair_b2_e2"] == pytest.approx(0.1, rel=1e-9)
    assert got["share_core_rppd_vss_e1"] == pytest.approx(0.02, rel=1e-9)
    assert got["share_periphery_lg"] == pytest.approx(0.3, rel=1e-9)


def test_extracted_device_without_netlist_fails(tmp_path):
    with pytest.raises(MeasureError, match="extracted cell whose netlist does not list x7"):
        measure(write(tmp_path, table(EXTRACTED)))


@pytest.mark.parametrize(
    "drawn, garbled, message",
    [
        ("X12 ", "X13 ", "does not list x12"),
        ("X9 vss e1 vss rppd", "X9 rppd", "x9 has no model and nets"),
    ],
)
def test_garbled_netlist_fails(tmp_path, drawn, garbled, message):
    (tmp_path / "cells.spice").write_text(CELLS.replace(drawn, garbled))
    with pytest.raises(MeasureError, match=message):
        measure(write(tmp_path, table(EXTRACTED)))


def test_extracted_name_given_twice_fails(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS + ".subckt other a b\nX7 a b vss rppd l=1u w=1u\n.ends other\n")
    with pytest.raises(MeasureError, match="x7 stands for two devices"):
        measure(write(tmp_path, table(EXTRACTED)))


# BAD INPUT

@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: "", "empty"),
        (lambda text: text[:-5], "truncated"),
        (lambda text: text.replace("inoise_spectrum = ", "inoise_spectrum "), "not a `name = value` line"),
        (lambda text: text.replace("e-10\n", "e-1x0\n", 1), "not a number"),
        (lambda text: text.replace("frequency = 5.5000000000e+09", "frequency = 5.0000000000e+09"), "not 5.5e"),
        (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("inoise")) + "\n",
         "no inoise_spectrum"),
        (lambda text: "\n".join(line for line in text.splitlines() if "xlg.r1" not in line) + "\n",
         "add up to"),
        (lambda text: text + "onoise_rtest = 1.0e-12\n", "listed twice"),
        (lambda text: text.replace("onoise_rtest = ", "onoise_rtest = -"), "negative"),
        (lambda text: text + "i = 0.0000000000e+00,1.0000000000e+00\n", "complex, so this is not a noise plot"),
    ],
    ids=["empty", "truncated", "no-equals", "garbled", "wrong-point", "no-inoise", "device-missing", "repeat",
         "negative", "complex"],
)
def test_bad_input_fails(tmp_path, edit, message):
    with pytest.raises(MeasureError, match=message):
        measure(write(tmp_path, edit(table(PAIR))))


def test_no_devices_fails(tmp_path):
    text = "frequency = 5.5e9\ninoise_spectrum = 1e-9\nonoise_spectrum = 4e-9\n"
    with pytest.raises(MeasureError, match="no device contributions"):
        measure(write(tmp_path, text))


def test_cli_prints_figures(tmp_path, cli, figures_of):
    write(tmp_path, table(PAIR))
    run = cli("noise_share", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got)[:3] == ["f_minus_1", "nf_5g5_db", "share_lg"]


def test_cli_missing_file_fails(tmp_path, cli):
    run = cli("noise_share", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "noise_share.txt: No such file" in run.stderr


# NGSPICE

# A noiseless 50 ohm source into 112.5 ohm of series resistors at 290 K and an open load:
# F - 1 = 112.5 / 50, of which the two instances of the 50 ohm pair give 2 and rb 0.25.
SERIES_DECK = """* noise share reference
.subckt series a b
r1 a m 25
r2 m b 25
.ends
vsrc src 0 dc 0 ac 1
rsrc src in 50 noisy=0
xs_1 in mid series
rb mid next 12.5
xs_2 next out series
rl out 0 1e12 noisy=0
.temp 16.85
.control
set width=1024
noise v(out) vsrc lin 1 5.5e9 5.5e9 1
setplot noise1
print all > noise_share.txt
.endc
.end
"""


def test_ngspice_series_resistors(ngspice):
    got = measure(ngspice(SERIES_DECK) / "noise_share.txt")
    assert got["f_minus_1"] == pytest.approx(2.25, rel=1e-5)
    assert got["share_s"] == pytest.approx(2.0, rel=1e-5)
    assert got["share_rb"] == pytest.approx(0.25, rel=1e-5)
