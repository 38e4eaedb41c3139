import argparse
import functools
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import epsilon_0, mu_0
from scipy.optimize import brentq

# octagon coefficients of the current-sheet expression (Mohan et al., 1999)
C1 = 1.07
C2 = 2.29
C3 = 0.0
C4 = 0.19

# octagon coefficients of the modified Wheeler formula
K1 = 2.25
K2 = 3.55

OCTAGON_PERIMETER = 8.0 * math.tan(math.radians(22.5))
LEAD = 30e-6

# layer stack (process specification)
TM2_THICKNESS = 3.0e-6
TM1_THICKNESS = 2.0e-6
TM1_TM2_GAP = 2.8e-6
# TopMetal2 bottom at 11.23 um less Metal1 top at 1.46 um, from the layer stack of
# the process specification as the kit repeats it
TM2_M1_HEIGHT = 9.77e-6
EPS_OXIDE = 4.1
EPS_SILICON = 11.9
RHO_SUBSTRATE = 0.5
SUBSTRATE_DEPTH = 10e-6

# temperature coefficients (process specification, section 2.13)
TC_TM2 = 3800e-6
TC_TM1 = 3700e-6
TNOM = 27.0

MODEL_FREQUENCY = 20e9
D_MIN = 15e-6
D_MAX = 500e-6

# underpass resistor floor in the library, because ngspice warns on a zero resistor
R_FLOOR = 1e-9


class _Expression:
    """SPICE expression text that takes part in the same arithmetic as a float."""

    def __init__(self, text, precedence=3):
        self.text = text
        self.precedence = precedence

    def __str__(self):
        return self.text

    @staticmethod
    def wrap(value):
        if isinstance(value, _Expression):
            return value
        if isinstance(value, numbers.Integral):
            return _Expression(str(int(value)))
        value = float(value)
        if value < 0:
            return _Expression(f"({value!r})")
        return _Expression(repr(value))

    def operand(self, limit):
        return self.text if self.precedence >= limit else f"({self.text})"

    @staticmethod
    def binary(left, operator, right):
        left = _Expression.wrap(left)
        right = _Expression.wrap(right)
        if operator in "+-":
            precedence = 1
            text = left.operand(1) + operator + right.operand(1 if operator == "+" else 2)
        else:
            precedence = 2
            text = left.operand(2) + operator + right.operand(2 if operator == "*" else 3)
        return _Expression(text, precedence)

    def __add__(self, other):
        return _Expression.binary(self, "+", other)

    def __radd__(self, other):
        return _Expression.binary(other, "+", self)

    def __sub__(self, other):
        return _Expression.binary(self, "-", other)

    def __rsub__(self, other):
        return _Expression.binary(other, "-", self)

    def __mul__(self, other):
        return _Expression.binary(self, "*", other)

    def __rmul__(self, other):
        return _Expression.binary(other, "*", self)

    def __truediv__(self, other):
        return _Expression.binary(self, "/", other)

    def __rtruediv__(self, other):
        return _Expression.binary(other, "/", self)

    def __neg__(self):
        return _Expression(f"(-{self.operand(3)})")


def _function(name, numeric):
    def apply(value):
        if isinstance(value, _Expression):
            return _Expression(f"{name}({value.text})")
        return numeric(value)
    return apply


_ln = _function("ln", math.log)
_exp = _function("exp", math.exp)
_sqrt = _function("sqrt", math.sqrt)


# formulas shared by the numeric model and the library


def _outer_diameter(w, s, d, turns):
    return d + 2 * turns * w + 2 * (turns - 1) * s


def _mean_diameter(d, outer):
    return (outer + d) / 2


def _fill_ratio(d, outer):
    return (outer - d) / (outer + d)


def _tm2_length(w, s, d, turns):
    # closed form of the sum of the turns' centre-line perimeters d + w + 2 i (w + s)
    return OCTAGON_PERIMETER * (turns * (d + w) + turns * (turns - 1) * (w + s)) + 2 * LEAD


def _tm1_length(w, s, turns):
    return (turns - 1) * (2 * (w + s) + w)


def _tm2_area(w, length):
    return w * length


def _current_sheet(turns, mean, fill):
    return mu_0 * turns * turns * mean * C1 / 2 * (_ln(C2 / fill) + C3 * fill + C4 * fill * fill)


def _skin_factor(rsh, thickness, frequency):
    depth = _sqrt(rsh * thickness / (math.pi * frequency * mu_0))
    return thickness / (depth * (1 - _exp(-thickness / depth)))


