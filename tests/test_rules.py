import importlib
import sys
import types
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from layout import rules  # noqa: E402
from layout import spiral as gen  # noqa: E402
from tests.cases.rule_layouts import Spiral, outer_diameter, write_layout, write_pair  # noqa: E402
from tests.cases.winding_layouts import write_lone_spiral  # noqa: E402


# coupling stand-in

@dataclass
class StandInSpiral:
    w: float
    s: float
    d: float
    turns: int


def stand_in_spacing(a, b, k=0.01):
    if k != 0.01:
        raise ValueError(f"unexpected coupling factor {k}")
    mean = (outer_diameter(a.w, a.s, a.d, a.turns) + outer_diameter(b.w, b.s, b.d, b.turns)) / 2
    return 0.6 * mean


def stand_in_bound_um(first, second):
    return 0.6 * (first.outer + second.outer) / 2


@pytest.fixture
def stand_in(monkeypatch):
    module = types.ModuleType("sieve_sizer.spiral")
    module.Spiral = StandInSpiral
    module.coupling_spacing = stand_in_spacing
    monkeypatch.setitem(sys.modules, "sieve_sizer.spiral", module)


def single(tmp_path, **changes):
    path = tmp_path / "cell.gds"
    coverage = write_layout(path, [(0.0, 0.0, Spiral(**changes))])[0]
    return path, coverage


def assert_one_failure(failures, *words):
    assert len(failures) == 1, failures
    for word in words:
        assert word in failures[0], failures


# good cell

def test_good_spiral_passes(tmp_path):
    path, coverage = single(tmp_path)
    assert coverage > 0.80
    assert rules.check(path) == []


def test_good_spiral_cli(tmp_path, capsys):
    path, _ = single(tmp_path)
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip().splitlines() == [
        "IND at (0.0, 0.0): winding of 1 net",
        "rules: 1 regions checked, all pass",
    ]


def test_gnd_through_via_stack_passes(tmp_path):
    path, _ = single(tmp_path, gnd="pad")
    assert rules.check(path) == []


def test_gnd_label_is_case_insensitive(tmp_path):
    path, _ = single(tmp_path, gnd_text="GND")
    assert rules.check(path) == []


# guard ring

def test_ring_with_diffusion_gap_fails(tmp_path):
    path, _ = single(tmp_path, diffusion_gap=True)
    assert_one_failure(rules.check(path), "IND at (0.0, 0.0)", "no closed p+ guard ring")


def test_ring_with_closed_metal_fails(tmp_path):
    path, _ = single(tmp_path, ring_metal_closed=True)
    assert_one_failure(rules.check(path), "Metal1 forms a closed loop", "none allowed")


def test_missing_psd_layer_fails(tmp_path):
    path, _ = single(tmp_path, psd=False)
    assert_one_failure(rules.check(path), "no closed p+ guard ring", "no pSD 14/0")


# shield

@pytest.mark.parametrize("target, passes", [(0.799, False), (0.801, True)])
def test_shield_coverage_at_the_limit(tmp_path, target, passes):
    path, coverage = single(tmp_path, coverage=target)
    assert target <= coverage < target + 0.0005
    failures = rules.check(path)
    if passes:
        assert failures == []
    else:
        assert_one_failure(failures, f"shield covers {100 * coverage:.2f}% of the region, below 80%")


def test_missing_shield_fails(tmp_path):
    path, _ = single(tmp_path, shield="none")
    assert_one_failure(rules.check(path), "no Metal1 shield", "0.0% covered")


def test_solid_shield_fails(tmp_path):
    path, coverage = single(tmp_path, shield="solid")
    assert coverage == 1.0
    assert_one_failure(rules.check(path), "solid Metal1 piece", "wider than 10 um")


