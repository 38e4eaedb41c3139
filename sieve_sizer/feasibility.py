import logging
import math

import numpy as np

from sieve_sizer import drivers, evaluate, render, search, sieve

log = logging.getLogger(__name__)

# trust region, probe and trials, in unit coordinates of the variables
RADIUS = 0.05
LARGEST = 0.2
SMALLEST = 0.002
SHRINK = 4.0
PROBE = 0.02
TRIALS = (1.0, 0.5, 0.25)

# normalised margin given up for each unit moved on any axis, so that an axis with no pull stays put
MOVE_COST = 0.01

# the rows of the stages up to the one that the center left at are raised first, up to a small
# margin, because a move that trades them for later rows ranks below the center in the sieve
FIRST_WEIGHT = 10.0
FIRST_ENOUGH = 0.02

# rows of the stages that the center passed keep this much of their margin, or all of it when
# they have less, because a move that misses them ranks below the center
HOLD = 0.005

# fraction of each slope by which a held row's linearised margin is taken to fall short on every
# axis moved, so that a trial keeps back from the edge of a row that the center meets by a hair
DOUBT = 0.25

# times that the trust radius starts again at RADIUS, with the slopes measured again on the other
# side of each axis, once it has shrunk below SMALLEST; the slopes of a kink (the greatest of
# several devices, a band edge) differ from one side to the other
RESTARTS = 2


def normalised(row, value):
    """Least margin of a value to a row's limits, each divided by the absolute value of its limit."""
    if value is None or not math.isfinite(value):
        return math.nan
    margins = []
    if row.minimum is not None:
        margins.append((value - row.minimum) / (abs(row.minimum) or 1.0))
    if row.maximum is not None:
        margins.append((row.maximum - value) / (abs(row.maximum) or 1.0))
    return min(margins)


def margin_table(spec, stages, candidate, names=None):
    """Normalised margin of each binding row at each condition of the stages, keyed by (row, condition, figure).

    A row listed in the specification's [least_margin] is read from the figures given there, each
    under its own key, so that a row whose own figure is the greatest over several devices gives
    one smooth margin per device. A value that was not measured or is not finite is nan. names,
    when given, limits the rows.
    """
    table = {}
    for stage, rows in stages:
        planned = evaluate.plan(spec, benches=stage.benches, corners=stage.corners, rows=stage.rows,
                                conditions=stage.conditions)
        for row in sieve.binding(rows):
            if names is not None and row.name not in names:
                continue
            corners = evaluate.row_corners(spec, spec.row(row.name))
            for figure in spec.least_margin.get(row.name, [row.figure]):
                bench = figure.split(".", 1)[0]
                for run_bench, condition in planned:
                    if run_bench != bench or condition.corner not in corners:
                        continue
                    value = candidate.results.get(condition.name, {}).get(figure)
                    table[(row.name, condition.name, figure)] = normalised(row, value)
    return table


def carried(spec):
    """Rows that carry a sizing margin above zero, the rows of the least margin."""
    return {name for name, margin in spec.margins.items() if margin > 0}


def least_margin(spec, stages, candidate):
    """Least normalised margin over the rows that carry a sizing margin, 0 with no such row, -inf when one is not measured."""
    table = margin_table(spec, stages, candidate, names=carried(spec))
    if not table:
        return 0.0
    if any(math.isnan(value) for value in table.values()):
        return -math.inf
    return min(table.values())


def standing(spec, stages, candidate):
    """Sort key of the phase: the sieve's score, then, once every binding row is met, the least margin.

    The score keeps the sieve's order, so a point that left at an early stage never ranks above
    one that reached a later stage, whatever its margins. A point that meets every row but whose
    least margin cannot be read ranks with a failed run of the first stage.
    """
    if not candidate.feasible:
        return (candidate.score, 0.0)
    least = least_margin(spec, stages, candidate)
    if not math.isfinite(least):
        return (sieve.ceiling([(stage.name, rows) for stage, rows in stages], stages[0][0].name), 0.0)
    return (0.0, -least)


def grid_step(variable, value):
    """One grid step of a variable at a value, in unit coordinates."""
    if variable.high == variable.low:
        return 0.0
    if variable.scale == "log":
        return math.log((value + variable.grid) / value) / math.log(variable.high / variable.low)
    return variable.grid / (variable.high - variable.low)


def probe_points(space, point, signs, size):
    """One point a step away from point along each axis, and the step that each really took."""
    origin = space.unit(point)
    points, steps, axes = [], [], []
    for axis, variable in enumerate(space.variables):
        step = max(size, 1.01 * grid_step(variable, point[variable.name]))
        if step == 0.0:
            continue
        sign = signs[axis]
        if not 0.0 <= origin[axis] + sign * step <= 1.0:
            sign = -sign
        coordinates = origin.copy()
        coordinates[axis] += sign * step
        probe = space.point(coordinates)
        taken = space.unit(probe)[axis] - origin[axis]
        if taken == 0.0:
            continue
        points.append(probe)
        steps.append(taken)
        axes.append(axis)
    return points, steps, axes


