import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from sieve_sizer import em_results, render, spiral_range
from sieve_sizer import spiral as model
from sieve_sizer.spec import load_point, load_spec
from sieve_sizer.spiral_range import Range, box_problems, compared_ranges, point_problems, read_ranges

ROOT = Path(__file__).resolve().parents[1]
LNA20 = ROOT / "blocks" / "lna20"
POINTS = ["start.toml", "sized.toml"]


def spec_copy(tmp_path, edits=()):
    """A project root holding a copy of the lna20 specification with some bounds changed."""
    folder = tmp_path / "blocks" / "lna20"
    folder.mkdir(parents=True)
    (tmp_path / "pyproject.toml").write_text("")
    for path in ("signoff/lna20.limits.toml", "models/spiral.lib", "benches"):
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        copy = shutil.copytree if (ROOT / path).is_dir() else shutil.copy
        copy(ROOT / path, tmp_path / path)
    shutil.copy(LNA20 / "lna20.spice.j2", folder / "lna20.spice.j2")
    text = (LNA20 / "lna20.toml").read_text()
    for name, key, value in edits:
        pattern = rf'(name = "{name}"\n(?:[a-z]+ = .*\n)*?{key} = )[^\n]+'
        text, count = re.subn(pattern, rf"\g<1>{value}", text)
        assert count == 1, (name, key)
    (folder / "lna20.toml").write_text(text)
    return load_spec(folder / "lna20.toml")


def bound(spec, name, key):
    return getattr(spec.variables[name], key)


def diameter(inductance, w, turns):
    return model.solve_diameter(inductance * 1e-12, w * 1e-6, 2.1e-6, turns) * 1e6


def widths(spec, name):
    variable = spec.variables[name]
    return [float(value) for value in np.arange(variable.low, variable.high + variable.grid / 2, variable.grid)]


def extremes(spec, spiral, turns=1):
    """Least and greatest inner diameter (um) that the box gives a spiral."""
    values = [diameter(bound(spec, f"{spiral}_ph", key), w, turns)
              for w in widths(spec, f"{spiral}_w") for key in ("low", "high")]
    return min(values), max(values)


# the committed specification and points


def test_lna20_box_lies_inside_the_compared_range():
    spec = load_spec(LNA20 / "lna20.toml")
    assert box_problems(spec, read_ranges()) == []


@pytest.mark.parametrize("name", POINTS)
def test_committed_points_lie_inside_the_compared_range(name):
    spec = load_spec(LNA20 / "lna20.toml")
    assert point_problems(spec, load_point(spec, LNA20 / name), read_ranges(), label=name) == []


def test_copy_with_l1_w_low_at_four_um_fails(tmp_path):
    spec = spec_copy(tmp_path, [("l1_w", "low", 4)])
    problems = box_problems(spec, read_ranges())
    assert any(problem.startswith("l1 (l1_w from 4 to") and "w = 4 um" in problem for problem in problems), problems


# a spiral just past each end of a range


def one_turn(w=(8.0, 14.0), d=(20.0, 250.0), s=(2.1, 2.1)):
    return {1: Range(1, w, s, d, ("a",)), 2: Range(2, (6.0, 14.0), s, (40.0, 120.0), ("b",))}


def narrowed(tmp_path):
    """The lna20 box with every one-turn spiral's width from 8 to 10 um, so that only ranges decide."""
    edits = [(f"{name}_w", key, value) for name in ("l1", "l2", "l3", "l5", "l6", "l4")
             for key, value in (("low", 8), ("high", 10))]
    edits += [("l1_ph", "low", 300), ("l1_ph", "high", 550), ("l2_ph", "low", 60), ("l3_ph", "low", 60),
              ("l4_ph", "low", 400), ("l4_ph", "high", 700), ("l5_ph", "low", 150), ("l6_ph", "low", 150)]
    return spec_copy(tmp_path, edits)


def diameters(spec):
    least = min(extremes(spec, name)[0] for name in ("l1", "l2", "l3", "l5", "l6"))
    greatest = max(extremes(spec, name)[1] for name in ("l1", "l2", "l3", "l5", "l6"))
    return least, greatest


def test_narrowed_box_passes_a_range_that_holds_it(tmp_path):
    spec = narrowed(tmp_path)
    assert box_problems(spec, one_turn(d=diameters(spec))) == []


