import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.constants import mu_0
from scipy.optimize import OptimizeResult

from layout import spiral as generator
from sieve_sizer import em_results
from sieve_sizer import spiral as model
from sieve_sizer import spiral_fit
from sieve_sizer.spiral import (
    Spiral,
    coupling,
    coupling_spacing,
    elements,
    external_inductance,
    impedance,
    inductance,
    inductance_and_q,
    ladder_impedance,
    partial_inductance,
    ring_inductance,
    self_resonance,
    series_impedance,
    slab_impedance,
    solve_diameter,
    winding_path,
)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "spiral.lib"
FITTED = ROOT / "sieve_sizer" / "spiral_fitted.py"
EM = ROOT / "models" / "em"
TYPICAL = {"rsh_tm2": 0.011, "rsh_tm1": 0.018}
WORST = {"rsh_tm2": 0.0145, "rsh_tm1": 0.021}
BEST = {"rsh_tm2": 0.0075, "rsh_tm1": 0.015}
SPIRALS = {
    1: Spiral(14e-6, 2.1e-6, 70.71e-6, 1),
    2: Spiral(10e-6, 2.1e-6, 62.87e-6, 2),
    3: Spiral(8e-6, 2.1e-6, 50.8e-6, 3),
}
BRANCH_FREQUENCIES = (1e9, 5e9, 20e9, 60e9, 110e9)


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def run_ngspice(folder, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "deck.cir"
    deck.write_text(body)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)


def parse_figures(result, names):
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"error|warning", output, re.IGNORECASE):
        raise RuntimeError(f"ngspice failed: {output[-2000:]}")
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.MULTILINE))
    missing = [name for name in names if name not in figures]
    if missing:
        raise RuntimeError(f"ngspice printed no {', '.join(missing)}")
    values = {name: float(figures[name]) for name in names}
    if not all(math.isfinite(value) for value in values.values()):
        raise RuntimeError(f"ngspice printed a value that is not finite: {values}")
    return values


def spice_branch(folder, spiral, corner, temp, library=LIBRARY):
    """R and L of the library's series branch, driven at la with lb held at 0 V, current read from lb's source."""
    lines = [
        "spiral series branch",
        f".include {library}",
        f".param rsh_tm2={corner['rsh_tm2']} rsh_tm1={corner['rsh_tm1']}",
        f".temp {temp}",
        "vin la 0 dc 1 ac 1",
        "vlb lb 0 dc 0",
        f"xb la lb inductor2_branch w={spiral.w!r} s={spiral.s!r} d={spiral.d!r} nr_r={spiral.turns}",
        ".control",
        "set num_threads=1",
    ]
    for index, frequency in enumerate(BRANCH_FREQUENCIES):
        lines += [
            f"ac lin 1 {frequency!r} {frequency!r}",
            "let z = 1/i(vlb)",
            "let r = real(z)",
            f"let l = imag(z)/(2*pi*{frequency!r})",
            f'echo "r{index} = $&r"',
            f'echo "l{index} = $&l"',
        ]
    lines += ["op", "let rdc = 1/i(vlb)", 'echo "rdc = $&rdc"', ".endc", ".end"]
    result = run_ngspice(folder, "\n".join(lines) + "\n")
    names = [f"{kind}{index}" for index in range(len(BRANCH_FREQUENCIES)) for kind in "rl"] + ["rdc"]
    figures = parse_figures(result, names)
    return (np.array([figures[f"r{index}"] for index in range(len(BRANCH_FREQUENCIES))]),
            np.array([figures[f"l{index}"] for index in range(len(BRANCH_FREQUENCIES))]),
            figures["rdc"])


def spice_impedance(folder, spiral, corner, temp, library=LIBRARY, straps=""):
    result = run_ngspice(folder, f"""spiral impedance at 20 GHz
.include {library}
.param rsh_tm2={corner['rsh_tm2']} rsh_tm1={corner['rsh_tm1']}
.temp {temp}
iin 0 la dc 0 ac 1
xl1 la 0 0 inductor2 w={spiral.w!r} s={spiral.s!r} d={spiral.d!r} nr_r={spiral.turns} {straps}
.control
set num_threads=1
ac lin 1 20e9 20e9
let zr = real(v(la))
let zi = imag(v(la))
echo "zr = $&zr"
echo "zi = $&zi"
.endc
.end
""")
    values = parse_figures(result, ["zr", "zi"])
    return complex(values["zr"], values["zi"])


# geometry


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_lengths_follow_the_drawn_path(turns):
    spiral = SPIRALS[turns]
    points, layers = winding_path(spiral)
    lengths = np.hypot(*np.diff(points, axis=0).T)
    tm2 = sum(length for length, layer in zip(lengths, layers) if layer == "tm2")
    tm1 = sum(length for length, layer in zip(lengths, layers) if layer == "tm1")
    assert spiral.tm2_length == pytest.approx(tm2, rel=1e-9)
    # the underpass also runs half a landing under each turn end
    assert spiral.tm1_length == pytest.approx(tm1 + (turns - 1) * spiral.w, rel=1e-9, abs=1e-15)
    assert layers.count("tm1") == turns - 1


@pytest.mark.parametrize("turns", [1, 2, 3])
def test_path_runs_from_port_to_port_at_the_ind_edge(turns):
    spiral = SPIRALS[turns]
    points, _ = winding_path(spiral)
    x = (spiral.s + spiral.w) / 2
    y = -(spiral.outer_diameter / 2 + model.IND_MARGIN)
    assert points[0] == pytest.approx([-x, y], abs=1e-12)
    assert points[-1] == pytest.approx([x, y], abs=1e-12)


