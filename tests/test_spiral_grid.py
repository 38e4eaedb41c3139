import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import spiral as gen  # noqa: E402
from sieve_sizer import render  # noqa: E402
from sieve_sizer import spiral as model  # noqa: E402
from sieve_sizer.spec import load_point, load_spec  # noqa: E402

# every point file of a block, the specification file aside
POINTS = sorted(path for path in ROOT.glob("blocks/*/*.toml") if path.stem != path.parent.name)


def test_points_are_found():
    assert ROOT / "blocks" / "lna20" / "sized.toml" in POINTS
    assert ROOT / "blocks" / "lna20" / "start.toml" in POINTS


def test_model_grid_is_the_generators():
    assert model.DRAWING_GRID == pytest.approx(2 * gen.GRID * 1e-9, rel=1e-12)


@pytest.mark.parametrize("path", POINTS, ids=lambda path: f"{path.parent.name}/{path.name}")
def test_every_derived_spiral_of_a_committed_point_is_drawn(path):
    spec = load_spec(path.parent / f"{path.parent.name}.toml")
    values = render.snap_point(spec, load_point(spec, path))
    spirals = [item for item in render.derive(spec, values).values() if isinstance(item, render.SpiralValue)]
    assert spirals
    for item in spirals:
        gen.Geometry.from_um(item.w_um, item.s_um, item.d_um, item.turns)


def test_a_diameter_on_the_5_nm_grid_alone_is_refused():
    with pytest.raises(ValueError, match="multiple of 10 nm"):
        gen.Geometry.from_um(8.0, 2.1, 205.285, 1)
    gen.Geometry.from_um(8.0, 2.1, 205.29, 1)


@pytest.mark.parametrize("target, w, turns", [(500e-12, 8e-6, 1), (250e-12, 8.5e-6, 1), (600e-12, 8e-6, 2)])
def test_solved_diameter_is_drawn(target, w, turns):
    d = model.solve_diameter(target, w, 2.1e-6, turns)
    gen.Geometry.from_um(w * 1e6, 2.1, round(d * 1e6, 3), turns)
