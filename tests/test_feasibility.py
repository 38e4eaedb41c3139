import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from sieve_sizer import cli, drivers, feasibility, recipe, search, sieve
from sieve_sizer.spec import SpecError, load_point, load_spec
from sieve_sizer.worst import worst_case

pytestmark = pytest.mark.usefixtures("ngspice_on_path")

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FILES = ["spec_feas.toml", "spec_feas.spice.j2", "spec_feas.limits.toml", "run_feas_calc.sp",
         "spec_tiny.toml", "spec_tiny.spice.j2", "spec_tiny.limits.toml", "run_tiny_op.sp", "run_tiny_ac.sp",
         "run_tiny_pass.toml", "run_tiny_fail.toml"]

# the analytic bench's rows with their sizing margins: x + y >= 1.05 and x - y <= -0.25
FEASIBLE = {"x": 0.4, "z": 1.0, "y": 0.7}


@pytest.fixture
def root(tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for name in FILES:
        shutil.copy(CASES / name, tmp_path / "tests" / "cases" / name)
    (tmp_path / "models").mkdir()
    shutil.copy(ROOT / "models" / "spiral.lib", tmp_path / "models" / "spiral.lib")
    (tmp_path / "pyproject.toml").write_text("")
    return tmp_path


def spec_of(root, edit=None):
    path = root / "tests" / "cases" / "spec_feas.toml"
    if edit:
        path.write_text(edit(path.read_text()))
    return load_spec(path)


def phase(spec, root, start, seed=1, budget=40, jobs=1, label="a", **options):
    return feasibility.feasible(spec, seed, budget, jobs=jobs, folder=root / "runs" / label, start=start, **options)


def first_feasible(sizing):
    return next((number for number, candidate in enumerate(sizing.trajectory, 1) if candidate.feasible), None)


def trace(sizing):
    return [(candidate.point, candidate.score, candidate.left, candidate.runs) for candidate in sizing.trajectory]


# moving to the rows

def test_a_point_missing_one_row_meets_it_within_15_candidates(root):
    spec = spec_of(root)
    start = {"x": 0.2, "z": 1.0, "y": 0.5}
    [reference] = search.run_sieve(spec, [start], jobs=1, folder=root / "runs" / "start")
    assert reference.left == "second"
    assert [worst.row.name for worst in reference.outcome["second"] if not worst.passed] == ["sum"]

    sizing = phase(spec, root, start)
    count = first_feasible(sizing)
    assert count is not None and count <= 15, f"first feasible candidate {count}"
    assert sizing.best.feasible


def test_a_point_missing_two_rows_in_opposite_directions_meets_both_within_15_candidates(root):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 1.0, "y": 0.3}
    [reference] = search.run_sieve(spec, [start], jobs=1, folder=root / "runs" / "start", through="second")
    # x + y is too low and x - y too high
    assert reference.results["tt"]["calc.sum"] < 1.05 and reference.results["tt"]["calc.diff"] > -0.25

    sizing = phase(spec, root, start)
    count = first_feasible(sizing)
    assert count is not None and count <= 15, f"first feasible candidate {count}"


def test_a_failed_run_in_the_middle_of_a_batch_is_scored_and_passed_over(root):
    spec = spec_of(root)
    sizing = phase(spec, root, {"x": 0.5, "z": 1.0, "y": 0.3})

    # candidate 0 is the start, 1 to 3 the probes of x, z and y; the probe of z fails
    probes = sizing.trajectory[1:4]
    stages = [(stage.name, rows) for stage, rows in search.stages_of(spec, margins=spec.margins)]
    assert probes[1].score == sieve.ceiling(stages, "first") and probes[1].point["z"] < 0.985
    assert probes[1].failures and "missing figure" in probes[1].failures[0].reason
    assert all(math.isfinite(candidate.score) and candidate.score < 5 for candidate in (probes[0], probes[2]))
    assert sizing.best.feasible and sizing.best.point["z"] == 1.0


def test_budget_and_run_bound(root):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 1.0, "y": 0.3}
    assert len(phase(spec, root, start, budget=6, label="budget").trajectory) <= 6

    most = drivers.most_runs(spec)
    sizing = phase(spec, root, start, budget=40, runs=6 * most, label="runs")
    assert sizing.bounded and sizing.runs <= 6 * most


def test_same_seed_same_trajectory_on_one_and_three_workers(root):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 1.0, "y": 0.3}
    one = phase(spec, root, start, jobs=1, label="one")
    three = phase(spec, root, start, jobs=3, label="three")
    assert trace(one) == trace(three) and one.best.point == three.best.point


