import math

import numpy as np
import pytest
import skrf

from lna_measure import MeasureError
from lna_measure.sparams import figures, measure

GHZ = 1e9
SWEEP = np.linspace(0.05, 61.0, 1220) * GHZ  # 50 MHz steps with points just outside every window

# Hand-solved two-ports, port 1 = RFIN

# series 100 ohm then shunt 100 ohm: K = 3, |delta| = 1/11
ATTENUATOR = [[5 / 11, 4 / 11], [4 / 11, 1 / 11]]

# K = (1 - 0.25 - 0.04 + 0.01) / (2 * 0.2) = 1.8, |delta| = |0.1 - 0.2| = 0.1
AMPLIFIER = [[0.5, 0.05], [4.0, 0.2]]


def sweep_of(two_port, freq=SWEEP):
    return np.tile(np.asarray(two_port, dtype=complex), (len(freq), 1, 1))


def at(freq_ghz, freq=SWEEP):
    index = int(np.argmin(np.abs(freq - freq_ghz * GHZ)))
    assert abs(freq[index] - freq_ghz * GHZ) < 1.0
    return index


def write_s2p(folder, s, freq=SWEEP, name="sp"):
    net = skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=50)
    net.write_touchstone(name, dir=str(folder))
    return folder / f"{name}.s{net.nports}p"


def db(magnitude):
    return 20 * math.log10(magnitude)


# KNOWN TWO-PORTS

def test_attenuator_figures(tmp_path):
    got = measure(write_s2p(tmp_path, sweep_of(ATTENUATOR)))
    assert got["s21_min_db"] == pytest.approx(db(4 / 11), abs=1e-9)
    assert got["s11_max_db"] == pytest.approx(db(5 / 11), abs=1e-9)
    assert got["k_min"] == pytest.approx(3.0, abs=1e-9)
    assert got["delta_max"] == pytest.approx(1 / 11, abs=1e-9)
    assert got["s21_5g5_db"] == pytest.approx(db(4 / 11), abs=1e-9)
    assert got["k_min_60g"] == pytest.approx(3.0, abs=1e-9)
    assert got["s22_max_db"] == pytest.approx(db(1 / 11), abs=1e-9)
    assert got["rin_min_ohm"] == pytest.approx(100 + 100 / 3, abs=1e-9)


