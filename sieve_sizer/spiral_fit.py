import argparse
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares, nnls

from sieve_sizer import em_results
from sieve_sizer import spiral as model

# geometries on which the closed-form inductance is fitted to the partial-inductance sum
GRID_W = (4e-6, 6e-6, 8e-6, 10e-6, 14e-6, 20e-6)
GRID_S = (2.1e-6, 3e-6)
GRID_TURNS = (1, 2, 3)
GRID_D_MAX = 250e-6
GRID_STEPS = 8
RING_BOUNDS = (-10.0, 10.0)

# range of f / f_skin that the skin ladder must cover: 0.1 to 110 GHz at every corner and temperature
SKIN_RANGE = (0.005, 5000.0)
SKIN_SECTIONS = 6
SKIN_STARTS = ((0.3, 300.0), (1.0, 1000.0), (0.5, 2000.0))
# poles stay within a decade of the range, so no section can overflow or fold into the series term
SKIN_POLE_BOUNDS = (SKIN_RANGE[0] / 10, SKIN_RANGE[1] * 10)

# worst relative error that each fit must reach
SKIN_ACCURACY = 0.006
RING_ACCURACY = 0.015

# least_squares evaluations per fit
EVALUATIONS = 1000

# solver points that are fitted and compared
EM_FOLDER = Path(__file__).resolve().parents[1] / "models" / "em"
KEPT_OUT = "two_turn_300"
BAND = (5e9, 40e9)
RESONANCE_SHARE = 0.8
L_TOLERANCE = 0.05
Q_TOLERANCE = 0.15
TYPICAL = {"rsh_tm2": model.TYPICAL_SHEET[0], "rsh_tm1": model.TYPICAL_SHEET[1], "temp": model.TNOM}


def grid():
    for turns in GRID_TURNS:
        for w in GRID_W:
            for s in GRID_S:
                least = max(20e-6, 2 * w) if turns == 1 else 4.8 * w + 4.4 * s + 1e-6
                for d in np.geomspace(least, GRID_D_MAX, GRID_STEPS):
                    yield model.Spiral(w, s, float(d), turns)


class FitError(RuntimeError):
    pass


def converged(name, result):
    """Refuse a least_squares result that stopped short or is not finite."""
    if result.status <= 0 or not np.all(np.isfinite(result.x)) or not np.all(np.isfinite(result.fun)):
        raise FitError(f"the {name} fit did not converge: {result.message}")
    return result


def worst_error(name, residuals, limit):
    """Largest relative error, refused above limit."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.size == 0 or not np.all(np.isfinite(residuals)):
        raise FitError(f"the {name} fit has no finite errors to judge")
    worst = float(np.abs(residuals).max())
    if worst > limit:
        raise FitError(f"the {name} fit reaches a worst error of {100 * worst:.3f}%, above {100 * limit:g}%")
    return worst


def least_worst(name, candidates):
    """The (worst, values) candidate with the smallest worst error, the first of equals."""
    if not candidates:
        raise FitError(f"the {name} fit has no candidates to choose from")
    return min(candidates, key=lambda candidate: candidate[0])


def fit_ring(spirals=None):
    spirals = list(grid()) if spirals is None else list(spirals)
    if not spirals:
        raise FitError("the ring fit has no geometries")
    reference = np.array([model.partial_inductance(spiral) for spiral in spirals])

    def error(values):
        model.fitted.CLOSED_FORM = tuple(values)
        return np.array([model.ring_inductance(spiral) for spiral in spirals]) / reference - 1

    saved = model.fitted.CLOSED_FORM
    try:
        result = converged("ring", least_squares(error, [0.0, 0.0, 0.0, 0.0, 1.0, 0.0], bounds=RING_BOUNDS,
                                                 max_nfev=EVALUATIONS))
    except ValueError as failure:
        raise FitError(f"the ring fit failed: {failure}") from failure
    finally:
        model.fitted.CLOSED_FORM = saved
    worst = worst_error("ring", result.fun, RING_ACCURACY)
    return tuple(float(value) for value in result.x), worst, len(spirals)


def skin_sections(x, poles):
    """One column per section, jx / (pole + jx), and the series term jx last."""
    x = np.asarray(x, dtype=float)
    return np.array([1j * x / (pole + 1j * x) for pole in poles] + [1j * x]).T


def skin_ladder(x, poles, residues, series):
    """The ladder's impedance over its DC resistance at f / f_skin = x."""
    return 1 + skin_sections(x, poles) @ np.array(list(residues) + [series])