def test_ind_margin_is_the_generators():
    assert model.IND_MARGIN == pytest.approx(generator.IND_MARGIN * 1e-9, rel=1e-12)


def test_two_turn_lengths_by_hand():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 2)
    assert spiral.outer_diameter == pytest.approx(104.2e-6, rel=1e-12)
    rings = 8 * math.tan(math.pi / 8) * (94.2e-6 + 70e-6)
    leads = 2 * (20e-6 + 5e-6)
    crossing = (2 - math.sqrt(2)) * 12.1e-6
    assert spiral.tm2_length == pytest.approx(rings - 12.1e-6 + leads - crossing, rel=1e-12)
    assert spiral.tm1_length == pytest.approx(math.sqrt(2) * 12.1e-6 + 10e-6, rel=1e-12)


# inductance


@pytest.mark.parametrize("w, d", [(10e-6, 100e-6), (14e-6, 70.71e-6), (6e-6, 200e-6)])
def test_one_turn_partial_inductance_near_the_loop_formula(w, d):
    spiral = Spiral(w, 2.1e-6, d, 1)
    winding = partial_inductance(spiral) - model._lead_inductance(w, 2.1e-6)

    # circle of the octagon's area, mu0 R (ln(8 R / a) - 2) with the strip's geometric mean distance
    apothem = spiral.outer_diameter / 2 - w / 2
    radius = apothem * math.sqrt(8 * math.tan(math.pi / 8) / math.pi)
    loop = mu_0 * radius * (math.log(8 * radius / (0.2235 * (w + 3e-6))) - 2)
    assert within(winding, loop, 0.08)
    assert not within(2 * winding, loop, 0.08)
    assert not within(winding, 2 * loop, 0.08)


def test_lead_pair_by_hand():
    # two 25 um bars 12.1 um apart: 2 (L_self - M), each from the parallel-filament closed form,
    # with the centre distance where the model takes the two strips' geometric mean distance
    length, pitch, own = 25e-6, 12.1e-6, 0.2235 * 13e-6

    def bar(distance):
        return mu_0 / (2 * math.pi) * (length * math.asinh(length / distance)
                                       - math.sqrt(length ** 2 + distance ** 2) + distance)

    hand = 2 * (bar(own) - bar(pitch))
    assert within(model._lead_inductance(10e-6, 2.1e-6), hand, 0.05)
    assert not within(model._lead_inductance(10e-6, 2.1e-6), 2 * hand, 0.05)


@pytest.mark.parametrize("w, s, d, turns", [
    (14e-6, 2.1e-6, 70.71e-6, 1), (10e-6, 2.1e-6, 52.3e-6, 1), (5e-6, 2.5e-6, 130e-6, 1),
    (10e-6, 2.1e-6, 62.87e-6, 2), (6e-6, 2.1e-6, 42.3e-6, 2), (12e-6, 3e-6, 160e-6, 2),
    (8e-6, 2.1e-6, 50.8e-6, 3), (5e-6, 2.5e-6, 90e-6, 3),
])
def test_closed_form_near_partial_sum(w, s, d, turns):
    spiral = Spiral(w, s, d, turns)
    assert within(ring_inductance(spiral), partial_inductance(spiral), 0.015)


def test_closed_form_refuses_too_many_turns():
    with pytest.raises(ValueError, match="up to 3 turns"):
        ring_inductance(Spiral(5e-6, 2.1e-6, 100e-6, 4))


def test_design_inductance_is_the_series_branch_at_1_ghz_and_tt():
    for spiral in SPIRALS.values():
        z = series_impedance(spiral, 1e9, temp=27, **TYPICAL)
        assert inductance(spiral) == pytest.approx(z.imag / (2 * math.pi * 1e9), rel=1e-12)
        hot = series_impedance(spiral, 1e9, temp=85, **WORST)
        assert abs(inductance(spiral) * 2 * math.pi * 1e9 / hot.imag - 1) > 1e-3


# skin expression and ladder


def test_slab_impedance_limits():
    low = slab_impedance(1e-4)
    assert low.real == pytest.approx(1.0, abs=1e-6)
    assert low.imag == pytest.approx(2e-4 / 3, rel=1e-3)
    high = slab_impedance(400.0)
    assert high.real == pytest.approx(20.0, rel=1e-6)
    assert high.imag == pytest.approx(20.0, rel=1e-6)


@pytest.mark.parametrize("corner, temp", [(TYPICAL, 27), (WORST, 85), (BEST, -40)], ids=["tt", "wcs_85", "bcs_m40"])
@pytest.mark.parametrize("turns", [1, 2, 3])
def test_ladder_follows_the_expression_from_01_to_110_ghz(corner, temp, turns):
    spiral = SPIRALS[turns]
    frequency = np.geomspace(0.1e9, 110e9, 60)
    exact = series_impedance(spiral, frequency, temp=temp, **corner)
    ladder = ladder_impedance(spiral, frequency, temp=temp, **corner)
    assert np.all(np.abs(ladder.real / exact.real - 1) <= 0.05)
    assert np.all(np.abs(ladder.imag / exact.imag - 1) <= 0.05)


@pytest.fixture(scope="module")
def committed_branch(tmp_path_factory):
    """spice_branch on the committed library, each spiral, corner and temperature run once for the module."""
    runs = {}

    def run(turns, corner, temp):
        key = (turns, tuple(sorted(corner.items())), temp)
        if key not in runs:
            runs[key] = spice_branch(tmp_path_factory.mktemp("branch"), SPIRALS[turns], corner, temp)
        return runs[key]

    return run