@pytest.mark.parametrize("plates", [
    ((-40, -10, -20, 10), (10, -15, 40, 15)),
    ((-40, -15, -10, 15), (20, -10, 40, 10)),
])
def test_solid_piece_reported_is_the_largest(tmp_path, plates):
    path, _ = single(tmp_path, shield="none", plates=plates)
    solid = [line for line in rules.check(path) if "solid Metal1 piece" in line]
    assert len(solid) == 1, solid
    assert "about 30.000 x 30.000 um" in solid[0]


@pytest.mark.parametrize("strip, passes", [(10.0, True), (10.005, False)])
def test_shield_strip_width_at_the_limit(tmp_path, strip, passes):
    path, _ = single(tmp_path, strip=strip)
    failures = rules.check(path)
    if passes:
        assert failures == []
    else:
        assert_one_failure(failures, "about 10.005 x", "wider than 10 um")


def test_shield_not_on_gnd_fails(tmp_path):
    path, _ = single(tmp_path, shield_joined=False)
    assert_one_failure(rules.check(path), "is not on the gnd net", "Metal1 over")


def test_broken_via_stack_fails(tmp_path):
    path, _ = single(tmp_path, gnd="pad", skip_via="via3")
    failures = rules.check(path)
    assert len(failures) == 2, failures
    assert "Metal1 over" in failures[0] and "not on the gnd net" in failures[0]
    assert "p+ guard ring is not on the gnd net" in failures[1]


def test_no_gnd_label_fails(tmp_path):
    path, _ = single(tmp_path, gnd="none")
    failures = rules.check(path)
    assert failures[0] == "spirals: no net labelled gnd on any metal text or pin layer"
    assert len(failures) == 3, failures


# closed loops

@pytest.mark.parametrize("changes, layer", [
    ({"spine_both_sides": True}, "Metal1"),
    ({"extra_loop": "metal3"}, "Metal3"),
    ({"extra_loop": "topmetal2"}, "TopMetal2"),
    ({"extra_loop": "metal1_across_ring_edge"}, "Metal1"),
    ({"extra_loop": "metal1_outside_ring"}, "Metal1"),
])
def test_closed_loop_fails(tmp_path, changes, layer):
    path, _ = single(tmp_path, **changes)
    assert_one_failure(rules.check(path), f"{layer} forms a closed loop")


@pytest.mark.xfail(strict=True, reason="listed miss: loops are found layer by layer, so a loop closed through a via is not seen")
def test_loop_closed_through_a_via_fails(tmp_path):
    path, _ = single(tmp_path, extra_loop="metal1_metal2_outside_ring")
    assert_one_failure(rules.check(path), "closed loop")


# winding

LONE = {
    1: gen.Geometry.from_um(14.0, 2.1, 70.71, 1),
    2: gen.Geometry.from_um(10.0, 2.1, 62.87, 2),
    3: gen.Geometry.from_um(8.0, 2.1, 50.8, 3),
}


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_generator_spiral_is_one_net(tmp_path, turns):
    path = write_lone_spiral(tmp_path / "lone.gds", LONE[turns])
    assert rules.check(path) == []
    assert rules.winding_nets(path) == [1]


@pytest.mark.parametrize("turns, nets", [(2, 3), (3, 5)])
def test_spiral_as_drawn_before_the_fix_fails(tmp_path, turns, nets):
    path = write_lone_spiral(tmp_path / "open.gds", LONE[turns], fault="open")
    assert_one_failure(rules.check(path), f"form {nets} nets in the region", "the winding is open")


@pytest.mark.parametrize("turns", [2, 3])
def test_turns_shorted_by_a_topmetal1_bar_fail(tmp_path, turns):
    path = write_lone_spiral(tmp_path / "shorted.gds", LONE[turns], fault="shorted")
    assert_one_failure(rules.check(path), "the winding closes 1 loop", "turns shorted")


@pytest.mark.parametrize("turns, nets", [(2, 3), (3, 5)])
def test_spiral_without_topvia2_fails(tmp_path, turns, nets):
    path = write_lone_spiral(tmp_path / "novia.gds", LONE[turns], fault="no_topvia2")
    assert_one_failure(rules.check(path), f"form {nets} nets in the region")


