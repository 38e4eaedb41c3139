import itertools
import multiprocessing
import os
import signal
from dataclasses import dataclass, field
from pathlib import Path

from sieve_sizer import ngspice, render
from sieve_sizer.spec import SpecError
from sieve_sizer.worst import condition as condition_name


@dataclass(frozen=True)
class Condition:
    corner: str
    vdd: float | None = None
    temp: float | None = None
    seed: int | None = None

    @property
    def name(self):
        text = condition_name(self.corner, self.vdd, self.temp)
        return text if self.seed is None else f"{text} seed={self.seed}"

    @property
    def slug(self):
        return self.name.replace(" ", "_").replace("=", "")


@dataclass
class Failure:
    bench: str
    condition: str
    reason: str
    log: Path | None


@dataclass
class Evaluation:
    results: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    cpu: dict = field(default_factory=dict)
    run_cpu: dict = field(default_factory=dict)
    runs: int = 0
    failure: str | None = None

    @property
    def failed(self):
        return bool(self.failure or self.failures)


def row_bench(row):
    return row["figure"].split(".", 1)[0]


def at_conditions(spec, row, corners):
    """Every combination of a row's `at` values at each corner, less the corner's own supply and temperature."""
    at = row.get("at") or {}
    if not at:
        return []
    vdds = at.get("vdd", [None])
    temps = at.get("temp", [None])
    vdds = vdds if isinstance(vdds, list) else [vdds]
    temps = temps if isinstance(temps, list) else [temps]
    conditions = []
    for corner in corners:
        own = spec.corners[corner]
        for vdd, temp in itertools.product(vdds, temps):
            vdd = None if vdd is None else float(vdd)
            temp = None if temp is None else float(temp)
            if (vdd is None or vdd == own.vdd) and (temp is None or temp == own.temp):
                continue
            conditions.append(Condition(corner, vdd, temp))
    return conditions


def row_corners(spec, row, corners=None):
    chosen = list(corners) if corners is not None else list(spec.corners)
    limited = row.get("corners")
    return [corner for corner in chosen if not limited or corner in limited]


def plan(spec, benches=None, corners=None, rows=None, conditions=True):
    """(bench, condition) runs: every bench at every corner, and the `at` conditions of the rows."""
    benches = list(spec.benches) if benches is None else list(benches)
    corners = list(spec.corners) if corners is None else list(corners)
    runs = [(bench, Condition(corner)) for bench in benches for corner in corners]
    if conditions:
        chosen = spec.rows if rows is None else [spec.row(name) for name in rows]
        for row in chosen:
            bench = row_bench(row)
            if bench not in benches or row.get("samples"):
                continue
            for condition in at_conditions(spec, row, row_corners(spec, row, corners)):
                runs.append((bench, condition))
    return list(dict.fromkeys(runs))


def expected_figures(spec, bench):
    """Figures that a run of the bench must print: those of the rows, and those read for the least margin."""
    figures = {row["figure"].split(".", 1)[1] for row in spec.rows + spec.estimates
               if row_bench(row) == bench and not row.get("samples")}
    figures |= {figure.split(".", 1)[1] for named in spec.least_margin.values() for figure in named
                if figure.split(".", 1)[0] == bench}
    return sorted(figures)


# workers

_worker = None


def _ignore(_signal, _frame):
    pass


def _start(numbers):
    global _worker
    _worker = numbers.get()

    # Ctrl-C reaches every process of the group, and the main process alone reports it and ends
    # the pool. A handler that does nothing, unlike SIG_IGN, is not inherited by ngspice.
    signal.signal(signal.SIGINT, _ignore)


def _run(task):
    folder = Path(task["folder"]) / f"w{_worker if _worker is not None else 0}" / task["label"]
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "netlist.spice"
    netlist.write_text(task["netlist"])
    condition = task["condition"]
    text = ngspice.header(task["corner"], task["devices"], task["libraries"], task["root"],
                          vdd=condition.vdd, temp=condition.temp, bench=task["bench"], seed=condition.seed)
    text = ngspice.compose(text, netlist, task["deck"], steps=task["steps"])
    result = ngspice.run_deck(text, folder, task["devices"], expected=task["expected"])
    return task["candidate"], task["bench"], condition, result


def default_jobs(spec):
    return max(1, min(os.cpu_count() or 1, spec.batch))


def evaluate_many(spec, points, runs, jobs=None, budget=None, folder=None, progress=None,
                  steps=ngspice.STEP_LIMIT):
    """Simulate each point at each (bench, condition) run; one Evaluation per point, in order."""
    folder = Path(folder) if folder else spec.root / "build" / "runs"
    jobs = jobs or default_jobs(spec)
    runs = list(runs)
    evaluations = [Evaluation() for _ in points]
    unknown = [bench for bench, _ in runs if bench not in spec.benches]
    if unknown:
        raise ValueError(f"unknown bench {unknown[0]!r}")

    tasks = []
    for candidate, point in enumerate(points):
        evaluation = evaluations[candidate]
        if budget is not None and len(runs) > budget:
            evaluation.failure = f"budget of {budget} runs per candidate exceeded ({len(runs)} asked)"
            continue
        # a fault of the template is the same at every point, so it stops the command and is
        # never recorded as a failed candidate
        try:
            netlist = render.render(spec, point)
        except render.TemplateError:
            raise
        except SpecError as error:
            evaluation.failure = f"render: {error}"
            continue
        for bench, condition in runs:
            evaluation.results.setdefault(condition.name, {})
            tasks.append(dict(
                candidate=candidate, bench=bench, condition=condition, folder=str(folder),
                label=f"c{candidate}-{bench}-{condition.slug}", netlist=netlist,
                corner=spec.corners[condition.corner], devices=list(spec.devices),
                libraries=[str(path) for path in spec.libraries], root=str(spec.root),
                deck=str(spec.benches[bench].deck), expected=expected_figures(spec, bench), steps=steps))

    done = 0
    total = len(tasks)
    if progress:
        progress(done, total)
    for candidate, bench, condition, result in _map(tasks, jobs):
        evaluation = evaluations[candidate]
        evaluation.runs += 1
        evaluation.cpu[bench] = evaluation.cpu.get(bench, 0.0) + result.cpu
        evaluation.run_cpu[(bench, condition.name)] = result.cpu
        if result.failure:
            evaluation.failures.append(Failure(bench, condition.name, result.failure, result.log))
        else:
            figures = evaluation.results[condition.name]
            for name, value in result.figures.items():
                figures[f"{bench}.{name}"] = value
        done += 1
        if progress:
            progress(done, total)
    return evaluations


def _map(tasks, jobs):
    if jobs == 1 or len(tasks) <= 1:
        yield from map(_run, tasks)
        return
    context = multiprocessing.get_context("fork")
    numbers = context.Queue()
    workers = min(jobs, len(tasks))
    for number in range(workers):
        numbers.put(number)
    with context.Pool(workers, initializer=_start, initargs=(numbers,)) as pool:
        yield from pool.imap_unordered(_run, tasks)


def evaluate(spec, point, runs, jobs=None, budget=None, folder=None, progress=None, steps=ngspice.STEP_LIMIT):
    return evaluate_many(spec, [point], runs, jobs, budget, folder, progress, steps)[0]
