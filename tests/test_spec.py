from pathlib import Path

import pytest

from sieve_sizer.spec import SpecError, load_point, load_spec, parse_expression

ROOT = Path(__file__).resolve().parents[1]


def edit(root, name, old, new):
    path = root / "tests" / "cases" / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))


def load(root):
    spec = load_spec(root / "tests" / "cases" / "spec_tiny.toml")
    return spec, load_point(spec, root / "tests" / "cases" / "run_tiny_pass.toml")


def test_tiny_spec_loads(tree):
    spec, point = load(tree)
    assert spec.name == "tiny" and spec.root == tree
    assert list(spec.variables) == ["r1_ohm", "q1_nx", "c1_ff", "l1_ph", "l1_w"]
    assert [item.name for item in spec.derived] == ["l1", "load_ohm"]
    assert list(spec.benches) == ["op", "ac"]
    assert [stage.corners for stage in spec.stages] == [("tt",), ("tt", "slow_hot")]
    assert list(spec.corners) == ["tt", "slow_hot"]
    assert spec.corners["slow_hot"].hbt == "wcs" and spec.corners["tt"].hbt == "typ"
    assert [row["name"] for row in spec.rows] == ["vce", "idd", "gain", "idd_mc", "nf", "area"]
    assert spec.row_bench(spec.row("nf")) is None and spec.row_bench(spec.row("vce")) == "op"
    assert point == {"r1_ohm": 5000, "q1_nx": 2, "c1_ff": 300, "l1_ph": 250, "l1_w": 10}


def test_lna20_spec_and_start_point_load():
    spec = load_spec(ROOT / "blocks" / "lna20" / "lna20.toml")
    point = load_point(spec, ROOT / "blocks" / "lna20" / "start.toml")
    assert set(point) == set(spec.variables)
    assert "mos" not in spec.devices
    assert len(spec.corners) == 9


