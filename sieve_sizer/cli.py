import argparse
import math
import os
import sys
from pathlib import Path

from sieve_sizer import drivers, evaluate, mismatch, recipe, render, search, spiral
from sieve_sizer.spec import SpecError, load_point, load_spec, row_table
from sieve_sizer.worst import Row, worst_case

CORNERS = {
    "tt": (0.011, 0.018, 27.0),
    "slow_hot": (0.0145, 0.021, 85.0),
    "fast_cold": (0.0075, 0.015, -40.0),
}


FREQUENCY = 20e9


def _spiral_arguments(args):
    for name, value, unit in (("--inductance", args.inductance, "pH"), ("--w", args.w, "um"), ("--s", args.s, "um")):
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"{name} must be a number of {unit} above 0, got {value:g}")


def spiral_command(args):
    _spiral_arguments(args)
    w, s = args.w * 1e-6, args.s * 1e-6
    try:
        d = spiral.solve_diameter(args.inductance * 1e-12, w, s, args.turns)
    except ValueError:
        reach = [spiral.inductance(spiral.Spiral(w, s, bound, args.turns)) * 1e12
                 for bound in (spiral.D_MIN, spiral.D_MAX)]
        raise ValueError(f"{args.inductance:g} pH is out of reach at w={args.w:g} um s={args.s:g} um "
                         f"turns={args.turns} (d from {spiral.D_MIN * 1e6:g} to {spiral.D_MAX * 1e6:g} um gives "
                         f"{reach[0]:.4g} to {reach[1]:.4g} pH)") from None
    coil = spiral.Spiral(w, s, d, args.turns)
    print(f"w={args.w:g}u s={args.s:g}u d={d * 1e6:.3f}u nr_r={args.turns}  outer {coil.outer_diameter * 1e6:.2f} um")
    print(f"{args.inductance:g} pH is the series inductance at {spiral.DESIGN_FREQUENCY / 1e9:g} GHz, tt sheets and "
          f"{spiral.TNOM:g} C. The table is the pi model with lb and sub grounded.")

    lines, above = [], []
    for name, (rsh_tm2, rsh_tm1, temp) in CORNERS.items():
        inductance, quality = spiral.inductance_and_q(coil, FREQUENCY, rsh_tm2, rsh_tm1, temp)
        try:
            resonance = spiral.self_resonance(coil, rsh_tm2, rsh_tm1, temp)
            shown = f"{resonance / 1e9:.1f}"
        except ValueError:
            resonance = math.inf if inductance > 0 else 0.0
            shown = "above 500" if inductance > 0 else "below 1"
        if resonance <= FREQUENCY:
            above.append(name)
            lines.append((name, "above SRF", "-", shown))
        else:
            lines.append((name, f"{inductance * 1e12:.1f}", f"{quality:.2f}", shown))
    widths = (10, 12, 9, 8)
    print(f"{'corner':{widths[0]}} {'L 20 GHz pH':>{widths[1]}} {'Q 20 GHz':>{widths[2]}} {'SRF GHz':>{widths[3]}}")
    for line in lines:
        print(f"{line[0]:{widths[0]}} " + " ".join(f"{cell:>{width}}" for cell, width in zip(line[1:], widths[1:])))
    if above:
        print(f"20 GHz is above the self-resonance at {', '.join(above)}, where the spiral is capacitive.")
    return 0


def library_command(args):
    spiral.write_library(args.output)
    print(f"wrote {args.output}")
    return 0


def _shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def netlist_command(args):
    spec = load_spec(args.spec)
    point = load_point(spec, args.point)
    text = render.netlist_text(spec, point, render.relative(args.point, spec.root))
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


class Progress:
    def __init__(self, stream):
        self.stream = stream
        self.live = stream.isatty()
        self.shown = -1

    def __call__(self, done, total):
        if self.live:
            end = "\n" if done == total else ""
            print(f"\rruns {done}/{total}", end=end, file=self.stream, flush=True)
            return
        tenth = 10 * done // max(total, 1)
        if tenth != self.shown or done == total:
            self.shown = tenth
            print(f"runs {done}/{total}", file=self.stream, flush=True)


