import math


def shortfall(worst):
    # an unjudged row (missing or not finite) takes the bound, which no measured shortfall reaches
    if not math.isfinite(worst.margin):
        return 1.0

    largest = 0.0
    for limit, _value, _condition, margin in worst.checks:
        if margin < 0:
            # a zero limit is normalized by 1 in the row's unit
            relative = -margin / (abs(limit) or 1.0)
            largest = max(largest, relative / (1.0 + relative))
    return largest


def binding(rows):
    return [row for row in rows if not row.stretch]


def ceiling(stages, name):
    names = [stage for stage, _rows in stages]
    if name not in names:
        raise ValueError(f"no stage {name}")
    return float(sum(len(binding(rows)) + 1 for _stage, rows in stages[names.index(name):]))


def score(stages, outcome):
    """Score of a candidate, 0 when every binding row of every stage is met.

    outcome maps a stage name to the Worst list of its rows, or to None when a run of that stage
    failed. A stage left out of outcome was not reached.
    """
    names = [name for name, _rows in stages]
    if len(set(names)) != len(names):
        raise ValueError(f"stage names repeat: {names}")
    unknown = set(outcome) - set(names)
    if unknown:
        raise ValueError(f"outcome names no stage {', '.join(sorted(unknown))}")

    for index, (name, rows) in enumerate(stages):
        worsts = outcome.get(name)
        if worsts is None:
            return ceiling(stages, name)

        # failed runs and unjudged rows
        judged = {worst.row.name: worst for worst in worsts}
        decided = binding(rows)
        if any(row.name not in judged or not math.isfinite(judged[row.name].margin) for row in decided):
            return ceiling(stages, name)

        # first stage with a miss
        if not all(judged[row.name].passed for row in decided):
            rest = ceiling(stages, names[index + 1]) if index + 1 < len(stages) else 0.0
            return sum(shortfall(judged[row.name]) for row in decided) + rest
    return 0.0


def rank(score_value, objective):
    # the objective orders only the candidates that meet every binding row
    if score_value > 0 or not math.isfinite(objective):
        return (score_value, math.inf)
    return (0.0, objective)