def _layer_resistance(rsh, length, w, skin):
    return rsh * length / w * skin


def _underpass_capacitance(w, turns):
    return (turns - 1) * epsilon_0 * EPS_OXIDE * w * w / TM1_TM2_GAP


def _oxide_capacitance(area):
    return epsilon_0 * EPS_OXIDE * (area / 2) / TM2_M1_HEIGHT


def _substrate_capacitance(area):
    return epsilon_0 * EPS_SILICON * area / (2 * SUBSTRATE_DEPTH)


def _substrate_resistance(area):
    return 2 * RHO_SUBSTRATE * SUBSTRATE_DEPTH / area


def _temperature_factor(coefficient, temp):
    return 1 + coefficient * (temp - TNOM)


# geometry


@dataclass(frozen=True)
class Spiral:
    w: float
    s: float
    d: float
    turns: int

    def __post_init__(self):
        for name in ("w", "s", "d"):
            value = getattr(self, name)
            if (isinstance(value, bool) or not isinstance(value, numbers.Real)
                    or not math.isfinite(value) or value <= 0):
                raise ValueError(f"spiral {name} must be a finite number above zero, got {value!r}")
        if isinstance(self.turns, bool) or not isinstance(self.turns, numbers.Integral) or self.turns < 1:
            raise ValueError(f"spiral turns must be an integer of at least 1, got {self.turns!r}")

    @property
    def outer_diameter(self):
        return _outer_diameter(self.w, self.s, self.d, self.turns)

    @property
    def mean_diameter(self):
        return _mean_diameter(self.d, self.outer_diameter)

    @property
    def fill_ratio(self):
        return _fill_ratio(self.d, self.outer_diameter)

    @property
    def tm2_length(self):
        return _tm2_length(self.w, self.s, self.d, self.turns)

    @property
    def tm1_length(self):
        return _tm1_length(self.w, self.s, self.turns)

    @property
    def tm2_area(self):
        return _tm2_area(self.w, self.tm2_length)


def inductance(spiral):
    return _current_sheet(spiral.turns, spiral.mean_diameter, spiral.fill_ratio)


def wheeler_inductance(spiral):
    return K1 * mu_0 * spiral.turns ** 2 * spiral.mean_diameter / (1 + K2 * spiral.fill_ratio)


def solve_diameter(target, w, s, turns, grid=5e-9):
    target = _checked("target", target, 0.0)

    def error(d):
        return inductance(Spiral(w, s, d, turns)) - target

    low = error(D_MIN)
    high = error(D_MAX)
    if not (low <= 0 <= high):
        raise ValueError(
            f"target {target!r} H is out of reach for w={w!r} s={s!r} turns={turns!r} "
            f"(d from {D_MIN!r} to {D_MAX!r} m gives {low + target:.4g} to {high + target:.4g} H)")
    exact = brentq(error, D_MIN, D_MAX, xtol=grid * 1e-3)

    # nearest grid point by inductance, kept inside the legal range
    first = math.ceil(D_MIN / grid - 1e-9)
    last = math.floor(D_MAX / grid + 1e-9)
    steps = {min(max(math.floor(exact / grid), first), last), min(max(math.ceil(exact / grid), first), last)}
    best = min(sorted(steps), key=lambda step: abs(error(step * grid)))
    return best * grid


# element values


