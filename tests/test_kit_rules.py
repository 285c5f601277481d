import re
import subprocess
import sys
import tomllib

import klayout.db as db
import pytest

from conftest import ROOT

SCRIPT = ROOT / "layout" / "kit_rules.py"
sys.path.insert(0, str(ROOT / "layout"))
import lna_core  # noqa: E402  registers the kit's PCell library SG13_dev
CASES = tomllib.loads((ROOT / "tests" / "cases" / "kit_rules.toml").read_text())["case"]

# Layer numbers from the kit's DRC layer table
LAYERS = {
    "Activ": (1, 0), "Cont": (6, 0), "nSD.block": (7, 21), "pSD": (14, 0), "TRANS": (26, 0),
    "NWell": (31, 0), "PWell.block": (46, 21), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
    "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0),
}
RULES = ["LU.b", "M1.e", "M1.f", "M2.e", "M2.f", "M3.e", "M3.f", "M4.e", "M4.f", "M5.e", "M5.f", "TM2.bR"]
SUMMARY = re.compile(r"^(\S+): (\d+) violations?$")
PLACE = re.compile(r"at \((-?[\d.]+), (-?[\d.]+)\) to \((-?[\d.]+), (-?[\d.]+)\)$")


def expanded():
    for case in CASES:
        for layer in case.get("on", [None]):
            name = case["name"] if layer is None else f"{case['name']}_{layer}"
            yield pytest.param(case, layer, id=name)


def rule_of(rule, layer):
    if layer is None or not rule.startswith("Mn."):
        return rule
    return f"M{layer[-1]}.{rule[3:]}"


def draw(case, layer, path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    target = layout.create_cell("block") if case.get("subcell") else top
    if target is not top:
        top.insert(db.CellInstArray(target.cell_index(), db.Trans(db.Point(0, 0))))

    def box(name, x1, y1, x2, y2):
        target.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    for name, params, x, y in case.get("devices", []):
        device = layout.create_cell(name, "SG13_dev", params)
        target.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))

    for name, x1, y1, x2, y2 in case.get("shapes", []):
        if name == "tie":
            box("Activ", x1, y1, x2, y2)
            box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
            xc, yc = (x1 + x2) / 2, (y1 + y2) / 2
            box("Cont", xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        else:
            box(layer if name == "metal" else name, x1, y1, x2, y2)
    layout.write(str(path))


def run(gds, top="top"):
    return subprocess.run([sys.executable, str(SCRIPT), str(gds), top],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def summary(stdout):
    counts = {}
    for line in stdout.splitlines():
        match = SUMMARY.match(line)
        if match:
            counts[match.group(1)] = int(match.group(2))
    return counts


# DRAWN CASES
@pytest.mark.parametrize("case, layer", list(expanded()))
def test_drawn_case(case, layer, tmp_path):
    gds = tmp_path / "case.gds"
    draw(case, layer, gds)
    done = run(gds)

    expected = {rule_of(rule, layer): count for rule, count in case.get("violations", {}).items()}
    assert summary(done.stdout) == {rule: expected.get(rule, 0) for rule in RULES}, done.stdout
    assert done.returncode == (1 if expected else 0), done.stdout + done.stderr

    violations = [line for line in done.stdout.splitlines() if not SUMMARY.match(line)]
    assert len(violations) == sum(expected.values())
    for line in violations:
        assert line.split()[0] in expected
    if "place" in case:
        match = PLACE.search(violations[0])
        assert match, violations[0]
        assert [float(value) for value in match.groups()] == pytest.approx(case["place"], abs=0.01)


def test_wide_line_pair_reported_once(tmp_path):
    gds = tmp_path / "case.gds"
    draw({"shapes": [["Metal2", 0, 0, 1, 10], ["Metal2", 1.2, 0, 2.2, 10]]}, None, gds)
    done = run(gds)
    lines = [line for line in done.stdout.splitlines() if line.startswith("M2.e ")]
    assert len(lines) == 1
    assert "space 0.200 um" in lines[0]
    assert PLACE.search(lines[0]).groups() == ("1.000", "0.000", "1.200", "10.000")


# INPUTS THAT CANNOT BE CHECKED
def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "absent.gds")
    assert done.returncode != 0
    assert "no GDS" in done.stderr
    assert summary(done.stdout) == {}


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(b"this is not a stream file\n" * 20)
    done = run(gds)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_truncated_gds_fails(tmp_path):
    whole = tmp_path / "whole.gds"
    draw(CASES[0], None, whole)
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole.read_bytes()[: whole.stat().st_size // 2])
    done = run(cut)
    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_empty_gds_fails(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    assert run(gds).returncode != 0


def test_missing_top_cell_fails(tmp_path):
    gds = tmp_path / "case.gds"
    draw(CASES[0], None, gds)
    done = run(gds, "lna_core")
    assert done.returncode != 0
    assert "has no cell lna_core" in done.stderr


def test_empty_top_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("top")
    gds = tmp_path / "case.gds"
    layout.write(str(gds))
    done = run(gds)
    assert done.returncode != 0
    assert "is empty" in done.stderr
