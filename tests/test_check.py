import io
import re
import shutil
from pathlib import Path

import pytest

from sieve_sizer import cli, evaluate
from sieve_sizer.spec import load_point, load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TREE = ["spec_tiny.toml", "spec_tiny.spice.j2", "spec_tiny.limits.toml", "run_tiny_op.sp", "run_tiny_ac.sp",
        "run_tiny_pass.toml", "run_tiny_fail.toml", "run_tiny_stretch.toml"]

pytestmark = pytest.mark.usefixtures("ngspice_on_path")

@pytest.fixture
def ngspice_on_path():
    # a missing simulator fails these tests, never skips them
    assert shutil.which("ngspice"), "ngspice is not on PATH"



@pytest.fixture
def tree(tmp_path):
    (tmp_path / "tests" / "cases").mkdir(parents=True)
    for name in TREE:
        shutil.copy(CASES / name, tmp_path / "tests" / "cases" / name)
    (tmp_path / "models").mkdir()
    shutil.copy(ROOT / "models" / "spiral.lib", tmp_path / "models" / "spiral.lib")
    (tmp_path / "pyproject.toml").write_text("")
    return tmp_path


def check(tree, point, capsys, jobs=2):
    code = cli.main(["check", str(tree / "tests" / "cases" / "spec_tiny.toml"),
                     "--point", str(tree / "tests" / "cases" / point), "--jobs", str(jobs)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def row_line(out, name):
    return next(line for line in out.splitlines() if line.split()[:1] == [name])


def figure_table(out, bench):
    """{condition: {figure: text}} of one bench's table in the check output."""
    lines = out.splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:1] == [bench]
                 and index > 0 and not lines[index - 1].strip())
    header = lines[start].split()[1:]
    table = {}
    for line in lines[start + 1:]:
        if not line.strip():
            break
        words = line.split()
        values = words[-len(header):]
        table[" ".join(words[:-len(header)])] = dict(zip(header, values))
    return table


def test_check_passes(tree, capsys):
    code, out, err = check(tree, "run_tiny_pass.toml", capsys)
    assert code == 0, out
    assert "runs 11/11" in err
    assert re.search(r"^vce\s+<= 0.95 V\s+0.8725\s+slow_hot vdd=2.625 temp=-40\s+0.07\d+\s+pass$", out, re.M)
    assert row_line(out, "idd").endswith("pass (stretch)")
    assert row_line(out, "idd_mc").endswith("not run (mismatch rows: sieve-sizer mc)")
    assert row_line(out, "area").endswith("not built (no layout)")
    assert all(float(figures["cpu_s"]) > 0 for figures in figure_table(out, "op").values())
    stages = figure_table(out, "stage")
    assert stages and all(int(values["runs"]) > 0 and float(values["cpu_s"]) > 0 for values in stages.values())
    assert row_line(out, "nf").endswith("not built (no bench noise)")
    assert re.search(r"^op\s+9\s+\d+\.\d\d$", out, re.M) and re.search(r"^ac\s+2\s+\d+\.\d\d$", out, re.M)

    op = figure_table(out, "op")
    assert list(op) == ["tt", "slow_hot", "tt vdd=2.375 temp=-40", "tt vdd=2.375 temp=85",
                        "tt vdd=2.625 temp=-40", "tt vdd=2.625 temp=85", "slow_hot vdd=2.375 temp=-40",
                        "slow_hot vdd=2.625 temp=-40", "slow_hot vdd=2.625 temp=85"]
    assert set(figure_table(out, "ac")) == {"tt", "slow_hot"}
    assert not list((tree / "build" / "runs").glob("*/*/home/*"))


def test_check_fails_at_a_supply_and_temperature_of_no_corner(tree, capsys):
    code, out, _ = check(tree, "run_tiny_fail.toml", capsys)
    assert code == 1
    assert re.search(r"^vce\s.*slow_hot vdd=2.625 temp=-40\s+-0.04\d+\s+FAIL\b", out, re.M)
    op = figure_table(out, "op")
    assert float(op["tt"]["vce_max_v"]) < 0.95 and float(op["slow_hot"]["vce_max_v"]) < 0.95
    assert float(op["slow_hot vdd=2.625 temp=-40"]["vce_max_v"]) > 0.95


def test_stretch_row_over_its_limit_does_not_gate(tree, capsys):
    code, out, _ = check(tree, "run_tiny_stretch.toml", capsys, jobs=1)
    assert code == 0
    assert "FAIL (stretch)" in row_line(out, "idd")
    assert row_line(out, "vce").split()[-1] == "pass"


