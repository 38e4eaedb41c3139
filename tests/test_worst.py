import math
import os
import shutil
import subprocess
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sieve_sizer import worst  # noqa: E402
from sieve_sizer.worst import Row, condition, worst_case  # noqa: E402

# The fault test runs this file in copies of the package, so a stale import would test the wrong tree.
if not Path(worst.__file__).resolve().is_relative_to(ROOT):
    raise ImportError(f"sieve_sizer.worst comes from {worst.__file__}, not from {ROOT}")

FAULT = ROOT / "tests" / "faults" / "worst_swapped.patch"


def spec_rows(path):
    return {table["name"]: Row.from_spec(table) for table in tomllib.loads(path.read_text())["spec"]}


ROWS = spec_rows(ROOT / "signoff" / "lna20.limits.toml")
SPIRAL_ROWS = spec_rows(ROOT / "signoff" / "spirals.toml")

# one row of each kind
KINDS = {
    "minimum": ROWS["gain"],
    "maximum": ROWS["nf"],
    "both": SPIRAL_ROWS["l1"],
    "negative": ROWS["s11"],
}


def results_of(row, values):
    return {corner: {row.figure: value} for corner, value in values}


def judged(row, values):
    [result] = worst_case([row], results_of(row, values))
    return result


# unequal corners, the worst first and last

UNEQUAL = {
    "minimum": ([("tt", 21.3), ("fast_cold", 23.8)], ("slow_hot", 20.4), 0.4),
    "maximum": ([("tt", 3.2), ("fast_cold", 2.9)], ("slow_hot", 3.9), 0.1),
    "both": ([("tt", 149.0), ("slow_hot", 146.0)], ("fast_cold", 155.0), 2.5),
    "negative": ([("tt", -14.0), ("slow_hot", -12.5)], ("fast_cold", -11.0), 1.0),
}


@pytest.mark.parametrize("order", ["worst_first", "worst_last"])
@pytest.mark.parametrize("kind", list(UNEQUAL))
def test_aggregator_unequal_corners(kind, order):
    others, (corner, value), margin = UNEQUAL[kind]
    values = [(corner, value), *others] if order == "worst_first" else [*others, (corner, value)]

    result = judged(KINDS[kind], values)
    assert (result.value, result.condition) == (value, corner)
    assert result.margin == pytest.approx(margin)
    assert result.passed


# one corner just past its limit

JUST_PAST = {
    "minimum": ("gain", 19.99, 21.0, -0.01),
    "maximum": ("nf", 4.01, 3.5, -0.01),
    "both_below": ("both", 142.49, 150.0, -0.01),
    "both_above": ("both", 157.51, 150.0, -0.01),
    "negative": ("s11", -9.99, -13.0, -0.01),
}


@pytest.mark.parametrize("case", list(JUST_PAST))
def test_aggregator_one_corner_just_past(case):
    name, past, passing, margin = JUST_PAST[case]
    row = KINDS["both"] if name == "both" else ROWS[name]
    values = [("tt", passing), ("hw_rb_cw", past), ("fast_cold", passing + 0.5 * (passing - past))]

    result = judged(row, values)
    assert not result.passed
    assert (result.value, result.condition) == (past, "hw_rb_cw")
    assert result.margin == pytest.approx(margin, abs=1e-9)


# bad values spoil their own row only

def test_aggregator_missing_value():
    gain, s11 = ROWS["gain"], ROWS["s11"]
    results = {
        "tt": {gain.figure: 22.0, s11.figure: -12.0},
        "slow_hot": {gain.figure: 20.6},
        "fast_cold": {gain.figure: 24.0, s11.figure: -15.0},
    }

    gain_result, s11_result = worst_case([gain, s11], results)
    assert not s11_result.passed
    assert s11_result.condition == "slow_hot"
    assert "slow_hot" in s11_result.reason and math.isnan(s11_result.margin)
    assert (gain_result.value, gain_result.condition, gain_result.passed) == (20.6, "slow_hot", True)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf], ids=["nan", "inf", "minus_inf"])
def test_aggregator_not_finite(bad):
    gain, nf = ROWS["gain"], ROWS["nf"]
    results = {
        "tt": {gain.figure: 22.0, nf.figure: 3.1},
        "slow_hot": {gain.figure: bad, nf.figure: 3.7},
        "fast_cold": {gain.figure: 24.0, nf.figure: 2.8},
    }

    gain_result, nf_result = worst_case([gain, nf], results)
    assert not gain_result.passed
    assert gain_result.condition == "slow_hot"
    assert "slow_hot" in gain_result.reason and math.isnan(gain_result.margin)
    assert (nf_result.value, nf_result.condition, nf_result.passed) == (3.7, "slow_hot", True)


# vce fails only off the corners