def _checked(name, value, lowest):
    if value is None:
        raise ValueError(f"{name} is missing")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ValueError(f"{name} must be a number, got {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"{name} must be finite, got {value!r}")
    if value <= lowest:
        raise ValueError(f"{name} must be above {lowest}, got {value!r}")
    return value


def elements(spiral, rsh_tm2, rsh_tm1, temp, frequency=MODEL_FREQUENCY):
    rsh_tm2 = _checked("rsh_tm2", rsh_tm2, 0.0)
    rsh_tm1 = _checked("rsh_tm1", rsh_tm1, 0.0)
    temp = _checked("temp", temp, -273.15)
    frequency = _checked("frequency", frequency, 0.0)

    # skin factor at the 27 C resistivity, so that temperature scales the whole resistance
    skin_tm2 = _skin_factor(rsh_tm2, TM2_THICKNESS, frequency)
    skin_tm1 = _skin_factor(rsh_tm1, TM1_THICKNESS, frequency)
    rs_tm2 = _layer_resistance(rsh_tm2, spiral.tm2_length, spiral.w, skin_tm2)
    rs_tm1 = _layer_resistance(rsh_tm1, spiral.tm1_length, spiral.w, skin_tm1)
    area = spiral.tm2_area
    return {
        "ls": inductance(spiral),
        "rs": rs_tm2 * _temperature_factor(TC_TM2, temp) + rs_tm1 * _temperature_factor(TC_TM1, temp),
        "cs": _underpass_capacitance(spiral.w, spiral.turns),
        "cox": _oxide_capacitance(area),
        "csi": _substrate_capacitance(area),
        "rsi": _substrate_resistance(area),
    }


# pi circuit


def impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp):
    # element values stay at their 20 GHz fit at every frequency, as in the library
    values = elements(spiral, rsh_tm2, rsh_tm1, temp)
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency) & (frequency > 0)):
        raise ValueError(f"frequency must be finite and above zero, got {frequency!r}")
    omega = 2 * np.pi * frequency
    series = values["rs"] + 1j * omega * values["ls"]
    series = 1 / (1 / series + 1j * omega * values["cs"])
    substrate = 1 / (1 / values["rsi"] + 1j * omega * values["csi"])
    shunt = 1 / (1j * omega * values["cox"]) + substrate
    return series * shunt / (series + shunt)


def inductance_and_q(spiral, frequency, rsh_tm2, rsh_tm1, temp):
    z = impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return z.imag / omega, z.imag / z.real


def self_resonance(spiral, rsh_tm2, rsh_tm1, temp):
    def reactance(frequency):
        return float(impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp).imag)

    frequencies = np.geomspace(1e9, 500e9, 801)
    values = impedance(spiral, frequencies, rsh_tm2, rsh_tm1, temp).imag
    crossings = np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]
    if crossings.size == 0:
        raise ValueError(f"no self-resonance of {spiral} between 1 GHz and 500 GHz")
    index = crossings[0]
    return brentq(reactance, frequencies[index], frequencies[index + 1], xtol=1.0)


# coupling by filaments


def _filament_gmd(spiral):
    # a filament needs a wire radius for its own terms, so the geometric mean distance
    # of the w x t cross-section stands in for the distance of a segment to itself
    return 0.2235 * (spiral.w + TM2_THICKNESS)


def _filaments(spiral, centre_x=0.0):
    step = _filament_gmd(spiral) / 2
    midpoints, vectors, turns = [], [], []
    for turn in range(spiral.turns):
        flat = spiral.d + spiral.w + 2 * turn * (spiral.w + spiral.s)
        radius = flat / (2 * math.cos(math.radians(22.5)))
        angles = np.radians(22.5 + 45.0 * np.arange(9))
        corners = np.column_stack((centre_x + radius * np.cos(angles), radius * np.sin(angles)))
        count = math.ceil(flat * math.tan(math.radians(22.5)) / step)
        fractions = (np.arange(count) + 0.5) / count
        for start, end in zip(corners[:-1], corners[1:]):
            midpoints.append(start + np.outer(fractions, end - start))
            vectors.append(np.tile((end - start) / count, (count, 1)))
            turns.append(np.full(count, turn))
    return np.concatenate(midpoints), np.concatenate(vectors), np.concatenate(turns)


def _neumann(midpoints_a, vectors_a, midpoints_b, vectors_b, regular=0.0):
    # outer products rather than a matrix product, so no BLAS threads are started
    dx = np.subtract.outer(midpoints_a[:, 0], midpoints_b[:, 0])
    dy = np.subtract.outer(midpoints_a[:, 1], midpoints_b[:, 1])
    dots = np.outer(vectors_a[:, 0], vectors_b[:, 0]) + np.outer(vectors_a[:, 1], vectors_b[:, 1])
    return mu_0 / (4 * np.pi) * np.sum(dots / np.sqrt(dx * dx + dy * dy + regular))


@functools.lru_cache(maxsize=64)
def filament_inductance(spiral):
    midpoints, vectors, turns = _filaments(spiral)
    same_turn = turns[:, None] == turns[None, :]
    return _neumann(midpoints, vectors, midpoints, vectors, np.where(same_turn, _filament_gmd(spiral) ** 2, 0.0))