def test_stub_off_the_winding_fails(tmp_path):
    path = write_lone_spiral(tmp_path / "stub.gds", LONE[2], fault="stub")
    assert_one_failure(rules.check(path), "1 piece of the winding hang off the path from LA to LB")


def test_spiral_without_lb_text_fails(tmp_path):
    path = write_lone_spiral(tmp_path / "nolb.gds", LONE[2], fault="no_lb_text")
    assert_one_failure(rules.check(path), "no LB text on IND text 27/25")


def test_one_turn_shorted_in_topmetal2_fails(tmp_path):
    path = write_lone_spiral(tmp_path / "lone.gds", LONE[1])
    layout = db.Layout()
    layout.read(str(path))
    g = LONE[1]
    bridge = db.Box(-g.s, -g.ind_half, g.s, -g.half + g.w)
    layout.cell("lone").shapes(layout.layer(134, 0)).insert(bridge)
    layout.write(str(path))
    assert_one_failure(rules.check(path), "the winding closes 1 loop")


# parameter label

def test_missing_parameter_label_fails(tmp_path):
    path, _ = single(tmp_path, label=None)
    assert_one_failure(rules.check(path), "no parameter label")


def test_garbled_parameter_label_fails(tmp_path):
    path, _ = single(tmp_path, label="w=10u s=2.1x d=60u nr_r=2")
    assert_one_failure(rules.check(path), "unreadable", "s=2.1x")


def test_parse_params():
    params = rules.parse_params("w=10u s=2.1u d=60u nr_r=2")
    assert params.w == pytest.approx(10e-6)
    assert params.s == pytest.approx(2.1e-6)
    assert params.d == pytest.approx(60e-6)
    assert params.turns == 2


@pytest.mark.parametrize("label", [
    "w=10u s=2.1u d=60u",
    "w=10u s=2.1u d=60u nr_r=2.5",
    "w=10q s=2.1u d=60u nr_r=2",
    "w=0u s=2.1u d=60u nr_r=2",
    "w=10u s=2.1u d=60u nr_r=2 junk",
    "",
])
def test_parse_params_refuses(label):
    with pytest.raises(ValueError):
        rules.parse_params(label)


# spacing

@pytest.mark.parametrize("far, expected", [
    (db.Box(4000, 5000, 6000, 6000), 5000.0),
    (db.Box(3000, -5000, 4000, 5000), 2000.0),
])
def test_least_distance_in_both_orders(far, expected):
    small = db.Region(db.Box(0, 0, 1000, 1000))
    large = db.Region(far)
    assert rules.least_distance(small, large) == pytest.approx(expected)
    assert rules.least_distance(large, small) == pytest.approx(expected)


@pytest.mark.parametrize("delta, passes", [(-0.005, False), (0.005, True)])
def test_equal_spirals_spacing(tmp_path, stand_in, delta, passes):
    spiral = Spiral()
    bound = stand_in_bound_um(spiral, spiral)
    path = tmp_path / "pair.gds"
    write_pair(path, spiral, spiral, bound + delta)
    failures = rules.check(path)
    if passes:
        assert failures == []
    else:
        assert_one_failure(failures, f"{bound + delta:.3f} um apart", f"{bound:.3f} um")


SMALL = Spiral(w=8.0, s=2.1, d=48.0, turns=3)
LARGE = Spiral(w=10.0, s=2.1, d=60.0, turns=2)


@pytest.mark.parametrize("order", ["small_left", "large_left"])
@pytest.mark.parametrize("delta, passes", [(-0.005, False), (0.005, True)])
def test_unequal_spirals_spacing(tmp_path, stand_in, order, delta, passes):
    first, second = (SMALL, LARGE) if order == "small_left" else (LARGE, SMALL)
    bound = stand_in_bound_um(first, second)
    path = tmp_path / "pair.gds"
    write_pair(path, first, second, bound + delta)
    failures = rules.check(path)
    if passes:
        assert failures == []
    else:
        left = "IND at (0.0, 0.0) and IND at"
        assert_one_failure(failures, left, f"{bound + delta:.3f} um apart", f"{bound:.3f} um")


