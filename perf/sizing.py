"""Candidates and ngspice runs to the first point that meets every binding row: the recipe, tpe and random search.

usage: .venv/bin/python perf/sizing.py [--seeds 1 2 3] [--budget 100] [--last corners] [--jobs 3] [--whole]

Every search starts from the same point file and has the same budget of candidates a seed. The
recipe is the feasibility phase of the specification's first [[recipe]] step, stopped at the
first candidate that meets the stages up to --last; tpe and random search run the sieve to --last
with the sizing margins. With --whole the recipe is also run whole, as make size runs it, and
counted to the first candidate that meets the whole sieve; when its first step runs as the recipe
search would (the step's until is --last and --budget is at least the step's), the recipe row is
read from that step, which is not run twice. This is a benchmark, not a test, and is not run in CI.
"""

import argparse
import logging
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sieve_sizer import drivers, recipe, search  # noqa: E402
from sieve_sizer.spec import load_point, load_spec  # noqa: E402


def random_search(spec, seed, budget, jobs, folder, last, start):
    space = drivers.Space(spec)
    generator = np.random.default_rng(seed)
    points = [start] + [space.point(generator.random(len(space))) for _ in range(budget - 1)]
    trajectory = []
    for first in range(0, budget, spec.batch):
        trajectory += search.run_sieve(spec, points[first:first + spec.batch], jobs=jobs, folder=folder, last=last)
    return trajectory


def recipe_search(spec, seed, budget, jobs, folder, last, start):
    step = spec.recipe[0]
    if step.driver != "feasible":
        raise ValueError(f"the first recipe step of {spec.path} is {step.driver}, not feasible")
    options = dict(jobs=jobs, folder=folder, last=recipe.step_last(spec, step, None), start=start, until=last)
    if step.through is not None:
        options["through"] = step.through
    return drivers.DRIVERS["feasible"](spec, seed, min(budget, step.budget), **options).trajectory


def tpe_search(spec, seed, budget, jobs, folder, last, start):
    import optuna

    return drivers.tpe(spec, seed, budget, jobs=jobs, folder=folder, last=last,
                       storage=optuna.storages.InMemoryStorage(), start=start).trajectory


def whole_step_is_the_search(spec, budget, last):
    """Whether the whole recipe's first step runs exactly as recipe_search does with this budget and last stage."""
    step = spec.recipe[0]
    return step.driver == "feasible" and step.until == last and budget >= step.budget


def stage_firsts(spec, trajectory, stages):
    """One line: the candidates and runs up to the first candidate that meets the stages up to each stage."""
    parts = []
    for stage in stages:
        first = recipe.first_meeting(spec, trajectory, stage)
        parts.append(f"{stage} " + ("not reached" if first is None else f"{first[0]}/{first[1]}"))
    return "      first candidate/runs to each stage: " + ", ".join(parts)


def shown(first):
    return ("not reached", "not reached") if first is None else first


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "blocks" / "lna20" / "lna20.toml"))
    parser.add_argument("--start", default=str(ROOT / "blocks" / "lna20" / "start.toml"))
    parser.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    parser.add_argument("--budget", type=int, default=100)
    parser.add_argument("--last", default="corners")
    parser.add_argument("--searches", nargs="+", default=["recipe", "tpe", "random"],
                        choices=["recipe", "tpe", "random"])
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--whole", action="store_true", help="also run the whole recipe and count to its end")
    args = parser.parse_args(argv)
    logging.basicConfig(level=logging.INFO, format="%(name)s: %(message)s", stream=sys.stderr)

    spec = load_spec(args.spec)
    start = load_point(spec, args.start)
    stages = [stage.name for stage, _rows in search.stages_of(spec, last=args.last)]
    searches = {"recipe": recipe_search, "tpe": tpe_search, "random": random_search}

    print(f"{spec.name}: {args.budget} candidates a seed, first point meeting stages {', '.join(stages)}, "
          f"start {args.start}")
    header = f"{'seed':>4}  {'search':8}{'candidates to first':>20}{'runs to first':>15}{'candidates':>11}" \
             f"{'runs':>8}{'cpu s':>9}"
    print(header, flush=True)
    with tempfile.TemporaryDirectory() as scratch:
        for seed in args.seeds:
            whole = None
            if args.whole:
                whole = recipe.run(spec, seed, jobs=args.jobs, folder=Path(scratch) / f"whole-{seed}", start=start)
            for name in args.searches:
                if name == "recipe" and whole is not None and whole_step_is_the_search(spec, args.budget, args.last):
                    # the whole recipe's first step is the recipe search itself, so it is not run twice
                    trajectory = whole.steps[0].trajectory
                else:
                    folder = Path(scratch) / f"{name}-{seed}"
                    trajectory = searches[name](spec, seed, args.budget, args.jobs, folder, args.last, start)
                count, runs = shown(recipe.first_meeting(spec, trajectory, args.last))
                print(f"{seed:>4}  {name:8}{count:>20}{runs:>15}{len(trajectory):>11}"
                      f"{sum(item.runs for item in trajectory):>8}{sum(item.cpu for item in trajectory):>9.1f}",
                      flush=True)
                print(stage_firsts(spec, trajectory, stages), flush=True)
            if whole is not None:
                count, runs = shown(recipe.first_meeting(spec, whole.trajectory, None))
                print(f"{seed:>4}  {'whole':8}{count:>20}{runs:>15}{len(whole.trajectory):>11}"
                      f"{whole.runs:>8}{whole.cpu:>9.1f}", flush=True)
                every = [stage.name for stage, _rows in search.stages_of(spec)]
                print(stage_firsts(spec, whole.trajectory, every), flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
