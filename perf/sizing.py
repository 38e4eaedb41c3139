"""Simulations to the first candidate that meets every binding row: tpe against random search.

usage: .venv/bin/python perf/sizing.py [--seeds 5] [--budget 100] [--last corners] [--jobs 6]

Both searches start from the same point file, take the same budget of candidates per seed, and
run the same sieve with the sizing margins. This is a benchmark, not a test, and is not run in CI.
"""

import argparse
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from sieve_sizer import drivers, search  # noqa: E402
from sieve_sizer.spec import load_point, load_spec  # noqa: E402


def random_search(spec, seed, budget, jobs, folder, last, start):
    space = drivers.Space(spec)
    generator = np.random.default_rng(seed)
    points = [start] + [space.point(generator.random(len(space))) for _ in range(budget - 1)]
    trajectory = []
    for first in range(0, budget, spec.batch):
        trajectory += search.run_sieve(spec, points[first:first + spec.batch], jobs=jobs, folder=folder, last=last)
    return trajectory


def to_first_feasible(trajectory):
    """ngspice runs up to and including the first candidate that meets every binding row, or None."""
    runs = 0
    for candidate in trajectory:
        runs += candidate.runs
        if candidate.feasible:
            return runs
    return None


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--spec", default=str(ROOT / "blocks" / "lna20" / "lna20.toml"))
    parser.add_argument("--start", default=str(ROOT / "blocks" / "lna20" / "start.toml"))
    parser.add_argument("--seeds", type=int, default=5)
    parser.add_argument("--budget", type=int, default=100)
    parser.add_argument("--last", default="corners")
    parser.add_argument("--jobs", type=int, default=None)
    args = parser.parse_args(argv)

    spec = load_spec(args.spec)
    start = load_point(spec, args.start)
    stages = [stage.name for stage, _rows in search.stages_of(spec, last=args.last)]
    totals = {name: {stage: [0.0, 0] for stage in stages} for name in ("tpe", "random")}

    print(f"{spec.name}: {args.budget} candidates a seed, stages {', '.join(stages)}, start {args.start}")
    print(f"{'seed':>4}  {'search':8}{'runs to first':>14}{'runs':>8}{'cpu s':>9}{'best score':>12}{'best idd':>10}")
    with tempfile.TemporaryDirectory() as scratch:
        for seed in range(1, args.seeds + 1):
            storage = f"sqlite:///{Path(scratch) / f'tpe-{seed}.db'}"
            found = {
                "tpe": drivers.tpe(spec, seed, args.budget, jobs=args.jobs, folder=Path(scratch) / "runs",
                                   last=args.last, storage=storage, start=start).trajectory,
                "random": random_search(spec, seed, args.budget, args.jobs, Path(scratch) / "runs", args.last, start),
            }
            for name, trajectory in found.items():
                first = to_first_feasible(trajectory)
                best = drivers.best(trajectory)
                idd = f"{best.objective:.3g}" if best.feasible else "-"
                print(f"{seed:>4}  {name:8}{first if first is not None else 'none':>14}"
                      f"{sum(item.runs for item in trajectory):>8}{sum(item.cpu for item in trajectory):>9.1f}"
                      f"{best.score:>12.4g}{idd:>10}")
                for candidate in trajectory:
                    for stage, seconds in candidate.stage_cpu.items():
                        totals[name][stage][0] += seconds
                        totals[name][stage][1] += 1

    print()
    print(f"{'search':8}{'stage':14}{'candidates':>11}{'cpu s':>10}{'cpu s each':>12}")
    for name, table in totals.items():
        for stage, (seconds, count) in table.items():
            each = f"{seconds / count:.3f}" if count else "-"
            print(f"{name:8}{stage:14}{count:>11}{seconds:>10.1f}{each:>12}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