def sensitivities(center, probes, steps, axes, size):
    """Keys of the center's measured margins and their slopes along each axis (zero where a probe has none)."""
    keys = [key for key, value in center.items() if not math.isnan(value)]
    slopes = np.zeros((len(keys), size))
    for probe, step, axis in zip(probes, steps, axes):
        for row, key in enumerate(keys):
            value = probe.get(key, math.nan)
            if not math.isnan(value):
                slopes[row, axis] = (value - center[key]) / step
    return keys, np.array([center[key] for key in keys]), slopes


def trial_reaches(reach, grids):
    """Reach on each axis of the two trials at one fraction of the radius: the axes whose grid step is
    longer than the reach held, then every axis free to move by at least one grid step."""
    grids = np.asarray(grids, dtype=float)
    return np.where(grids > reach, 0.0, reach), np.maximum(reach, grids)


def margin_step(origin, values, slopes, raised, first, floors, radius):
    """Move within radius of origin (a number, or one for each axis) and the unit cube that raises the least
    linearised margins most.

    A linear program in the move, split into its positive and negative parts, the least margin
    t of the raised rows and the least margin s of the raised rows of the first stages: maximise
    FIRST_WEIGHT s + t less MOVE_COST times the length moved, with values + slopes . move at
    least t on a raised row, at least s as well on one of the first stages, and at least its
    floor on a row with a finite floor, less DOUBT times |slopes| . |move| there. s is bounded
    by FIRST_ENOUGH and t by 1, so the first
    stages are met before the later ones are raised. Returns the move, or None when the program
    has no solution.
    """
    from scipy.optimize import linprog

    size = len(origin)
    if not len(values):
        return None
    raised = np.asarray(raised, dtype=bool)
    first = np.asarray(first, dtype=bool) & raised
    floors = np.asarray(floors, dtype=float)
    held = np.isfinite(floors)
    blocks, bounds_of_rows = [], []
    for chosen, t_column, s_column, limit, doubt in (
            (raised, 1.0, 0.0, values, 0.0), (first, 0.0, 1.0, values, 0.0),
            (held, 0.0, 0.0, values - np.where(held, floors, 0.0), DOUBT)):
        count = int(chosen.sum())
        spread = doubt * np.abs(slopes[chosen])
        blocks.append(np.hstack([-slopes[chosen] + spread, slopes[chosen] + spread, np.full((count, 1), t_column),
                                 np.full((count, 1), s_column)]))
        bounds_of_rows.append(limit[chosen])
    cost = np.concatenate([np.full(2 * size, MOVE_COST), [-1.0, -FIRST_WEIGHT]])
    reach = np.broadcast_to(np.asarray(radius, dtype=float), origin.shape)
    bounds = ([(0.0, max(0.0, min(width, 1.0 - x))) for x, width in zip(origin, reach)]
              + [(0.0, max(0.0, min(width, x))) for x, width in zip(origin, reach)]
              + [(None, 1.0), (None, FIRST_ENOUGH)])
    result = linprog(cost, A_ub=np.vstack(blocks), b_ub=np.concatenate(bounds_of_rows), bounds=bounds,
                     method="highs")
    if result.status != 0:
        return None
    return result.x[:size] - result.x[size:2 * size]