def fit_skin():
    x = np.geomspace(*SKIN_RANGE, 500)
    total = model.slab_impedance(x)
    weights_real, weights_imag = 1 / total.real, 1 / total.imag

    # the residues are non-negative least squares for given poles, so only the poles are searched
    def solve(log_poles):
        matrix = skin_sections(x, np.exp(log_poles))
        stacked = np.vstack([matrix.real * weights_real[:, None], matrix.imag * weights_imag[:, None]])
        wanted = np.concatenate([(total.real - 1) * weights_real, total.imag * weights_imag])
        coefficients, _ = nnls(stacked, wanted)
        approximation = 1 + matrix @ coefficients
        return coefficients, np.concatenate([approximation.real / total.real - 1, approximation.imag / total.imag - 1])

    bounds = np.log(SKIN_POLE_BOUNDS)
    candidates = []
    try:
        for low, high in SKIN_STARTS:
            result = least_squares(lambda log_poles: solve(log_poles)[1], np.log(np.geomspace(low, high, SKIN_SECTIONS)),
                                   bounds=bounds, max_nfev=EVALUATIONS)
            converged("skin", result)
            candidates.append((float(np.abs(result.fun).max()), result.x))
        _, log_poles = least_worst("skin", candidates)
        coefficients, residuals = solve(log_poles)
    except FitError:
        raise
    except (ValueError, RuntimeError, np.linalg.LinAlgError) as failure:
        raise FitError(f"the skin fit failed: {failure}") from failure
    worst = worst_error("skin", residuals, SKIN_ACCURACY)
    order = np.argsort(log_poles)
    poles = tuple(float(value) for value in np.exp(log_poles)[order])
    residues = tuple(float(value) for value in coefficients[:-1][order])
    return poles, residues, float(coefficients[-1]), worst


def comparison(results):
    rows = []
    for result in results:
        spiral = model.Spiral(result.w, result.s, result.d, result.turns)
        keep = em_results.compared(result, BAND, RESONANCE_SHARE)
        frequency = result.frequency[keep]
        inductance, quality = model.inductance_and_q(spiral, frequency, port="floating", **TYPICAL)
        for index, value in enumerate(frequency):
            rows.append((result.name, value, result.inductance[keep][index], inductance[index],
                         result.quality[keep][index], quality[index]))
    return rows


SOLVER_COEFFICIENTS = ("EXTERNAL_SCALE", "RING_LOSS", "PROXIMITY", "CAPACITANCE", "WIDTH_EXPONENT", "WIDTH_REFERENCE")


def _set(values):
    for name, value in zip(SOLVER_COEFFICIENTS, values):
        setattr(model.fitted, name, float(value))


