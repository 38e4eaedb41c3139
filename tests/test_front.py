import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from sieve_sizer import cli, drivers, render, search
from sieve_sizer.spec import load_point, load_spec

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FRONT = ROOT / "perf" / "front.py"


def tiny(tree, front=("nf", "idd")):
    # the tiny block lists no noise bench, so the fake sieve below prints the nf figure itself
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    names = ", ".join(f'"{name}"' for name in front)
    path.write_text(path.read_text().replace('minimize = "idd"', f'minimize = "idd"\nfront = [{names}]'))
    return load_spec(path)


def start(spec, tree):
    return load_point(spec, tree / "tests" / "cases" / "run_tiny_pass.toml")


def candidate(point, nf=None, idd=None, gain=None, score=0.0):
    figures = {"noise.nf_db": nf, "op.idd_ma": idd, "ac.gain_db": gain}
    results = {"tt": {key: value for key, value in figures.items() if value is not None}}
    objective = idd if score == 0.0 and idd is not None else float("inf")
    return search.Candidate(dict(point), score=score, objective=objective, results=results, runs=1)


@pytest.fixture
def sent(monkeypatch):
    """Every point sent to the sieve, answered without ngspice by candidates that miss a binding row."""
    points = []

    def fake(spec, chosen, **options):
        points.extend(chosen)
        return [candidate(point, score=1.0) for point in chosen]

    monkeypatch.setattr(search, "run_sieve", fake)
    return points


def front_script(*args):
    return subprocess.run([sys.executable, str(FRONT), *map(str, args)], capture_output=True, text=True,
                          timeout=120)


# first population

def test_around_keeps_every_member_in_the_band(tree):
    spec = tiny(tree)
    space = drivers.Space(spec)

    # q1_nx at its low end, so the band is clipped there
    point = dict(start(spec, tree), q1_nx=1)
    origin = space.unit(render.snap_point(spec, point))
    sampling = drivers.first_population(space, 1, 64, point, around=0.1)
    assert sampling.shape == (64, len(space))
    assert np.array_equal(sampling[0], origin)
    assert np.all(np.abs(sampling - origin) <= 0.1 + 1e-12)
    assert np.all((sampling >= 0.0) & (sampling <= 1.0))
    assert sampling[:, space.names.index("q1_nx")].min() == 0.0
    assert len({tuple(row) for row in sampling}) == 64


def test_without_around_the_first_population_is_drawn_as_before(tree):
    spec = tiny(tree)
    space = drivers.Space(spec)
    expected = np.random.default_rng(3).random((4, len(space)))
    expected[0] = space.unit(render.snap_point(spec, start(spec, tree)))
    assert np.array_equal(drivers.first_population(space, 3, 4, start(spec, tree)), expected)


def test_nsga2_sends_the_start_and_then_points_in_the_band(tree, sent):
    spec = tiny(tree)
    space = drivers.Space(spec)
    origin = space.unit(render.snap_point(spec, start(spec, tree)))
    drivers.nsga2(spec, 1, 8, jobs=1, folder=tree / "runs", population=8, start=start(spec, tree), around=0.1)
    assert len(sent) == 8
    assert sent[0] == render.snap_point(spec, start(spec, tree))

    # snapping is monotonic, so the snapped ends of the band bound every snapped member
    lower = space.point(np.clip(origin - 0.1, 0.0, 1.0))
    upper = space.point(np.clip(origin + 0.1, 0.0, 1.0))
    for point in sent:
        assert all(lower[name] <= point[name] <= upper[name] for name in space.names)
    assert any(point != sent[0] for point in sent[1:])


@pytest.mark.parametrize("around", [0.0, -0.1, 0.6, 0.5 + 1e-9, float("nan")])
def test_around_outside_the_band_is_refused(tree, around):
    spec = tiny(tree)
    with pytest.raises(ValueError, match="around must be above 0 and at most 0.5"):
        drivers.nsga2(spec, 1, 2, jobs=1, folder=tree / "runs", start=start(spec, tree), around=around)