def compare_branch(spiral, corner, temp, resistance, inductance_):
    exact = series_impedance(spiral, np.array(BRANCH_FREQUENCIES), temp=temp, **corner)
    omega = 2 * np.pi * np.array(BRANCH_FREQUENCIES)
    if np.any(np.abs(resistance / exact.real - 1) > 0.05) or np.any(np.abs(inductance_ * omega / exact.imag - 1) > 0.05):
        raise RuntimeError(f"branch R {resistance} and L {inductance_} against {exact.real} and {exact.imag / omega}")


def check_branch(folder, spiral, corner, temp, library=LIBRARY):
    """Raise unless ngspice runs the branch cleanly and meets the Python R(f) and L(f) within 5%."""
    resistance, inductance_, _ = spice_branch(folder, spiral, corner, temp, library)
    compare_branch(spiral, corner, temp, resistance, inductance_)


@pytest.mark.parametrize("corner, temp", [(TYPICAL, 27), (WORST, 85)], ids=["tt", "wcs_85"])
@pytest.mark.parametrize("turns", [1, 2, 3])
def test_ngspice_branch_follows_python(committed_branch, corner, temp, turns):
    resistance, inductance_, _ = committed_branch(turns, corner, temp)
    compare_branch(SPIRALS[turns], corner, temp, resistance, inductance_)


@pytest.mark.parametrize("corner, temp", [(TYPICAL, 27), (WORST, 85)], ids=["tt", "wcs_85"])
def test_ngspice_resistance_rises_from_5_to_20_to_60_ghz(committed_branch, corner, temp):
    resistance, _, _ = committed_branch(2, corner, temp)
    at = dict(zip(BRANCH_FREQUENCIES, resistance))
    assert at[5e9] < at[20e9] < at[60e9]


@pytest.mark.parametrize("turns", [1, 3])
def test_ngspice_dc_resistance_by_hand(committed_branch, turns):
    spiral = SPIRALS[turns]
    _, _, rdc = committed_branch(turns, TYPICAL, 27)
    points, layers = winding_path(spiral)
    lengths = np.hypot(*np.diff(points, axis=0).T)
    tm2 = sum(length for length, layer in zip(lengths, layers) if layer == "tm2")
    tm1 = sum(length for length, layer in zip(lengths, layers) if layer == "tm1") + (turns - 1) * spiral.w
    hand = (0.011 * tm2 + 0.018 * tm1) / spiral.w
    assert within(rdc, hand, 0.01)


@pytest.mark.parametrize("garble", ["abc*", "*", "2.1x*"], ids=["undefined_name", "stray_operator", "unit_letter"])
def test_ngspice_garbled_ladder_parameter_fails(tmp_path, garble):
    text = LIBRARY.read_text()
    garbled, count = re.subn(r"^\.param r_tm2_1=\{", f".param r_tm2_1={{{garble}", text, count=1, flags=re.MULTILINE)
    assert count == 1
    library = tmp_path / "garbled.lib"
    library.write_text(garbled)
    with pytest.raises(RuntimeError):
        check_branch(tmp_path, SPIRALS[2], TYPICAL, 27, library=library)


def test_ngspice_fails_without_corner_parameter(tmp_path):
    result = run_ngspice(tmp_path, f"""spiral without rsh_tm2
.include {LIBRARY}
.param rsh_tm1=0.018
iin 0 la dc 0 ac 1
xl1 la 0 0 inductor2 w=10u s=2.1u d=60u nr_r=2
.control
set num_threads=1
ac lin 1 20e9 20e9
print real(v(la)) imag(v(la))
.endc
.end
""")
    output = result.stdout + result.stderr
    assert result.returncode != 0 or re.search(r"error", output, re.IGNORECASE)
    assert "rsh_tm2" in output


@pytest.mark.parametrize("turns", [1, 2, 3])
@pytest.mark.parametrize("corner, temp", [(TYPICAL, 27), (WORST, 85)], ids=["typical_27", "wcs_85"])
def test_ngspice_pi_model_matches_python(tmp_path, turns, corner, temp):
    spiral = SPIRALS[turns]
    z = spice_impedance(tmp_path, spiral, corner, temp)
    omega = 2 * math.pi * 20e9
    expected_l, expected_q = inductance_and_q(spiral, 20e9, corner["rsh_tm2"], corner["rsh_tm1"], temp)
    assert within(z.imag / omega, expected_l, 0.005)
    assert within(z.imag / z.real, expected_q, 0.005)


def test_ngspice_loss_rises_with_temperature(tmp_path):
    spiral = SPIRALS[2]
    (tmp_path / "cold").mkdir()
    (tmp_path / "hot").mkdir()
    cold = spice_impedance(tmp_path / "cold", spiral, TYPICAL, 27)
    hot = spice_impedance(tmp_path / "hot", spiral, TYPICAL, 85)
    python_ratio = (impedance(spiral, 20e9, temp=85, **TYPICAL).real
                    / impedance(spiral, 20e9, temp=27, **TYPICAL).real)
    assert hot.real > cold.real
    assert hot.real / cold.real == pytest.approx(python_ratio, rel=1e-3)


# library and fitted coefficients


def test_library_is_current():
    assert LIBRARY.read_text() == "\n".join(model._library_lines()) + "\n"
    lines = LIBRARY.read_text().splitlines()
    assert lines[0].startswith("*") and "sieve_sizer/spiral.py" in lines[0]
    for name, ports in (("inductor2_branch", "la lb"), ("inductor2", "la lb sub")):
        extra = " strap=0" if name == "inductor2_branch" else " strap_la=0 strap_lb=0"
        start = lines.index(f".subckt {name} {ports} w=10u s=2.1u d=60u nr_r=1{extra}")
        end = lines.index(f".ends {name}")
        assert start < end