def test_amplifier_figures(tmp_path):
    got = measure(write_s2p(tmp_path, sweep_of(AMPLIFIER)))
    assert got["s21_min_db"] == pytest.approx(db(4.0), abs=1e-9)
    assert got["s11_max_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert got["s22_max_db"] == pytest.approx(db(0.2), abs=1e-9)
    assert got["k_min"] == pytest.approx(1.8, abs=1e-9)
    assert got["delta_max"] == pytest.approx(0.1, abs=1e-9)
    assert got["rin_min_ohm"] == pytest.approx(150.0, abs=1e-9)


def test_unstable_two_port_gives_negative_k():
    # delta = 0.72 - 0.6 = 0.12, K = (1 - 0.81 - 0.64 + 0.0144) / 1.2
    got = figures(SWEEP, sweep_of([[0.9, 0.2], [3.0, 0.8]]))
    assert got["k_min"] == pytest.approx(-0.363, abs=1e-9)
    assert got["delta_max"] == pytest.approx(0.12, abs=1e-9)


def test_swapped_ports_change_gain_and_match(tmp_path):
    net = skrf.Network(write_s2p(tmp_path, sweep_of(AMPLIFIER)))
    net.flipped().write_touchstone("flipped", dir=str(tmp_path))
    got = measure(tmp_path / "flipped.s2p")
    assert got["s21_min_db"] == pytest.approx(db(0.05), abs=1e-9)
    assert got["s11_max_db"] == pytest.approx(db(0.2), abs=1e-9)
    assert got["s22_max_db"] == pytest.approx(db(0.5), abs=1e-9)
    assert got["k_min"] == pytest.approx(1.8, abs=1e-9)


def test_phase_does_not_change_figures():
    rotated = sweep_of(AMPLIFIER) * np.array([[1j, -1], [np.exp(2j), -1j]])
    got = figures(SWEEP, rotated)
    assert got["s21_min_db"] == pytest.approx(db(4.0), abs=1e-9)
    # S11 S22 = 0.1 and S12 S21 = -0.2 exp(2j)
    assert got["delta_max"] == pytest.approx(abs(0.1 + 0.2 * np.exp(2j)), abs=1e-12)


# WORST OF A WINDOW

@pytest.mark.parametrize("order", [1, -1])
def test_gain_and_match_worst_in_band(order):
    s = sweep_of(AMPLIFIER)
    edges = [at(5.15), at(5.85)][::order]
    s[edges[0], 1, 0], s[edges[1], 1, 0] = 2.0, 3.0
    s[edges[0], 0, 0], s[edges[1], 0, 0] = 0.7, 0.6
    for outside in (at(5.1), at(5.9)):
        s[outside, 1, 0], s[outside, 0, 0] = 1.0, 0.95
    got = figures(SWEEP, s)
    assert got["s21_min_db"] == pytest.approx(db(2.0), abs=1e-9)
    assert got["s11_max_db"] == pytest.approx(db(0.7), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_output_match_worst_in_band(order):
    s = sweep_of(AMPLIFIER)
    edges = [at(5.15), at(5.85)][::order]
    s[edges[0], 1, 1], s[edges[1], 1, 1] = 0.6, 0.4
    for outside in (at(5.1), at(5.9)):
        s[outside, 1, 1] = 0.9
    got = figures(SWEEP, s)
    assert got["s22_max_db"] == pytest.approx(db(0.6), abs=1e-9)
    assert got["s11_max_db"] == pytest.approx(db(0.5), abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_stability_worst_in_window(order):
    # S12 = 0.1: delta = 0.3, K = 1.0; S12 = 0.08: delta = 0.22, K = 1.185; S12 = 0.2: delta = 0.7, K = 0.75
    s = sweep_of(AMPLIFIER)
    edges = [at(0.1), at(20.0)][::order]
    s[edges[0], 0, 1], s[edges[1], 0, 1] = 0.1, 0.08
    for outside in (at(0.05), at(20.05)):
        s[outside, 0, 1] = 0.2
    got = figures(SWEEP, s)
    assert got["k_min"] == pytest.approx(1.0, abs=1e-9)
    assert got["delta_max"] == pytest.approx(0.3, abs=1e-9)
    assert got["k_min_60g"] == pytest.approx(0.75, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_k_up_to_60_ghz(order):
    # S12 = 0.2: K = 0.75; S12 = 0.15: delta = 0.5, K = 0.8; at 61 GHz S11 = 0.9 gives K = 0.334
    s = sweep_of(AMPLIFIER)
    places = [at(30.0), at(60.0)][::order]
    s[places[0], 0, 1], s[places[1], 0, 1] = 0.2, 0.15
    s[at(61.0), 0, 0], s[at(61.0), 0, 1] = 0.9, 0.2
    got = figures(SWEEP, s)
    assert got["k_min_60g"] == pytest.approx(0.75, abs=1e-9)
    assert got["k_min"] == pytest.approx(1.8, abs=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_input_resistance_least_below_band(order):
    # S11 = -1.2 gives 50 (1 - 1.44) / 2.2^2 = -4.545 ohm, S11 = 3 gives 50 (1 - 9) / 4 = -100 ohm,
    # S11 = 0.2j gives 50 0.96 / 1.04 = 46.15 ohm
    s = sweep_of(AMPLIFIER)
    places = [at(0.1), at(5.1)][::order]
    s[places[0], 0, 0], s[places[1], 0, 0] = -1.2, 0.2j
    for outside in (at(0.05), at(5.15), at(5.5)):
        s[outside, 0, 0] = 3.0
    got = figures(SWEEP, s)
    assert got["rin_min_ohm"] == pytest.approx(-4.545454545, abs=1e-6)
    s[places[0], 0, 0] = 0.2j
    assert figures(SWEEP, s)["rin_min_ohm"] == pytest.approx(50 * 0.96 / 1.04, abs=1e-9)


def test_spot_gain_is_the_5g5_point():
    s = sweep_of(AMPLIFIER)
    s[at(5.45), 1, 0], s[at(5.5), 1, 0], s[at(5.55), 1, 0] = 3.0, 5.0, 2.0
    got = figures(SWEEP, s)
    assert got["s21_5g5_db"] == pytest.approx(db(5.0), abs=1e-9)
    assert got["s21_min_db"] == pytest.approx(db(2.0), abs=1e-9)


def test_flatness_is_greatest_less_least_in_band():
    s = sweep_of(AMPLIFIER)
    s[at(5.1), 1, 0], s[at(5.15), 1, 0], s[at(5.85), 1, 0], s[at(5.9), 1, 0] = 9.0, 5.0, 2.0, 0.5
    got = figures(SWEEP, s)
    assert got["s21_flatness_db"] == pytest.approx(db(5.0) - db(2.0), abs=1e-9)


def test_flat_band_reads_zero():
    assert figures(SWEEP, sweep_of(AMPLIFIER))["s21_flatness_db"] == pytest.approx(0.0, abs=1e-12)


def test_peak_frequency_inside_the_stability_window():
    s = sweep_of(AMPLIFIER)
    s[at(4.3), 1, 0] = 6.0
    s[at(25.0), 1, 0] = 9.0
    assert figures(SWEEP, s)["s21_peak_ghz"] == pytest.approx(4.3, abs=1e-6)


# BAD INPUT

def test_sweep_without_5g5_point_fails():
    freq = np.linspace(0.1, 60.0, 1000) * GHZ
    with pytest.raises(MeasureError, match="no point within"):
        figures(freq, sweep_of(AMPLIFIER, freq))


@pytest.mark.parametrize(
    "low, high, message",
    [(0.2, 61.0, "does not cover 0.1 to 20 GHz"), (0.05, 59.0, "does not cover 0.05 to 60 GHz")],
    ids=["starts-late", "stops-early"],
)
def test_short_sweep_fails(low, high, message):
    freq = np.arange(round(low / 0.05), round(high / 0.05) + 1) * 0.05 * GHZ
    with pytest.raises(MeasureError, match=message):
        figures(freq, sweep_of(AMPLIFIER, freq))


def test_zero_reverse_gain_fails():
    with pytest.raises(MeasureError, match="K is undefined"):
        figures(SWEEP, sweep_of([[0.5, 0.0], [4.0, 0.2]]))


def test_one_port_file_fails(tmp_path):
    path = write_s2p(tmp_path, np.full((len(SWEEP), 1, 1), 0.5, dtype=complex))
    with pytest.raises(MeasureError, match="1 ports, expected 2"):
        measure(path)


def good_text(tmp_path):
    return write_s2p(tmp_path, sweep_of(AMPLIFIER), name="good").read_text()


@pytest.mark.parametrize(
    "edit, message",
    [
        (lambda text: "", "empty"),
        (lambda text: text[:-10], "truncated"),
        (lambda text: text.replace(" 0.05 ", " 0.0x5 ", 1), "not a readable Touchstone"),
        (lambda text: text.replace(" 0.2 0.0\n", "\n", 1), "not a readable Touchstone"),
        (lambda text: text.replace("# Hz S RI R 50.0", "! no options"), "no option line"),
        (lambda text: text.replace("R 50.0", "R 75.0"), "not 50 ohm"),
        (lambda text: text.replace(" 4.0 ", " nan ", 1), "NaN"),
        (lambda text: "\n".join(text.splitlines()[:3]) + "\n", "no data points"),
    ],
    ids=["empty", "truncated", "garbled", "ragged", "no-option-line", "z0-75", "nan", "header-only"],
)
def test_bad_file_fails(tmp_path, edit, message):
    path = tmp_path / "sp.s2p"
    path.write_text(edit(good_text(tmp_path)))
    with pytest.raises(MeasureError, match=message):
        measure(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="sp.s2p: No such file"):
        measure(tmp_path / "sp.s2p")


def test_cli_prints_every_figure(tmp_path, cli, figures_of):
    write_s2p(tmp_path, sweep_of(ATTENUATOR))
    run = cli("sparams", signoff_dir=tmp_path)
    assert run.returncode == 0, run.stderr
    got = figures_of(run.stdout)
    assert list(got) == ["s21_min_db", "s11_max_db", "k_min", "delta_max", "s21_5g5_db", "k_min_60g", "s22_max_db",
                         "rin_min_ohm", "s21_flatness_db", "s21_peak_ghz"]
    assert got["k_min"] == pytest.approx(3.0, abs=1e-9)


def test_cli_fails_on_a_bad_file(tmp_path, cli):
    (tmp_path / "sp.s2p").write_text("")
    run = cli("sparams", signoff_dir=tmp_path)
    assert run.returncode == 1
    assert run.stdout == ""
    assert "empty file" in run.stderr


# NGSPICE

ATTENUATOR_DECK = """* attenuator
vp1 {port_a} 0 dc 0 ac 1 portnum 1 z0 50
vp2 {port_b} 0 dc 0 ac 1 portnum 2 z0 50
rseries a b 100
rshunt b 0 100
.csparam Rbase=50
.control
sp lin 1199 0.1g 60g
wrs2p sp.s2p
.endc
.end
"""


@pytest.mark.parametrize(
    "port_a, port_b, s11",
    [("a", "b", 5 / 11), ("b", "a", 1 / 11)],
    ids=["series-side-in", "shunt-side-in"],
)
def test_ngspice_attenuator(ngspice, port_a, port_b, s11):
    folder = ngspice(ATTENUATOR_DECK.format(port_a=port_a, port_b=port_b))
    got = measure(folder / "sp.s2p")
    assert got["s21_min_db"] == pytest.approx(db(4 / 11), abs=1e-4)
    assert got["s11_max_db"] == pytest.approx(db(s11), abs=1e-4)
    assert got["k_min"] == pytest.approx(3.0, abs=1e-4)
    assert got["delta_max"] == pytest.approx(1 / 11, abs=1e-5)
    assert got["s21_5g5_db"] == pytest.approx(db(4 / 11), abs=1e-4)
    assert got["k_min_60g"] == pytest.approx(3.0, abs=1e-4)
    assert got["s22_max_db"] == pytest.approx(db(1 / 11 if s11 == 5 / 11 else 5 / 11), abs=1e-4)


def test_ngspice_column_order_of_a_one_way_two_port(ngspice):
    # With 50 gm = 5 and 50 gr = 0.2: S11 = S22 = 1/3, S21 = -10/3, S12 = -2/15, K = 1, |delta| = 1/3
    folder = ngspice(
        """* one-way two-port
vp1 in 0 dc 0 ac 1 portnum 1 z0 50
vp2 out 0 dc 0 ac 1 portnum 2 z0 50
rin in 0 50
rout out 0 50
gforward out 0 in 0 0.1
greverse in 0 out 0 0.004
.csparam Rbase=50
.control
sp lin 1199 0.1g 60g
wrs2p sp.s2p
.endc
.end
"""
    )
    got = measure(folder / "sp.s2p")
    assert got["s21_min_db"] == pytest.approx(db(10 / 3), abs=1e-4)
    assert got["s11_max_db"] == pytest.approx(db(1 / 3), abs=1e-4)
    assert got["k_min"] == pytest.approx(1.0, abs=1e-4)
    assert got["delta_max"] == pytest.approx(1 / 3, abs=1e-5)
    assert got["s22_max_db"] == pytest.approx(db(1 / 3), abs=1e-4)