# file, text replaced, its replacement, key named, words of the message
CASES_OF_ERRORS = {
    "unknown key": ("spec_tiny.toml", "batch = 2", "batch = 2\ncolour = \"red\"", "colour", "unknown key"),
    "unknown table": ("spec_tiny.toml", "[objective]", "[extra]\nx = 1\n\n[objective]", "extra", "unknown table"),
    "unknown variable key": ("spec_tiny.toml", "grid = 10", "grid = 10\nstep = 2", "step", "unknown key"),
    "unknown bench in stage": ("spec_tiny.toml", 'benches = ["op"]', 'benches = ["op", "noise"]', "benches",
                               "unknown bench 'noise'"),
    "unknown corner in stage": ("spec_tiny.toml", 'corners = ["tt"]', 'corners = ["tt", "ss_cold"]', "corners",
                                "unknown corner 'ss_cold'"),
    "unknown row in stage": ("spec_tiny.toml", 'rows = ["vce"]', 'rows = ["vce", "gain_max"]', "rows",
                             "unknown row 'gain_max'"),
    "row of a bench the stage does not run": ("spec_tiny.toml", 'rows = ["vce"]', 'rows = ["gain"]', "rows",
                                              "needs bench 'ac'"),
    "unknown row in objective": ("spec_tiny.toml", 'minimize = "idd"', 'minimize = "power"', "minimize",
                                 "unknown row 'power'"),
    "unknown row in margins": ("spec_tiny.toml", "gain = 0.5", "power = 0.5", "power", "unknown row"),
    "unknown variable in spiral": ("spec_tiny.toml", 'inductance = "l1_ph"', 'inductance = "l9_ph"',
                                   "inductance", "unknown variable 'l9_ph'"),
    "unknown variable in expression": ("spec_tiny.toml", "r1_ohm / 10", "r9_ohm / 10", "value",
                                       "unknown variable 'r9_ohm'"),
    "expression naming a later quantity": ("spec_tiny.toml", "r1_ohm / 10", "load_ohm / 10", "value",
                                           "unknown variable 'load_ohm'"),
    "expression that is code": ("spec_tiny.toml", "max(100, r1_ohm / 10)", "__import__('os').getcwd()",
                                "value", "only min and max may be called"),
    "expression that does not parse": ("spec_tiny.toml", "max(100, r1_ohm / 10)", "r1_ohm +", "value",
                                       "not an expression"),
    "low above high": ("spec_tiny.toml", "low = 500", "low = 30000", "low", "low 30000 is above high 20000"),
    "start above high": ("spec_tiny.toml", "start = 5000", "start = 20010", "start", "outside [500, 20000]"),
    "start below low": ("spec_tiny.toml", "start = 2\n", "start = 0\n", "start", "outside [1, 8]"),
    "duplicate variable": ("spec_tiny.toml", 'name = "q1_nx"', 'name = "r1_ohm"', "name",
                           "duplicate name 'r1_ohm'"),
    "derived named as a variable": ("spec_tiny.toml", 'name = "load_ohm"', 'name = "c1_ff"', "name",
                                    "duplicate name 'c1_ff'"),
    "variable named as a function": ("spec_tiny.toml", 'name = "q1_nx"', 'name = "rppd"', "name",
                                     "duplicate name 'rppd'"),
    "duplicate bench": ("spec_tiny.toml", 'name = "ac"', 'name = "op"', "name", "duplicate name 'op'"),
    "duplicate stage": ("spec_tiny.toml", 'name = "small_signal"', 'name = "bias"', "name",
                        "duplicate name 'bias'"),
    "missing template": ("spec_tiny.toml", 'template = "spec_tiny.spice.j2"', 'template = "spec_none.spice.j2"',
                         "template", "not found"),
    "missing limits file": ("spec_tiny.toml", "spec_tiny.limits.toml", "spec_none.limits.toml", "limits",
                            "not found"),
    "missing deck": ("spec_tiny.toml", "run_tiny_ac.sp", "run_none.sp", "deck", "not found"),
    "missing library": ("spec_tiny.toml", "models/spiral.lib", "models/none.lib", "libraries", "not found"),
    "unknown device family": ("spec_tiny.toml", '"hbt", "res"', '"hbt", "bjt", "res"', "devices",
                              "unknown device family 'bjt'"),
    "block missing from cells": ("spec_tiny.toml", 'cells = ["tiny"]', 'cells = ["tiny_core"]', "cells",
                                 "must list the block 'tiny'"),
    "batch of zero": ("spec_tiny.toml", "batch = 2", "batch = 0", "batch", "at least 1"),
    "grid of zero": ("spec_tiny.toml", "grid = 10", "grid = 0", "grid", "above zero"),
    "unknown scale": ("spec_tiny.toml", 'scale = "log"', 'scale = "exp"', "scale", "linear or log"),
    "too many turns": ("spec_tiny.toml", "turns = 2", "turns = 4", "turns", "from 1 to 3"),
    "spiral width on a 5 nm grid": ("spec_tiny.toml", "grid = 0.01\n", "grid = 0.005\n", "width",
                                    "not a multiple of the generator's 10 nm grid"),
    "spiral spacing off the 10 nm grid": ("spec_tiny.toml", "spacing = 2.1", "spacing = 2.105", "spacing",
                                          "not a multiple of the generator's 10 nm grid"),
    "unknown derived kind": ("spec_tiny.toml", 'kind = "spiral"', 'kind = "coil"', "kind",
                             "spiral or expression"),
    "unknown stage corner word": ("spec_tiny.toml", 'corners = "all"', 'corners = "every"', "corners",
                                  "list of strings"),
    "not TOML": ("spec_tiny.toml", "batch = 2", "batch = = 2", None, "not valid TOML"),
    "kit other than the machine's": ("spec_tiny.limits.toml", 'kit = "ihp-sg13g2"', 'kit = "nokit"', "kit",
                                     "'nokit' is not supported"),
    "min above max in a row": ("spec_tiny.limits.toml", "max = 0.95", "max = 0.95\nmin = 1.2", "min",
                               "min 1.2 is above max 0.95"),
    "duplicate row": ("spec_tiny.limits.toml", 'name = "idd"', 'name = "vce"', "name", "duplicate name 'vce'"),
    "duplicate corner": ("spec_tiny.limits.toml", 'name = "slow_hot"', 'name = "tt"', "name",
                         "duplicate name 'tt'"),
    "unknown row key": ("spec_tiny.limits.toml", 'unit = "mA"', 'unit = "mA"\nweight = 2', "weight",
                        "unknown key"),
    "unknown corner key": ("spec_tiny.limits.toml", "temp = 85", "temp = 85\nhumidity = 40", "humidity",
                           "unknown key"),
    "unknown corner section": ("spec_tiny.limits.toml", 'hbt = "wcs"', 'hbt = "worst"', "hbt",
                               "must be wcs or bcs"),
    "condition the sizer cannot set": ("spec_tiny.limits.toml", "at = {vdd", "at = {cload = [1], vdd", "at",
                                       "'cload' cannot be set"),
    "statistic without samples": ("spec_tiny.limits.toml", 'max = 0.95', 'max = 0.95\nstatistic = "sigma"', "vce",
                                  "a statistic needs samples"),
    "row without a limit": ("spec_tiny.limits.toml", "max = 1\n", "\n", "min", "needs min or max"),
}