STRAPLESS = [(" strap=0", ""), ("{l_ext+strap}", "{l_ext}"), (" strap_la=0 strap_lb=0", ""),
             (" strap={strap_la+strap_lb}", "")]


def test_straps_at_zero_leave_the_spiral_as_it_was_without_them(tmp_path):
    text = LIBRARY.read_text()
    for old, new in STRAPLESS:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    assert "strap" not in text
    strapless = tmp_path / "strapless.lib"
    strapless.write_text(text)
    for turns, spiral in SPIRALS.items():
        folders = [tmp_path / f"{turns}_{name}" for name in ("now", "before")]
        for folder in folders:
            folder.mkdir()
        now = spice_impedance(folders[0], spiral, TYPICAL, 27, straps="strap_la=0 strap_lb=0")
        before = spice_impedance(folders[1], spiral, TYPICAL, 27, library=strapless)
        assert now == before


def test_straps_lengthen_the_series_branch(tmp_path):
    spiral = SPIRALS[1]
    for name in ("plain", "strapped"):
        (tmp_path / name).mkdir()
    plain = spice_impedance(tmp_path / "plain", spiral, TYPICAL, 27)
    strapped = spice_impedance(tmp_path / "strapped", spiral, TYPICAL, 27, straps="strap_la=30p strap_lb=20p")
    # the shunt capacitances take a few percent at 20 GHz, so the step is held to 10%
    assert (strapped - plain).imag == pytest.approx(2 * math.pi * 20e9 * 50e-12, rel=0.1)
    assert (strapped - plain).imag > 0


def test_fitted_coefficients_say_how_they_were_made():
    text = FITTED.read_text()
    assert text.splitlines()[0].startswith("# generated by sieve_sizer/spiral_fit.py")
    fitted_on = re.search(r"^# fitted to the solver runs (.+?) \(models/em\)", text, re.MULTILINE)
    assert fitted_on, "the solver calibration names no runs"
    names = [name.strip() for name in fitted_on.group(1).split(",")]
    assert spiral_fit.KEPT_OUT not in names
    assert (EM / f"{spiral_fit.KEPT_OUT}.csv").is_file()
    assert all((EM / f"{name}.csv").is_file() for name in names)


def test_solver_coefficients_come_from_the_committed_runs():
    results = [result for result in em_results.read_all(EM) if not result.name.endswith("_fine")]
    values, names = spiral_fit.fit_solver(results)
    assert spiral_fit.KEPT_OUT not in names
    for name, value in zip(spiral_fit.SOLVER_COEFFICIENTS, values):
        assert getattr(model.fitted, name) == pytest.approx(value, rel=1e-6), name


# fits


COMMITTED_SKIN = (model.fitted.SKIN_POLES, model.fitted.SKIN_RESIDUES, model.fitted.SKIN_SERIES)


def skin_errors(points, poles, residues, series):
    x = np.geomspace(*spiral_fit.SKIN_RANGE, points)
    exact = slab_impedance(x)
    ladder = spiral_fit.skin_ladder(x, poles, residues, series)
    return np.concatenate([ladder.real / exact.real - 1, ladder.imag / exact.imag - 1])


def test_committed_skin_ladder_meets_its_stated_error():
    stated = re.search(r"^# Foster ladder .*; worst error ([0-9.]+)%$", FITTED.read_text(), re.MULTILINE)
    assert stated, "spiral_fitted.py states no error for the skin ladder"
    assert f"{100 * np.abs(skin_errors(500, *COMMITTED_SKIN)).max():.2f}" == stated.group(1)


def test_committed_skin_ladder_meets_the_slab_between_fit_points():
    assert np.abs(skin_errors(5000, *COMMITTED_SKIN)).max() <= spiral_fit.SKIN_ACCURACY


def test_skin_ladder_is_the_librarys_tm2_sections():
    spiral = SPIRALS[2]
    frequency = np.array([0.1e9, 5e9, 20e9, 110e9])
    resistance, skin = model._conductors(spiral, temp=27, **TYPICAL)["tm2"]
    x = model._proximity(spiral.w, spiral.turns) * frequency / skin
    sections = elements(spiral, temp=27, **TYPICAL)["sections"][:len(COMMITTED_SKIN[0])]
    omega = 2 * np.pi * frequency
    library = sum(r * 1j * omega * l / (r + 1j * omega * l) for r, l in sections)
    ladder = resistance * (spiral_fit.skin_ladder(x, *COMMITTED_SKIN) - 1 - 1j * x * COMMITTED_SKIN[2])
    assert library == pytest.approx(ladder, rel=1e-12)


def test_skin_fit_reaches_the_stated_accuracy():
    poles, residues, series, worst = spiral_fit.fit_skin()
    assert worst <= spiral_fit.SKIN_ACCURACY
    assert np.abs(skin_errors(500, poles, residues, series)).max() == pytest.approx(worst, rel=1e-9)
    assert np.abs(skin_errors(5000, poles, residues, series)).max() <= spiral_fit.SKIN_ACCURACY
    low, high = spiral_fit.SKIN_POLE_BOUNDS
    assert all(low <= pole <= high for pole in poles)
    assert list(poles) == sorted(poles)
    assert min(residues) >= 0 and series >= 0


def test_skin_fit_stopped_short_fails(monkeypatch):
    monkeypatch.setattr(spiral_fit, "EVALUATIONS", 3)
    with pytest.raises(spiral_fit.FitError, match="the skin fit did not converge"):
        spiral_fit.fit_skin()


