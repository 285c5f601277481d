import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture
def cli():
    """Run `python3 -m lna_measure.MODULE [ARGS]` from the project root, SIGNOFF_DIR set or not."""

    def run(module, *args, signoff_dir=None):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if signoff_dir is not None:
            env["SIGNOFF_DIR"] = str(signoff_dir)
        return subprocess.run(
            [sys.executable, "-m", f"lna_measure.{module}", *map(str, args)],
            cwd=ROOT, env=env, capture_output=True, text=True, timeout=60,
        )

    return run


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck through ngspice in tmp_path, on one thread."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not installed")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")

    def run(deck):
        (tmp_path / "deck.cir").write_text(deck)
        done = subprocess.run([exe, "-b", "deck.cir"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
        if done.returncode != 0:
            pytest.fail(f"ngspice exited with {done.returncode}:\n{done.stdout}{done.stderr}")
        return tmp_path

    return run


@pytest.fixture
def write_wrdata(tmp_path):
    """Write columns as ngspice's wrdata does after wr_singlescale and wr_vecnames."""

    def write(columns, name="table.dat"):
        lines = ["".join(f" {column:<15}" for column in columns)]
        lines += ["".join(f" {value: .8e} " for value in row) for row in zip(*columns.values())]
        path = tmp_path / name
        path.write_text("\n".join(lines) + "\n")
        return path

    return write


def parse_figures(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


@pytest.fixture
def figures_of():
    return parse_figures