def test_aggregator_fails_at_condition_only():
    vce, idd = ROWS["vce"], ROWS["idd"]
    results = {}
    for corner, corner_idd in [("tt", 5.2), ("fast_cold", 5.9), ("slow_hot", 4.6)]:
        results[corner] = {vce.figure: 1.31, idd.figure: corner_idd}
        for vdd in vce.at["vdd"]:
            for temp in vce.at["temp"]:
                results[condition(corner, vdd, temp)] = {vce.figure: 1.25 + 0.05 * (vdd - 2.375), idd.figure: 7.5}
    results["tt vdd=2.625 temp=85"][vce.figure] = 1.41

    vce_result, idd_result = worst_case([vce, idd], results)
    assert (vce_result.value, vce_result.condition, vce_result.passed) == (1.41, "tt vdd=2.625 temp=85", False)
    assert vce_result.margin == pytest.approx(-0.01)

    # idd has no conditions, so their 7.5 mA must not count
    assert (idd_result.value, idd_result.condition, idd_result.passed) == (5.9, "fast_cold", True)


# rows and conditions

def test_rows_of_the_limits_file():
    assert (ROWS["s11"].maximum, ROWS["s11"].minimum) == (-10.0, None)
    assert ROWS["vce"].at == {"vdd": (2.375, 2.5, 2.625), "temp": (-40.0, 27.0, 85.0)}
    assert ROWS["idd"].stretch and not ROWS["gain"].stretch
    assert (ROWS["idd_mc"].samples, ROWS["idd_mc"].statistic) == (30, "sigma/mean")


@pytest.mark.parametrize("table, words", [
    ({"name": "gain", "figure": "sp.gain_min_db", "min": 20, "typ": 22}, "unknown key typ"),
    ({"name": "gain", "min": 20}, "figure"),
    ({"name": "gain", "figure": "sp.gain_min_db"}, "neither min nor max"),
    ({"name": "gain", "figure": "sp.gain_min_db", "min": 20, "max": 10}, "above max"),
    ({"name": "gain", "figure": "sp.gain_min_db", "min": "20"}, "not a number"),
    ({"name": "vce", "figure": "op.vce_max_v", "max": 1.4, "at": {"vcc": [2.5]}}, "at.vcc"),
    ({"name": "vce", "figure": "op.vce_max_v", "max": 1.4, "at": {"vdd": 2.5}}, "list of numbers"),
])
def test_bad_row_refused(table, words):
    with pytest.raises(ValueError, match=words):
        Row.from_spec(table)


def test_met_exactly_at_limit():
    result = judged(ROWS["s11"], [("tt", -10.0)])
    assert result.passed and result.margin == 0


def test_figure_printed_nowhere_fails():
    result = judged(ROWS["gain"], [("tt", 22.0)])
    assert result.passed
    [result] = worst_case([ROWS["nf"]], results_of(ROWS["gain"], [("tt", 22.0), ("slow_hot", 21.0)]))
    assert not result.passed and "no condition" in result.reason


def test_garbled_figure_fails():
    [result] = worst_case([ROWS["gain"]], {"tt": {"sp.gain_min_db": "22 dB"}})
    assert not result.passed and "tt" in result.reason


@pytest.mark.parametrize("key", ["vdd=2.5", "tt vdd=", "tt vdd=high", "tt vcc=2.5", "tt vdd=2.5 vdd=2.6", ""])
def test_garbled_condition_refused(key):
    with pytest.raises(ValueError, match="condition"):
        worst_case([ROWS["gain"]], {key: {"sp.gain_min_db": 22.0}})


def test_mismatch_row_refused():
    with pytest.raises(ValueError, match="mismatch"):
        worst_case([ROWS["gain_mc"]], {"tt": {"sp.gain_min_db": 22.0}})


# planted fault worst_swapped

def run_copy(tmp_path, name, patched):
    copy = tmp_path / name
    shutil.copytree(ROOT / "sieve_sizer", copy / "sieve_sizer", ignore=shutil.ignore_patterns("__pycache__"))
    (copy / "tests" / "faults").mkdir(parents=True)
    (copy / "signoff").mkdir()
    for part in ["tests/test_worst.py", "tests/faults/worst_swapped.patch", "signoff/lna20.limits.toml",
                 "signoff/spirals.toml", "pyproject.toml"]:
        shutil.copy(ROOT / part, copy / part)
    if patched:
        with FAULT.open() as patch:
            subprocess.run(["patch", "-p1", "--quiet"], stdin=patch, cwd=copy, check=True)
        assert (copy / "sieve_sizer" / "worst.py").read_text() != (ROOT / "sieve_sizer" / "worst.py").read_text()

    report = copy / "report.xml"
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "tests/test_worst.py",
                    "-k", "aggregator", f"--junitxml={report}"], cwd=copy, env=environment, capture_output=True)

    outcomes = {}
    for case in ElementTree.parse(report).iter("testcase"):
        failed = any(child.tag in ("failure", "error") for child in case)
        assert not any(child.tag == "skipped" for child in case), case.get("name")
        outcomes[case.get("name")] = not failed
    return outcomes


def test_worst_swapped_fault_caught(tmp_path):
    clean = run_copy(tmp_path, "clean", patched=False)
    fault = run_copy(tmp_path, "fault", patched=True)

    assert len(clean) == 18
    assert all(name.startswith("test_aggregator_") for name in clean)
    assert sorted(fault) == sorted(clean)
    assert all(clean.values()), [name for name, passed in clean.items() if not passed]
    assert not any(fault.values()), [name for name, passed in fault.items() if passed]