def test_skin_fit_just_short_of_its_accuracy_fails(monkeypatch):
    # the fit reaches 0.5696%
    monkeypatch.setattr(spiral_fit, "SKIN_ACCURACY", 0.00569)
    with pytest.raises(spiral_fit.FitError, match=r"the skin fit reaches a worst error of 0\.5\d\d%, above 0\.569%"):
        spiral_fit.fit_skin()


def test_skin_fit_with_a_start_outside_its_bounds_fails(monkeypatch):
    monkeypatch.setattr(spiral_fit, "SKIN_STARTS", ((0.3, 300.0), (1e-5, 10.0)))
    with pytest.raises(spiral_fit.FitError, match="the skin fit failed"):
        spiral_fit.fit_skin()


RING_SAMPLE = list(spiral_fit.grid())[::24]


@pytest.fixture(scope="module")
def ring_sample_fit():
    return spiral_fit.fit_ring(RING_SAMPLE)


def test_ring_fit_on_a_sample_of_its_grid(ring_sample_fit):
    values, worst, count = ring_sample_fit
    assert count == len(RING_SAMPLE) == 12
    assert worst <= spiral_fit.RING_ACCURACY
    assert all(spiral_fit.RING_BOUNDS[0] <= value <= spiral_fit.RING_BOUNDS[1] for value in values)
    model.fitted.CLOSED_FORM, saved = values, model.fitted.CLOSED_FORM
    try:
        errors = [ring_inductance(spiral) / partial_inductance(spiral) - 1 for spiral in RING_SAMPLE]
    finally:
        model.fitted.CLOSED_FORM = saved
    assert max(abs(error) for error in errors) == pytest.approx(worst, rel=1e-9)


def test_ring_fit_stopped_short_fails(monkeypatch):
    monkeypatch.setattr(spiral_fit, "EVALUATIONS", 1)
    with pytest.raises(spiral_fit.FitError, match="the ring fit did not converge"):
        spiral_fit.fit_ring(list(spiral_fit.grid())[:8])


def test_ring_fit_just_short_of_its_accuracy_fails(monkeypatch, ring_sample_fit):
    monkeypatch.setattr(spiral_fit, "RING_ACCURACY", ring_sample_fit[1] * (1 - 1e-6))
    with pytest.raises(spiral_fit.FitError, match="the ring fit reaches"):
        spiral_fit.fit_ring(RING_SAMPLE)


def test_ring_fit_without_geometries_fails():
    with pytest.raises(spiral_fit.FitError, match="the ring fit has no geometries"):
        spiral_fit.fit_ring([])


def test_solver_fit_stopped_short_fails(monkeypatch):
    results = [result for result in em_results.read_all(EM) if not result.name.endswith("_fine")]
    monkeypatch.setattr(spiral_fit, "EVALUATIONS", 1)
    with pytest.raises(spiral_fit.FitError, match="the solver fit did not converge"):
        spiral_fit.fit_solver(results)


@pytest.mark.parametrize("names", [(), (spiral_fit.KEPT_OUT,)], ids=["none", "kept_out_only"])
def test_solver_fit_without_runs_fails(names):
    results = [em_results.read(EM / f"{name}.csv") for name in names]
    with pytest.raises(spiral_fit.FitError, match="the solver fit has no solver runs"):
        spiral_fit.fit_solver(results)


def test_fits_leave_the_committed_coefficients_in_place(monkeypatch):
    before = {name: getattr(model.fitted, name) for name in ("CLOSED_FORM", *spiral_fit.SOLVER_COEFFICIENTS)}
    results = [result for result in em_results.read_all(EM) if not result.name.endswith("_fine")]
    monkeypatch.setattr(spiral_fit, "EVALUATIONS", 1)
    for fit, argument in ((spiral_fit.fit_ring, list(spiral_fit.grid())[:2]), (spiral_fit.fit_solver, results)):
        with pytest.raises(spiral_fit.FitError):
            fit(argument)
    assert {name: getattr(model.fitted, name) for name in before} == before


def outcome(status=2, x=(1.0, 2.0), fun=(0.001, -0.002)):
    return OptimizeResult(status=status, x=np.array(x), fun=np.array(fun), message="stopped")


def test_converged_result_passes():
    result = outcome()
    assert spiral_fit.converged("test", result) is result


@pytest.mark.parametrize("fields", [
    {"status": 0}, {"status": -1}, {"x": (1.0, float("nan"))}, {"fun": (float("inf"), 0.0)},
], ids=["evaluations_spent", "improper_input", "nan_value", "infinite_error"])
def test_unconverged_result_fails(fields):
    with pytest.raises(spiral_fit.FitError, match="the test fit did not converge: stopped"):
        spiral_fit.converged("test", outcome(**fields))


@pytest.mark.parametrize("residuals", [(0.004, -0.006, 0.001), (0.001, 0.004, -0.006), (0.006, 0.001, -0.004)],
                         ids=["middle", "last", "first"])
def test_worst_error_is_the_largest_magnitude_in_any_order(residuals):
    assert spiral_fit.worst_error("test", residuals, 0.006) == 0.006
    with pytest.raises(spiral_fit.FitError, match="the test fit reaches a worst error of 0.600%"):
        spiral_fit.worst_error("test", residuals, 0.005999)


@pytest.mark.parametrize("residuals", [(), (0.001, float("nan")), (float("inf"),)], ids=["empty", "nan", "infinite"])
def test_worst_error_refuses_garbled_residuals(residuals):
    with pytest.raises(spiral_fit.FitError, match="no finite errors"):
        spiral_fit.worst_error("test", residuals, 0.006)


def test_least_worst_picks_the_smaller_in_either_order():
    better, worse = (0.004, "better"), (0.005, "worse")
    assert spiral_fit.least_worst("test", [better, worse]) is better
    assert spiral_fit.least_worst("test", [worse, better]) is better