@pytest.mark.parametrize("end", ["w_low", "w_high", "d_low", "d_high", "s"])
def test_box_just_past_each_end_fails(tmp_path, end):
    spec = narrowed(tmp_path)
    least, greatest = diameters(spec)
    step = 0.002
    fields = {"w": (8.0, 10.0), "d": (least, greatest), "s": (2.1, 2.1)}
    if end == "w_low":
        fields["w"] = (8.0 + step, 10.0)
    elif end == "w_high":
        fields["w"] = (8.0, 10.0 - step)
    elif end == "d_low":
        fields["d"] = (least + step, greatest)
    elif end == "d_high":
        fields["d"] = (least, greatest - step)
    else:
        fields["s"] = (2.1 + step, 3.0)
    problems = box_problems(spec, one_turn(**fields))
    assert problems, end
    assert all("compared" in problem for problem in problems)


def test_turns_never_solved_fail(tmp_path):
    spec = narrowed(tmp_path)
    ranges = one_turn(d=diameters(spec))
    del ranges[2]
    assert box_problems(spec, ranges) == ["l4: no 2-turn spiral is compared"]


def test_inductance_out_of_reach_fails(tmp_path):
    spec = spec_copy(tmp_path, [("l3_ph", "low", 30), ("l3_w", "low", 8)])
    problems = box_problems(spec, one_turn(d=(1.0, 1000.0)))
    assert any(problem.startswith("l3 at 30 pH") and "out of reach" in problem for problem in problems), problems


def test_point_outside_the_range_fails():
    spec = load_spec(LNA20 / "lna20.toml")
    point = load_point(spec, LNA20 / "sized.toml")
    inside = point_problems(spec, point, one_turn(d=(20.0, 250.0)))
    assert inside == []
    d_l1 = render.derive(spec, render.snap_point(spec, point))["l1"].d_um
    problems = point_problems(spec, point, one_turn(d=(20.0, d_l1 - 0.002)))
    assert len(problems) == 1 and problems[0].startswith("point: l1 ") and "d = " in problems[0]


# the range of the runs


def result(name, w, d, turns=1, s=2.1):
    frequency = np.array([5e9])
    return em_results.Result(name, w * 1e-6, s * 1e-6, d * 1e-6, turns, frequency, np.array([1e-10]),
                             np.array([1.0]), np.array([3.14]), {})


def test_range_takes_least_and_greatest_in_either_order():
    runs = [result("a", 10, 40), result("b", 8, 205), result("c", 14, 70), result("d", 6, 42, turns=2)]
    forward = compared_ranges(runs)
    backward = compared_ranges(list(reversed(runs)))
    assert forward == backward
    assert forward[1].w == (8.0, 14.0) and forward[1].d == (40.0, 205.0) and forward[1].runs == ("a", "b", "c")
    assert forward[2].w == (6.0, 6.0) and forward[2].d == (42.0, 42.0)


def test_fine_runs_do_not_widen_the_range():
    ranges = compared_ranges([result("a", 10, 40), result("a_fine", 4, 400)])
    assert ranges[1].w == (10.0, 10.0) and ranges[1].d == (40.0, 40.0)


def test_no_runs_fail(tmp_path):
    with pytest.raises(ValueError, match="no solver"):
        read_ranges(tmp_path)
    with pytest.raises(ValueError, match="no solver runs"):
        compared_ranges([result("a_fine", 10, 40)])


def test_garbled_run_fails(tmp_path):
    shutil.copy(ROOT / "models" / "em" / "one_turn_150.csv", tmp_path / "one_turn_150.csv")
    (tmp_path / "broken.csv").write_text("# spiral broken: w=10 um, s=2.1 um, d=40 um, nr_r=1\nfreq_ghz,l_ph\n5,1O0\n")
    with pytest.raises(ValueError, match="broken.csv"):
        read_ranges(tmp_path)


def test_command_fails_outside_and_passes_inside(tmp_path, capsys):
    spec = spec_copy(tmp_path, [("l1_w", "low", 4)])
    assert spiral_range.main([str(spec.path)]) == 1
    assert "outside the compared range" in capsys.readouterr().out
    assert spiral_range.main([str(LNA20 / "lna20.toml"), "--point", str(LNA20 / "sized.toml")]) == 0
