import math

import pytest

from sieve_sizer import evaluate, search, sieve
from sieve_sizer.spec import load_point, load_spec
from sieve_sizer.worst import Row

pytestmark = pytest.mark.usefixtures("ngspice_on_path")


def tiny(tree, *points):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    return spec, [load_point(spec, tree / "tests" / "cases" / point) for point in points]


def scoring(spec):
    return [(stage.name, rows) for stage, rows in search.stages_of(spec, margins=spec.margins)]


def test_point_that_meets_every_row_goes_through(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml")
    candidate = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")[0]
    assert candidate.feasible and candidate.left is None
    assert list(candidate.outcome) == ["bias", "small_signal"]

    # the objective is the greatest idd over the corners, because the idd row has no supply or
    # temperature conditions of its own
    idd = {key: figures["op.idd_ma"] for key, figures in candidate.results.items() if "op.idd_ma" in figures}
    corners = [value for key, value in idd.items() if "=" not in key]
    assert len(corners) == 2 and len(idd) > 2
    assert candidate.objective == max(corners) < max(idd.values())


def test_point_that_misses_stage_one_leaves_there(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml", "run_tiny_fail.toml")
    passing, failing = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")
    assert failing.left == "bias" and list(failing.outcome) == ["bias"]
    stages = scoring(spec)
    assert sieve.ceiling(stages, "small_signal") < failing.score < sieve.ceiling(stages, "bias")
    assert math.isinf(failing.objective)
    assert passing.rank < failing.rank


def test_no_run_is_repeated(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml")
    candidate = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")[0]
    planned = set()
    for stage in spec.stages:
        planned.update(evaluate.plan(spec, benches=stage.benches, corners=stage.corners, rows=stage.rows,
                                     conditions=stage.conditions))
    assert candidate.runs == len(planned)


def test_failed_run_scores_the_ceiling_of_its_stage(tree):
    deck = tree / "tests" / "cases" / "run_tiny_ac.sp"
    deck.write_text(deck.read_text().replace("ac lin 1 1e9 1e9", "ac lin 1 1e9 1e9\nlet broken = v(nowhere)"))
    spec, points = tiny(tree, "run_tiny_pass.toml")
    candidate = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")[0]
    assert candidate.outcome["small_signal"] is None and candidate.left == "small_signal"
    assert candidate.score == sieve.ceiling(scoring(spec), "small_signal")
    assert candidate.failures


def test_last_stage_stops_the_sieve(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml")
    candidate = search.run_sieve(spec, points, jobs=1, folder=tree / "runs", last="bias")[0]
    assert list(candidate.outcome) == ["bias"] and candidate.feasible
    with pytest.raises(ValueError, match="no stage 'nothing'"):
        search.run_sieve(spec, points, jobs=1, folder=tree / "runs", last="nothing")


def test_same_results_with_one_and_three_workers(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml", "run_tiny_fail.toml")
    one = search.run_sieve(spec, points, jobs=1, folder=tree / "one")
    three = search.run_sieve(spec, points, jobs=3, folder=tree / "three")
    assert [(item.score, item.objective, item.results) for item in one] == \
           [(item.score, item.objective, item.results) for item in three]


# sizing margins

@pytest.mark.parametrize("limits, expected", [
    (dict(minimum=20.0), dict(minimum=20.5, maximum=None)),
    (dict(maximum=-10.0), dict(minimum=None, maximum=-10.5)),
    (dict(minimum=1.0, maximum=3.0), dict(minimum=1.5, maximum=2.5)),
])
def test_margin_moves_each_limit_inward(limits, expected):
    row = search.margined(Row("gain", "sp.gain_db", **limits), {"gain": 0.5})
    assert (row.minimum, row.maximum) == (expected["minimum"], expected["maximum"])


def test_row_without_margin_is_unchanged():
    row = Row("gain", "sp.gain_db", minimum=20.0)
    assert search.margined(row, {"nf": 0.3}) is row


def test_point_inside_the_limit_but_not_the_margin_leaves(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml")
    gain = search.run_sieve(spec, points, jobs=2, folder=tree / "runs", margins=False)[0].outcome["small_signal"]
    value = next(worst.value for worst in gain if worst.row.name == "gain")

    # a margin just larger than the point's distance to the gain limit
    spec.margins["gain"] = value - (-20) + 0.01
    held = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")[0]
    assert held.left == "small_signal" and not held.feasible
    assert search.run_sieve(spec, points, jobs=2, folder=tree / "runs", margins=False)[0].feasible


def test_mismatch_stage_runs_only_when_asked(tree):
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    path.write_text(path.read_text().replace("[objective]", '[[stage]]\nname = "mismatch"\nbenches = ["op"]\n'
                                             'corners = ["tt"]\nsamples = 5\nrows = ["idd_mc"]\n\n[objective]'))
    spec, points = tiny(tree, "run_tiny_pass.toml")
    plain = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")[0]
    assert "mismatch" not in plain.outcome and not plain.samples

    sampled = search.run_sieve(spec, points, jobs=2, folder=tree / "runs", mismatch_stage=True)[0]
    (spread,) = sampled.outcome["mismatch"]
    assert spread.row.name == "idd_mc" and spread.condition == "tt, 5 samples, sigma/mean"
    assert sorted(sampled.samples) == [f"tt seed={seed}" for seed in range(1, 6)]
    assert sampled.runs == plain.runs + 5
    assert sampled.objective == plain.objective


def test_runs_and_cpu_of_each_stage(tree):
    spec, points = tiny(tree, "run_tiny_pass.toml", "run_tiny_fail.toml")
    passing, failing = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")
    assert list(passing.stage_runs) == ["bias", "small_signal"] and list(failing.stage_runs) == ["bias"]
    assert sum(passing.stage_runs.values()) == passing.runs
    assert math.isclose(sum(passing.stage_cpu.values()), passing.cpu) and all(passing.stage_cpu.values())


def test_mismatch_stage_on_a_finished_candidate(tree):
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    path.write_text(path.read_text().replace("[objective]", '[[stage]]\nname = "mismatch"\nbenches = ["op"]\n'
                                             'corners = ["tt"]\nsamples = 4\nrows = ["idd_mc"]\n\n[objective]'))
    spec, points = tiny(tree, "run_tiny_pass.toml", "run_tiny_fail.toml")
    passing, failing = search.run_sieve(spec, points, jobs=2, folder=tree / "runs")
    runs = passing.runs
    search.run_mismatch(spec, passing, jobs=2, folder=tree / "runs")
    assert passing.outcome["mismatch"][0].condition == "tt, 4 samples, sigma/mean"
    assert passing.runs == runs + 4 and passing.stage_runs["mismatch"] == 4
    assert passing.feasible
    with pytest.raises(ValueError, match="meets every binding row"):
        search.run_mismatch(spec, failing, jobs=2, folder=tree / "runs")