def test_failed_run_is_listed_with_its_log(tree, capsys):
    deck = tree / "tests" / "cases" / "run_tiny_ac.sp"
    deck.write_text(deck.read_text().replace("ac lin 1 1e9 1e9", "ac lin 1 1e9 1e9\nlet broken = v(nowhere)"))
    code, out, _ = check(tree, "run_tiny_pass.toml", capsys)
    assert code == 1
    assert re.search(r"^gain\s.*FAIL\s+ac.gain_db printed at no condition", out, re.M)
    failed = [line for line in out.splitlines() if line.startswith("ac ") and "ngspice error" in line]
    assert len(failed) == 2
    for line in failed:
        log = tree / line.split()[-1]
        assert log.is_file() and "nowhere" in log.read_text()
    assert re.search(r"^tt\s+failed\s+\d+\.\d\d$", out, re.M)
    assert re.search(r"^slow_hot\s+failed\s+\d+\.\d\d$", out, re.M)


def test_spec_error_exits_with_2(tree, capsys):
    point = tree / "tests" / "cases" / "run_tiny_pass.toml"
    point.write_text(point.read_text() + "r2_ohm = 3\n")
    code, out, err = check(tree, "run_tiny_pass.toml", capsys)
    assert code == 2 and out == ""
    assert "run_tiny_pass.toml:6: r2_ohm: unknown variable" in err


def test_netlist_command(tree, capsys):
    output = tree / "build" / "tiny.spice"
    code = cli.main(["netlist", str(tree / "tests" / "cases" / "spec_tiny.toml"),
                     "--point", str(tree / "tests" / "cases" / "run_tiny_pass.toml"), "-o", str(output)])
    assert code == 0
    lines = output.read_text().splitlines()
    assert lines[0].startswith("* generated by sieve-sizer from tests/cases/spec_tiny.spice.j2 and ")
    assert lines[0].endswith("run_tiny_pass.toml, do not edit")
    assert ".subckt tiny in out vcc gnd" in lines

    capsys.readouterr()
    assert cli.main(["netlist", str(tree / "tests" / "cases" / "spec_tiny.toml"),
                     "--point", str(tree / "tests" / "cases" / "none.toml"), "-o", str(output)]) == 2
    assert "point file not found" in capsys.readouterr().err


def test_plan_runs_each_condition_once(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    runs = evaluate.plan(spec)
    names = [(bench, condition.name) for bench, condition in runs]
    assert len(names) == len(set(names)) == 11
    assert ("op", "slow_hot vdd=2.375 temp=85") not in names
    assert ("op", "slow_hot") in names and ("ac", "tt vdd=2.625 temp=85") not in names
    assert len(evaluate.plan(spec, corners=["tt"], benches=["op"])) == 5
    assert len(evaluate.plan(spec, corners=["tt"], benches=["op"], conditions=False)) == 1


def test_evaluation_results_and_budget(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    point = load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")
    runs = evaluate.plan(spec, corners=["tt"], benches=["op"])
    steps = []
    outcome = evaluate.evaluate(spec, point, runs, jobs=2, budget=5, progress=lambda done, total: steps.append(done))
    assert outcome.failure is None and not outcome.failures and outcome.runs == 5
    assert set(outcome.results) == {condition.name for _, condition in runs}
    assert set(outcome.results["tt"]) == {"op.vce_max_v", "op.idd_ma"}
    assert outcome.cpu["op"] > 0
    assert steps == list(range(6))
    folders = {path.parent.parent.name for path in (tree / "build" / "runs").glob("w*/*/run.log")}
    assert folders <= {"w0", "w1"}

    over = evaluate.evaluate(spec, point, runs, jobs=2, budget=4)
    assert over.failed and over.runs == 0 and "budget of 4 runs" in over.failure


def test_candidate_that_cannot_be_rendered_fails(tree):
    spec = load_spec(tree / "tests" / "cases" / "spec_tiny.toml")
    point = load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")
    bad = dict(point, l1_ph=100, l1_w=16)
    outcomes = evaluate.evaluate_many(spec, [bad, point], evaluate.plan(spec, corners=["tt"], benches=["ac"]),
                                      jobs=2)
    assert outcomes[0].failed and outcomes[0].failure.startswith("render: ")
    assert not outcomes[1].failed and "ac.gain_db" in outcomes[1].results["tt"]


def test_progress_lines():
    stream = io.StringIO()
    progress = cli.Progress(stream)
    for done in range(0, 21):
        progress(done, 20)
    lines = stream.getvalue().splitlines()
    assert lines[0] == "runs 0/20" and lines[-1] == "runs 20/20"
    assert len(lines) == 11