def test_other_seed_other_trajectory(root):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 0.99, "y": 0.3}
    first = phase(spec, root, start, seed=1, budget=8, label="first")
    second = phase(spec, root, start, seed=3, budget=8, label="second")
    assert [item[0] for item in trace(first)] != [item[0] for item in trace(second)]


# the sieve's order (design review F1) and the least margin (F5)

def judged(spec, values):
    """A candidate with the given figures at tt, scored by the sieve as far as it would run."""
    candidate = search.Candidate(dict(FEASIBLE), results={"tt": dict(values)})
    stages = search.stages_of(spec, margins=spec.margins)
    for stage, rows in stages:
        worsts = worst_case(rows, candidate.results)
        candidate.outcome[stage.name] = worsts
        if not all(worst.passed for worst in worsts):
            break
    candidate.score = sieve.score([(stage.name, rows) for stage, rows in stages], candidate.outcome)
    return candidate, stages


@pytest.mark.parametrize("order", ["early_first", "late_first"])
def test_a_point_that_reached_a_later_stage_ranks_above_one_that_left_by_a_hair(root, order):
    spec = spec_of(root)

    # early leaves the first stage 5 thousandths past diff (margin -0.02 of its limit); late
    # meets it and misses sum by 0.1 (margin -0.095), so the least margin would rank early first
    early, stages = judged(spec, {"calc.diff": -0.245, "calc.sum": 1.3, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})
    late, _ = judged(spec, {"calc.diff": -0.3, "calc.sum": 0.95, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})
    assert early.left is None and "second" not in early.outcome and late.outcome["second"]
    naive = {id(candidate): min(value for value in feasibility.margin_table(spec, stages[:len(candidate.outcome)],
                                                                            candidate).values())
             for candidate in (early, late)}
    assert naive[id(early)] > naive[id(late)]

    pair = [early, late] if order == "early_first" else [late, early]
    key = lambda candidate: feasibility.standing(spec, stages, candidate)  # noqa: E731
    assert min(pair, key=key) is late
    assert sorted(pair, key=key) == [late, early]


@pytest.mark.parametrize("order", ["wide_first", "narrow_first"])
def test_feasible_points_rank_by_the_least_margin_of_the_rows_that_carry_one(root, order):
    spec = spec_of(root)

    # mu is pinned at 1 + 1e-9 and carries no margin, so the least margin is that of sum; mu's
    # stand-in is lower on the wider point and still does not decide
    wide, stages = judged(spec, {"calc.diff": -0.4, "calc.sum": 1.3, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.01})
    narrow, _ = judged(spec, {"calc.diff": -0.4, "calc.sum": 1.2, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.4})
    assert wide.feasible and narrow.feasible
    assert feasibility.least_margin(spec, stages, wide) == pytest.approx(0.25 / 1.05)
    assert feasibility.least_margin(spec, stages, narrow) == pytest.approx(0.15 / 1.05)

    pair = [wide, narrow] if order == "wide_first" else [narrow, wide]
    assert min(pair, key=lambda candidate: feasibility.standing(spec, stages, candidate)) is wide


def test_the_phase_reads_mu_from_its_stand_in(root):
    spec = spec_of(root)
    candidate, stages = judged(spec, {"calc.diff": -0.4, "calc.sum": 1.3, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})
    table = feasibility.margin_table(spec, stages, candidate)
    assert table[("mu", "tt", "calc.mu_rf")] == pytest.approx(0.2)
    assert table[("sum", "tt", "calc.sum")] == pytest.approx(0.25 / 1.05)


def test_a_feasible_point_whose_least_margin_cannot_be_read_ranks_with_a_failed_run(root):
    spec = spec_of(root)
    missed, stages = judged(spec, {"calc.diff": -0.3, "calc.sum": 0.95, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})

    # scored 0 with no sum figure, which the sieve itself never lets through
    lost = search.Candidate(dict(FEASIBLE), score=0.0, results={"tt": {"calc.diff": -0.4, "calc.mu": 1.0}})
    assert lost.feasible and not missed.feasible
    assert feasibility.least_margin(spec, stages, lost) == -math.inf
    assert feasibility.standing(spec, stages, lost) > feasibility.standing(spec, stages, missed)
    assert feasibility.standing(spec, stages, lost)[0] == sieve.ceiling(
        [(stage.name, rows) for stage, rows in stages], "first")


