import pytest

from lna_model import ModelError
from lna_model import bench


def test_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in capsys.readouterr().err


def test_deck_that_runs(tmp_path, ngspice):
    deck = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    bench.simulate(tmp_path, "divider", deck)
    assert "v(b) = 5.000000e-01" in (tmp_path / "divider.log").read_text()


def test_deck_with_an_error_fails(tmp_path, ngspice):
    deck = "* broken\nv1 a 0 1\nr1 a b 1k\nxmissing b 0 nosuchcell\n.control\nop\n.endc\n.end\n"
    with pytest.raises(ModelError, match="broken.sp"):
        bench.simulate(tmp_path, "broken", deck)