def mutual_inductance(spiral_a, spiral_b, centre_distance):
    if not centre_distance >= (spiral_a.outer_diameter + spiral_b.outer_diameter) / 2:
        raise ValueError(f"spirals overlap at a centre distance of {centre_distance!r} m")
    midpoints_a, vectors_a, _ = _filaments(spiral_a)
    midpoints_b, vectors_b, _ = _filaments(spiral_b, centre_distance)
    return _neumann(midpoints_a, vectors_a, midpoints_b, vectors_b)


def coupling(spiral_a, spiral_b, centre_distance):
    # magnitude only, because the sign follows the winding sense of the ports
    mutual = mutual_inductance(spiral_a, spiral_b, centre_distance)
    return abs(mutual) / math.sqrt(filament_inductance(spiral_a) * filament_inductance(spiral_b))


def coupling_spacing(spiral_a, spiral_b, k=0.01):
    half_widths = (spiral_a.outer_diameter + spiral_b.outer_diameter) / 2

    def excess(spacing):
        return coupling(spiral_a, spiral_b, half_widths + spacing) - k

    if excess(0.0) <= 0:
        return 0.0
    far = max(spiral_a.outer_diameter, spiral_b.outer_diameter)
    while excess(far) > 0:
        far *= 2
        if far > 1.0:
            raise ValueError(f"coupling stays above {k!r} beyond 1 m")
    spacing = brentq(excess, 0.0, far, xtol=1e-9)
    return math.ceil(spacing / 1e-7 - 1e-6) * 1e-7


# spice library


def _library_lines():
    w, s, d, turns = (_Expression(name) for name in ("w", "s", "d", "nr_r"))
    rsh_tm2, rsh_tm1 = _Expression("rsh_tm2"), _Expression("rsh_tm1")
    steps = [
        ("dout", lambda: _outer_diameter(w, s, d, turns)),
        ("dmean", lambda: _mean_diameter(d, named["dout"])),
        ("fill", lambda: _fill_ratio(d, named["dout"])),
        ("len_tm2", lambda: _tm2_length(w, s, d, turns)),
        ("len_tm1", lambda: _tm1_length(w, s, turns)),
        ("area", lambda: _tm2_area(w, named["len_tm2"])),
        ("skin_tm2", lambda: _skin_factor(rsh_tm2, TM2_THICKNESS, MODEL_FREQUENCY)),
        ("skin_tm1", lambda: _skin_factor(rsh_tm1, TM1_THICKNESS, MODEL_FREQUENCY)),
        ("ls", lambda: _current_sheet(turns, named["dmean"], named["fill"])),
        ("rs_tm2", lambda: _layer_resistance(rsh_tm2, named["len_tm2"], w, named["skin_tm2"])),
        ("rs_tm1", lambda: _layer_resistance(rsh_tm1, named["len_tm1"], w, named["skin_tm1"])),
        ("cs", lambda: _underpass_capacitance(w, turns)),
        ("cox", lambda: _oxide_capacitance(named["area"])),
        ("csi", lambda: _substrate_capacitance(named["area"])),
        ("rsi", lambda: _substrate_resistance(named["area"])),
    ]
    named = {}
    lines = [
        "* generated by sieve_sizer/spiral.py, do not edit by hand",
        "* octagonal TopMetal2 spiral as a lumped pi model, element values at "
        f"{MODEL_FREQUENCY / 1e9:g} GHz",
        "* rsh_tm2 and rsh_tm1 (ohm per square) must be set by the corner",
        "* the resistor tc1 values assume tnom = 27 C, the ngspice default",
        ".subckt inductor2 la lb sub w=10u s=2.1u d=60u nr_r=1",
    ]
    for name, formula in steps:
        lines.append(f".param {name}={{{formula()}}}")
        named[name] = _Expression(name)
    lines += [
        "lseries la n1 {ls}",
        f"rtm2 n1 n2 {{rs_tm2}} tc1={TC_TM2!r}",
        f"rtm1 n2 lb {{max(rs_tm1,{R_FLOOR!r})}} tc1={TC_TM1!r}",
        "cunder la lb {cs}",
        "coxa la na {cox}",
        "csia na sub {csi}",
        "rsia na sub {rsi}",
        "coxb lb nb {cox}",
        "csib nb sub {csi}",
        "rsib nb sub {rsi}",
        ".ends inductor2",
    ]
    return lines


def write_library(path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(_library_lines()) + "\n")
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the inductor2 pi-model library.")
    parser.add_argument("path", nargs="?", default="models/spiral.lib")
    arguments = parser.parse_args(argv)
    write_library(arguments.path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
