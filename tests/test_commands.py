import os
import re
import signal
import subprocess
import sys
import tomllib
from pathlib import Path

import optuna
import pytest
from optuna.trial import TrialState

from sieve_sizer import cli, evaluate, render
from sieve_sizer.spec import SpecError, load_point, load_spec

ROOT = Path(__file__).resolve().parents[1]
PREVIOUS = "# the point that was here before\n"


def spec_path(tree):
    return tree / "tests" / "cases" / "spec_tiny.toml"


def edit(tree, name, old, new):
    path = tree / "tests" / "cases" / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))


def size(tree, *options, budget=2):
    return cli.main(["size", str(spec_path(tree)), "--budget", str(budget), "--jobs", "2", *map(str, options)])


# an infeasible run

@pytest.mark.usefixtures("ngspice_on_path")
@pytest.mark.parametrize("driver", ["tpe", "nsga2"])
def test_a_run_without_a_feasible_candidate_leaves_the_output(tree, capsys, driver):
    edit(tree, "spec_tiny.toml", 'minimize = "idd"', 'minimize = "idd"\nfront = ["gain", "idd"]')
    edit(tree, "spec_tiny.limits.toml", "min = -20", "min = 100")
    output = tree / "out" / "sized.toml"
    output.parent.mkdir()
    previous = PREVIOUS + (tree / "tests" / "cases" / "run_tiny_pass.toml").read_text()
    output.write_text(previous)
    (tree / "out" / "sized.front.csv").write_text(PREVIOUS)

    storage = ["--storage", f"sqlite:///{tree / 'study.db'}"] if driver == "tpe" else []
    code = size(tree, "--driver", driver, *storage, "-o", output)
    captured = capsys.readouterr()
    assert code == 1
    assert output.read_bytes() == previous.encode()
    assert (tree / "out" / "sized.front.csv").read_bytes() == PREVIOUS.encode()

    infeasible = tree / "out" / "sized.infeasible.toml"
    assert f"wrote {infeasible}" in captured.out
    assert f"{output} was left as it was" in captured.err
    assert set(load_point(load_spec(spec_path(tree)), infeasible)) == set(load_spec(spec_path(tree)).variables)
    assert (tree / "out" / "sized.infeasible.front.csv").exists() == (driver == "nsga2")
    assert not list((tree / "out").glob(".*partial"))


# inputs checked before the first candidate

def test_a_template_syntax_error_stops_size_before_any_candidate(tree, capsys):
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }}", "Nx={{ q1_nx }")
    code = size(tree, "--storage", f"sqlite:///{tree / 'study.db'}", "-o", tree / "sized.toml")
    message = capsys.readouterr().err
    assert code == 2
    assert "spec_tiny.spice.j2:5: template syntax" in message
    assert not (tree / "study.db").exists() and not (tree / "build").exists()
    assert not list(tree.glob("sized*"))


@pytest.mark.usefixtures("ngspice_on_path")
def test_a_mended_template_runs_afresh(tree, capsys):
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }}", "Nx={{ q1_nx }")
    assert size(tree, "--storage", f"sqlite:///{tree / 'study.db'}", "-o", tree / "sized.toml") == 2
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }", "Nx={{ q1_nx }}")
    assert size(tree, "--storage", f"sqlite:///{tree / 'study.db'}", "-o", tree / "sized.toml") in (0, 1)
    study = optuna.load_study(study_name="tiny-tpe-1", storage=f"sqlite:///{tree / 'study.db'}")
    trials = study.get_trials(states=(TrialState.COMPLETE,))
    assert len(trials) == 2
    assert not any("render" in str(trial.user_attrs) for trial in trials)


def test_an_undefined_name_at_the_start_stops_size(tree, capsys):
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }}", "Nx={{ q1_nx }} m={{ nonesuch }}")
    assert size(tree, "--storage", f"sqlite:///{tree / 'study.db'}") == 2
    assert "nonesuch: undefined name" in capsys.readouterr().err
    assert not (tree / "study.db").exists()


def test_a_template_fault_at_a_later_point_is_no_failed_candidate(tree):
    # the start point renders, and q1_nx above 4 reaches a name that is not defined
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }}", "Nx={{ q1_nx }}{% if q1_nx > 4 %} m={{ nonesuch }}{% endif %}")
    spec = load_spec(spec_path(tree))
    point = load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")
    cli.check_inputs(spec, point)
    with pytest.raises(render.TemplateError, match="nonesuch"):
        evaluate.evaluate_many(spec, [point, dict(point, q1_nx=8)], evaluate.plan(spec), jobs=1,
                               folder=tree / "runs")


def test_without_starts_the_template_syntax_is_still_checked(tree):
    edit(tree, "spec_tiny.toml", "start = 300\n", "")
    edit(tree, "spec_tiny.spice.j2", "Nx={{ q1_nx }}", "Nx={{ q1_nx }")
    spec = load_spec(spec_path(tree))
    with pytest.raises(SpecError, match="template syntax"):
        cli.check_inputs(spec, None)


# spiral

