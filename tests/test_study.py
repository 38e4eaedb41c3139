import hashlib

import optuna
import pytest
from optuna.trial import TrialState

from sieve_sizer import cli

pytestmark = pytest.mark.usefixtures("ngspice_on_path")

CHANGES = {
    "limit": ("spec_tiny.limits.toml", "max = 0.95", "max = 0.9",
              "[[spec]] vce of tests/cases/spec_tiny.limits.toml"),
    "margin": ("spec_tiny.toml", "gain = 0.5", "gain = 0.75", "[margins] of tests/cases/spec_tiny.toml"),
    "template line": ("spec_tiny.spice.j2", "rppd(load_ohm, 2)", "rppd(load_ohm, 3)",
                      "template tests/cases/spec_tiny.spice.j2"),
    "bench deck": ("run_tiny_op.sp", "\n.end", "\n* the same bench with one line more\n.end",
                   "bench deck tests/cases/run_tiny_op.sp"),
}


def size(tree, budget, output):
    return cli.main(["size", str(tree / "tests" / "cases" / "spec_tiny.toml"), "--budget", str(budget), "--jobs",
                     "2", "--storage", f"sqlite:///{tree / 'study.db'}", "-o", str(output)])


def edit(tree, name, old, new):
    path = tree / "tests" / "cases" / name
    text = path.read_text()
    assert old in text, f"{old!r} is not in {name}"
    path.write_text(text.replace(old, new, 1))


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def trials(tree):
    study = optuna.load_study(study_name="tiny-tpe-1", storage=f"sqlite:///{tree / 'study.db'}")
    return [(trial.number, trial.state, trial.params, trial.user_attrs) for trial in study.get_trials()]


def written(tree):
    # the point file, beside it when no candidate met every binding row
    found = [path for path in (tree / "sized.toml", tree / "sized.infeasible.toml") if path.exists()]
    assert len(found) == 1
    return found[0]


def test_a_study_resumes_with_the_same_inputs(tree, capsys):
    size(tree, 2, tree / "sized.toml")
    first = trials(tree)
    assert size(tree, 4, tree / "sized.toml") in (0, 1)
    again = trials(tree)
    assert len(again) == 4 and again[:2] == first
    assert sum(state == TrialState.COMPLETE for _number, state, _params, _attrs in again) == 4
    assert ", 4 candidates, " in capsys.readouterr().out.splitlines()[-1]


@pytest.mark.parametrize("change", sorted(CHANGES))
def test_a_study_of_other_inputs_is_refused(tree, capsys, change):
    name, old, new, label = CHANGES[change]
    size(tree, 2, tree / "sized.toml")
    point = written(tree)
    before = (digest(tree / "study.db"), digest(point), trials(tree))
    capsys.readouterr()

    edit(tree, name, old, new)
    code = size(tree, 4, tree / "sized.toml")
    message = capsys.readouterr().err
    assert code == 2
    assert f"study tiny-tpe-1 was run with other inputs ({label} differs)" in message
    assert "another --seed" in message and f"remove {tree / 'study.db'}" in message
    assert (digest(tree / "study.db"), digest(point), trials(tree)) == before
    assert written(tree) == point


def test_a_study_without_a_fingerprint_is_refused(tree, capsys):
    size(tree, 2, tree / "sized.toml")
    study = optuna.load_study(study_name="tiny-tpe-1", storage=f"sqlite:///{tree / 'study.db'}")
    study.set_user_attr("inputs", None)
    assert size(tree, 4, tree / "sized.toml") == 2
    assert "carries no fingerprint of its inputs" in capsys.readouterr().err
