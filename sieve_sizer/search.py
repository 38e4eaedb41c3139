import math
from dataclasses import dataclass, field, replace

from sieve_sizer import evaluate, mismatch, ngspice, sieve
from sieve_sizer.spec import row_table
from sieve_sizer.worst import Row, worst_case


@dataclass
class Candidate:
    point: dict
    score: float = math.inf
    objective: float = math.inf
    left: str | None = None
    outcome: dict = field(default_factory=dict)
    results: dict = field(default_factory=dict)
    samples: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    runs: int = 0
    cpu: float = 0.0
    stage_runs: dict = field(default_factory=dict)
    stage_cpu: dict = field(default_factory=dict)

    @property
    def feasible(self):
        return self.score == 0.0

    @property
    def rank(self):
        return sieve.rank(self.score, self.objective)


def spec_rows(spec, names):
    return [Row.from_spec(row_table(spec.row(name))) for name in names]


def margined(row, margins):
    """The row that the drivers aim at: each limit moved inward by the row's sizing margin."""
    margin = margins.get(row.name, 0.0)
    if not margin:
        return row
    return replace(row, minimum=None if row.minimum is None else row.minimum + margin,
                   maximum=None if row.maximum is None else row.maximum - margin)


def stages_of(spec, mismatch=False, last=None, margins=None):
    """(name, rows) of the sieve's stages in order, the rows carrying the sizing margins when given."""
    chosen = []
    for stage in spec.stages:
        if stage.samples and not mismatch:
            continue
        rows = spec_rows(spec, stage.rows)
        if margins is not None:
            rows = [margined(row, margins) for row in rows]
        chosen.append((stage, rows))
        if stage.name == last:
            break
    else:
        if last is not None:
            raise ValueError(f"no stage {last!r} in {spec.path} (its stages are "
                             f"{', '.join(stage.name for stage in spec.stages if mismatch or not stage.samples)})")
    return chosen


def objective_row(spec):
    name = spec.objective.get("minimize") or spec.objective.get("maximize")
    return None if name is None else Row.from_spec(row_table(spec.row(name)))


def worst_value(row, results):
    """The worst value of a row over the conditions that printed its figure, or None."""
    seen = {key: figures for key, figures in results.items() if row.figure in figures}
    if not seen:
        return None
    worst = worst_case([row], seen)[0]
    if worst.value is None or not math.isfinite(worst.margin):
        return None
    return worst.value


def objective_value(spec, results):
    """The worst value of the objective's row over every condition run, as a number to minimize."""
    row = objective_row(spec)
    if row is None:
        return 0.0
    value = worst_value(row, results)
    if value is None:
        return math.inf
    return value if "minimize" in spec.objective else -value