@pytest.mark.parametrize("case", list(CASES_OF_ERRORS))
def test_spec_error(tree, case):
    name, old, new, key, words = CASES_OF_ERRORS[case]
    edit(tree, name, old, new)
    with pytest.raises(SpecError) as caught:
        load(tree)
    error = caught.value
    assert words in error.message
    assert error.path.name == name
    assert error.key == key
    assert error.line is not None
    line = (tree / "tests" / "cases" / name).read_text().splitlines()[error.line - 1]
    if words == "needs min or max":
        assert line.startswith("[[")
    elif key is not None:
        assert key in line
    assert str(error).count("\n") == 0
    assert f":{error.line}:" in str(error)


POINT_ERRORS = {
    "unknown variable": ("q1_nx = 2", "q1_nx = 2\nr2_ohm = 5", "r2_ohm", "unknown variable"),
    "outside the range": ("r1_ohm = 5000", "r1_ohm = 25000", "r1_ohm", "outside [500, 20000]"),
    "just below the range": ("r1_ohm = 5000", "r1_ohm = 499.99", "r1_ohm", "outside [500, 20000]"),
    "not a number": ("r1_ohm = 5000", 'r1_ohm = "big"', "r1_ohm", "must be a number"),
    "a flag": ("r1_ohm = 5000", "r1_ohm = true", "r1_ohm", "must be a number"),
}


@pytest.mark.parametrize("case", list(POINT_ERRORS))
def test_point_error(tree, case):
    old, new, key, words = POINT_ERRORS[case]
    edit(tree, "run_tiny_pass.toml", old, new)
    with pytest.raises(SpecError) as caught:
        load(tree)
    assert words in caught.value.message
    assert caught.value.key == key and caught.value.path.name == "run_tiny_pass.toml"
    lines = (tree / "tests" / "cases" / "run_tiny_pass.toml").read_text().splitlines()
    assert key in lines[caught.value.line - 1]


def test_point_at_the_edges_is_taken(tree):
    edit(tree, "run_tiny_pass.toml", "r1_ohm = 5000", "r1_ohm = 20000")
    edit(tree, "run_tiny_pass.toml", "q1_nx = 2", "q1_nx = 1")
    _, point = load(tree)
    assert point["r1_ohm"] == 20000 and point["q1_nx"] == 1


def test_point_missing_a_variable(tree):
    edit(tree, "run_tiny_pass.toml", "q1_nx = 2\n", "")
    with pytest.raises(SpecError, match="every variable must be given") as caught:
        load(tree)
    assert caught.value.key == "q1_nx" and caught.value.path.name == "run_tiny_pass.toml"


def test_missing_spec_file(tmp_path):
    with pytest.raises(SpecError, match="specification file not found") as caught:
        load_spec(tmp_path / "none.toml")
    assert caught.value.path == tmp_path / "none.toml"


def test_missing_point_file(tree):
    spec, _ = load(tree)
    with pytest.raises(SpecError, match="point file not found"):
        load_point(spec, tree / "none.toml")


def test_no_project_root(tmp_path):
    (tmp_path / "spec.toml").write_text("[block]\n")
    with pytest.raises(SpecError, match="no project root"):
        load_spec(tmp_path / "spec.toml")


@pytest.mark.parametrize("text, names", [
    ("a + b * 2", ("a", "b")),
    ("-(a - 1) / b ** 2", ("a", "b")),
    ("min(a, max(b, 3))", ("a", "b")),
    ("4.5", ()),
])
def test_expressions_taken(text, names):
    assert parse_expression(text)[1] == names


@pytest.mark.parametrize("text", [
    "a.real", "a if b else 1", "[a]", "a // b", "a % b", "a < b", "lambda: 0", "min", "max(a, key=b)",
    "min()", "'text'", "True", "open('x')", "a and b",
])
def test_expressions_refused(text):
    with pytest.raises((ValueError, SyntaxError)):
        parse_expression(text)