def test_without_margins_every_feasible_point_ranks_alike(root):
    spec = spec_of(root, lambda text: text.replace("sum = 0.05\ndiff = 0.05\n", ""))
    candidate, stages = judged(spec, {"calc.diff": -0.4, "calc.sum": 1.3, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})
    assert candidate.feasible and feasibility.standing(spec, stages, candidate) == (0.0, -0.0)


def test_normalised_margin_of_each_limit_and_of_a_value_that_is_not_finite(root):
    spec = spec_of(root)
    rows = {row.name: row for _stage, stage_rows in search.stages_of(spec, margins=spec.margins) for row in stage_rows}
    assert feasibility.normalised(rows["sum"], 1.05 * 1.01) == pytest.approx(0.01)
    assert feasibility.normalised(rows["sum"], 1.05 * 0.99) == pytest.approx(-0.01)
    assert feasibility.normalised(rows["diff"], -0.25 * 1.01) == pytest.approx(0.01)
    assert feasibility.normalised(rows["diff"], -0.25 * 0.99) == pytest.approx(-0.01)
    for value in (None, math.nan, math.inf):
        assert math.isnan(feasibility.normalised(rows["sum"], value))


# the recipe

def refused(root, text, key, message):
    path = root / "tests" / "cases" / "spec_feas.toml"
    path.write_text(path.read_text().replace('[[recipe]]\ndriver = "feasible"\nbudget = 30\n', text))
    with pytest.raises(SpecError) as raised:
        load_spec(path)
    shown = str(raised.value)
    assert "spec_feas.toml:" in shown and f": {key}: " in shown and message in shown, shown


def test_recipe_is_read_in_order(root):
    spec = spec_of(root)
    assert [(step.driver, step.budget, step.last) for step in spec.recipe] == [("feasible", 30, None),
                                                                            ("polish", 4, None)]


@pytest.mark.parametrize("text, key, message", [
    ('[[recipe]]\ndriver = "simplex"\nbudget = 30\n', "driver", "unknown driver 'simplex'"),
    ('[[recipe]]\ndriver = "feasible"\n', "budget", "has no budget"),
    ('[[recipe]]\ndriver = "feasible"\nbudget = -5\n', "budget", "at least 1, got -5"),
    ('[[recipe]]\ndriver = "feasible"\nbudget = 0\n', "budget", "at least 1, got 0"),
    ('[[recipe]]\ndriver = "feasible"\nbudget = 30\nlast = "third"\n', "last", "unknown stage 'third'"),
    ('[[recipe]]\ndriver = "tpe"\nbudget = 30\nthrough = "first"\n', "through", "feasible driver only"),
    ('[[recipe]]\ndriver = "nsga2"\nbudget = 30\nuntil = "first"\n', "until", "feasible driver only"),
    ('[[recipe]]\ndriver = "feasible"\nbudget = 30\nlast = "first"\nuntil = "second"\n', "until",
     "comes after the last stage"),
    ('[[recipe]]\ndriver = "feasible"\nbudget = 30\nseed = 2\n', "seed", "unknown key"),
], ids=["unknown_driver", "missing_budget", "negative_budget", "zero_budget", "unknown_stage", "through_of_tpe",
        "until_of_nsga2", "until_past_last", "unknown_key"])
def test_recipe_errors_name_the_file_and_key(root, text, key, message):
    refused(root, text, key, message)


def test_recipe_drivers_are_the_drivers():
    from sieve_sizer.spec import DRIVER_NAMES

    assert sorted(DRIVER_NAMES) == sorted(drivers.DRIVERS)


def test_least_margin_figure_must_be_of_a_listed_bench(root):
    path = root / "tests" / "cases" / "spec_feas.toml"
    path.write_text(path.read_text().replace('mu = "calc.mu_rf"', 'mu = "sp.mu_min_rf"'))
    with pytest.raises(SpecError, match=r"spec_feas.toml:\d+: mu: must be BENCH.NAME of a listed bench"):
        load_spec(path)


def test_a_run_that_omits_the_stand_in_figure_fails(root):
    deck = root / "tests" / "cases" / "run_feas_calc.sp"
    deck.write_text(deck.read_text().replace("  print mu_rf\n", ""))
    spec = spec_of(root)
    [candidate] = search.run_sieve(spec, [FEASIBLE], jobs=1, folder=root / "runs")
    assert not candidate.feasible and "missing figure mu_rf" in candidate.failures[0].reason


