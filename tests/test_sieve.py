import math
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sieve_sizer.sieve import ceiling, rank, score, shortfall  # noqa: E402
from sieve_sizer.worst import Row, worst_case  # noqa: E402

LIMITS = tomllib.loads((ROOT / "signoff" / "lna20.limits.toml").read_text())
ROWS = {table["name"]: Row.from_spec(table) for table in LIMITS["spec"]}

# stages 1 to 4 of the sieve, with idd carried as a stretch row
STAGES = [
    ("bias", [ROWS["vce"], ROWS["idd"]]),
    ("tt_sp", [ROWS[name] for name in ("gain", "s11", "s22", "mu")]),
    ("corners", [ROWS[name] for name in ("vce", "gain", "s11", "s22", "mu", "nf", "idd")]),
    ("p1db", [ROWS["ip1db"]]),
]
NAMES = [name for name, _rows in STAGES]
MET = {"vce": 1.3, "idd": 5.0, "gain": 21.0, "s11": -12.0, "s22": -12.0, "mu": 1.2, "nf": 3.5, "ip1db": -18.0}
TINY = 1e-9


def figures(values):
    return {ROWS[name].figure: value for name, value in values.items() if value is not None}


def evaluate(tt=None, slow_hot=None):
    """Outcome of a candidate that stops at its first missed stage; stage tt_sp sees tt only."""
    at_tt = {**MET, **(tt or {})}
    results = {"tt": figures(at_tt), "slow_hot": figures({**at_tt, **(slow_hot or {})})}

    outcome = {}
    for name, rows in STAGES:
        seen = {"tt": results["tt"]} if name == "tt_sp" else results
        outcome[name] = worst_case(rows, seen)
        if not all(worst.passed for worst in outcome[name] if not worst.row.stretch):
            break
    return outcome


def scored(tt=None, slow_hot=None):
    return score(STAGES, evaluate(tt, slow_hot))


def test_ceilings():
    assert [ceiling(STAGES, name) for name in NAMES] == [16.0, 14.0, 9.0, 2.0]


def test_every_row_met_scores_zero():
    assert scored() == 0.0


# stage boundaries

JUST_OUTSIDE = [{"vce": 1.4 + TINY}, {"gain": 20 - TINY}, {"nf": 4 + TINY}]
JUST_INSIDE = [{"vce": 1.4 - TINY}, {"gain": 20 + TINY, "s11": -10 - TINY, "s22": -10 - TINY, "mu": 1 + TINY},
               {"vce": 1.4 - TINY, "gain": 20 + TINY, "s11": -10 - TINY, "s22": -10 - TINY, "mu": 1 + TINY,
                "nf": 4 - TINY}]
FAR_OUTSIDE = [
    ({"gain": -300.0, "s11": 40.0, "s22": 40.0, "mu": -1e6}, {}),
    ({}, {"gain": -300.0, "s11": 40.0, "s22": 40.0, "mu": -1e6, "nf": 300.0}),
    ({"ip1db": -1e6}, {}),
]


@pytest.mark.parametrize("stage", [0, 1, 2], ids=NAMES[:3])
def test_stage_boundary(stage):
    leaves_here = scored(JUST_OUTSIDE[stage])
    tt, slow_hot = FAR_OUTSIDE[stage]
    leaves_next = scored({**JUST_INSIDE[stage], **tt}, slow_hot)

    assert ceiling(STAGES, NAMES[stage + 1]) < leaves_here < ceiling(STAGES, NAMES[stage])
    assert leaves_next < ceiling(STAGES, NAMES[stage + 1]) < leaves_here
    assert leaves_next > (ceiling(STAGES, NAMES[stage + 2]) if stage + 2 < len(NAMES) else 0.0)


# failed runs

@pytest.mark.parametrize("failure", ["crash", "nan", "inf", "missing"])
def test_failed_run_scores_ceiling(failure):
    if failure == "crash":
        outcome = {**evaluate(), "tt_sp": None}
        del outcome["corners"], outcome["p1db"]
    else:
        outcome = evaluate({"mu": {"nan": math.nan, "inf": math.inf, "missing": None}[failure]})

    failed = score(STAGES, outcome)
    assert failed == 14.0 and math.isfinite(failed)
    assert scored({"gain": -300.0, "mu": -1e6}) < failed < scored({"vce": 1.4 + TINY})


def test_binding_row_absent_from_outcome_scores_ceiling():
    outcome = evaluate()
    outcome["tt_sp"] = [worst for worst in outcome["tt_sp"] if worst.row.name != "s22"]
    assert score(STAGES, outcome) == 14.0


