import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from sieve_sizer import evaluate, render, search
from sieve_sizer.fingerprint import difference, fingerprint
from sieve_sizer.spec import row_table
from sieve_sizer.worst import Row, Worst


@dataclass
class Sizing:
    driver: str
    seed: int
    budget: int
    last: str | None
    trajectory: list = field(default_factory=list)
    best: search.Candidate | None = None
    front: list = field(default_factory=list)
    bounded: bool = False

    @property
    def runs(self):
        return sum(candidate.runs for candidate in self.trajectory)

    @property
    def cpu(self):
        return sum(candidate.cpu for candidate in self.trajectory)


class Space:
    """Unit cube over the variables, logarithmic for the log-scale ones."""

    def __init__(self, spec):
        self.spec = spec
        self.variables = list(spec.variables.values())
        self.names = [variable.name for variable in self.variables]

    def __len__(self):
        return len(self.variables)

    def unit(self, point):
        coordinates = []
        for variable in self.variables:
            value = float(point[variable.name])
            if variable.high == variable.low:
                coordinates.append(0.0)
            elif variable.scale == "log":
                coordinates.append(math.log(value / variable.low) / math.log(variable.high / variable.low))
            else:
                coordinates.append((value - variable.low) / (variable.high - variable.low))
        return np.clip(np.array(coordinates, dtype=float), 0.0, 1.0)

    def point(self, coordinates):
        values = {}
        for variable, coordinate in zip(self.variables, np.clip(np.asarray(coordinates, dtype=float), 0.0, 1.0)):
            if variable.scale == "log":
                value = variable.low * (variable.high / variable.low) ** coordinate
            else:
                value = variable.low + coordinate * (variable.high - variable.low)
            values[variable.name] = min(max(value, variable.low), variable.high)
        return render.snap_point(self.spec, values)


def most_runs(spec, last=None):
    """Runs of a candidate that passes every stage up to last, the most that one candidate can cost."""
    planned = set()
    for stage, _rows in search.stages_of(spec, last=last):
        planned.update(evaluate.plan(spec, benches=stage.benches, corners=stage.corners, rows=stage.rows,
                                     conditions=stage.conditions))
    return len(planned)


def value(candidate):
    """Scalar to minimize, below zero once every binding row is met and the score above zero otherwise.

    A feasible objective x enters as -exp(-asinh(x)), which rises with x over all reals and keeps
    its relative resolution, so no objective of any unit can rank above a miss.
    """
    if not candidate.feasible:
        return candidate.score
    if not math.isfinite(candidate.objective):
        return 0.0
    x = candidate.objective
    root = math.hypot(x, 1.0)
    return -1.0 / (root + x) if x >= 0 else x - root


def best(candidates):
    # the first of equal ranks wins, so the earliest candidate is kept
    return min(candidates, key=lambda candidate: candidate.rank, default=None)


def front_rows(spec):
    names = spec.objective.get("front")
    if not names:
        raise ValueError(f"{spec.path} gives no front in [objective]")
    return [Row.from_spec(row_table(spec.row(name))) for name in names]


def front_values(spec, candidate, rows=None):
    """Worst value of each front row over the conditions run, negated for a row with only a minimum."""
    values = []
    for row in rows or front_rows(spec):
        worst = search.worst_value(row, candidate.results)
        if not candidate.feasible or worst is None:
            values.append(math.inf)
            continue
        values.append(worst if row.maximum is not None else -worst)
    return values


def nondominated(spec, candidates):
    rows = front_rows(spec)
    scored = [(candidate, front_values(spec, candidate, rows)) for candidate in candidates if candidate.feasible]
    scored = [(candidate, values) for candidate, values in scored if all(math.isfinite(item) for item in values)]
    kept = []
    for candidate, values in scored:
        dominated = any(all(other <= mine for other, mine in zip(others, values)) and others != values
                        for _, others in scored)
        if not dominated:
            kept.append(candidate)
    return kept