def test_recipe_runs_its_steps_from_each_best_point(root):
    spec = spec_of(root)
    sizing = recipe.run(spec, 1, jobs=2, folder=root / "runs", start={"x": 0.5, "z": 1.0, "y": 0.3})
    first, second = sizing.steps
    assert first.driver == "feasible" and second.driver == "polish"
    assert len(first.trajectory) <= 30 and len(second.trajectory) <= 4
    assert second.trajectory[0].point == first.best.point
    assert sizing.trajectory == first.trajectory + second.trajectory
    assert sizing.best.feasible and sizing.runs == first.runs + second.runs


def test_recipe_scores_a_shorter_step_against_the_whole_run(root):
    spec = spec_of(root, lambda text: text.replace('budget = 30\n', 'budget = 30\nlast = "first"\n'))
    sizing = recipe.run(spec, 1, jobs=2, folder=root / "runs", start=FEASIBLE)
    first = sizing.steps[0]
    assert first.last == "first"

    # the first step never ran the second stage, so none of its candidates is feasible for the run
    assert all(not candidate.feasible for candidate in first.trajectory)
    assert all(candidate in sizing.steps[1].trajectory for candidate in sizing.trajectory if candidate.feasible)


def test_size_with_the_recipe_writes_command_and_commit(root, capsys):
    spec = spec_of(root)
    code = cli.main(["size", str(spec.path), "--driver", "recipe", "--seed", "1", "--jobs", "2"])
    lines = (root / "tests" / "cases" / "sized.toml").read_text().splitlines()
    assert "generated by sieve-sizer size" in lines[0]
    assert lines[1].startswith("# command sieve-sizer size ") and "--driver recipe" in lines[1]
    assert lines[2].startswith("# commit ")
    assert any(line.startswith("# recipe step 1: feasible, ") for line in lines)
    assert any(line.startswith("# recipe step 2: polish, ") for line in lines)
    assert set(load_point(spec, root / "tests" / "cases" / "sized.toml")) == {"x", "y", "z"}
    assert code == 0


def test_size_refuses_a_budget_with_the_recipe_and_none_without(root, capsys):
    spec = spec_of(root)
    assert cli.main(["size", str(spec.path), "--driver", "recipe", "--budget", "5"]) == 2
    assert "does not apply to the recipe" in capsys.readouterr().err
    assert cli.main(["size", str(spec.path), "--driver", "tpe"]) == 2
    assert "--budget is needed" in capsys.readouterr().err


# estimate rows and stages measured in full

ESTIMATE = '''
[[estimate]]
name = "sum_estimate"
figure = "calc.sum"
min = 0.9
ahead_of = "sum"
about = "x plus y, read with a lower limit ahead of the sum row"
'''


def with_estimate(text, estimate=ESTIMATE):
    text = text.replace("[[stage]]\nname = \"first\"", estimate.strip() + "\n\n[[stage]]\nname = \"first\"")
    return text.replace('rows = ["diff"]', 'rows = ["diff", "sum_estimate"]')


def test_an_estimate_decides_its_stage_and_is_no_row_of_the_limits_file(root, capsys):
    spec = spec_of(root, with_estimate)
    assert [row["name"] for row in spec.estimates] == ["sum_estimate"]
    assert "sum_estimate" not in [row["name"] for row in spec.rows]

    # 0.85 misses the estimate at the first stage; 1.0 meets it and misses sum at the second
    low, high = search.run_sieve(spec, [{"x": 0.3, "z": 1.0, "y": 0.55}, {"x": 0.35, "z": 1.0, "y": 0.65}], jobs=1,
                                 folder=root / "runs")
    assert low.left == "first" and [worst.row.name for worst in low.outcome["first"] if not worst.passed] == \
        ["sum_estimate"]
    assert high.left == "second"

    # check judges the rows of the limits file only
    point = root / "point.toml"
    point.write_text("x = 0.3\nz = 1.0\ny = 0.55\n")
    cli.main(["check", str(spec.path), "--point", str(point), "--jobs", "1"])
    table = capsys.readouterr().out
    assert "sum_estimate" not in table and "\nsum " in table