def test_least_worst_without_candidates_fails():
    with pytest.raises(spiral_fit.FitError, match="the test fit has no candidates"):
        spiral_fit.least_worst("test", [])


# against the field solver


def solver_points():
    points = []
    for path in sorted(EM.glob("*.csv")):
        if path.stem.endswith("_fine"):
            continue
        result = em_results.read(path)
        keep = em_results.compared(result)
        for frequency in result.frequency[keep]:
            points.append((path.stem, float(frequency)))
    return points


# points of the solver that the model misses, each a listed miss with its figures
MISSES = {
    ("one_turn_100", 40e9): "Q 11.32 against the solver's 13.93 (-18.7%)",
    ("one_turn_150", 40e9): "Q 11.62 against the solver's 13.73 (-15.4%)",
    ("one_turn_300", 5e9): "Q 9.24 against the solver's 7.47 (+23.8%), spiral kept out of the fit",
    ("one_turn_300", 40e9): "L 304.9 pH against the solver's 328.4 (-7.1%), spiral kept out of the fit",
    ("one_turn_50", 5e9): "L 46.0 pH against the solver's 43.4 (+6.1%)",
    ("one_turn_50", 10e9): "Q 5.95 against the solver's 7.63 (-22.1%)",
    ("one_turn_50", 20e9): "Q 7.65 against the solver's 9.38 (-18.4%)",
    ("one_turn_50", 30e9): "Q 8.89 against the solver's 10.61 (-16.3%)",
    ("one_turn_50", 40e9): "Q 9.78 against the solver's 11.72 (-16.6%)",
    ("one_turn_500", 5e9): "L 553.2 pH against the solver's 518.6 (+6.7%), Q 9.76 against the solver's 7.35 (+32.8%)",
    ("one_turn_500", 10e9): "L 543.3 pH against the solver's 509.1 (+6.7%), Q 10.95 against the solver's 9.32 (+17.5%)",
    ("one_turn_500", 40e9): "L 598.2 pH against the solver's 698.7 (-14.4%), Q 8.01 against the solver's 6.59 (+21.6%)",
    ("one_turn_600", 5e9): "L 649.0 pH against the solver's 599.2 (+8.3%), Q 10.95 against the solver's 7.48 (+46.5%)",
    ("one_turn_600", 40e9): "L 795.1 pH against the solver's 938.1 (-15.2%), Q 6.97 against the solver's 4.34 (+60.7%)",
    ("one_turn_70", 10e9): "Q 7.30 against the solver's 8.67 (-15.8%)",
    ("three_turn_900", 5e9): "L 844.0 pH against the solver's 801.2 (+5.3%), Q 7.14 against the solver's 5.78 (+23.5%)",
    ("three_turn_900", 30e9): "Q 4.07 against the solver's 4.80 (-15.3%)",
    ("two_turn_300", 5e9): "Q 5.78 against the solver's 4.45 (+29.8%)",
    ("two_turn_300", 40e9): "Q 8.92 against the solver's 10.73 (-16.9%)",
    ("two_turn_500", 5e9): "Q 7.75 against the solver's 6.56 (+18.1%)",
    ("two_turn_500", 30e9): "Q 8.97 against the solver's 10.65 (-15.8%)",
    ("two_turn_500", 40e9): "Q 6.92 against the solver's 8.91 (-22.3%)",
    ("two_turn_700", 30e9): "Q 7.30 against the solver's 9.03 (-19.1%)",
    ("two_turn_700", 40e9): "L 1459.2 pH against the solver's 1594.3 (-8.5%), Q 4.17 against the solver's 5.19 (-19.7%)",
}


def solver_case(name, frequency):
    marks = []
    if (name, frequency) in MISSES:
        marks.append(pytest.mark.xfail(strict=True, reason=f"listed miss: {MISSES[(name, frequency)]}"))
    return pytest.param(name, frequency, marks=marks, id=f"{name}-{frequency / 1e9:g}GHz")


def test_every_solver_run_is_compared():
    names = {name for name, _ in solver_points()}
    assert len(names) >= 5, names
    assert spiral_fit.KEPT_OUT in names


@pytest.mark.parametrize("name, frequency", [solver_case(*point) for point in solver_points()])
def test_model_against_the_field_solver(name, frequency):
    result = em_results.read(EM / f"{name}.csv")
    index = int(np.argmin(np.abs(result.frequency - frequency)))
    spiral = Spiral(result.w, result.s, result.d, result.turns)
    inductance_, quality = inductance_and_q(spiral, frequency, port="floating", temp=27, **TYPICAL)
    assert within(float(inductance_), result.inductance[index], 0.05), (inductance_, result.inductance[index])
    assert within(float(quality), result.quality[index], 0.15), (quality, result.quality[index])


def write_csv(path, body, geometry="# spiral test: w=10 um, s=2.1 um, d=62.87 um, nr_r=2"):
    path.write_text("# generated by layout/em.py (make em), do not edit\n" + geometry + "\n" + body)
    return path


GOOD = "freq_ghz,l_ph,r_ohm,q\n5,440,2.0,6.9115\n20,460,5.0,11.561\n"


def test_solver_file_reads(tmp_path):
    result = em_results.read(write_csv(tmp_path / "good.csv", GOOD))
    assert result.turns == 2 and result.w == pytest.approx(10e-6)
    assert result.frequency == pytest.approx([5e9, 20e9])
    assert result.inductance == pytest.approx([440e-12, 460e-12])


