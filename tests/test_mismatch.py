import math
import re
import statistics
from pathlib import Path

import pytest

from sieve_sizer import cli, evaluate, mismatch, ngspice
from sieve_sizer.spec import load_point, load_spec
from sieve_sizer.worst import Row

GAIN = Row("gain_mc", "sp.gain_min_db", minimum=20.0, unit="dB", samples=30)
SPREAD = Row("idd_mc", "op.idd_ma", maximum=0.05, samples=30, statistic="sigma/mean", stretch=True)


def samples(row, *values, corner="tt"):
    return mismatch.Samples(row, corner, list(values))


# worst of the samples

@pytest.mark.parametrize("values", [(21.0, 20.5, 22.0), (22.0, 20.5, 21.0)], ids=["least_in_middle", "order_swapped"])
def test_least_sample_of_a_minimum_row(values):
    worst = mismatch.judge(GAIN, [samples(GAIN, *values)])
    assert worst.passed and worst.value == 20.5 and worst.condition == "tt, seed 2"


@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (2.0, 3.0, 1.0)])
def test_greatest_sample_of_a_maximum_row(values):
    row = Row("vce_mc", "op.vce_max_v", maximum=2.5, samples=3)
    worst = mismatch.judge(row, [samples(row, *values)])
    assert not worst.passed and worst.value == 3.0 and worst.condition == "tt, seed 2"


def test_one_sample_just_past_the_limit_fails():
    worst = mismatch.judge(GAIN, [samples(GAIN, 21.0, 20.0 - 1e-9, 22.0)])
    assert not worst.passed and "below 20" in worst.reason


def test_worst_over_corners():
    worst = mismatch.judge(GAIN, [samples(GAIN, 21.0, 22.0), samples(GAIN, 20.7, 23.0, corner="slow_hot")])
    assert worst.value == 20.7 and worst.condition == "slow_hot, seed 1"


# statistics

def test_sigma_over_mean_against_a_hand_value():
    values = [10.0, 11.0, 12.0, 13.0]
    worst = mismatch.judge(SPREAD, [samples(SPREAD, *values)])
    # sample sigma sqrt(5/3) over the mean 11.5
    hand = math.sqrt(5 / 3) / 11.5
    assert math.isclose(worst.value, hand)
    assert not worst.passed and worst.condition == "tt, 4 samples, sigma/mean"


def test_three_sigma_takes_both_ends():
    row = Row("gain_3s", "sp.gain_min_db", minimum=20.0, maximum=24.0, samples=4, statistic="3sigma")
    values = [21.0, 22.0, 22.0, 23.0]
    worst = mismatch.judge(row, [samples(row, *values)])
    sigma = statistics.stdev(values)
    assert math.isclose(worst.value, 22.0 - 3 * sigma) and not worst.passed
    assert [check[1] for check in worst.checks] == pytest.approx([22.0 - 3 * sigma, 22.0 + 3 * sigma])


# samples that cannot be judged

@pytest.mark.parametrize("values, words", [
    ((21.0, math.nan, 22.0), "missing or not finite"),
    ((21.0, math.inf), "missing or not finite"),
    ((21.0,), "2 samples or more"),
    ((21.0, 21.0, 21.0), "mismatch does not act"),
])
def test_unjudged_samples_fail(values, words):
    worst = mismatch.judge(GAIN, [samples(GAIN, *values)])
    assert not worst.passed and math.isnan(worst.margin) and words in worst.reason


# runs

def test_header_of_a_mismatch_sample():
    corner = {"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27}
    text = ngspice.header(corner, ["hbt", "res", "cap", "mos"], [], "/", seed=7)
    assert re.findall(r"^\.lib \S+ (\S+)$", text, re.M) == ["hbt_typ_mismatch", "res_typ_mismatch",
                                                            "cap_typ_mismatch", "mos_tt_mismatch"]
    assert ".option seed=7\n" in text and "mismatch seed 7" in text.splitlines()[0]
    assert ".option seed" not in ngspice.header(corner, ["hbt"], [], "/")


@pytest.mark.parametrize("seed", [0, -1, True, 1.5])
def test_header_refuses_a_bad_seed(seed):
    with pytest.raises(ValueError, match="seed"):
        ngspice.header({"name": "tt", "process": "tt", "vdd": 2.5, "temp": 27}, ["hbt"], [], "/", seed=seed)


def test_plan_of_seeds():
    spec = load_spec(Path(__file__).resolve().parents[1] / "blocks" / "lna20" / "lna20.toml")
    runs = mismatch.plan(spec, [GAIN, SPREAD], 3)
    assert [(bench, condition.name) for bench, condition in runs] == [
        ("sp", "tt seed=1"), ("sp", "tt seed=2"), ("sp", "tt seed=3"),
        ("op", "tt seed=1"), ("op", "tt seed=2"), ("op", "tt seed=3")]


@pytest.mark.usefixtures("ngspice_on_path")
def test_seeds_draw_fixed_and_different_samples(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    point = load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")
    runs = [("op", evaluate.Condition("tt", seed=seed)) for seed in (1, 2, 1)]
    first = evaluate.evaluate(spec, point, runs[:2], jobs=2, folder=tree / "a")
    again = evaluate.evaluate(spec, point, runs[2:], jobs=1, folder=tree / "b")
    assert not first.failed and not again.failed
    one, two = (first.results[f"tt seed={seed}"]["op.idd_ma"] for seed in (1, 2))
    assert one != two and again.results["tt seed=1"]["op.idd_ma"] == one


@pytest.mark.usefixtures("ngspice_on_path")
def test_mc_command(tree, capsys):
    code = cli.main(["mc", str(tree / "tests" / "cases" / "spec_tiny.toml"), "--point",
                     str(tree / "tests" / "cases" / "run_tiny_pass.toml"), "--samples", "5", "--jobs", "2"])
    out = capsys.readouterr().out
    line = next(line for line in out.splitlines() if line.startswith("idd_mc"))
    assert "tt, 5 samples, sigma/mean" in line and "(stretch)" in line
    assert code == 0