@pytest.mark.parametrize("estimate, key, message", [
    (ESTIMATE.replace('ahead_of = "sum"', 'ahead_of = "gain"'), "ahead_of", "unknown row 'gain'"),
    (ESTIMATE.replace('figure = "calc.sum"', 'figure = "sp.sum"'), "figure", "of a listed bench"),
    (ESTIMATE.replace('name = "sum_estimate"', 'name = "sum"'), "name", "duplicate name 'sum'"),
    (ESTIMATE.replace('min = 0.9\n', ''), "min", "needs min or max"),
    (ESTIMATE.replace('ahead_of = "sum"\n', ''), "ahead_of", "has no ahead_of"),
], ids=["unknown_row", "unlisted_bench", "name_of_a_row", "no_limit", "no_row"])
def test_estimate_errors_name_the_file_and_key(root, estimate, key, message):
    path = root / "tests" / "cases" / "spec_feas.toml"
    path.write_text(with_estimate(path.read_text(), estimate))
    with pytest.raises(SpecError) as raised:
        load_spec(path)
    shown = str(raised.value)
    assert "spec_feas.toml:" in shown and f": {key}: " in shown and message in shown, shown


def test_stages_run_in_full_keep_the_sieves_outcome(root):
    spec = load_spec(root / "tests" / "cases" / "spec_tiny.toml")
    points = [load_point(spec, root / "tests" / "cases" / name) for name in ("run_tiny_fail.toml",
                                                                             "run_tiny_pass.toml")]
    cut = search.run_sieve(spec, points, jobs=1, folder=root / "runs" / "cut")
    whole = search.run_sieve(spec, points, jobs=1, folder=root / "runs" / "whole", through="small_signal")
    assert cut[0].left == "bias" and cut[1].feasible

    # the failing point still gets the gain of every corner, and only its runs and figures change
    for one, other in zip(cut, whole):
        assert (one.score, one.left, list(one.outcome)) == (other.score, other.left, list(other.outcome))
    assert "ac.gain_db" not in cut[0].results.get("slow_hot", {})
    assert all("ac.gain_db" in whole[0].results[corner] for corner in spec.corners)
    assert whole[0].runs > cut[0].runs and whole[1].runs == cut[1].runs
    with pytest.raises(ValueError, match="no stage 'small_signal' among the stages run"):
        search.run_sieve(spec, points, jobs=1, folder=root / "runs", last="bias", through="small_signal")


def test_until_stops_after_the_first_batch_that_meets_its_stages(root):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 1.0, "y": 0.3}
    whole = phase(spec, root, start, label="whole")
    stopped = phase(spec, root, start, label="stopped", until="second")
    count = first_feasible(whole)
    assert trace(stopped) == trace(whole)[:len(stopped.trajectory)]
    assert count <= len(stopped.trajectory) < len(whole.trajectory) and stopped.trajectory[-1] is not None
    assert first_feasible(stopped) == count

    # a start that meets them already is the only candidate
    again = phase(spec, root, FEASIBLE, label="again", until="second")
    assert len(again.trajectory) == 1 and again.best.feasible


# the linear step

def test_a_step_keeps_the_margin_of_a_passed_row_and_raises_the_missed_one():
    import numpy as np

    # moving x raises the missed row by 1 per unit and costs the passed row 0.5; y raises both a little
    values = np.array([0.001, -0.1])
    slopes = np.array([[-0.5, 0.1], [1.0, 0.2]])
    origin = np.array([0.5, 0.5])
    free = feasibility.margin_step(origin, values, slopes, [True, True], [True, True], [-np.inf, -np.inf], 0.2)
    held = feasibility.margin_step(origin, values, slopes, [True, True], [True, True], [0.001, -np.inf], 0.2)
    assert values[0] + slopes[0] @ free < values[0]
    assert values[0] + slopes[0] @ held >= values[0] - 1e-9
    assert values[1] + slopes[1] @ held > values[1]


def test_a_step_with_no_rows_is_none():
    import numpy as np

    assert feasibility.margin_step(np.array([0.5]), np.array([]), np.zeros((0, 1)), [], [], [], 0.1) is None


# a row read from several figures, one per device where its own figure is the greatest of them

def several(text, figures):
    return text.replace('mu = "calc.mu_rf"', f"mu = {figures}")


@pytest.mark.parametrize("figures", ['["calc.mu_rf", "calc.sum"]', '["calc.sum", "calc.mu_rf"]'],
                         ids=["stand_in_first", "sum_first"])
