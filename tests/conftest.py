import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TREE = ["spec_tiny.toml", "spec_tiny.spice.j2", "spec_tiny.limits.toml", "run_tiny_op.sp", "run_tiny_ac.sp",
        "run_tiny_pass.toml", "run_tiny_fail.toml", "run_tiny_stretch.toml"]


@pytest.fixture
def tree(tmp_path):
    """A project root holding the tiny specification, its decks and points, and the spiral library."""
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for name in TREE:
        shutil.copy(CASES / name, tmp_path / "tests" / "cases" / name)
    (tmp_path / "models").mkdir()
    shutil.copy(ROOT / "models" / "spiral.lib", tmp_path / "models" / "spiral.lib")
    (tmp_path / "pyproject.toml").write_text("")
    return tmp_path


@pytest.fixture
def ngspice_on_path():
    # a missing simulator fails the tests that use it, never skips them
    assert shutil.which("ngspice"), "ngspice is not on PATH"
