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


def element_names(text):
    """Instance names of a deck's top level, outside .control and subcircuits, lower case."""
    names, depth, control = [], 0, False
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif word == ".subckt":
            depth += 1
        elif word == ".ends":
            depth -= 1
        elif not control and depth == 0 and word and word[0] not in "*.+":
            names.append(word)
    return names


@pytest.mark.parametrize("fixture", ["input_stage", "buffer", "amplifier"])
def test_model_decks_name_each_element_once(fixture):
    # ngspice stops on a name given twice ("device already exists"); the two-tone source
    # once took the name of the fixture's tone termination.
    text = (bench.FIXTURES / f"{fixture}.sp").read_text()
    analyses = [bench.sp_analysis(fixture), bench.noise_analysis(fixture, bench.TERMINATIONS)]
    if fixture in bench.TONE_EMF:
        analyses.append(bench.two_tone_analysis(fixture, bench.TONE_EMF[fixture]))
    for analysis in analyses:
        names = element_names(text + "\n" + analysis)
        assert len(names) == len(set(names)), sorted(n for n in set(names) if names.count(n) > 1)