def feasible(spec, seed, budget, jobs=None, folder=None, last=None, runs=None, start=None, through=None,
             progress=None, radius=RADIUS, probe=PROBE, until=None):
    """Moves a point that misses binding rows towards one that meets them all, then raises its least margin.

    The slopes of every binding row at every condition are measured in one batch, a probe per
    variable, with the stages up to through run on every probe. A linear program then gives the
    move within the trust radius that raises the least margin most, and the moves at the
    fractions TRIALS of it are run as one batch. The best trial by the sieve's order replaces the
    center when it ranks above it, the radius doubles and the slopes take a secant update. When
    no trial ranks above the center, the radius shrinks, and slopes carried by updates that fail
    twice in a row are measured again. Once the radius has shrunk below SMALLEST, it starts again
    at RADIUS with the probes on the other side, at most RESTARTS times. The seed sets the side of
    each probe. With until, the phase stops after the first batch that holds a candidate meeting
    every binding row of the stages up to that stage.
    """
    if start is None:
        missing = [variable.name for variable in spec.variables.values() if variable.start is None]
        if missing:
            raise ValueError(f"feasible needs a start point ({missing[0]} has no start in {spec.path})")
        start = {variable.name: variable.start for variable in spec.variables.values()}
    stages = search.stages_of(spec, last=last, margins=spec.margins)
    names = [stage.name for stage, _rows in stages]
    through = through or names[-1]
    if through not in names:
        raise ValueError(f"no stage {through!r} among the stages run ({', '.join(names)})")
    measured = stages[:names.index(through) + 1]

    if until is not None and until not in names:
        raise ValueError(f"no stage {until!r} among the stages run ({', '.join(names)})")
    enough = [(stage.name, rows) for stage, rows in stages[:names.index(until) + 1]] if until else None
    margined = carried(spec)
    space = drivers.Space(spec)
    meter = drivers.Meter(spec, last, runs, progress)
    signs = np.random.default_rng(seed).choice((-1.0, 1.0), len(space))
    trajectory = []
    bounded = False

    def run(points, whole=False):
        nonlocal bounded
        count = min(len(points), budget - len(trajectory))
        if count <= 0 or (whole and count < len(points)):
            return None
        if not meter.allows(count):
            bounded = True
            return None
        candidates = search.run_sieve(spec, points[:count], jobs=jobs, folder=folder, last=last, through=through)
        trajectory.extend(candidates)
        meter.add(candidates)
        if enough and any(sieve.score(enough, {name: item.outcome[name] for name, _rows in enough
                                               if name in item.outcome}) == 0.0 for item in candidates):
            return None
        return candidates

    def key(candidate):
        return standing(spec, stages, candidate)

    started = run([render.snap_point(spec, start)])
    if not trajectory:
        return drivers.Sizing("feasible", seed, budget, last, trajectory, None, bounded=bounded)
    center = trajectory[0]
    initial = radius
    if started is None:
        radius = 0.0

    slopes = None
    restarts = 0
    while True:
        if radius < SMALLEST:
            if started is None or restarts >= RESTARTS or len(trajectory) >= budget:
                break
            restarts += 1
            signs = -signs
            radius = initial
            slopes = None
            log.info("candidate %d: restart %d of the trust radius at %s", len(trajectory), restarts, initial)
        # slopes around the center, one batch; after a move they are carried by a secant update
        # and measured again only when the carried slopes fail to give a better trial
        table = margin_table(spec, measured, center)
        if slopes is None:
            points, steps, axes = probe_points(space, center.point, signs, probe)
            probed = run(points, whole=True)
            if probed is None:
                break
            keys, values, slopes = sensitivities(table, [margin_table(spec, measured, item) for item in probed],
                                                 steps, axes, len(space))
            fresh = True
            misses = 0
        values = np.array([table.get(key, math.nan) for key in keys])
        usable = ~np.isnan(values)

        # a row without a sizing margin is only held met, and raised while it is missed
        raised = np.array([key[0] in margined for key in keys]) | (values < 0)
        reached = measured[:names.index(center.left) + 1] if center.left in names else measured
        leading = np.array([key in margin_table(spec, reached, center) for key in keys])
        passed = margin_table(spec, measured[:names.index(center.left)] if center.left in names else measured,
                              center)
        floors = np.array([min(value, HOLD) if key in passed else 0.0 if not flag else -np.inf
                           for key, value, flag in zip(keys, values, raised)])

        # trials along the linearised move at fractions of the radius, each once with the axes whose
        # grid step is longer than the reach held, and once with every axis free to move by one grid
        # step, which its probe measured, so that a coarse integer variable is not frozen; a step of
        # an integer variable is far outside the linear range, and a trial that always takes one can
        # miss a row that the center holds by a hair however small the radius
        origin = space.unit(center.point)
        grids = np.array([1.01 * grid_step(variable, center.point[variable.name]) for variable in space.variables])
        trials, radii = [], []
        seen = {tuple(center.point[name] for name in space.names)}
        for fraction in TRIALS:
            reach = radius * fraction
            for reaches in trial_reaches(reach, grids):
                move = margin_step(origin, values[usable], slopes[usable], raised[usable], leading[usable],
                                   floors[usable], reaches)
                if move is None:
                    continue
                point = space.point(origin + move)
                label = tuple(point[name] for name in space.names)
                if label not in seen:
                    seen.add(label)
                    trials.append(point)
                    radii.append(reach)
        if not trials:
            if fresh:
                radius /= SHRINK
            else:
                slopes = None
            continue
        tried = run(trials)
        if tried is None:
            break

        chosen = min(range(len(tried)), key=lambda index: key(tried[index]))
        log.info("candidate %d: center left at %s with (score, -least margin) %s, best trial %s, radius %.4g",
                 len(trajectory), center.left or "none", key(center), key(tried[chosen]), radius)
        if key(tried[chosen]) < key(center):
            moved = space.unit(tried[chosen].point) - origin
            after = margin_table(spec, measured, tried[chosen])
            change = np.array([after.get(item, math.nan) for item in keys]) - values
            known = ~np.isnan(change)
            slopes[known] += np.outer(change[known] - slopes[known] @ moved, moved) / (moved @ moved)
            center = tried[chosen]
            radius = min(LARGEST, 2.0 * radii[chosen])
            fresh = False
            misses = 0
        elif not fresh and misses:
            slopes = None
            misses = 0
        else:
            # carried slopes get one shorter try before they are measured again, because a batch
            # of trials costs a tenth of a batch of probes
            misses = 0 if fresh else misses + 1
            radius /= SHRINK

    best = min(trajectory, key=key)
    return drivers.Sizing("feasible", seed, budget, last, trajectory, best, bounded=bounded)
