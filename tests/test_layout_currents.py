import sys

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lna_core  # noqa: E402


def draw(block):
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return block(layout)


def test_the_core_carries_its_currents():
    lna_core.CHECKS.clear()
    draw(lna_core.lna_core)
    assert lna_core.CHECKS
    for what, (current, rating) in lna_core.CHECKS.items():
        assert rating >= lna_core.MARGIN * current - 1e-9, what


def test_the_detector_supply_is_checked():
    lna_core.CHECKS.clear()
    draw(lna_core.lna_core)
    current, rating = lna_core.CHECKS["vdd_det rail"]
    assert current == lna_core.CURRENTS["vdd_det"] > 0
    assert rating >= lna_core.MARGIN * current


def test_a_larger_detector_current_stops_the_drawing(monkeypatch):
    monkeypatch.setitem(lna_core.CURRENTS, "vdd_det", 5.0)
    with pytest.raises(lna_core.DrawError, match="vdd_det rail"):
        draw(lna_core.lna_core)


def test_a_larger_emitter_current_stops_the_drawing(monkeypatch):
    monkeypatch.setitem(lna_core.CURRENTS, "ie2", 10.0)
    with pytest.raises(lna_core.DrawError, match="e2 strap"):
        draw(lna_core.darlington)


def test_a_wider_pair_window_stops_the_drawing(monkeypatch, tmp_path):
    config = tmp_path / "lna_core.toml"
    text = (ROOT / "signoff" / "lna_core.toml").read_text()
    assert "max = 7.0" in text
    config.write_text(text.replace("max = 7.0", "max = 9.0"))
    monkeypatch.setattr(lna_core, "CORE_CONFIG", config)
    with pytest.raises(lna_core.DrawError, match="rated"):
        draw(lna_core.darlington)


def test_a_missing_pair_window_stops_the_drawing(monkeypatch, tmp_path):
    monkeypatch.setattr(lna_core, "CORE_CONFIG", tmp_path / "none.toml")
    with pytest.raises(lna_core.DrawError, match="pair_current"):
        draw(lna_core.cascode)