@pytest.mark.parametrize("around", [1e-9, 0.5])
def test_around_at_the_ends_of_the_band_is_taken(tree, around):
    spec = tiny(tree)
    space = drivers.Space(spec)
    sampling = drivers.first_population(space, 1, 4, start(spec, tree), around=around)
    assert sampling.shape == (4, len(space))


def test_around_needs_a_start(tree):
    spec = tiny(tree)
    with pytest.raises(ValueError, match="needs a start"):
        drivers.first_population(drivers.Space(spec), 1, 4, None, around=0.1)


def test_size_refuses_around_for_other_drivers(tree, capsys):
    spec = tiny(tree)
    code = cli.main(["size", str(spec.path), "--driver", "tpe", "--budget", "2", "--around", "0.1"])
    assert code == 2 and "nsga2 driver only" in capsys.readouterr().err


# front csv

def sizing_of(front):
    return drivers.Sizing("nsga2", 1, 8, "small_signal", front=front)


def table(text):
    return [line.split(",") for line in text.splitlines() if not line.startswith("#")]


def test_front_csv_is_sorted_by_supply_current(tree):
    spec = tiny(tree)
    point = start(spec, tree)
    lean = candidate(point, nf=3.6, idd=0.41)
    quiet = candidate(dict(point, q1_nx=3), nf=3.1, idd=0.82)
    for front in ([lean, quiet], [quiet, lean]):
        text = cli.front_text(spec, sizing_of(front), around=0.1)
        lines = text.splitlines()
        assert lines[0] == "# generated by sieve-sizer size (nsga2), do not edit by hand"
        assert lines[1] == "# driver nsga2, seed 1, budget 8, around 0.1"
        header, *rows = table(text)
        assert header == ["nf", "idd", *spec.variables]
        assert [row[:2] for row in rows] == [["3.6", "0.41"], ["3.1", "0.82"]]
        assert [row[header.index("q1_nx")] for row in rows] == ["2", "3"]


def test_front_csv_gives_a_minimum_row_unnegated(tree):
    spec = tiny(tree, front=("gain", "idd"))
    point = start(spec, tree)
    front = [candidate(point, gain=-5.0, idd=0.9), candidate(point, gain=-12.0, idd=0.3)]
    _header, *rows = table(cli.front_text(spec, sizing_of(front)))
    assert [row[:2] for row in rows] == [["-12", "0.3"], ["-5", "0.9"]]
    assert "around none" in cli.front_text(spec, sizing_of(front))


def maximizing(tree, front):
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    names = ", ".join(f'"{name}"' for name in front)
    path.write_text(path.read_text().replace('minimize = "idd"', f'maximize = "gain"\nfront = [{names}]'))
    return load_spec(path)


@pytest.mark.parametrize("sense", ["minimize", "maximize"])
def test_front_csv_puts_the_best_first_for_either_sense(tree, sense):
    spec = maximizing(tree, ("gain", "idd")) if sense == "maximize" else tiny(tree, front=("gain", "idd"))
    point = start(spec, tree)
    loud = candidate(point, gain=-5.0, idd=0.9)
    lean = candidate(dict(point, q1_nx=3), gain=-12.0, idd=0.3)
    expected = [["-5", "0.9"], ["-12", "0.3"]] if sense == "maximize" else [["-12", "0.3"], ["-5", "0.9"]]
    for front in ([loud, lean], [lean, loud]):
        _header, *rows = table(cli.front_text(spec, sizing_of(front)))
        assert [row[:2] for row in rows] == expected


@pytest.mark.parametrize("front, expected", [(("idd", "gain"), ["0.3", "0.9"]), (("gain", "idd"), ["-5", "-12"])])
def test_front_csv_without_the_objective_row_goes_by_the_first_front_row(tree, front, expected):
    # gain has only a minimum, so its best is its greatest
    path = tree / "tests" / "cases" / "spec_tiny.toml"
    names = ", ".join(f'"{name}"' for name in front)
    path.write_text(path.read_text().replace('minimize = "idd"', f'minimize = "vce"\nfront = [{names}]'))
    spec = load_spec(path)
    point = start(spec, tree)
    rows = [candidate(point, gain=-5.0, idd=0.9), candidate(point, gain=-12.0, idd=0.3)]
    _header, *lines = table(cli.front_text(spec, sizing_of(rows)))
    assert [line[0] for line in lines] == expected