def spiral(capsys, *arguments):
    code = cli.main(["spiral", *map(str, arguments)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def test_spiral_above_its_self_resonance_is_named(capsys):
    code, out, _err = spiral(capsys, "--inductance", 5000, "--w", 10, "--turns", 2)
    assert code == 0
    lines = out.splitlines()
    corners = [line.split() for line in lines if line.split()[0] in cli.CORNERS]
    assert [line[1:3] for line in corners] == [["above", "SRF"]] * 3
    assert all(float(line[-1]) < 20 for line in corners)
    assert "20 GHz is above the self-resonance at tt, slow_hot, fast_cold" in out


def test_spiral_below_its_self_resonance_gives_l_and_q(capsys):
    code, out, _err = spiral(capsys, "--inductance", 500, "--w", 10, "--turns", 2)
    assert code == 0 and "above" not in out
    assert "500 pH is the series inductance at 1 GHz" in out
    corners = [line.split() for line in out.splitlines() if line.split()[0] in cli.CORNERS]
    assert len(corners) == 3 and all(400 < float(line[1]) < 550 and float(line[-1]) > 20 for line in corners)


@pytest.mark.parametrize("arguments, message", [
    (("--inductance", -5, "--w", 10, "--turns", 2), "--inductance must be a number of pH above 0, got -5"),
    (("--inductance", 0, "--w", 10, "--turns", 2), "--inductance must be a number of pH above 0, got 0"),
    (("--inductance", "nan", "--w", 10, "--turns", 2), "--inductance must be a number of pH above 0, got nan"),
    (("--inductance", 500, "--w", -1, "--turns", 2), "--w must be a number of um above 0, got -1"),
    (("--inductance", 500, "--w", 10, "--s", 0, "--turns", 2), "--s must be a number of um above 0, got 0"),
])
def test_spiral_errors_are_in_the_units_typed(capsys, arguments, message):
    code, _out, err = spiral(capsys, *arguments)
    assert code == 2
    assert err.strip() == f"sieve-sizer: {message}"


def test_spiral_out_of_reach_is_in_the_units_typed(capsys):
    code, _out, err = spiral(capsys, "--inductance", 20000, "--w", 4, "--turns", 3)
    assert code == 2
    assert re.fullmatch(r"sieve-sizer: 20000 pH is out of reach at w=4 um s=2\.1 um turns=3 \(d from 15 to 500 um "
                        r"gives [0-9.]+ to [0-9.e+]+ pH\)", err.strip()), err


def test_spiral_turns_are_one_to_three(capsys):
    with pytest.raises(SystemExit) as raised:
        cli.main(["spiral", "--inductance", "500", "--w", "10", "--turns", "4"])
    assert raised.value.code == 2 and "choose from 1, 2, 3" in capsys.readouterr().err


# Ctrl-C

@pytest.mark.usefixtures("ngspice_on_path")
def test_ctrl_c_during_size_prints_one_line(tree, capsys):
    storage = f"sqlite:///{tree / 'study.db'}"
    arguments = ["size", str(spec_path(tree)), "--jobs", "2", "--storage", storage, "-o", str(tree / "sized.toml")]
    command = [sys.executable, "-m", "sieve_sizer.cli", *arguments, "--budget", "40"]

    # the group is sent SIGINT after the first batch, as a terminal sends it on Ctrl-C; a shell starts
    # a background job with SIGINT ignored, which the command would inherit, so its default is restored
    process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                               start_new_session=True,
                               preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    seen = []
    for line in process.stderr:
        seen.append(line)
        if line.startswith("candidates 2/40"):
            break
    os.killpg(process.pid, signal.SIGINT)
    try:
        _out, err = process.communicate(timeout=300)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        raise
    assert seen and seen[-1].startswith("candidates 2/40")

    assert process.returncode == 130, err
    assert "Traceback" not in err and "KeyboardInterrupt" not in err
    messages = [line for line in err.splitlines() if not line.startswith("candidates ")]
    assert len(messages) == 1
    study = optuna.load_study(study_name="tiny-tpe-1", storage=storage)
    count = len(study.get_trials(states=(TrialState.COMPLETE,)))
    assert messages[0] == (f"sieve-sizer: interrupted, no point file was written. The study tiny-tpe-1 "
                           f"({tree / 'study.db'}) keeps its {count} completed candidates, and the same command "
                           "resumes it")
    assert 2 <= count < 40
    assert not list(tree.glob("sized*"))

    # the same command, with a smaller budget, takes up what was kept
    assert cli.main([*arguments, "--budget", str(count + 2)]) in (0, 1)
    assert len(study.get_trials(states=(TrialState.COMPLETE,))) == count + 2


# help

def commands():
    parser = cli.build_parser()
    return parser, parser._subparsers._group_actions[0].choices


def test_every_argument_has_help():
    _parser, choices = commands()
    for name, command in choices.items():
        for action in command._actions:
            if action.dest != "help":
                assert action.help, f"{name} {action.dest} has no help"


def test_top_level_help_points_to_the_reference(capsys):
    with pytest.raises(SystemExit):
        cli.main(["--help"])
    out = capsys.readouterr().out
    assert "doc/sizer.rst" in out and "sieve-sizer check blocks/lna20/lna20.toml --point" in out


def test_last_lists_the_stages_of_lna20():
    with open(ROOT / "blocks" / "lna20" / "lna20.toml", "rb") as stream:
        stages = [stage["name"] for stage in tomllib.load(stream)["stage"] if "samples" not in stage]
    assert list(cli.LNA20_STAGES) == stages
    _parser, choices = commands()
    last = next(action for action in choices["size"]._actions if action.dest == "last")
    assert ", ".join(stages) in last.help