def test_spacing_without_coupling_model_cannot_be_judged(tmp_path, monkeypatch):
    monkeypatch.setitem(sys.modules, "sieve_sizer.spiral", None)
    path = tmp_path / "pair.gds"
    write_pair(path, Spiral(), Spiral(), 100.0)
    with pytest.raises(rules.RuleError, match="sieve_sizer.spiral"):
        rules.check(path)
    assert rules.main([str(path)]) == 2


def test_spacing_with_real_coupling_model(tmp_path):
    spiral = importlib.import_module("sieve_sizer.spiral")
    bound = 1e6 * spiral.coupling_spacing(
        spiral.Spiral(LARGE.w * 1e-6, LARGE.s * 1e-6, LARGE.d * 1e-6, LARGE.turns),
        spiral.Spiral(SMALL.w * 1e-6, SMALL.s * 1e-6, SMALL.d * 1e-6, SMALL.turns),
        k=0.01,
    )

    near = tmp_path / "near.gds"
    write_pair(near, LARGE, SMALL, bound - 0.005)
    assert_one_failure(rules.check(near), "coupling spacing")

    far = tmp_path / "far.gds"
    write_pair(far, LARGE, SMALL, bound + 0.005)
    assert rules.check(far) == []


@pytest.mark.parametrize("fault", ["raises", "nan"])
def test_broken_coupling_model_cannot_be_judged(tmp_path, monkeypatch, fault):
    def broken(a, b, k=0.01):
        if fault == "raises":
            raise ValueError("coupling stays above 0.01 beyond 1 m")
        return float("nan")

    module = types.ModuleType("sieve_sizer.spiral")
    module.Spiral = StandInSpiral
    module.coupling_spacing = broken
    monkeypatch.setitem(sys.modules, "sieve_sizer.spiral", module)
    path = tmp_path / "pair.gds"
    write_pair(path, Spiral(), Spiral(), 100.0)
    with pytest.raises(rules.RuleError, match="coupling spacing"):
        rules.check(path)
    assert rules.main([str(path)]) == 2


# files that cannot be judged

def test_missing_file_cannot_be_judged(tmp_path, capsys):
    path = tmp_path / "absent.gds"
    with pytest.raises(rules.RuleError, match="no such file"):
        rules.check(path)
    assert rules.main([str(path)]) == 2
    assert "cannot judge" in capsys.readouterr().err


@pytest.mark.parametrize("content", [b"", b"this is not a layout\n" * 20, "truncated"])
def test_unreadable_file_cannot_be_judged(tmp_path, content):
    path = tmp_path / "bad.gds"
    if content == "truncated":
        single(tmp_path)
        whole = (tmp_path / "cell.gds").read_bytes()
        content = whole[: len(whole) // 2]
    path.write_bytes(content)
    with pytest.raises(rules.RuleError, match="cannot read layout"):
        rules.check(path)
    assert rules.main([str(path)]) == 2


def test_no_ind_region_cannot_be_judged(tmp_path):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("empty")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 10000, 10000))
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    with pytest.raises(rules.RuleError, match="no IND 27/0 region"):
        rules.check(path)


def test_top_cell_choice(tmp_path):
    path, _ = single(tmp_path)
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))

    with pytest.raises(rules.RuleError, match="several top cells"):
        rules.check(path)
    with pytest.raises(rules.RuleError, match="no cell named nokit"):
        rules.check(path, top="nokit")
    assert rules.check(path, top="spirals") == []


def test_cli_prints_failures(tmp_path, capsys):
    path, _ = single(tmp_path, diffusion_gap=True)
    assert rules.main([str(path), "--top", "spirals"]) == 1
    lines = capsys.readouterr().out.strip().splitlines()
    assert len(lines) == 2 and lines[0] == "IND at (0.0, 0.0): winding of 1 net"
    assert "no closed p+ guard ring" in lines[1]
