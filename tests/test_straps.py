import math
import os
import re
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import lna_core  # noqa: E402

PORTS = ["b1", "e1", "b2x", "e2", "col"]
TOLERANCE = 0.03
LEF = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_tech.lef"


def kit_metals():
    """Thickness (um) and sheet resistance (ohm) of each routing layer, from the kit's LEF."""
    assert LEF.is_file(), f"no technology LEF at {LEF}"
    metals = {}
    for name, body in re.findall(r"^LAYER (\w+)\s*\n(.*?)^END \1", LEF.read_text(), re.M | re.S):
        thickness = re.search(r"^\s*THICKNESS ([\d.]+)", body, re.M)
        sheet = re.search(r"^\s*RESISTANCE RPERSQ ([\d.]+)", body, re.M)
        if thickness and sheet:
            metals[name] = (float(thickness.group(1)), float(sheet.group(1)))
    return metals


def drawn_straps():
    lna_core.STRAPS.clear()
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    lna_core.darlington(layout)
    lna_core.cascode(layout)
    return dict(lna_core.STRAPS)


def params():
    text = (ROOT / "design" / "straps.sp").read_text()
    found = dict(re.findall(r"(\w+)=([\d.]+p?)", "\n".join(line for line in text.splitlines()
                                                             if line.startswith(".param"))))
    return {name: float(value.rstrip("p")) * (1e-3 if value.endswith("p") else 1.0)
            for name, value in found.items()}


def expected(metals, width, length, kit):
    thickness = sum(kit[metal][0] for metal in metals)
    inductance = 0.2 * (length / 1000.0) * (math.log(2 * length / (width + thickness)) + 0.5)
    resistance = 1.0 / sum(width / (kit[metal][1] * length) for metal in metals)
    return inductance, resistance


def test_every_port_strap_is_drawn_and_given():
    assert set(drawn_straps()) == set(PORTS)
    given = params()
    for port in PORTS:
        assert f"l_strap_{port}" in given and f"r_strap_{port}" in given


@pytest.mark.parametrize("port", PORTS)
def test_strap_params_follow_the_drawn_strap(port):
    kit = kit_metals()
    metals, width, length = drawn_straps()[port]
    inductance, resistance = expected(metals, width, length, kit)
    given = params()
    assert given[f"l_strap_{port}"] == pytest.approx(inductance, rel=TOLERANCE)
    assert given[f"r_strap_{port}"] == pytest.approx(resistance, rel=TOLERANCE)


def test_a_longer_strap_fails_the_comparison():
    kit = kit_metals()
    metals, width, length = drawn_straps()["e2"]
    inductance, _ = expected(metals, width, 1.2 * length, kit)
    assert params()["l_strap_e2"] != pytest.approx(inductance, rel=TOLERANCE)
