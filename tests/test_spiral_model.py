import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest
from scipy.constants import mu_0

from sieve_sizer import spiral as model
from sieve_sizer.spiral import (
    Spiral,
    coupling,
    coupling_spacing,
    elements,
    filament_inductance,
    impedance,
    inductance,
    inductance_and_q,
    self_resonance,
    solve_diameter,
    wheeler_inductance,
)

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "models" / "spiral.lib"
TYPICAL = {"rsh_tm2": 0.011, "rsh_tm1": 0.018}
WORST = {"rsh_tm2": 0.0145, "rsh_tm1": 0.021}
SPIRALS = {
    1: Spiral(10e-6, 2.1e-6, 67.49e-6, 1),
    2: Spiral(10e-6, 2.1e-6, 38.035e-6, 2),
    3: Spiral(8e-6, 2.1e-6, 25.805e-6, 3),
}


def within(value, reference, tolerance):
    return abs(value / reference - 1) <= tolerance


def skin_factor(rsh, thickness, frequency=20e9):
    depth = math.sqrt(rsh * thickness / (math.pi * frequency * mu_0))
    return thickness / depth / (1 - math.exp(-thickness / depth))


def layer_resistances(spiral, rsh_tm2, rsh_tm1):
    centre_lines = sum(spiral.d + spiral.w + 2 * turn * (spiral.w + spiral.s) for turn in range(spiral.turns))
    length_tm2 = 8 * math.tan(math.pi / 8) * centre_lines + 60e-6
    length_tm1 = (spiral.turns - 1) * (3 * spiral.w + 2 * spiral.s)
    return (rsh_tm2 * length_tm2 / spiral.w * skin_factor(rsh_tm2, 3e-6),
            rsh_tm1 * length_tm1 / spiral.w * skin_factor(rsh_tm1, 2e-6))


def run_ngspice(folder, body):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = folder / "deck.cir"
    deck.write_text(body)
    return subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True, timeout=60)


def spice_impedance(folder, spiral, corner, temp):
    result = run_ngspice(folder, f"""spiral impedance at 20 GHz
.include {LIBRARY}
.param rsh_tm2={corner['rsh_tm2']} rsh_tm1={corner['rsh_tm1']}
.temp {temp}
iin 0 la dc 0 ac 1
xl1 la 0 0 inductor2 w={spiral.w!r} s={spiral.s!r} d={spiral.d!r} nr_r={spiral.turns}
.control
set num_threads=1
ac lin 1 20e9 20e9
let zr = real(v(la))
let zi = imag(v(la))
print zr zi
.endc
.end
""")
    assert result.returncode == 0, result.stderr
    assert not re.search(r"error|warning", result.stdout + result.stderr, re.IGNORECASE), result.stderr
    values = dict(re.findall(r"^(zr|zi) = (\S+)$", result.stdout, re.MULTILINE))
    assert set(values) == {"zr", "zi"}, result.stdout
    return complex(float(values["zr"]), float(values["zi"]))


# geometry


def test_geometry_of_two_turns():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 2)
    assert spiral.outer_diameter == pytest.approx(104.2e-6, rel=1e-12)
    assert spiral.mean_diameter == pytest.approx(82.1e-6, rel=1e-12)
    assert spiral.fill_ratio == pytest.approx(44.2 / 164.2, rel=1e-12)
    turns = (70e-6, 94.2e-6)
    assert spiral.tm2_length == pytest.approx(8 * math.tan(math.pi / 8) * sum(turns) + 60e-6, rel=1e-12)
    assert spiral.tm1_length == pytest.approx(34.2e-6, rel=1e-12)
    assert spiral.tm2_area == pytest.approx(10e-6 * spiral.tm2_length, rel=1e-12)


# inductance


def test_current_sheet_agrees_with_wheeler():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 2)
    sheet = inductance(spiral)
    wheeler = wheeler_inductance(spiral)
    assert 0.4e-9 < sheet < 0.55e-9
    assert within(sheet, wheeler, 0.10)
    assert within(wheeler, sheet, 0.10)

    # a factor of 2 in either formula must not pass the same bound
    assert not within(2 * sheet, wheeler, 0.10)
    assert not within(sheet, 2 * wheeler, 0.10)
    assert not within(sheet / 2, wheeler, 0.10)


def test_filament_model_near_current_sheet():
    for spiral in SPIRALS.values():
        assert within(filament_inductance(spiral), inductance(spiral), 0.15)


# series resistance and temperature


def test_resistance_parts_and_temperature_ratio():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 3)
    part_tm2, part_tm1 = layer_resistances(spiral, **TYPICAL)
    cold = elements(spiral, temp=27, **TYPICAL)["rs"]
    hot = elements(spiral, temp=85, **TYPICAL)["rs"]
    assert cold == pytest.approx(part_tm2 + part_tm1, rel=1e-9)

    weighted = (part_tm2 * (1 + 58 * 3800e-6) + part_tm1 * (1 + 58 * 3700e-6)) / (part_tm2 + part_tm1)
    assert abs(hot / cold - weighted) < 1e-9
    assert 1 + 58 * 3700e-6 < hot / cold < 1 + 58 * 3800e-6


def test_one_turn_scales_with_topmetal2_only():
    spiral = Spiral(10e-6, 2.1e-6, 60e-6, 1)
    cold = elements(spiral, temp=27, **TYPICAL)["rs"]
    hot = elements(spiral, temp=85, **TYPICAL)["rs"]
    assert hot / cold == pytest.approx(1 + 58 * 3800e-6, rel=1e-14)
    assert elements(spiral, temp=27, **TYPICAL)["cs"] == 0.0


# library against ngspice


def test_library_is_current():
    assert LIBRARY.read_text() == "\n".join(model._library_lines()) + "\n"
    lines = LIBRARY.read_text().splitlines()
    assert lines[0].startswith("*") and "sieve_sizer/spiral.py" in lines[0]
    start = lines.index(".subckt inductor2 la lb sub w=10u s=2.1u d=60u nr_r=1")
    end = lines.index(".ends inductor2")
    assert all(start < number < end for number, line in enumerate(lines) if line.lower().startswith(".param"))


@pytest.mark.parametrize("turns", [1, 2, 3])
@pytest.mark.parametrize("corner, temp", [(TYPICAL, 27), (WORST, 85)], ids=["typical_27", "wcs_85"])
def test_ngspice_matches_python(tmp_path, turns, corner, temp):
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
    assert hot.real / cold.real == pytest.approx(python_ratio, rel=1e-4)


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
    estimate = 1 / (2 * math.pi * math.sqrt(values["ls"] * total))
    srf = self_resonance(spiral, temp=27, **TYPICAL)
    assert within(srf, estimate, 0.20)
    assert abs(impedance(spiral, srf, temp=27, **TYPICAL).imag) < 1e-3 * abs(
        impedance(spiral, 20e9, temp=27, **TYPICAL).imag)
