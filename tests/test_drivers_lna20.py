import math
from pathlib import Path

import pytest

from sieve_sizer import drivers, search
from sieve_sizer.spec import load_point, load_spec

pytestmark = pytest.mark.usefixtures("ngspice_on_path")

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "blocks" / "lna20" / "lna20.toml"
START = ROOT / "blocks" / "lna20" / "start.toml"

# stages 1 to 3 cost about 100 runs per candidate, so 40 candidates stay well inside 5000
CANDIDATES = 40
RUNS = 5000


def test_tpe_smoke_on_lna20_stages_one_to_three(tmp_path):
    spec = load_spec(SPEC)
    start = load_point(spec, START)
    sizing = drivers.tpe(spec, 1, CANDIDATES, jobs=2, folder=tmp_path / "runs", last="corners", runs=RUNS,
                         storage=f"sqlite:///{tmp_path / 'lna20-tpe-1.db'}", start=start)

    assert len(sizing.trajectory) == CANDIDATES and not sizing.bounded
    assert sizing.runs <= RUNS
    assert all(math.isfinite(candidate.score) for candidate in sizing.trajectory)

    # the start point is the first candidate, so the best can never rank below it
    [reference] = search.run_sieve(spec, [start], jobs=2, folder=tmp_path / "start", last="corners")
    assert sizing.trajectory[0].point == start
    assert sizing.trajectory[0].rank == reference.rank
    assert sizing.best.rank <= reference.rank