def test_unreached_stage_scores_ceiling():
    outcome = evaluate()
    del outcome["p1db"]
    assert score(STAGES, outcome) == 2.0


def test_unknown_stage_refused():
    with pytest.raises(ValueError, match="lna"):
        score(STAGES, {**evaluate(), "lna": []})


# shortfalls

def test_negative_limit_just_past():
    [worst] = worst_case([ROWS["s11"]], {"tt": {"sp.s11_max_db": -9.99}})
    assert shortfall(worst) == pytest.approx(0.001 / 1.001)

    past = scored({"s11": -9.99})
    assert past == pytest.approx(0.001 / 1.001 + 9.0)
    assert scored({"s11": -10.01}) == 0.0
    assert past > scored({"s11": -9.999})


def test_unbounded_shortfall_below_ceiling():
    worst = scored({"gain": -300.0, "mu": -1e6, "s11": 1e9, "s22": 1e9})
    assert math.isfinite(worst)
    assert ceiling(STAGES, "corners") < worst < ceiling(STAGES, "tt_sp")

    [mu] = worst_case([ROWS["mu"]], {"tt": {"sp.mu_min": -1e6}})
    assert 0.999 < shortfall(mu) < 1.0


def test_shortfall_of_both_limits_takes_the_larger():
    row = Row("swing", "op.swing_v", minimum=1.0, maximum=100.0, unit="V")
    [worst] = worst_case([row], {"tt": {"op.swing_v": 0.8}, "slow_hot": {"op.swing_v": 110.0}})
    assert (worst.value, worst.margin) == (110.0, -10.0)
    assert shortfall(worst) == pytest.approx(0.2 / 1.2)


def test_shortfall_zero_when_met_and_at_zero_limit():
    met = Row("offset", "op.offset_v", maximum=0.0, unit="V")
    [inside, outside] = [worst_case([met], {"tt": {"op.offset_v": value}})[0] for value in (-0.5, 0.5)]
    assert shortfall(inside) == 0.0
    assert shortfall(outside) == pytest.approx(0.5 / 1.5)


# stretch rows are carried, never decide

def test_stretch_idd_ranks_above_every_miss():
    over_idd = evaluate({"idd": 6.4})
    assert not next(worst for worst in over_idd["corners"] if worst.row.name == "idd").passed
    feasible = rank(score(STAGES, over_idd), 6.4)

    misses = [({"ip1db": -20.5}, {}), ({"vce": 1.41}, {}), ({"gain": 19.9}, {}), ({}, {"nf": 4.1}), ({}, {"mu": 0.99})]
    for tt, slow_hot in misses:
        assert feasible < rank(scored({**tt, "idd": 5.8}, slow_hot), 5.8)
    assert rank(score(STAGES, {**evaluate({"ip1db": -20.5}), "p1db": None}), 3.0) > feasible

    assert rank(scored({"idd": 5.8}), 5.8) < feasible
    assert rank(scored({"idd": 5.8}), math.nan) > feasible


# finding 4 of the plan's review: stage 1 of lna20 runs op at every supply and temperature
# condition of the vce row, and rejects a point that fails only at 2.625 V and 85 C

def test_lna20_bias_stage_rejects_a_miss_at_the_hot_high_supply_condition():
    from sieve_sizer import evaluate as evaluation
    from sieve_sizer.spec import load_spec

    spec = load_spec(ROOT / "blocks" / "lna20" / "lna20.toml")
    bias = spec.stages[0]
    assert bias.name == "bias" and bias.conditions
    runs = evaluation.plan(spec, benches=bias.benches, corners=bias.corners, rows=bias.rows,
                           conditions=bias.conditions)
    conditions = [condition.name for _bench, condition in runs]
    assert "tt vdd=2.625 temp=85" in conditions and "slow_hot" in conditions

    rows = [ROWS[name] for name in bias.rows]
    results = {name: {ROWS["vce"].figure: 1.3} for name in conditions}
    stages = [(stage.name, [ROWS[name] for name in stage.rows if name in ROWS]) for stage in spec.stages]
    # met everywhere, the point leaves stage 1 and scores the ceiling of the stage it has not reached
    assert score(stages, {"bias": worst_case(rows, results)}) == ceiling(stages, stages[1][0])

    results["tt vdd=2.625 temp=85"][ROWS["vce"].figure] = 1.4 + TINY
    outcome = {"bias": worst_case(rows, results)}
    assert outcome["bias"][0].condition == "tt vdd=2.625 temp=85"
    assert ceiling(stages, stages[1][0]) < score(stages, outcome) < ceiling(stages, "bias")