class Meter:
    """Candidates and ngspice runs of one driver call, and the bound on runs."""

    def __init__(self, spec, last, runs, progress):
        self.most = most_runs(spec, last)
        self.bound = runs
        self.progress = progress
        self.candidates = 0
        self.runs = 0

    def allows(self, count):
        return self.bound is None or self.runs + count * self.most <= self.bound

    def add(self, candidates):
        self.candidates += len(candidates)
        self.runs += sum(candidate.runs for candidate in candidates)
        if self.progress:
            self.progress(self.candidates, self.runs)


# tpe

def default_storage(spec, seed):
    folder = spec.root / "build" / "studies"
    folder.mkdir(parents=True, exist_ok=True)
    return f"sqlite:///{folder / f'{spec.name}-tpe-{seed}.db'}"


def study_file(storage):
    """The SQLite file of a storage URL, or None for any other storage."""
    prefix = "sqlite:///"
    return Path(storage[len(prefix):]) if storage.startswith(prefix) else None


def completed_candidates(name, storage):
    import optuna
    from optuna.trial import TrialState

    study = optuna.load_study(study_name=name, storage=storage)
    return len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)))


def _refuse_other_inputs(study, inputs, storage):
    stored = study.user_attrs.get("inputs")
    if stored is None:
        differs = "it carries no fingerprint of its inputs"
    else:
        label = difference(stored, inputs)
        if label is None:
            return
        differs = f"{label} differs"
    path = study_file(storage)
    where = f"remove {path}" if path is not None else f"delete the study from {storage}"
    raise ValueError(f"study {study.study_name} was run with other inputs ({differs}); start afresh with "
                     f"another --seed or {where}")


def _number(number):
    return number if number is not None and math.isfinite(number) else None


def _frozen(candidate):
    outcome = {}
    for stage, worsts in candidate.outcome.items():
        outcome[stage] = None if worsts is None else [
            [worst.row.name, _number(worst.value) if isinstance(worst.value, (int, float)) else None,
             worst.condition, _number(worst.margin), worst.passed, worst.reason] for worst in worsts]
    return dict(point=candidate.point, score=candidate.score, objective=_number(candidate.objective),
                left=candidate.left, runs=candidate.runs, cpu=candidate.cpu, outcome=outcome,
                results=candidate.results)


def _thawed(spec, last, attributes):
    rows = {stage.name: {row.name: row for row in stage_rows}
            for stage, stage_rows in search.stages_of(spec, last=last, margins=spec.margins)}
    outcome = {}
    for stage, worsts in attributes["outcome"].items():
        outcome[stage] = None if worsts is None else [
            Worst(rows[stage][name], number, condition, math.nan if margin is None else margin, passed, reason)
            for name, number, condition, margin, passed, reason in worsts]
    objective = attributes["objective"]
    return search.Candidate(dict(attributes["point"]), score=attributes["score"],
                            objective=math.inf if objective is None else objective, left=attributes["left"],
                            outcome=outcome, results=attributes["results"], runs=attributes["runs"],
                            cpu=attributes["cpu"])


def _suggest(trial, space):
    values = {}
    for variable in space.variables:
        values[variable.name] = trial.suggest_float(variable.name, variable.low, variable.high,
                                                    log=variable.scale == "log")
    return render.snap_point(space.spec, values)


def _recover(study):
    """Trials asked but never told are asked again with the same values, and the stale ones are failed."""
    from optuna.trial import TrialState

    trials = study.get_trials(deepcopy=False)
    retried = {trial.user_attrs.get("retry_of") for trial in trials}
    for trial in trials:
        if trial.state != TrialState.RUNNING:
            continue

        # enqueue before failing, and mark the copy, so that a stop between the two steps loses nothing
        if trial.number not in retried:
            study.enqueue_trial(trial.params, user_attrs={"retry_of": trial.number})
        study.tell(trial.number, state=TrialState.FAIL)


