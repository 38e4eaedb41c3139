import math
from pathlib import Path

from sieve_sizer import drivers, search, sieve


def step_last(spec, step, last):
    """The last stage of a step: its own, but never past the last stage of the whole run."""
    names = [stage.name for stage, _rows in search.stages_of(spec, last=last)]
    return step.last if step.last in names else last


def _scorer(spec, last):
    """Score of a candidate's outcome against the stages up to last, with the sizing margins."""
    scoring = [(stage.name, rows) for stage, rows in search.stages_of(spec, last=last, margins=spec.margins)]
    names = {name for name, _rows in scoring}

    def score(candidate):
        return sieve.score(scoring, {name: worsts for name, worsts in candidate.outcome.items() if name in names})
    return score


def rescore(spec, candidates, last):
    """Scores against the stages of the whole run, so that a candidate of a shorter step never looks feasible."""
    score = _scorer(spec, last)
    for candidate in candidates:
        candidate.score = score(candidate)
        if not candidate.feasible:
            candidate.objective = math.inf
        else:
            candidate.objective = search.objective_value(spec, candidate.results)


def first_meeting(spec, trajectory, last):
    """(candidates, ngspice runs) up to and including the first candidate that meets every binding row of
    the stages up to last, judged from its outcome, or None."""
    score = _scorer(spec, last)
    runs = 0
    for count, candidate in enumerate(trajectory, 1):
        runs += candidate.runs
        if score(candidate) == 0.0:
            return count, runs
    return None


def run(spec, seed, jobs=None, folder=None, last=None, runs=None, start=None, progress=None):
    """The drivers of the specification's [[recipe]] in order, each from the best point of the one before.

    Every step takes its own budget of candidates, and the bound on runs is shared. The result
    holds every candidate of every step, each scored against the stages up to last.
    """
    if not spec.recipe:
        raise ValueError(f"{spec.path} gives no [[recipe]]")
    if start is None:
        missing = [variable.name for variable in spec.variables.values() if variable.start is None]
        if missing:
            raise ValueError(f"the recipe needs a start point ({missing[0]} has no start in {spec.path})")
        start = {variable.name: variable.start for variable in spec.variables.values()}
    folder = Path(folder) if folder else spec.root / "build" / "runs" / f"{spec.name}-recipe-{seed}"

    trajectory = []
    steps = []
    bounded = False
    point = start
    spent = 0
    for number, step in enumerate(spec.recipe, 1):
        left = None if runs is None else runs - spent
        if left is not None and left <= 0:
            bounded = True
            break
        bound = step.runs if left is None else left if step.runs is None else min(step.runs, left)
        options = dict(jobs=jobs, folder=folder / f"step{number}", last=step_last(spec, step, last), runs=bound,
                       start=point, progress=_offset(progress, len(trajectory), spent))
        if step.driver == "feasible":
            options.update({key: getattr(step, key) for key in ("through", "until") if getattr(step, key)})
        if step.driver == "tpe":
            import optuna

            options["storage"] = optuna.storages.InMemoryStorage()
        sizing = drivers.DRIVERS[step.driver](spec, seed, step.budget, **options)
        trajectory += sizing.trajectory
        steps.append(sizing)
        spent += sizing.runs
        bounded = bounded or sizing.bounded
        if sizing.best is None:
            break
        point = sizing.best.point

    firsts = [(stage.name, first_meeting(spec, trajectory, stage.name)) for stage, _rows in
              search.stages_of(spec, last=last)]

    rescore(spec, trajectory, last)
    result = drivers.Sizing("recipe", seed, sum(step.budget for step in spec.recipe), last, trajectory,
                            drivers.best(trajectory), bounded=bounded)
    result.steps = steps
    result.firsts = firsts
    return result


def _offset(progress, candidates, runs):
    if progress is None:
        return None
    return lambda count, spent: progress(candidates + count, runs + spent)
