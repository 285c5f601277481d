import os
import shutil
import subprocess

import pytest

from conftest import ROOT


# The main job on a fresh clone of the committed tree, cut to one short bench: the
# core must be drawn before any bench simulates it.
def test_main_job_draws_the_core_first(tmp_path):
    for tool in ("git", "make", "signoff", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "--quiet", str(ROOT), str(clone)], check=True, timeout=120)
    home = tmp_path / "home"
    home.mkdir()
    env = dict(os.environ, HOME=str(home))
    done = subprocess.run(
        ["make", "all", "TYPICAL_BENCHES=idle"], cwd=clone, env=env, capture_output=True, text=True, timeout=600,
    )
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    assert (clone / "build" / "layout" / "lna_core.gds").is_file()
    assert "there is no file" not in log
    table = (clone / "build" / "signoff" / "lna.sim.idle" / "spec" / "table.md").read_text()
    assert "power" in table