def tpe(spec, seed, budget, jobs=None, folder=None, last=None, runs=None, storage=None, start=None,
        progress=None):
    """Optuna TPE over the variables' ranges, in batches of the specification's batch size.

    The study lives in storage (an SQLite file under build/studies by default) and is resumed when
    it exists and its fingerprint equals that of the inputs, and refused otherwise. Budget counts the completed candidates of the study and runs bounds the ngspice runs
    of this call. A start point, when given, is the first candidate of a new study.
    """
    import optuna
    from optuna.trial import TrialState

    optuna.logging.set_verbosity(optuna.logging.WARNING)
    space = Space(spec)
    meter = Meter(spec, last, runs, progress)
    inputs = [list(entry) for entry in fingerprint(spec, last)]
    storage = storage or default_storage(spec, seed)
    study = optuna.create_study(storage=storage, study_name=f"{spec.name}-tpe-{seed}", direction="minimize",
                                load_if_exists=True)

    # a resumed study draws from a seed of its own, because the first seed would repeat the random
    # points of the first session
    count = len(study.get_trials(deepcopy=False))
    if count:
        seed_of_session = int(np.random.SeedSequence([seed, count]).generate_state(1)[0])
    else:
        seed_of_session = seed

    # the score goes in with Trial.set_constraint, because constraints_func is deprecated from optuna 5
    study.sampler = optuna.samplers.TPESampler(seed=seed_of_session)

    # a study is resumed only for the stages and the inputs it was started with, and is refused
    # before anything is written to it
    stages = last or ""
    if not study.get_trials(deepcopy=False):
        study.set_user_attr("last", stages)
        study.set_user_attr("inputs", inputs)
        if start is not None:
            study.enqueue_trial(render.snap_point(spec, start))
    elif study.user_attrs.get("last", stages) != stages:
        raise ValueError(f"study {study.study_name} ran to stage {study.user_attrs['last'] or 'the end'}, "
                         f"not {last or 'the end'}")
    else:
        _refuse_other_inputs(study, inputs, storage)
    _recover(study)

    live = {}
    bounded = False
    while True:
        done = len(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)))
        count = min(spec.batch, budget - done)
        if count <= 0:
            break
        if not meter.allows(count):
            bounded = True
            break

        trials = [study.ask() for _ in range(count)]
        points = [_suggest(trial, space) for trial in trials]
        candidates = search.run_sieve(spec, points, jobs=jobs, folder=folder, last=last)
        for trial, candidate in zip(trials, candidates):
            for key, item in _frozen(candidate).items():
                trial.set_user_attr(key, item)
            trial.set_constraint("score", candidate.score)
            study.tell(trial, value(candidate))
            live[trial.number] = candidate
        meter.add(candidates)

    trajectory = [live.get(trial.number) or _thawed(spec, last, trial.user_attrs)
                  for trial in sorted(study.get_trials(deepcopy=False, states=(TrialState.COMPLETE,)),
                                      key=lambda trial: trial.number)]
    return Sizing("tpe", seed, budget, last, trajectory, best(trajectory), bounded=bounded)


# nsga2

def first_population(space, seed, population, start=None, around=None):
    """Unit coordinates of the first generation, member 0 being the start when one is given.

    With around, the members are drawn within +-around of the start on every axis, clipped to
    the unit cube, and otherwise over the whole cube.
    """
    if around is not None:
        if not 0.0 < around <= 0.5:
            raise ValueError(f"around must be above 0 and at most 0.5, got {around:g}")
        if start is None:
            raise ValueError("around needs a start point")
    random = np.random.default_rng(seed)
    if around is None:
        sampling = random.random((population, len(space)))
    else:
        origin = space.unit(render.snap_point(space.spec, start))
        sampling = np.clip(origin + random.uniform(-around, around, (population, len(space))), 0.0, 1.0)
    if start is not None:
        sampling[0] = space.unit(render.snap_point(space.spec, start))
    return sampling