def run_sieve(spec, points, jobs=None, folder=None, last=None, margins=True, progress=None,
              steps=ngspice.STEP_LIMIT, mismatch_stage=False, through=None):
    """Every point through the sieve's stages in order, each stage run only on the points that passed the last.

    The rows are judged with the specification's sizing margins unless margins is False. A
    mismatch stage runs only when mismatch_stage is true, on the points marked as candidates for
    the result. Every stage up to the stage named by through runs on every point, so that all
    of their figures are measured, while the outcome and the score stay those of the sieve.
    Returns one Candidate per point, in order.
    """
    stages = stages_of(spec, mismatch=mismatch_stage, last=last, margins=spec.margins if margins else None)
    scoring = [(stage.name, rows) for stage, rows in stages]
    names = [stage.name for stage, _rows in stages]
    if through is not None and through not in names:
        raise ValueError(f"no stage {through!r} among the stages run ({', '.join(names)})")
    measured = names[:names.index(through) + 1] if through is not None else []
    candidates = [Candidate(dict(point)) for point in points]
    done = set()

    for stage, rows in stages:
        # points that left the sieve are run on through the measured stages for their figures, and
        # their outcome stays as the sieve left it
        alive = [index for index, candidate in enumerate(candidates)
                 if candidate.left is None or stage.name in measured]
        if not alive:
            break

        # every point still in the sieve has made the same runs, so a run of an earlier stage is not repeated
        if stage.samples:
            planned = mismatch.plan(spec, rows, stage.samples, stage.corners)
        else:
            planned = evaluate.plan(spec, benches=stage.benches, corners=stage.corners, rows=stage.rows,
                                    conditions=stage.conditions)
        runs = [run for run in planned if run not in done]
        done.update(runs)
        conditions = {condition.name for _bench, condition in planned}
        evaluations = evaluate.evaluate_many(spec, [candidates[index].point for index in alive], runs, jobs=jobs,
                                             folder=folder, progress=progress, steps=steps)
        for index, evaluation in zip(alive, evaluations):
            candidate = candidates[index]
            candidate.runs += evaluation.runs
            candidate.cpu += sum(evaluation.cpu.values())
            candidate.stage_runs[stage.name] = evaluation.runs
            candidate.stage_cpu[stage.name] = sum(evaluation.cpu.values())
            kept = candidate.samples if stage.samples else candidate.results
            for key, figures in evaluation.results.items():
                kept.setdefault(key, {}).update(figures)
            if candidate.left is not None:
                candidate.failures += evaluation.failures
                continue
            if evaluation.failed:
                candidate.outcome[stage.name] = None
                candidate.failures += evaluation.failures
                if evaluation.failure:
                    candidate.failures.append(evaluate.Failure("", "", evaluation.failure, None))
                candidate.left = stage.name
                continue
            if stage.samples:
                grouped = mismatch.groups(rows, candidate.samples, stage.samples, stage.corners)
                worsts = [mismatch.judge(row, grouped[row.name]) for row in rows]
            else:
                worsts = worst_case(rows, {key: figures for key, figures in candidate.results.items()
                                           if key in conditions})
            candidate.outcome[stage.name] = worsts
            if not all(worst.passed for worst in worsts if not worst.row.stretch):
                candidate.left = stage.name

    for candidate in candidates:
        candidate.score = sieve.score(scoring, candidate.outcome)
        candidate.objective = objective_value(spec, candidate.results) if candidate.feasible else math.inf
    return candidates


def run_mismatch(spec, candidate, jobs=None, folder=None, margins=True, progress=None):
    """The mismatch stages on a candidate that met every other stage, updating its outcome and score."""
    stages = stages_of(spec, mismatch=True, margins=spec.margins if margins else None)
    scoring = [(stage.name, rows) for stage, rows in stages]
    if not candidate.feasible:
        raise ValueError("only a candidate that meets every binding row goes to the mismatch stage")
    for stage, rows in stages:
        if not stage.samples:
            continue
        runs = mismatch.plan(spec, rows, stage.samples, stage.corners)
        evaluation = evaluate.evaluate(spec, candidate.point, runs, jobs=jobs, folder=folder, progress=progress)
        candidate.runs += evaluation.runs
        candidate.cpu += sum(evaluation.cpu.values())
        candidate.stage_runs[stage.name] = evaluation.runs
        candidate.stage_cpu[stage.name] = sum(evaluation.cpu.values())
        for key, figures in evaluation.results.items():
            candidate.samples.setdefault(key, {}).update(figures)
        if evaluation.failed:
            candidate.outcome[stage.name] = None
            candidate.failures += evaluation.failures
            candidate.left = stage.name
            break
        grouped = mismatch.groups(rows, candidate.samples, stage.samples, stage.corners)
        candidate.outcome[stage.name] = [mismatch.judge(row, grouped[row.name]) for row in rows]
        if not all(worst.passed for worst in candidate.outcome[stage.name] if not worst.row.stretch):
            candidate.left = stage.name
            break
    candidate.score = sieve.score(scoring, candidate.outcome)
    if not candidate.feasible:
        candidate.objective = math.inf
    return candidate