def test_a_row_read_from_several_figures_has_one_margin_each_and_the_least_counts(root, figures):
    spec = spec_of(root, lambda text: several(text, figures))
    assert set(spec.least_margin["mu"]) == {"calc.mu_rf", "calc.sum"}

    # mu_rf 1.2 gives 0.2 over its limit of 1 and sum 1.1 gives 0.1, so sum is the least of the two
    candidate, stages = judged(spec, {"calc.diff": -0.4, "calc.sum": 1.1, "calc.mu": 1 + 1e-9, "calc.mu_rf": 1.2})
    table = feasibility.margin_table(spec, stages, candidate, names={"mu"})
    assert table == {("mu", "tt", "calc.mu_rf"): pytest.approx(0.2), ("mu", "tt", "calc.sum"): pytest.approx(0.1)}


@pytest.mark.parametrize("figures, message", [
    ("[]", "must name at least one figure"),
    ('["calc.mu_rf", "calc.mu_rf"]', "names a figure twice"),
    ('["calc.mu_rf", "sp.mu_min_rf"]', "must be BENCH.NAME of a listed bench"),
    ('["calc.mu_rf", "calc mu"]', "must be BENCH.NAME of a listed bench"),
], ids=["empty", "twice", "unlisted_bench", "garbled"])
def test_a_list_of_figures_is_refused_with_the_file_and_key(root, figures, message):
    path = root / "tests" / "cases" / "spec_feas.toml"
    path.write_text(several(path.read_text(), figures))
    with pytest.raises(SpecError) as raised:
        load_spec(path)
    shown = str(raised.value)
    assert "spec_feas.toml:" in shown and ": mu: " in shown and message in shown, shown


def test_every_figure_of_the_list_must_be_printed(root):
    spec = spec_of(root, lambda text: several(text, '["calc.mu_rf", "calc.gone"]'))
    [candidate] = search.run_sieve(spec, [FEASIBLE], jobs=1, folder=root / "runs")
    assert not candidate.feasible and "missing figure gone" in candidate.failures[0].reason


# the restarts of the trust radius

def test_the_radius_starts_again_with_the_probes_on_the_other_side(root, monkeypatch):
    spec = spec_of(root)
    start = {"x": 0.5, "z": 0.99, "y": 0.3}
    monkeypatch.setattr(feasibility, "RESTARTS", 0)
    once = phase(spec, root, start, budget=200, label="once")
    monkeypatch.setattr(feasibility, "RESTARTS", 1)
    again = phase(spec, root, start, budget=200, label="again")

    # the same until the radius first shrinks below its least, then a new batch of probes
    count = len(once.trajectory)
    assert count < 200 and len(again.trajectory) >= count + 3
    assert trace(again)[:count] == trace(once)

    # each probe moves one axis from its center, x, z and y in turn; a probe of the restart lies
    # on the other side of the first probe of its axis, unless the first side was at a bound
    names = ["x", "z", "y"]
    first = [candidate.point for candidate in once.trajectory[1:4]]
    later = [candidate.point for candidate in again.trajectory[count:count + 3]]
    center = {"x": later[1]["x"], "z": later[0]["z"], "y": later[0]["y"]}
    for axis, name in enumerate(names):
        assert all(later[axis][other] == center[other] for other in names if other != name)
        before = first[axis][name] - start[name]
        after = later[axis][name] - center[name]
        assert before * after < 0 or center[name] + abs(after) > 1.0 or center[name] - abs(after) < 0.0


@pytest.mark.parametrize("reach", [0.01, 0.2], ids=["short", "long"])
def test_trials_hold_the_coarse_axes_once_and_free_them_once(reach):
    # a fine axis, an integer axis of ten steps, and a three-valued one
    grids = [0.001, 0.101, 0.505]
    held, free = feasibility.trial_reaches(reach, grids)
    assert list(held) == [reach if grid <= reach else 0.0 for grid in grids]
    assert list(free) == [max(reach, grid) for grid in grids]
    assert held[0] == free[0] == reach and held[2] == 0.0 and free[2] == 0.505


@pytest.mark.parametrize("doubt", [0.0, 0.25])
def test_a_held_row_keeps_back_from_its_floor_by_the_doubt(monkeypatch, doubt):
    # one axis: a missed row rises with the move and a held row falls with it from 0.05 above its floor
    monkeypatch.setattr(feasibility, "DOUBT", doubt)
    move = feasibility.margin_step(np.array([0.5]), np.array([-0.1, 0.05]), np.array([[1.0], [-1.0]]),
                                   [True, False], [False, False], [-np.inf, 0.0], 0.2)
    assert move[0] == pytest.approx(0.05 / (1 + doubt))

