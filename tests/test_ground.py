import numpy as np
import pytest

from lna_measure import MeasureError
from lna_measure.ground import measure
from test_sparams import AMPLIFIER, ATTENUATOR, GHZ, at, db, sweep_of, write_s2p

SWEEP = np.linspace(0.1, 20.0, 399) * GHZ


def write_variants(folder, two_ports):
    for picohenry, two_port in two_ports.items():
        write_s2p(folder, sweep_of(two_port, SWEEP), SWEEP, name=f"ground_{picohenry}ph")


def test_each_variant_gives_its_own_figures(tmp_path):
    # K = 3 for the attenuator, 1.8 for the amplifier
    write_variants(tmp_path, {0: ATTENUATOR, 50: AMPLIFIER, 200: ATTENUATOR, 500: AMPLIFIER})
    got = measure(tmp_path)
    assert got == pytest.approx({
        "k_min_0ph": 3.0,
        "delta_max_0ph": 1 / 11,
        "s11_max_db_50ph": db(0.5),
        "s21_min_db_50ph": db(4.0),
        "s11_max_db_200ph": db(5 / 11),
        "s21_min_db_200ph": db(4 / 11),
        "k_min_500ph": 1.8,
        "delta_max_500ph": 0.1,
    })


def test_stability_read_up_to_20_ghz(tmp_path):
    write_variants(tmp_path, {0: AMPLIFIER, 50: AMPLIFIER, 200: AMPLIFIER, 500: AMPLIFIER})
    net = sweep_of(AMPLIFIER, SWEEP)
    net[at(19.9, SWEEP), 0, 1] = 0.3  # K 0.8
    write_s2p(tmp_path, net, SWEEP, name="ground_500ph")
    assert measure(tmp_path)["k_min_500ph"] < 1


def test_missing_variant_fails(tmp_path):
    write_variants(tmp_path, {0: AMPLIFIER, 50: AMPLIFIER, 500: AMPLIFIER})
    with pytest.raises(MeasureError, match="ground_200ph"):
        measure(tmp_path)


def test_short_sweep_fails(tmp_path):
    short = np.linspace(0.1, 10.0, 199) * GHZ
    for picohenry in (0, 50, 200, 500):
        write_s2p(tmp_path, sweep_of(AMPLIFIER, short), short, name=f"ground_{picohenry}ph")
    with pytest.raises(MeasureError, match="does not cover"):
        measure(tmp_path)
