import math
import statistics
from dataclasses import dataclass

from sieve_sizer import evaluate
from sieve_sizer.worst import Worst, is_number

STATISTICS = {
    "mean": lambda mean, sigma: [mean],
    "sigma": lambda mean, sigma: [sigma],
    "sigma/mean": lambda mean, sigma: [sigma / abs(mean) if mean else math.inf],
    "3sigma": lambda mean, sigma: [mean - 3 * sigma, mean + 3 * sigma],
}


@dataclass
class Samples:
    """The values of one row at one corner, a sample each, in seed order."""
    row: object
    corner: str
    values: list


def plan(spec, rows, samples, corners=None):
    """(bench, condition) runs of the benches of mismatch rows: each corner once per seed, from 1."""
    runs = []
    for row in rows:
        bench = row.figure.split(".", 1)[0]
        if bench not in spec.benches:
            raise ValueError(f"row {row.name}: no bench {bench!r} in {spec.path}")
        for corner in corners or ["tt"]:
            for seed in range(1, samples + 1):
                runs.append((bench, evaluate.Condition(corner, seed=seed)))
    return list(dict.fromkeys(runs))


def judge(row, group):
    """Worst of a mismatch row over one or more Samples groups, held to its limits.

    Without a statistic every sample must hold, and the least or greatest sample is judged. A
    statistic is taken over each corner's samples. A missing or not finite sample, fewer than two
    samples, or samples that are all alike (mismatch not acting) fail the row.
    """
    measured = []
    for samples in group:
        where = f"{samples.corner}, {len(samples.values)} samples"
        if len(samples.values) < 2:
            return Worst(row, None, where, math.nan, False, f"{row.figure} needs 2 samples or more at {samples.corner}")
        bad = [value for value in samples.values if not is_number(value) or not math.isfinite(value)]
        if bad:
            return Worst(row, None, where, math.nan, False, f"{row.figure} is missing or not finite in a sample at "
                                                            f"{samples.corner}")
        if len(set(samples.values)) == 1:
            return Worst(row, None, where, math.nan, False, f"every sample of {row.figure} at {samples.corner} is "
                                                            "alike, so mismatch does not act")
        if row.statistic is None:
            measured += [(value, f"{samples.corner}, seed {seed}") for seed, value in enumerate(samples.values, 1)]
        else:
            if row.statistic not in STATISTICS:
                raise ValueError(f"row {row.name}: unknown statistic {row.statistic!r}")
            mean, sigma = statistics.fmean(samples.values), statistics.stdev(samples.values)
            measured += [(value, f"{where}, {row.statistic}") for value in STATISTICS[row.statistic](mean, sigma)]
    if not measured:
        return Worst(row, None, None, math.nan, False, f"{row.figure} has no samples")

    checks = []
    if row.minimum is not None:
        value, where = min(measured, key=lambda pair: pair[0])
        checks.append((row.minimum, value, where, value - row.minimum))
    if row.maximum is not None:
        value, where = max(measured, key=lambda pair: pair[0])
        checks.append((row.maximum, value, where, row.maximum - value))
    limit, value, where, margin = min(checks, key=lambda check: check[3])
    if margin >= 0:
        return Worst(row, value, where, margin, True, "met", tuple(checks))
    side = "below" if value < limit else "above"
    amount = f"{value:g} {row.unit}".strip()
    return Worst(row, value, where, margin, False, f"{amount} at {where}, {side} {limit:g}", tuple(checks))


def groups(rows, results, samples, corners=None):
    """{row name: [Samples per corner]} from results keyed by condition names with a seed."""
    grouped = {}
    for row in rows:
        grouped[row.name] = []
        for corner in corners or ["tt"]:
            values = []
            for seed in range(1, samples + 1):
                figures = results.get(evaluate.Condition(corner, seed=seed).name, {})
                values.append(figures.get(row.figure, math.nan))
            grouped[row.name].append(Samples(row, corner, values))
    return grouped


def run(spec, point, rows, samples, corners=None, jobs=None, folder=None, progress=None):
    """Worst of each mismatch row of a point, and the evaluation behind it."""
    runs = plan(spec, rows, samples, corners)
    outcome = evaluate.evaluate(spec, point, runs, jobs=jobs, folder=folder, progress=progress)
    grouped = groups(rows, outcome.results, samples, corners)
    return [judge(row, grouped[row.name]) for row in rows], outcome