def _value(value):
    return "" if value is None else f"{value:.4g}"


def _limit(row):
    parts = []
    if row.minimum is not None:
        parts.append(f">= {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"<= {row.maximum:g}")
    return (", ".join(parts) + f" {row.unit}").strip()


def _table(header, lines):
    widths = [max(len(str(line[column])) for line in [header, *lines]) for column in range(len(header))]
    text = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    for line in lines:
        text.append("  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip())
    return "\n".join(text)


def judge_rows(spec, results, benches=None):
    """(row, Worst or None, result text) for every row of the limits file; rows of benches not in benches are not run."""
    judged = []
    for table in spec.rows:
        row = Row.from_spec(row_table(table))
        bench = spec.row_bench(table)
        if row.samples is not None:
            judged.append((row, None, "not run (mismatch rows: sieve-sizer mc)"))
            continue
        if benches is not None and bench is not None and bench not in benches:
            judged.append((row, None, "not run (--bench)"))
            continue
        if bench is None:
            owner, figure = table["figure"].split(".", 1)
            reason = "no layout" if figure.startswith(("area", "width", "height")) else f"no bench {owner}"
            judged.append((row, None, f"not built ({reason})"))
            continue
        chosen = evaluate.row_corners(spec, table)
        subset = {}
        for key, figures in results.items():
            corner = key.split()[0]
            if corner in chosen:
                subset[key] = figures
        worst = worst_case([row], subset)[0]
        verdict = "pass" if worst.passed else "FAIL"
        judged.append((row, worst, verdict + (" (stretch)" if row.stretch else "")))
    return judged


def check_command(args):
    spec = load_spec(args.spec)
    point = load_point(spec, args.point)
    render.render(spec, point)
    for bench in args.bench or []:
        if bench not in spec.benches:
            raise ValueError(f"unknown bench {bench!r} in --bench, {_shown(spec.path)} lists "
                             + ", ".join(spec.benches))
    runs = evaluate.plan(spec, benches=args.bench)
    jobs = args.jobs or evaluate.default_jobs(spec)
    print(f"check {spec.name} at {_shown(args.point)}: {len(runs)} runs on {jobs} workers")
    outcome = evaluate.evaluate(spec, point, runs, jobs=jobs, progress=Progress(sys.stderr))

    judged = judge_rows(spec, outcome.results, args.bench)
    lines = []
    passed = True
    for row, worst, verdict in judged:
        if worst is None:
            lines.append((row.name, _limit(row), "", "", "", verdict))
            continue
        margin = "" if not math.isfinite(worst.margin) else f"{worst.margin:.4g}"
        note = "" if worst.passed else f"  {worst.reason}"
        lines.append((row.name, _limit(row), _value(worst.value), worst.condition or "", margin, verdict + note))
        if not worst.passed and not row.stretch:
            passed = False
    print()
    print(_table(("row", "limit", "worst", "condition", "margin", "result"), lines))

    print()
    counts = {}
    for bench, _ in runs:
        counts[bench] = counts.get(bench, 0) + 1
    print(_table(("bench", "runs", "cpu_s"),
                 [(bench, counts[bench], f"{outcome.cpu.get(bench, 0.0):.2f}") for bench in counts]))

    lines = []
    for stage in spec.stages if args.bench is None else []:
        if stage.samples:
            lines.append((stage.name, "", f"not run ({stage.samples} mismatch samples: sieve-sizer mc)"))
            continue
        chosen = evaluate.plan(spec, benches=stage.benches, corners=stage.corners, rows=stage.rows,
                               conditions=stage.conditions)
        cpu = sum(outcome.run_cpu.get((bench, condition.name), 0.0) for bench, condition in chosen)
        lines.append((stage.name, len(chosen), f"{cpu:.2f}"))
    if lines:
        print()
        print(_table(("stage", "runs", "cpu_s"), lines))

    for bench in counts:
        names = sorted({key.split(".", 1)[1] for figures in outcome.results.values() for key in figures
                        if key.split(".", 1)[0] == bench})
        failed = {failure.condition: failure for failure in outcome.failures if failure.bench == bench}
        lines = []
        for name, condition in runs:
            if name != bench:
                continue
            cpu = f"{outcome.run_cpu.get((bench, condition.name), 0.0):.2f}"
            if condition.name in failed:
                lines.append((condition.name, *(["failed"] * max(1, len(names))), cpu))
                continue
            figures = outcome.results.get(condition.name, {})
            lines.append((condition.name, *[_value(figures.get(f"{bench}.{figure}")) for figure in names], cpu))
        print()
        print(_table((bench, *(names or [""]), "cpu_s"), lines))

    if outcome.failures:
        passed = False
        print()
        print(_table(("failed run", "condition", "reason", "log"),
                     [(failure.bench, failure.condition, failure.reason, _shown(failure.log))
                      for failure in outcome.failures]))
    return 0 if passed else 1


def mismatch_corners(spec, table):
    """Corners of a mismatch row: its own list, else those of the sieve stage that decides it, else tt."""
    if table.get("corners"):
        return list(table["corners"])
    for stage in spec.stages:
        if stage.samples and table["name"] in stage.rows:
            return list(stage.corners)
    return ["tt"]


def mc_command(args):
    spec = load_spec(args.spec)
    point = load_point(spec, args.point)
    render.render(spec, point)
    tables = [table for table in spec.rows if table.get("samples")]
    if not tables:
        raise ValueError(f"{spec.path} has no row with samples")

    # rows at the same corners share one evaluation, so a bench that two rows read runs once a seed
    groups = {}
    for table in tables:
        groups.setdefault(tuple(mismatch_corners(spec, table)), []).append(Row.from_spec(row_table(table)))

    lines, passed, failures, cpu = [], True, [], {}
    for corners, rows in groups.items():
        runs = len(mismatch.plan(spec, rows, args.samples, corners))
        print(f"mc {spec.name} at {_shown(args.point)}: rows {', '.join(row.name for row in rows)}, "
              f"{args.samples} samples at {', '.join(corners)}, {runs} runs", file=sys.stderr)
        worsts, outcome = mismatch.run(spec, point, rows, args.samples, corners, jobs=args.jobs,
                                       progress=Progress(sys.stderr))
        failures += outcome.failures
        for bench, seconds in outcome.cpu.items():
            cpu[bench] = cpu.get(bench, 0.0) + seconds
        for row, worst in zip(rows, worsts):
            values = [figures[row.figure] for figures in outcome.results.values() if row.figure in figures]
            spread = f"{min(values):.4g} to {max(values):.4g}" if values else ""
            margin = "" if not math.isfinite(worst.margin) else f"{worst.margin:.4g}"
            verdict = ("pass" if worst.passed else "FAIL") + (" (stretch)" if row.stretch else "")
            note = "" if worst.passed else f"  {worst.reason}"
            lines.append((row.name, _limit(row), _value(worst.value), worst.condition or "", margin, spread,
                          verdict + note))
            if not worst.passed and not row.stretch:
                passed = False

    print(_table(("row", "limit", "worst", "where", "margin", "samples", "result"), lines))
    print()
    print(_table(("bench", "cpu_s"), [(bench, f"{seconds:.2f}") for bench, seconds in cpu.items()]))
    if failures:
        passed = False
        print()
        print(_table(("failed run", "sample", "reason", "log"),
                     [(failure.bench, failure.condition, failure.reason, _shown(failure.log)) for failure in failures]))
    return 0 if passed else 1


MARKED = 5


def sized_table(spec, candidate, last):
    """Worst-case lines of the rows of the stages run, each row judged at the last stage that reached it."""
    judged = {}
    names = []
    sampled = last is None and any(stage.samples and stage.name in candidate.outcome for stage in spec.stages)
    for stage, rows in search.stages_of(spec, mismatch=sampled, last=last, margins=spec.margins):
        worsts = candidate.outcome.get(stage.name)
        for row in rows:
            if row.name not in names:
                names.append(row.name)
            found = next((worst for worst in worsts or [] if worst.row.name == row.name), None)
            if found is not None:
                judged[row.name] = (row, found)
            elif row.name not in judged:
                judged[row.name] = (row, "failed run" if stage.name in candidate.outcome else "not reached")
    lines = []
    for name in names:
        row, worst = judged[name]
        if isinstance(worst, str):
            lines.append((name, _limit(row), "", "", "", worst))
            continue
        margin = f"{worst.margin:.4g}" if math.isfinite(worst.margin) else ""
        verdict = "pass" if worst.passed else "FAIL"
        lines.append((name, _limit(row), _value(worst.value), worst.condition or "", margin,
                      verdict + (" (stretch)" if row.stretch else "")))
    return _table(("row", "limit", "worst", "condition", "margin", "result"), lines)


def provenance(spec, words):
    """The command line as run and the commit of the project, marked when the work tree differs from it."""
    import shlex
    import subprocess

    command = "sieve-sizer " + " ".join(shlex.quote(item) for item in words)
    try:
        commit = subprocess.run(["git", "-C", str(spec.root), "rev-parse", "--short=12", "HEAD"], capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(spec.root), "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return [f"# command {command}", "# commit unknown (no git work tree)"]
    return [f"# command {command}", f"# commit {commit}" + (" with uncommitted changes" if changed else "")]


def recipe_lines(sizing):
    lines = []
    for number, step in enumerate(getattr(sizing, "steps", []), 1):
        lines.append(f"# recipe step {number}: {step.driver}, {len(step.trajectory)} of {step.budget} candidates, "
                     f"{step.runs} ngspice runs, to stage {step.last or 'the end'}"
                     + (", stopped by the bound on runs" if step.bounded else ""))
    for stage, first in getattr(sizing, "firsts", []):
        lines.append(f"# first candidate meeting every binding row to stage {stage}: "
                     + ("none" if first is None else f"candidate {first[0]}, after {first[1]} ngspice runs"))
    return lines


def objective_text(spec, candidate):
    """The objective row's own worst value with its sense, as the row states it and never negated."""
    row = search.objective_row(spec)
    if row is None or not candidate.feasible or not math.isfinite(candidate.objective):
        return "none"
    sense = "maximize" if "maximize" in spec.objective else "minimize"
    worst = search.worst_value(row, candidate.results)
    return f"{sense} {row.name} {worst:.4g} {row.unit}".rstrip()


def sized_text(spec, sizing):
    best = sizing.best
    marked = getattr(sizing, "mismatch", [])
    stages = [stage.name for stage, _rows in search.stages_of(spec, mismatch=bool(marked), last=sizing.last)]
    objective = objective_text(spec, best)
    lines = [
        "# generated by sieve-sizer size, do not edit by hand",
        *getattr(sizing, "provenance", []),
        f"# driver {sizing.driver}, seed {sizing.seed}, budget {sizing.budget} candidates",
        f"# {len(sizing.trajectory)} candidates and {sizing.runs} ngspice runs"
        + (", stopped by the bound on runs" if sizing.bounded else ""),
    ]
    lines += recipe_lines(sizing)
    for number, candidate in enumerate(marked, 1):
        verdict = "held" if candidate.feasible else f"missed, score {candidate.score:.6g}"
        lines.append(f"# mismatch stage on feasible candidate {number} in rank order: {verdict}")
    lines += [
        f"# best score {best.score:.6g}, objective {objective}, stages {', '.join(stages)}",
        "# the limits below carry the sizing margins of the specification",
        "#",
    ]
    lines += [f"# {line}".rstrip() for line in sized_table(spec, best, sizing.last).splitlines()]
    lines.append("")
    lines += [f"{name} = {best.point[name]:.12g}" for name in spec.variables]
    return "\n".join(lines) + "\n"


def front_text(spec, sizing, around=None):
    """The nondominated feasible candidates with the worst value of each front row, by the objective row."""
    rows = drivers.front_rows(spec)
    names = [row.name for row in rows]
    # best first, by the objective row when it is on the front and else by the first front row
    objective = search.objective_row(spec)
    if objective is not None and objective.name in names:
        key = names.index(objective.name)
        sign = -1.0 if "maximize" in spec.objective else 1.0
    else:
        key = 0
        sign = 1.0 if rows[0].maximum is not None else -1.0
    lines = []
    for candidate in sizing.front:
        # the mismatch stage may have dropped a member of the front since the driver kept it
        if not candidate.feasible:
            continue
        values = [search.worst_value(row, candidate.results) for row in rows]
        lines.append((values, [candidate.point[name] for name in spec.variables]))
    lines.sort(key=lambda line: (sign * line[0][key], line[0]))

    text = [
        f"# generated by sieve-sizer size ({sizing.driver}), do not edit by hand",
        f"# driver {sizing.driver}, seed {sizing.seed}, budget {sizing.budget}, "
        f"around {'none' if around is None else f'{around:g}'}",
        ",".join(names + list(spec.variables)),
    ]
    for values, point in lines:
        text.append(",".join([f"{value:.6g}" for value in values] + [f"{value:.12g}" for value in point]))
    return "\n".join(text) + "\n"


def front_path(output):
    return output.parent / f"{output.stem}.front.csv"


class SizeProgress:
    def __init__(self, stream, budget):
        self.stream = stream
        self.budget = budget
        self.live = stream.isatty()

    def __call__(self, candidates, runs):
        text = f"candidates {candidates}/{self.budget}, runs {runs}"
        if self.live:
            print(f"\r{text}", end="\n" if candidates >= self.budget else "", file=self.stream, flush=True)
        else:
            print(text, file=self.stream, flush=True)


def size_budget(spec, args):
    """Candidates of the command: --budget for one driver, the sum of the steps' budgets for the recipe."""
    if args.driver == "recipe":
        if args.budget is not None:
            raise ValueError("--budget does not apply to the recipe, whose steps give their own in "
                             f"{_shown(spec.path)}")
        if not spec.recipe:
            raise ValueError(f"{_shown(spec.path)} gives no [[recipe]]")
        return sum(step.budget for step in spec.recipe)
    if args.budget is None:
        raise ValueError(f"--budget is needed with the {args.driver} driver")
    return args.budget


def run_driver(spec, args, options):
    if args.driver == "recipe":
        return recipe.run(spec, args.seed, **options)
    return drivers.DRIVERS[args.driver](spec, args.seed, args.budget, **options)


def check_inputs(spec, start):
    """The template rendered at the start point, or at the variables' starts, before any candidate runs.

    Without a start of every variable only the template's syntax can be checked here, and a fault
    that shows at a later point still stops the command instead of failing candidates.
    """
    if start is None and all(variable.start is not None for variable in spec.variables.values()):
        start = {name: variable.start for name, variable in spec.variables.items()}
    if start is None:
        render.template_of(spec)
    else:
        render.render(spec, start)


def write_safely(path, text):
    # a stop while writing leaves the old file whole
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(f".{path.name}.partial")
    partial.write_text(text)
    os.replace(partial, path)


def infeasible_path(output):
    return output.with_name(f"{output.stem}.infeasible{output.suffix}")


class Interrupted(Exception):
    pass


def interrupted_text(spec, args, storage):
    if args.driver != "tpe":
        return (f"interrupted, nothing was written. {args.driver} keeps no candidates between commands, so "
                "the same command starts it again")
    name = f"{spec.name}-tpe-{args.seed}"
    path = drivers.study_file(storage)
    where = _shown(path) if path is not None else storage
    try:
        count = drivers.completed_candidates(name, storage)
    except Exception:
        count = None
    kept = {None: "the candidates it completed", 0: "no candidates"}.get(count, f"its {count} completed candidates")
    return (f"interrupted, no point file was written. The study {name} ({where}) keeps {kept}, and the same "
            "command resumes it")


def size_command(args):
    spec = load_spec(args.spec)
    start = load_point(spec, args.start) if args.start else None
    check_inputs(spec, start)
    jobs = args.jobs or evaluate.default_jobs(spec)
    folder = spec.root / "build" / "runs" / f"{spec.name}-{args.driver}-{args.seed}"
    options = dict(jobs=jobs, folder=folder, last=args.last, runs=args.runs, start=start,
                   progress=SizeProgress(sys.stderr, size_budget(spec, args)))
    if args.storage:
        if args.driver != "tpe":
            raise ValueError("--storage applies to the tpe driver only")
        options["storage"] = args.storage
    if args.around is not None:
        if args.driver != "nsga2":
            raise ValueError("--around applies to the nsga2 driver only")
        options["around"] = args.around
    storage = args.storage or (drivers.default_storage(spec, args.seed) if args.driver == "tpe" else None)
    print(f"size {spec.name} with {args.driver}, seed {args.seed}, {size_budget(spec, args)} candidates on {jobs} workers")
    # the commit is read before the run, because the work tree may move on while it runs
    origin = provenance(spec, args.words)
    try:
        sizing = run_driver(spec, args, options)
        sizing.provenance = origin
        if sizing.best is None:
            print("sieve-sizer: no candidate was run", file=sys.stderr)
            return 1
        run_mismatch_stage(spec, sizing, args.last, jobs, folder)
    except KeyboardInterrupt:
        raise Interrupted(interrupted_text(spec, args, storage)) from None

    # a run without a feasible candidate leaves the output as it was and writes its best beside it
    output = Path(args.output) if args.output else spec.path.parent / "sized.toml"
    written = output if sizing.best.feasible else infeasible_path(output)
    write_safely(written, sized_text(spec, sizing))
    print(f"wrote {_shown(written)}: score {sizing.best.score:.6g}, {len(sizing.trajectory)} candidates, "
          f"{sizing.runs} runs")
    if args.driver == "nsga2":
        front = front_path(written)
        text = front_text(spec, sizing, args.around)
        write_safely(front, text)
        print(f"wrote {_shown(front)}: {len(text.splitlines()) - 3} candidates on the front")
    if not sizing.best.feasible:
        print(f"sieve-sizer: no candidate meets every binding row, so {_shown(output)} was left as it was",
              file=sys.stderr)
    return 0 if sizing.best.feasible else 1


def run_mismatch_stage(spec, sizing, last, jobs, folder):
    """The mismatch stage on the feasible candidates in rank order until one holds, at most MARKED.

    It runs only when the whole sieve was run.
    """
    sizing.mismatch = []
    if last is not None or not any(stage.samples for stage in spec.stages):
        return
    feasible = sorted((item for item in sizing.trajectory if item.feasible), key=lambda item: item.rank)
    for candidate in feasible[:MARKED]:
        search.run_mismatch(spec, candidate, jobs=jobs, folder=folder)
        sizing.mismatch.append(candidate)
        if candidate.feasible:
            sizing.best = candidate
            return
    if sizing.mismatch:
        sizing.best = sizing.mismatch[0]


def positive(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more, got {text}")
    return value


SPEC_HELP = "specification file, such as blocks/lna20/lna20.toml"
POINT_HELP = "point file with a value of every variable, such as blocks/lna20/start.toml"
JOBS_HELP = "worker processes (default: the batch size, at most the number of cores)"
LNA20_STAGES = ("bias", "match", "estimate", "corners", "compression")
EXAMPLE = """example:
  sieve-sizer check blocks/lna20/lna20.toml --point blocks/lna20/sized.toml

The specification file, the commands and the drivers are described in doc/sizer.rst."""


def build_parser():
    parser = argparse.ArgumentParser(prog="sieve-sizer", description="Sizes RF blocks on IHP SG13G2 against a "
                                     "specification file.", epilog=EXAMPLE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)

    solve = commands.add_parser("spiral", help="solve a spiral's inner diameter from its inductance and show its pi model")
    solve.add_argument("--inductance", type=float, required=True, help="target in pH, the series inductance at 1 GHz")
    solve.add_argument("--w", type=float, required=True, help="width in um")
    solve.add_argument("--s", type=float, default=2.1, help="spacing in um (default 2.1)")
    solve.add_argument("--turns", type=int, required=True, choices=(1, 2, 3), help="turns, 1 to 3")
    solve.set_defaults(handler=spiral_command)

    library = commands.add_parser("library", help="write the spiral pi model library")
    library.add_argument("output", nargs="?", default="models/spiral.lib", help="default models/spiral.lib")
    library.set_defaults(handler=library_command)

    check = commands.add_parser("check", help="simulate one point at every corner and print the worst-case table")
    check.add_argument("spec", help=SPEC_HELP)
    check.add_argument("--point", required=True, help=POINT_HELP)
    check.add_argument("--jobs", type=positive, default=None, help=JOBS_HELP)
    check.add_argument("--bench", action="append", default=None, help="run only this bench, and judge only its "
                       "rows (may be given more than once)")
    check.set_defaults(handler=check_command)

    netlist = commands.add_parser("netlist", help="write the plain netlist of a point")
    netlist.add_argument("spec", help=SPEC_HELP)
    netlist.add_argument("--point", required=True, help=POINT_HELP)
    netlist.add_argument("-o", "--output", required=True, help="netlist file to write")
    netlist.set_defaults(handler=netlist_command)

    sampled = commands.add_parser("mc", help="mismatch samples of the rows that ask for them")
    sampled.add_argument("spec", help=SPEC_HELP)
    sampled.add_argument("--point", required=True, help=POINT_HELP)
    sampled.add_argument("--samples", type=positive, default=30, help="samples per corner, seeds 1 to N (default 30)")
    sampled.add_argument("--jobs", type=positive, default=None, help=JOBS_HELP)
    sampled.set_defaults(handler=mc_command)

    size = commands.add_parser("size", help="size the block with a driver and write sized.toml beside the "
                               "specification")
    size.add_argument("spec", help=SPEC_HELP)
    size.add_argument("--driver", choices=sorted(drivers.DRIVERS) + ["recipe"], default="tpe",
                      help="tpe (default), nsga2, polish or feasible, or recipe for the [[recipe]] steps of the "
                      "specification")
    size.add_argument("--budget", type=positive, default=None, help="candidates to run (not with the recipe)")
    size.add_argument("--seed", type=int, default=1, help="seed of the driver (default 1); a tpe study is named "
                      "after the block and the seed")
    size.add_argument("--last", default=None, help="name of the last [[stage]] to run (lna20: "
                      f"{', '.join(LNA20_STAGES)}; default: every stage, then the mismatch stage on the best)")
    size.add_argument("--runs", type=positive, default=None, help="bound on the count of ngspice runs; no batch "
                      "that could pass it is started")
    size.add_argument("--jobs", type=positive, default=None, help=JOBS_HELP)
    size.add_argument("--start", default=None, help="point file; the first candidate of tpe and nsga2, the "
                      "start of polish")
    size.add_argument("--storage", default=None, help="Optuna storage URL of the tpe study (default: "
                      "sqlite under build/studies)")
    size.add_argument("--around", type=float, default=None, help="nsga2 only: draw the first population within "
                      "this fraction of each range of the start point (above 0, at most 0.5)")
    size.add_argument("-o", "--output", default=None, help="default: sized.toml in the folder of the "
                      "specification, left as it was when no candidate meets every binding row")
    size.set_defaults(handler=size_command)
    return parser



def main(argv=None):
    args = build_parser().parse_args(argv)
    args.words = list(sys.argv[1:] if argv is None else argv)
    try:
        return args.handler(args)
    except SpecError as error:
        print(f"sieve-sizer: {error}", file=sys.stderr)
        return 2
    except ValueError as error:
        print(f"sieve-sizer: {error}", file=sys.stderr)
        return 2
    except Interrupted as interruption:
        print(f"sieve-sizer: {interruption}", file=sys.stderr)
        return 130
    except KeyboardInterrupt:
        print("sieve-sizer: interrupted, nothing was written", file=sys.stderr)
        return 130


if __name__ == "__main__":
    sys.exit(main())