@pytest.mark.parametrize("sense, value, unit", [("maximize", 8.703, "dB"), ("minimize", 0.812, "mA")])
def test_sized_file_gives_the_objective_row_as_measured(tree, sense, value, unit):
    spec = maximizing(tree, ("gain", "idd")) if sense == "maximize" else tiny(tree)
    best = candidate(start(spec, tree), gain=8.703, idd=0.812)
    best.objective = -8.703 if sense == "maximize" else 0.812
    sizing = drivers.Sizing("tpe", 1, 2, None, [best], best)
    row = "gain" if sense == "maximize" else "idd"
    assert f"objective {sense} {row} {value:g} {unit}, stages" in cli.sized_text(spec, sizing)


def test_size_without_a_feasible_candidate_writes_an_empty_front(tree, sent, capsys):
    spec = tiny(tree)
    output = tree / "front" / "sized.toml"
    code = cli.main(["size", str(spec.path), "--driver", "nsga2", "--budget", "4", "--seed", "1", "--jobs", "1",
                     "--start", str(tree / "tests" / "cases" / "run_tiny_pass.toml"), "--around", "0.1",
                     "-o", str(output)])
    assert code == 1 and len(sent) == 4
    assert not (tree / "front" / "sized.front.csv").exists()
    front = tree / "front" / "sized.infeasible.front.csv"
    lines = front.read_text().splitlines()
    assert lines == ["# generated by sieve-sizer size (nsga2), do not edit by hand",
                     "# driver nsga2, seed 1, budget 4, around 0.1",
                     ",".join(["nf", "idd", *spec.variables])]

    drawn = front_script(front, "-o", tree / "front.svg", "--spec", spec.path)
    assert drawn.returncode != 0 and "no front to draw" in drawn.stderr
    assert not (tree / "front.svg").exists()


def test_size_with_tpe_writes_no_front(tree, sent):
    spec = tiny(tree)
    cli.main(["size", str(spec.path), "--driver", "tpe", "--budget", "2", "--jobs", "1", "--storage",
              f"sqlite:///{tree / 'tpe.db'}", "-o", str(tree / "sized.toml")])
    assert (tree / "sized.infeasible.toml").exists()
    assert not list(tree.glob("*.csv"))


# perf/front.py

def test_front_script_draws_the_front(tmp_path):
    output = tmp_path / "front.svg"
    csv = CASES / "front_tiny.csv"
    drawn = front_script(csv, "-o", output, "--spec", CASES / "spec_tiny.toml")
    assert drawn.returncode == 0, drawn.stderr
    text = output.read_text()
    assert f"<!-- generated by perf/front.py from {csv}, do not edit by hand -->" in text.splitlines()[1]
    ElementTree.fromstring(text.split("\n", 1)[1].encode())
    assert "<!-- supply current (mA) -->" in text and "<!-- NF (dB) -->" in text
    assert "<!-- nf limit 4 dB -->" in text and "stroke-dasharray" in text


@pytest.mark.parametrize("name, message", [
    ("front_no_idd.csv", "no column idd"),
    ("front_not_a_number.csv", "nf is not a number"),
    ("front_short_row.csv", "has 6 fields, not 7"),
])
def test_front_script_refuses_a_garbled_csv(tmp_path, name, message):
    output = tmp_path / "front.svg"
    drawn = front_script(CASES / name, "-o", output, "--spec", CASES / "spec_tiny.toml")
    assert drawn.returncode != 0 and message in drawn.stderr
    assert not output.exists()


def test_front_script_refuses_a_missing_csv(tmp_path):
    drawn = front_script(tmp_path / "absent.csv", "-o", tmp_path / "front.svg", "--spec", CASES / "spec_tiny.toml")
    assert drawn.returncode != 0 and "cannot read" in drawn.stderr