def nsga2(spec, seed, budget, jobs=None, folder=None, last=None, runs=None, population=None, start=None,
          around=None, progress=None):
    """pymoo NSGA-II on the front rows with the score as its one inequality constraint.

    Population is the batch size or a multiple of it. A last generation cut short by the budget
    is evaluated but not told to the algorithm. Around draws the first generation near the start.
    """
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.core.termination import NoTermination

    population = population or spec.batch
    if population % spec.batch:
        raise ValueError(f"population {population} is not a multiple of the batch size {spec.batch}")
    space = Space(spec)
    rows = front_rows(spec)
    meter = Meter(spec, last, runs, progress)
    problem = Problem(n_var=len(space), n_obj=len(rows), n_ieq_constr=1, xl=0.0, xu=1.0)

    sampling = first_population(space, seed, population, start, around)
    algorithm = NSGA2(pop_size=population, sampling=sampling, eliminate_duplicates=True)
    algorithm.setup(problem, seed=seed, termination=NoTermination())

    trajectory = []
    bounded = False
    while len(trajectory) < budget:
        offspring = algorithm.ask()
        coordinates = offspring.get("X")
        if not len(coordinates):
            break
        count = min(len(coordinates), budget - len(trajectory))
        if not meter.allows(count):
            bounded = True
            break

        candidates = search.run_sieve(spec, [space.point(item) for item in coordinates[:count]], jobs=jobs,
                                      folder=folder, last=last)
        trajectory += candidates
        meter.add(candidates)
        if count < len(coordinates):
            break
        # pymoo ranks every candidate with a positive constraint below the feasible ones whatever
        # its F, so F there only has to be finite, and a row that the stages run do not measure is
        # 0 for every candidate alike
        objectives = [[item if math.isfinite(item) else 0.0 for item in front_values(spec, candidate, rows)]
                      for candidate in candidates]
        offspring.set("F", np.array(objectives, dtype=float),
                      "G", np.array([[candidate.score] for candidate in candidates], dtype=float))
        algorithm.tell(infills=offspring)

    return Sizing("nsga2", seed, budget, last, trajectory, best(trajectory), nondominated(spec, trajectory),
                  bounded)


# polish

class _Spent(Exception):
    pass


def polish(spec, seed, budget, jobs=None, folder=None, last=None, runs=None, start=None, method="Nelder-Mead",
           step=0.05, progress=None):
    """SciPy minimize of the penalized scalar from start, one candidate at a time.

    The seed sets the sign and length of each edge of the first simplex. Points that snap to one
    already run are answered from a cache and cost no candidate, and the search is stopped
    as soon as the budget or the bound on runs is reached.
    """
    from scipy.optimize import Bounds, minimize

    if start is None:
        missing = [variable.name for variable in spec.variables.values() if variable.start is None]
        if missing:
            raise ValueError(f"polish needs a start point ({missing[0]} has no start in {spec.path})")
        start = {variable.name: variable.start for variable in spec.variables.values()}
    space = Space(spec)
    meter = Meter(spec, last, runs, progress)
    origin = space.unit(render.snap_point(spec, start))

    trajectory = []
    seen = {}
    bounded = False

    def penalized(coordinates):
        nonlocal bounded
        point = space.point(coordinates)
        key = tuple(point[name] for name in space.names)
        if key in seen:
            return seen[key]
        if len(trajectory) >= budget:
            raise _Spent
        if not meter.allows(1):
            bounded = True
            raise _Spent
        [candidate] = search.run_sieve(spec, [point], jobs=jobs, folder=folder, last=last)
        trajectory.append(candidate)
        meter.add([candidate])
        seen[key] = value(candidate)
        return seen[key]

    options = {"maxiter": 100 * budget}
    if method == "Nelder-Mead":
        random = np.random.default_rng(seed)
        edges = step * random.uniform(0.5, 1.0, len(space)) * random.choice((-1.0, 1.0), len(space))
        simplex = [origin]
        for axis, edge in enumerate(edges):
            vertex = origin.copy()
            vertex[axis] += edge if 0.0 <= origin[axis] + edge <= 1.0 else -edge
            simplex.append(vertex)
        options.update(initial_simplex=np.array(simplex), maxfev=100 * budget, xatol=1e-4, fatol=1e-6)
    try:
        minimize(penalized, origin, method=method, bounds=Bounds(0.0, 1.0), options=options)
    except _Spent:
        pass
    return Sizing("polish", seed, budget, last, trajectory, best(trajectory), bounded=bounded)


def feasible(spec, seed, budget, **options):
    """The feasibility phase of sieve_sizer.feasibility, imported here so that it can use this module."""
    from sieve_sizer import feasibility

    return feasibility.feasible(spec, seed, budget, **options)


DRIVERS = {"tpe": tpe, "nsga2": nsga2, "polish": polish, "feasible": feasible}
