# ---------------------------------------------------------------------------
# conftest.py    run folder and ngspice call of the tests
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest


@pytest.fixture
def case_dir(tmp_path):
    return tmp_path


def run_ngspice(directory, deck):
    """Run a deck in batch; a missing ngspice fails the test."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH")
    (directory / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=directory,
                          capture_output=True, text=True, timeout=120)
    (directory / "deck.log").write_text(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout
