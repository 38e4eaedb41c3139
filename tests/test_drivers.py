import math

import optuna
import pytest
from optuna.trial import TrialState

from sieve_sizer import cli, drivers, search
from sieve_sizer.spec import load_point, load_spec

pytestmark = pytest.mark.usefixtures("ngspice_on_path")

BUDGETS = {"tpe": 5, "nsga2": 6, "polish": 6}

# the feasibility phase ranks by margins and steps in batches of its own, and has tests of its own
SEARCHES = sorted(set(drivers.DRIVERS) - {"feasible"})


def tiny(tree):
    # the tiny block lists no noise bench, so its front is gain against supply current
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    path.write_text(path.read_text().replace('minimize = "idd"', 'minimize = "idd"\nfront = ["gain", "idd"]'))
    return load_spec(path)


def start(spec, tree):
    return load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")


def run(name, spec, tree, seed=1, jobs=1, budget=None, label="a", **options):
    if name == "tpe":
        options.setdefault("storage", f"sqlite:///{tree / f'{label}.db'}")
    if name == "nsga2":
        options.setdefault("population", 2 * spec.batch)
    if name == "polish":
        options.setdefault("start", start(spec, tree))
    return drivers.DRIVERS[name](spec, seed, budget or BUDGETS[name], jobs=jobs, folder=tree / "runs" / label,
                                 **options)


def path(sizing):
    return [(candidate.point, candidate.score, candidate.objective, candidate.left, candidate.runs)
            for candidate in sizing.trajectory]


@pytest.fixture
def counted(monkeypatch):
    """Every point sent to the sieve, in order."""
    points = []
    sieve = search.run_sieve

    def counting(spec, chosen, **options):
        points.extend(chosen)
        return sieve(spec, chosen, **options)

    monkeypatch.setattr(drivers.search, "run_sieve", counting)
    return points


# trajectories

@pytest.mark.parametrize("name", SEARCHES)
def test_same_seed_same_trajectory_on_one_and_three_workers(tree, name):
    spec = tiny(tree)
    one = run(name, spec, tree, jobs=1, label="one")
    three = run(name, spec, tree, jobs=3, label="three")
    assert path(one) == path(three)
    assert one.best.point == three.best.point


@pytest.mark.parametrize("name", SEARCHES)
def test_other_seed_other_trajectory(tree, name):
    spec = tiny(tree)
    first = run(name, spec, tree, seed=1, jobs=3, label="first")
    second = run(name, spec, tree, seed=2, jobs=3, label="second")
    assert [item[0] for item in path(first)] != [item[0] for item in path(second)]


@pytest.mark.parametrize("name", ["tpe", "nsga2"])
def test_budget_is_met_exactly(tree, counted, name):
    spec = tiny(tree)

    # neither budget is a multiple of the batch or of the population
    budget = 5 if name == "tpe" else 7
    sizing = run(name, spec, tree, jobs=3, budget=budget)
    assert len(sizing.trajectory) == budget == len(counted)
    assert not sizing.bounded


def test_polish_never_runs_more_than_its_budget(tree, counted):
    spec = tiny(tree)
    sizing = run("polish", spec, tree, jobs=3, budget=4)
    assert len(counted) == len(sizing.trajectory) == 4

    # a first simplex of six vertices is more than the budget, so the search is cut inside it
    assert len({tuple(point.values()) for point in counted}) == 4


@pytest.mark.parametrize("name", SEARCHES)
def test_run_bound_stops_before_the_batch_that_would_pass_it(tree, name):
    spec = tiny(tree)
    most = drivers.most_runs(spec)
    assert most == 11
    step = {"tpe": spec.batch, "nsga2": 2 * spec.batch, "polish": 1}[name]

    # room for two whole steps and a part of a third
    bound = 2 * step * most + most // 2
    sizing = run(name, spec, tree, jobs=3, budget=20, runs=bound)
    assert sizing.bounded and 2 * step <= len(sizing.trajectory) < 20
    assert sizing.runs <= bound < sizing.runs + step * most


def test_no_bound_when_every_step_fits(tree):
    spec = tiny(tree)
    sizing = run("tpe", spec, tree, jobs=3, budget=4, runs=4 * drivers.most_runs(spec))
    assert not sizing.bounded and len(sizing.trajectory) == 4


# best and front

@pytest.mark.parametrize("name", SEARCHES)
def test_best_is_the_feasible_candidate_of_least_objective(tree, name):
    spec = tiny(tree)
    sizing = run(name, spec, tree, jobs=3)
    feasible = [candidate for candidate in sizing.trajectory if candidate.feasible]
    assert feasible and sizing.best.feasible
    assert sizing.best.objective == min(candidate.objective for candidate in feasible)
    assert math.isfinite(sizing.best.objective)


def test_nsga2_front_is_nondominated(tree):
    spec = tiny(tree)
    sizing = run("nsga2", spec, tree, jobs=3, budget=12)
    values = {id(candidate): drivers.front_values(spec, candidate) for candidate in sizing.trajectory}
    assert sizing.front
    for candidate in sizing.front:
        assert candidate.feasible and all(math.isfinite(item) for item in values[id(candidate)])
        mine = values[id(candidate)]
        for other in sizing.trajectory:
            theirs = values[id(other)]
            assert not (other.feasible and all(a <= b for a, b in zip(theirs, mine)) and theirs != mine)

    # every feasible candidate off the front is dominated by one on it
    for other in sizing.trajectory:
        if other.feasible and other not in sizing.front:
            theirs = values[id(other)]
            assert any(all(a <= b for a, b in zip(values[id(candidate)], theirs)) for candidate in sizing.front)


def test_front_needs_front_rows(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    with pytest.raises(ValueError, match="no front"):
        drivers.front_rows(spec)


# ordering

def test_idd_over_its_stretch_limit_ranks_above_every_miss(tree):
    spec = tiny(tree)
    points = [load_point(spec, tree / "tests" / "cases" / name)
              for name in ("run_tiny_stretch.toml", "run_tiny_pass.toml", "run_tiny_fail.toml")]
    stretch, passing, failing = search.run_sieve(spec, points, jobs=3, folder=tree / "runs")
    assert stretch.feasible and stretch.objective > spec.row("idd")["max"]
    assert not failing.feasible

    # synthetic misses from just past a limit to a failed run
    ceiling = failing.score
    misses = [failing, *(search.Candidate({}, score, math.inf) for score in (1e-9, 0.5, 3.0, ceiling))]
    feasible = [stretch, passing, search.Candidate({}, 0.0, 1e5)]
    for good in feasible:
        for bad in misses:
            assert good.rank < bad.rank
            assert drivers.value(good) < drivers.value(bad)
            assert drivers.best([bad, good]) is good
    ordered = sorted(feasible + misses, key=drivers.value)
    assert ordered == sorted(feasible + misses, key=lambda candidate: candidate.rank)


# resume

class Stop(Exception):
    pass


def study_of(tree, label="a"):
    return optuna.load_study(study_name="tiny-tpe-1", storage=f"sqlite:///{tree / f'{label}.db'}")


def states(study):
    found = {}
    for trial in study.get_trials(deepcopy=False):
        found[trial.state] = found.get(trial.state, 0) + 1
    return found


@pytest.mark.parametrize("where", ["sieve", "tell", "recovery"])
def test_tpe_resumes_a_study_stopped_inside_a_batch(tree, monkeypatch, where):
    spec = tiny(tree)
    budget = 7
    tell = optuna.study.Study.tell
    sieve = search.run_sieve
    calls = []

    def stopping_sieve(*args, **options):
        calls.append(1)
        if len(calls) == 2:
            raise Stop
        return sieve(*args, **options)

    def stopping_tell(self, *args, **options):
        calls.append(1)
        if len(calls) == 4:
            raise Stop
        return tell(self, *args, **options)

    # sieve stops with both trials of batch two asked, tell with the second of them asked
    if where == "sieve":
        monkeypatch.setattr(drivers.search, "run_sieve", stopping_sieve)
    else:
        monkeypatch.setattr(optuna.study.Study, "tell", stopping_tell)
    with pytest.raises(Stop):
        run("tpe", spec, tree, jobs=2, budget=budget)
    monkeypatch.undo()

    study = study_of(tree)
    stale = [trial for trial in study.get_trials(deepcopy=False) if trial.state == TrialState.RUNNING]
    assert len(stale) == (2 if where == "sieve" else 1)
    assert states(study)[TrialState.COMPLETE] == (2 if where == "sieve" else 3)

    # a second stop between the copy and the failing of a stale trial
    if where == "recovery":
        def failing_tell(self, trial, *args, state=None, **options):
            if state == TrialState.FAIL:
                raise Stop
            return tell(self, trial, *args, state=state, **options)

        monkeypatch.setattr(optuna.study.Study, "tell", failing_tell)
        with pytest.raises(Stop):
            run("tpe", spec, tree, jobs=2, budget=budget)
        monkeypatch.undo()
        assert states(study_of(tree))[TrialState.WAITING] == 1

    sizing = run("tpe", spec, tree, jobs=2, budget=budget)
    assert len(sizing.trajectory) == budget

    study = study_of(tree)
    assert states(study) == {TrialState.COMPLETE: budget, TrialState.FAIL: len(stale)}
    complete = [trial for trial in study.get_trials(deepcopy=False) if trial.state == TrialState.COMPLETE]
    for trial in stale:
        again = [item for item in complete if item.params == trial.params]
        assert len(again) == 1 and again[0].user_attrs["retry_of"] == trial.number
    assert [candidate.point for candidate in sizing.trajectory] == [trial.user_attrs["point"] for trial in complete]

    # a finished study runs nothing more
    again = run("tpe", spec, tree, jobs=2, budget=budget)
    assert path(again) == path(sizing)
    assert states(study_of(tree)) == {TrialState.COMPLETE: budget, TrialState.FAIL: len(stale)}


def test_tpe_resumed_study_keeps_its_candidates(tree):
    spec = tiny(tree)
    first = run("tpe", spec, tree, jobs=2, budget=4)
    more = run("tpe", spec, tree, jobs=2, budget=6)
    assert path(more)[:4] == path(first)
    assert len(more.trajectory) == 6
    assert more.best.rank <= first.best.rank
    assert [verdicts(candidate) for candidate in more.trajectory[:4]] == \
           [verdicts(candidate) for candidate in first.trajectory]


def verdicts(candidate):
    return {stage: None if worsts is None else [(worst.row.name, worst.condition, worst.passed) for worst in worsts]
            for stage, worsts in candidate.outcome.items()}


def test_tpe_refuses_a_study_of_other_stages(tree):
    spec = tiny(tree)
    run("tpe", spec, tree, jobs=2, budget=2, last="bias")
    with pytest.raises(ValueError, match="ran to stage bias"):
        run("tpe", spec, tree, jobs=2, budget=4)


def test_tpe_begins_with_the_start_point(tree):
    spec = tiny(tree)
    sizing = run("tpe", spec, tree, jobs=2, budget=2, start=start(spec, tree))
    assert sizing.trajectory[0].point == start(spec, tree)


# command

def test_size_writes_a_point_file(tree, capsys):
    spec = tiny(tree)
    code = cli.main(["size", str(spec.path), "--driver", "tpe", "--budget", "4", "--seed", "1", "--jobs", "2",
                     "--storage", f"sqlite:///{tree / 'cli.db'}"])
    output = tree / "tests" / "cases" / "sized.toml"
    lines = output.read_text().splitlines()
    assert "generated by sieve-sizer size" in lines[0] and "do not edit" in lines[0]
    assert any(line.startswith("# vce ") for line in lines)
    point = load_point(spec, output)
    assert set(point) == set(spec.variables)

    # the written point is the best candidate of the study
    study = optuna.load_study(study_name="tiny-tpe-1", storage=f"sqlite:///{tree / 'cli.db'}")
    best = min((trial for trial in study.trials if trial.state == TrialState.COMPLETE),
               key=lambda trial: (trial.user_attrs["score"], trial.user_attrs["objective"] or math.inf))
    assert point == best.user_attrs["point"]
    assert code == (0 if best.user_attrs["score"] == 0 else 1)
    assert "candidates 4/4" in capsys.readouterr().err


def test_size_refuses_storage_for_other_drivers(tree, capsys):
    spec = tiny(tree)
    code = cli.main(["size", str(spec.path), "--driver", "nsga2", "--budget", "2", "--storage", "sqlite:///x.db"])
    assert code == 2 and "tpe driver only" in capsys.readouterr().err


def test_size_runs_the_mismatch_stage_on_the_best_feasible_candidate(tree, capsys):
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    path.write_text(path.read_text().replace("[objective]", '[[stage]]\nname = "mismatch"\nbenches = ["op"]\n'
                                             'corners = ["tt"]\nsamples = 4\nrows = ["idd_mc"]\n\n[objective]'))
    spec = tiny(tree)
    code = cli.main(["size", str(spec.path), "--driver", "tpe", "--budget", "4", "--seed", "1", "--jobs", "2",
                     "--storage", f"sqlite:///{tree / 'mc.db'}", "--start",
                     str(tree / "tests" / "cases" / "run_tiny_pass.toml")])
    lines = (tree / "tests" / "cases" / "sized.toml").read_text().splitlines()
    assert "# mismatch stage on feasible candidate 1 in rank order: held" in lines
    assert any(line.startswith("# idd_mc ") and "4 samples, sigma/mean" in line for line in lines)
    assert any("stages bias, small_signal, mismatch" in line for line in lines)
    assert code == 0


def test_size_without_the_whole_sieve_runs_no_mismatch(tree, capsys):
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    path.write_text(path.read_text().replace("[objective]", '[[stage]]\nname = "mismatch"\nbenches = ["op"]\n'
                                             'corners = ["tt"]\nsamples = 4\nrows = ["idd_mc"]\n\n[objective]'))
    spec = tiny(tree)
    cli.main(["size", str(spec.path), "--driver", "tpe", "--budget", "2", "--seed", "1", "--jobs", "2", "--last",
              "small_signal", "--storage", f"sqlite:///{tree / 'mc.db'}", "--start",
              str(tree / "tests" / "cases" / "run_tiny_pass.toml")])
    text = (tree / "tests" / "cases" / "sized.toml").read_text()
    assert "mismatch stage" not in text and "idd_mc" not in text


@pytest.mark.parametrize("objective", [-1e9, -1.0, 0.0, 1.0, 5e6, 1e12])
def test_a_feasible_candidate_ranks_above_every_miss_for_any_objective(objective):
    # an objective row in ohms or hertz can pass any fixed penalty
    good = search.Candidate({}, 0.0, objective)
    for score in (1e-12, 0.5, 3.0, 11.0):
        bad = search.Candidate({}, score, math.inf)
        assert drivers.value(good) < drivers.value(bad)
        assert drivers.best([bad, good]) is good and drivers.best([good, bad]) is good


def test_value_keeps_the_order_of_rank():
    feasible = [search.Candidate({}, 0.0, objective) for objective in (5e6, -1e9, 1e12, 1.0, 1.0 + 1e-9, 0.0, -1.0)]
    unmeasured = search.Candidate({}, 0.0, math.inf)
    misses = [search.Candidate({}, score, math.inf) for score in (3.0, 1e-12, 0.5, 2e-12)]
    candidates = feasible + [unmeasured] + misses
    by_value = sorted(candidates, key=drivers.value)
    assert by_value == sorted(candidates, key=lambda candidate: candidate.rank)
    assert len({drivers.value(candidate) for candidate in candidates}) == len(candidates)