@pytest.mark.parametrize("body, message", [
    ("freq_ghz,l_ph,r_ohm,q\n5,440,2.0,6.9115\n20,46O,5.0,11.561\n", "not a number"),
    ("freq_ghz,l_ph,r_ohm,q\n5,440,2.0,6.9115\n20,460,5.0\n", "3 fields"),
    ("freq_ghz,l_ph,q\n5,440,6.9115\n", "lacks r_ohm"),
    ("freq_ghz,l_ph,r_ohm,q\n5,440,2.0,6.9115\n20,nan,5.0,11.561\n", "not finite"),
    ("freq_ghz,l_ph,r_ohm,q\n5,440,2.0,13.8\n", "q disagrees"),
    ("freq_ghz,l_ph,r_ohm,q\n20,460,5.0,11.561\n5,440,2.0,6.9115\n", "rising"),
    ("freq_ghz,l_ph,r_ohm,q\n", "no data rows"),
])
def test_garbled_solver_file_fails(tmp_path, body, message):
    with pytest.raises(ValueError, match=message):
        em_results.read(write_csv(tmp_path / "bad.csv", body))


@pytest.mark.parametrize("geometry, message", [
    ("# spiral test: w=10 um, s=2.1 um, d=62.87 um", "nr_r"),
    ("# spiral test: w=10 um, s=2.1 um, d=62.87 mm, nr_r=2", "not a length"),
    ("# spiral test: w=10 um, s=2.1 um, d=62.87 um, nr_r=2, x=3", "not one of"),
    ("# nothing here", "no geometry"),
])
def test_solver_file_with_garbled_geometry_fails(tmp_path, geometry, message):
    with pytest.raises(ValueError, match=message):
        em_results.read(write_csv(tmp_path / "bad.csv", GOOD, geometry))


def test_missing_solver_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        em_results.read(tmp_path / "absent.csv")


@pytest.mark.parametrize("high, dropped, expected", [
    (1400, "60", [5e9, 20e9, 30e9]),
    (800, "60", [5e9, 20e9, 30e9, 40e9]),
    (800, "45, 60", [5e9, 20e9, 30e9]),
])
def test_compared_points_stop_below_the_resonance(tmp_path, high, dropped, expected):
    # 40 GHz at 1400 pH against a least 480 pH puts the resonance near 49 GHz, at 800 pH near 63 GHz
    rows = ((1, 500, 1.0), (5, 480, 2.0), (20, 520, 5.0), (30, 700, 9.0), (40, high, 20.0))
    body = f"# dropped {dropped} GHz: above the first self-resonance\n" + "freq_ghz,l_ph,r_ohm,q\n" + "".join(
        f"{f},{l},{r},{2 * math.pi * f * 1e9 * l * 1e-12 / r:.6f}\n" for f, l, r in rows)
    result = em_results.read(write_csv(tmp_path / "near.csv", body))
    assert result.frequency[em_results.compared(result)] == pytest.approx(expected)


def test_no_resonance_without_dropped_rows(tmp_path):
    result = em_results.read(write_csv(tmp_path / "good.csv", GOOD))
    assert em_results.resonance(result) is None


# garbled inputs


@pytest.mark.parametrize("name", ["rsh_tm2", "rsh_tm1", "temp"])
@pytest.mark.parametrize("value", [None, float("nan"), float("inf"), "0.011", True])
def test_elements_refuse_garbled_values(name, value):
    arguments = dict(TYPICAL, temp=27)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        elements(SPIRALS[2], **arguments)


@pytest.mark.parametrize("name", ["rsh_tm2", "rsh_tm1"])
@pytest.mark.parametrize("value", [-0.011, 0.0])
def test_elements_refuse_sheet_resistance_at_or_below_zero(name, value):
    arguments = dict(TYPICAL, temp=27)
    arguments[name] = value
    with pytest.raises(ValueError, match=name):
        elements(SPIRALS[2], **arguments)


def test_elements_take_cold_corner_and_refuse_below_absolute_zero():
    assert elements(SPIRALS[2], temp=-40, **TYPICAL)["rs"] > 0
    with pytest.raises(ValueError, match="temp"):
        elements(SPIRALS[2], temp=-274, **TYPICAL)


def test_ring_distance_follows_the_generator():
    drawn = generator.IND_MARGIN + generator.RING_GAP + generator.RING_WIDTH / 2
    assert model.RING_DISTANCE == pytest.approx(drawn * 1e-9, rel=1e-12)


@pytest.mark.parametrize("pair", [(22e-6, 205e-6), (205e-6, 22e-6)], ids=["small_first", "large_first"])
def test_ring_loss_share_grows_as_the_winding_fills_the_ring(pair):
    spirals = [Spiral(8e-6, 2.1e-6, d, 1) for d in pair]
    shares = [elements(spiral, temp=27, **TYPICAL)["sections"][-1][1] / model.ring_inductance(spiral)
              for spiral in spirals]
    for spiral, share in zip(spirals, shares):
        half = spiral.outer_diameter / 2
        assert share == pytest.approx(model.fitted.RING_LOSS * (half / (half + 26.5e-6)) ** 3, rel=1e-12)
    larger = int(pair[1] > pair[0])
    assert shares[larger] > shares[1 - larger] > 0
    assert max(shares) < model.fitted.RING_LOSS


def test_resistance_follows_each_layers_temperature_coefficient():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 3)
    cold = elements(spiral, temp=27, **TYPICAL)["rs"]
    hot = elements(spiral, temp=85, **TYPICAL)["rs"]
    part_tm2 = 0.011 * spiral.tm2_length / spiral.w
    part_tm1 = 0.018 * spiral.tm1_length / spiral.w
    assert cold == pytest.approx(part_tm2 + part_tm1, rel=1e-12)
    weighted = (part_tm2 * (1 + 58 * 3800e-6) + part_tm1 * (1 + 58 * 3700e-6)) / (part_tm2 + part_tm1)
    assert hot / cold == pytest.approx(weighted, rel=1e-12)


