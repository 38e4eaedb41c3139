import argparse
import math
from dataclasses import dataclass
from pathlib import Path

from sieve_sizer import em_results, render
from sieve_sizer import spiral as model
from sieve_sizer.spec import load_point, load_spec

EM_FOLDER = Path(__file__).resolve().parents[1] / "models" / "em"

# float noise only, far below the 10 nm drawing grid
TOLERANCE_UM = 1e-6


@dataclass(frozen=True)
class Range:
    """Widths, spacings and inner diameters (um) of the solver runs of one number of turns."""

    turns: int
    w: tuple
    s: tuple
    d: tuple
    runs: tuple

    def holds(self, name, value):
        low, high = getattr(self, name)
        return low - TOLERANCE_UM <= value <= high + TOLERANCE_UM


def compared_ranges(results):
    """The compared range of each number of turns over the solver runs given."""
    results = [result for result in results if not result.name.endswith("_fine")]
    if not results:
        raise ValueError("no solver runs, so no spiral is compared")
    ranges = {}
    for turns in sorted({result.turns for result in results}):
        runs = [result for result in results if result.turns == turns]

        def span(name):
            values = [getattr(result, name) * 1e6 for result in runs]
            return (round(min(values), 6), round(max(values), 6))

        ranges[turns] = Range(turns, span("w"), span("s"), span("d"), tuple(sorted(result.name for result in runs)))
    return ranges


def read_ranges(folder=EM_FOLDER):
    return compared_ranges(em_results.read_all(folder))


def _values(spec, entry):
    """Every grid value of a spiral input's variable, or the fixed value."""
    if not isinstance(entry, str):
        return [float(entry)]
    variable = spec.variables[entry]
    steps = range(math.ceil(variable.low / variable.grid - 1e-9), math.floor(variable.high / variable.grid + 1e-9) + 1)
    values = [float(f"{step * variable.grid:.12g}") for step in steps]
    if not values:
        raise ValueError(f"{entry}: no grid point in [{variable.low:g}, {variable.high:g}]")
    return values


def _outside(span, name, value):
    if span.holds(name, value):
        return None
    low, high = getattr(span, name)
    return f"{name} = {value:g} um is outside the compared {low:g} to {high:g} um of {span.turns}-turn spirals"


def _describe(spec, entry):
    if isinstance(entry, str):
        variable = spec.variables[entry]
        return f"{entry} from {variable.low:g} to {variable.high:g}"
    return f"{entry:g}"


def box_problems(spec, ranges):
    """Every way in which the box of a specification lets a spiral leave the compared range."""
    problems = []
    for item in spec.derived:
        if item.kind != "spiral":
            continue
        span = ranges.get(item.turns)
        if span is None:
            problems.append(f"{item.name}: no {item.turns}-turn spiral is compared")
            continue
        widths = _values(spec, item.width)
        inductances = _values(spec, item.inductance)
        for message in (_outside(span, "w", min(widths)), _outside(span, "w", max(widths))):
            if message:
                problems.append(f"{item.name} ({_describe(spec, item.width)} um): {message}")
        message = _outside(span, "s", item.spacing)
        if message:
            problems.append(f"{item.name}: {message}")

        # the diameter rises with the inductance, so the two ends of its range bound it at each width
        for w in widths:
            for inductance in (min(inductances), max(inductances)):
                where = f"{item.name} at {inductance:g} pH ({_describe(spec, item.inductance)}) and w = {w:g} um"
                try:
                    d = model.solve_diameter(inductance * 1e-12, w * 1e-6, item.spacing * 1e-6, item.turns) * 1e6
                except ValueError as error:
                    problems.append(f"{where}: {error}")
                    continue
                message = _outside(span, "d", d)
                if message:
                    problems.append(f"{where}: {message}")
    return problems


def point_problems(spec, point, ranges, label="point"):
    """Every derived spiral of a point that lies outside the compared range."""
    problems = []
    derived = render.derive(spec, render.snap_point(spec, point))
    for value in derived.values():
        if not isinstance(value, render.SpiralValue):
            continue
        where = f"{label}: {value.name} ({value.text})"
        span = ranges.get(value.turns)
        if span is None:
            problems.append(f"{where}: no {value.turns}-turn spiral is compared")
            continue
        for name, number in (("w", value.w_um), ("s", value.s_um), ("d", value.d_um)):
            message = _outside(span, name, number)
            if message:
                problems.append(f"{where}: {message}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that every spiral of a specification's box and points "
                                                 "lies inside the range compared with the field solver.")
    parser.add_argument("spec")
    parser.add_argument("--point", action="append", default=[])
    parser.add_argument("--em", default=str(EM_FOLDER))
    args = parser.parse_args(argv)

    ranges = read_ranges(args.em)
    for span in ranges.values():
        print(f"{span.turns} turn: w {span.w[0]:g} to {span.w[1]:g} um, s {span.s[0]:g} to {span.s[1]:g} um, "
              f"d {span.d[0]:g} to {span.d[1]:g} um ({', '.join(span.runs)})")
    spec = load_spec(args.spec)
    problems = box_problems(spec, ranges)
    for path in args.point:
        problems += point_problems(spec, load_point(spec, path), ranges, label=path)
    for problem in problems:
        print(problem)
    print("inside the compared range" if not problems else f"{len(problems)} spirals outside the compared range")
    return 1 if problems else 0


if __name__ == "__main__":
    raise SystemExit(main())