def fit_solver(results):
    fitted = [result for result in results if result.name != KEPT_OUT]
    if not fitted:
        raise FitError("the solver fit has no solver runs")

    def error(values):
        _set(values)
        parts = []
        for _, _, l_solver, l_model, q_solver, q_model in comparison(fitted):
            parts += [(l_model / l_solver - 1) / L_TOLERANCE, (q_model / q_solver - 1) / Q_TOLERANCE]
        return np.array(parts)

    saved = [getattr(model.fitted, name) for name in SOLVER_COEFFICIENTS]
    try:
        result = converged("solver", least_squares(error, [0.8, 0.05, 0.5, 0.7, 1.0, 10.0],
                                                   bounds=([0.5, 0.0, 0.0, 0.0, 0.0, 2.0], [1.5, 0.5, 5.0, 20.0, 4.0, 50.0]),
                                                   max_nfev=EVALUATIONS))
    except ValueError as failure:
        raise FitError(f"the solver fit failed: {failure}") from failure
    finally:
        for name, value in zip(SOLVER_COEFFICIENTS, saved):
            setattr(model.fitted, name, value)
    values = [float(value) for value in result.x]
    return values, [r.name for r in fitted]


def write(path, ring, ring_worst, ring_count, skin, values, names):
    poles, residues, series, skin_worst = skin
    lines = [
        "# generated by sieve_sizer/spiral_fit.py (python -m sieve_sizer.spiral_fit), do not edit",
        "",
        f"# closed-form inductance fitted to partial_inductance over {ring_count} geometries "
        f"(w 4 to 20 um, s 2.1 and 3 um, 1 to 3 turns, d to 250 um); worst error {100 * ring_worst:.2f}%",
        f"CLOSED_FORM = {ring!r}",
        "",
        f"# Foster ladder of the one-face slab impedance over f / f_skin from {SKIN_RANGE[0]:g} to {SKIN_RANGE[1]:g};"
        f" worst error {100 * skin_worst:.2f}%",
        f"SKIN_POLES = {poles!r}",
        f"SKIN_RESIDUES = {residues!r}",
        f"SKIN_SERIES = {series!r}",
        "",
        f"# fitted to the solver runs {', '.join(names)} (models/em) from 5 to 40 GHz; {KEPT_OUT} is kept out",
        f"EXTERNAL_SCALE = {values[0]!r}",
        f"RING_LOSS = {values[1]!r}",
        f"PROXIMITY = {values[2]!r}",
        f"CAPACITANCE = {values[3]!r}",
        f"WIDTH_EXPONENT = {values[4]!r}",
        f"WIDTH_REFERENCE = {values[5]!r}",
    ]
    Path(path).write_text("\n".join(lines) + "\n")


def table(results):
    """The model against every compared solver point, as reStructuredText list-table rows."""
    lines = []
    for name, frequency, l_solver, l_model, q_solver, q_model in comparison(results):
        kept = " (kept out)" if name == KEPT_OUT else ""
        lines += [
            f"   * - {name}{kept}",
            f"     - {frequency / 1e9:g}",
            f"     - {l_solver * 1e12:.1f}",
            f"     - {l_model * 1e12:.1f}",
            f"     - {100 * (l_model / l_solver - 1):+.1f}",
            f"     - {q_solver:.2f}",
            f"     - {q_model:.2f}",
            f"     - {100 * (q_model / q_solver - 1):+.1f}",
        ]
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the spiral model's coefficients and write sieve_sizer/spiral_fitted.py.")
    parser.add_argument("--output", default=str(Path(__file__).with_name("spiral_fitted.py")))
    parser.add_argument("--em", default=str(EM_FOLDER))
    parser.add_argument("--table", action="store_true", help="print the comparison with the solver and fit nothing")
    args = parser.parse_args(argv)

    if args.table:
        results = [result for result in em_results.read_all(args.em) if not result.name.endswith("_fine")]
        print("\n".join(table(results)))
        return 0

    ring, ring_worst, ring_count = fit_ring()
    model.fitted.CLOSED_FORM = ring
    skin = fit_skin()
    model.fitted.SKIN_POLES, model.fitted.SKIN_RESIDUES, model.fitted.SKIN_SERIES = skin[:3]

    results = [result for result in em_results.read_all(args.em) if not result.name.endswith("_fine")]
    values, names = fit_solver(results)
    write(args.output, ring, ring_worst, ring_count, skin, values, names)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