@pytest.mark.parametrize("fields, name", [
    ((10e-6, 2.1e-6, 60e-6, 0), "turns"),
    ((10e-6, 2.1e-6, 60e-6, 1.5), "turns"),
    ((10e-6, 2.1e-6, 60e-6, 2.0), "turns"),
    ((10e-6, 2.1e-6, 60e-6, True), "turns"),
    ((-1, 2.1e-6, 60e-6, 2), "w"),
    ((10e-6, 0.0, 60e-6, 2), "s"),
    ((10e-6, 2.1e-6, float("nan"), 2), "d"),
    ((10e-6, "2.1u", 60e-6, 2), "s"),
    ((None, 2.1e-6, 60e-6, 2), "w"),
])
def test_spiral_refuses_garbled_fields(fields, name):
    with pytest.raises(ValueError, match=name):
        Spiral(*fields)


@pytest.mark.parametrize("frequency", [0.0, -20e9, float("nan")])
def test_impedance_refuses_bad_frequency(frequency):
    with pytest.raises(ValueError, match="frequency"):
        impedance(SPIRALS[2], frequency, temp=27, **TYPICAL)


def test_impedance_refuses_unknown_port():
    with pytest.raises(ValueError, match="port"):
        impedance(SPIRALS[2], 20e9, temp=27, port="nokit", **TYPICAL)


# diameter solver


@pytest.mark.parametrize("target, w, turns", [(150e-12, 10e-6, 1), (300e-12, 10e-6, 2), (500e-12, 8e-6, 3)])
def test_solve_diameter_lands_on_grid(target, w, turns):
    grid = 5e-9
    d = solve_diameter(target, w, 2.1e-6, turns, grid=grid)
    steps = d / grid
    assert abs(steps - round(steps)) < 1e-6

    def at(diameter):
        return inductance(Spiral(w, 2.1e-6, diameter, turns))

    slope = (at(d + grid) - at(d - grid)) / (2 * grid)
    assert abs(at(d) - target) <= 0.5 * grid * abs(slope)
    assert abs(at(d) - target) <= min(abs(at(d + grid) - target), abs(at(d - grid) - target))


def test_solve_diameter_refuses_unreachable_targets():
    smallest = inductance(Spiral(10e-6, 2.1e-6, 15e-6, 2))
    largest = inductance(Spiral(10e-6, 2.1e-6, 500e-6, 2))
    assert solve_diameter(smallest * 1.001, 10e-6, 2.1e-6, 2) >= 15e-6
    assert solve_diameter(largest * 0.999, 10e-6, 2.1e-6, 2) <= 500e-6
    with pytest.raises(ValueError):
        solve_diameter(smallest * 0.999, 10e-6, 2.1e-6, 2)
    with pytest.raises(ValueError):
        solve_diameter(largest * 1.001, 10e-6, 2.1e-6, 2)
    for garbled in (None, float("nan"), -300e-12, "300p"):
        with pytest.raises(ValueError, match="target"):
            solve_diameter(garbled, 10e-6, 2.1e-6, 2)


# coupling


def test_coupling_is_symmetric_for_unequal_spirals():
    small, large = SPIRALS[1], SPIRALS[3]
    distance = (small.outer_diameter + large.outer_diameter) / 2 + 40e-6
    forward = coupling(small, large, distance)
    backward = coupling(large, small, distance)
    assert 0 < forward < 0.1
    assert forward == pytest.approx(backward, rel=1e-9)


def test_coupling_falls_with_distance():
    spiral = SPIRALS[2]
    values = [coupling(spiral, spiral, spiral.outer_diameter + gap) for gap in (5e-6, 20e-6, 60e-6, 150e-6)]
    assert all(near > far for near, far in zip(values, values[1:]))


def test_coupling_refuses_overlap():
    spiral = SPIRALS[2]
    with pytest.raises(ValueError):
        coupling(spiral, spiral, spiral.outer_diameter * 0.99)


@pytest.mark.parametrize("pair", [(2, 2), (1, 3), (3, 1)])
def test_coupling_spacing_reaches_one_percent(pair):
    first, second = SPIRALS[pair[0]], SPIRALS[pair[1]]
    gap = coupling_spacing(first, second)
    assert gap > 0
    assert round(gap / 1e-7) == pytest.approx(gap / 1e-7, abs=1e-6)
    k = coupling(first, second, gap + (first.outer_diameter + second.outer_diameter) / 2)
    assert k == pytest.approx(0.01, rel=0.02)
    assert k <= 0.01


def test_coupling_spacing_same_in_both_orders():
    assert coupling_spacing(SPIRALS[1], SPIRALS[3]) == coupling_spacing(SPIRALS[3], SPIRALS[1])


# self-resonance


def test_self_resonance_near_hand_estimate():
    spiral = SPIRALS[2]
    values = elements(spiral, temp=27, **TYPICAL)

    # lb is grounded, so the capacitance at la is cs plus cox in series with csi
    # (rsi is well above the reactance of csi near resonance and is left out)
    shunt = values["cox"] * values["csi"] / (values["cox"] + values["csi"])
    total = values["cs"] + shunt
    estimate = 1 / (2 * math.pi * math.sqrt(external_inductance(spiral) * total))
    srf = self_resonance(spiral, temp=27, **TYPICAL)
    assert within(srf, estimate, 0.20)
    assert abs(impedance(spiral, srf, temp=27, **TYPICAL).imag) < 1e-3 * abs(
        impedance(spiral, 20e9, temp=27, **TYPICAL).imag)
