import argparse
import functools
import math
import numbers
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import epsilon_0, mu_0
from scipy.optimize import brentq

from sieve_sizer import spiral_fitted as fitted

OCTAGON_PERIMETER = 8.0 * math.tan(math.radians(22.5))
ROOT2 = math.sqrt(2.0)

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

# a spiral's design inductance is its series inductance at 1 GHz at the typical corner
DESIGN_FREQUENCY = 1e9
TYPICAL_SHEET = (0.011, 0.018)

# the leads end at the IND edge, which layout/spiral.py draws 20 um outside the outer turn
IND_MARGIN = 20e-6

# the closed-form inductance holds for these turns
MAX_TURNS = 3

# corner of the guard ring's loss section; above 100 GHz the solver points cannot tell the
# corner from the section's share, so it is set rather than fitted
RING_CORNER = 100e9

# the guard ring's centre line lies this far outside the outer turn (the IND margin, the ring's
# 5 um gap and half its 3 um width, as layout/spiral.py draws it)
RING_DISTANCE = 26.5e-6

D_MIN = 15e-6
D_MAX = 500e-6

# layout/spiral.py draws w, s and d only on multiples of 10 nm, so that the symmetric spiral's
# centre stays on the 5 nm manufacturing grid
DRAWING_GRID = 10e-9

# floors in the library, because ngspice warns on a zero resistor or inductor
R_FLOOR = 1e-9
L_FLOOR = 1e-18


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
_asinh = _function("asinh", math.asinh)


def _guarded(condition, value):
    """An expression kept only where the SPICE condition holds; a number passes unchanged."""
    if isinstance(value, _Expression):
        return _Expression(f"({condition} ? {value.text} : 0)")
    return value


# formulas shared by the numeric model and the library


def _outer_diameter(w, s, d, turns):
    return d + 2 * turns * w + 2 * (turns - 1) * s


def _apothem(w, s, outer, ring):
    """Apothem of the centre line of ring 0 (outer) to ring turns - 1."""
    return outer / 2 - w / 2 - ring * (w + s)


def _tm2_length(w, s, d, turns):
    # centre-line perimeters, less the port gap, plus two leads, with each crossing's two
    # straight pieces of one pitch replaced by the TopMetal2 bridge
    rings = OCTAGON_PERIMETER * (turns * (d + w) + turns * (turns - 1) * (w + s))
    leads = 2 * IND_MARGIN + w
    return rings - (s + w) + leads - (turns - 1) * (2 - ROOT2) * (w + s)


def _tm1_length(w, s, turns):
    # one underpass of sqrt(2) pitches per crossing, half a landing at each end
    return (turns - 1) * (ROOT2 * (w + s) + w)


def _tm2_area(w, length):
    return w * length


def _ring_self(perimeter, w):
    c = fitted.CLOSED_FORM
    size = w + TM2_THICKNESS
    return mu_0 * perimeter / (2 * math.pi) * (c[4] * _ln(perimeter / size) + c[0] + c[1] * size / perimeter)


def _ring_mutual(perimeter_a, perimeter_b, distance):
    c = fitted.CLOSED_FORM
    mean = _sqrt(perimeter_a * perimeter_b)
    return mu_0 * mean / (2 * math.pi) * (_ln(mean / distance) + c[2] + c[3] * distance / mean)


def _parallel_term(u, distance):
    return u * _asinh(u / distance) - _sqrt(u * u + distance * distance)


def _bar(length, distance):
    """Partial inductance of two equal parallel filaments side by side, or of one bar at its own distance."""
    return mu_0 / (2 * math.pi) * (_parallel_term(length, distance) + distance)


def _strip_gmd(distance, width):
    # geometric mean distance of two thin coplanar strips of equal width, centres distance apart;
    # the near term vanishes where the strips touch
    gap = distance - width
    near = gap * gap * _ln(gap) if isinstance(gap, _Expression) or gap > 0 else 0.0
    log_gmd = ((distance + width) * (distance + width) * _ln(distance + width) + near
               - 2 * distance * distance * _ln(distance)) / (2 * width * width) - 1.5
    return _exp(log_gmd)


def _lead_inductance(w, s):
    # the two leads as a pair of parallel bars carrying opposite currents
    length = IND_MARGIN + w / 2
    own = 0.2235 * (w + TM2_THICKNESS)
    return 2 * (_bar(length, own) - _bar(length, _strip_gmd(s + w, w)))


def _ring_inductance(w, s, d, turns):
    """Closed form of the winding's partial inductance: ring self and mutual terms, the port gap and the leads."""
    outer = _outer_diameter(w, s, d, turns)
    # a library expression carries every ring up to MAX_TURNS, each kept where nr_r reaches it
    count = MAX_TURNS if isinstance(turns, _Expression) else turns
    perimeters = [2 * OCTAGON_PERIMETER * _apothem(w, s, outer, ring) for ring in range(count)]
    total = 0.0
    for ring in range(count):
        total = total + _guarded(f"nr_r>{ring}", _ring_self(perimeters[ring], w))
        for other in range(ring + 1, count):
            mutual = 2 * _ring_mutual(perimeters[ring], perimeters[other], (other - ring) * (w + s))
            total = total + _guarded(f"nr_r>{other}", mutual)
    gap = fitted.CLOSED_FORM[5] * mu_0 * (s + w) / (2 * math.pi) * _ln(perimeters[0] / (s + w))
    return total + gap + _lead_inductance(w, s)


def _skin_frequency(rsh, thickness):
    # frequency at which the skin depth equals the thickness
    return rsh / (math.pi * mu_0 * thickness)


def _underpass_capacitance(w, turns):
    return (turns - 1) * epsilon_0 * EPS_OXIDE * w * w / TM1_TM2_GAP


def _sidewall_capacitance(w, s, d, turns):
    """TopMetal2 sidewalls facing each other across s: the lead pair, and each inner turn along the turn outside it."""
    rings = OCTAGON_PERIMETER * (turns * (d + w) + turns * (turns - 1) * (w + s))
    outer = 2 * OCTAGON_PERIMETER * _apothem(w, s, _outer_diameter(w, s, d, turns), 0)
    facing = IND_MARGIN + w / 2 + rings - outer
    return fitted.CAPACITANCE * epsilon_0 * EPS_OXIDE * TM2_THICKNESS / s * facing


def _winding_capacitance(w, s, d, turns):
    return _underpass_capacitance(w, turns) + _sidewall_capacitance(w, s, d, turns)


def _oxide_capacitance(area):
    return epsilon_0 * EPS_OXIDE * (area / 2) / TM2_M1_HEIGHT


def _substrate_capacitance(area):
    return epsilon_0 * EPS_SILICON * area / (2 * SUBSTRATE_DEPTH)


def _substrate_resistance(area):
    return 2 * RHO_SUBSTRATE * SUBSTRATE_DEPTH / area


def _temperature_factor(coefficient, temp):
    return 1 + coefficient * (temp - TNOM)


def slab_impedance(x):
    """Internal impedance of a slab with its field on one face, over its DC resistance, at f / f_skin = x."""
    x = np.asarray(x, dtype=float)
    root = (1 + 1j) * np.sqrt(x)
    small = np.abs(root) < 1e-3
    safe = np.where(small, 1.0, root)
    value = safe / np.tanh(safe)
    return np.where(small, 1 + root * root / 3, value)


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
        return (self.outer_diameter + self.d) / 2

    @property
    def tm2_length(self):
        return _tm2_length(self.w, self.s, self.d, self.turns)

    @property
    def tm1_length(self):
        return _tm1_length(self.w, self.s, self.turns)

    @property
    def tm2_area(self):
        return _tm2_area(self.w, self.tm2_length)


def ring_inductance(spiral):
    """Closed form of partial_inductance(spiral), fitted to it over a grid of geometries."""
    if spiral.turns > MAX_TURNS:
        raise ValueError(f"the closed-form inductance holds up to {MAX_TURNS} turns, not {spiral.turns}")
    return _ring_inductance(spiral.w, spiral.s, spiral.d, spiral.turns)

# winding path and partial inductance


def _clockwise(apothem, start, end):
    """Points along the centre-line octagon from start to end, turning clockwise through its corners."""
    first = math.atan2(start[1], start[0])
    last = math.atan2(end[1], end[0])
    while last >= first - 1e-12:
        last -= 2 * math.pi
    radius = apothem / math.cos(math.pi / 8)
    corners = [math.pi / 8 + index * math.pi / 4 for index in range(-24, 24)]
    between = sorted((angle for angle in corners if last < angle < first), reverse=True)
    return [(radius * math.cos(angle), radius * math.sin(angle)) for angle in between] + [end]


def winding_path(spiral):
    """Centre line of the drawn winding from the LA port to the LB port.

    Returns the points (metres) and the layer of each segment, 'tm2' or 'tm1'. The path follows
    the generator: ports at the IND edge below the outer turn, crossings alternating top and bottom,
    a TopMetal2 bridge from the outer turn's left end to the inner turn's right end, and a
    TopMetal1 underpass for the way out.
    """
    pitch = spiral.w + spiral.s
    apothems = [spiral.outer_diameter / 2 - spiral.w / 2 - k * pitch for k in range(spiral.turns)]
    half = pitch / 2
    lead_x = (spiral.s + spiral.w) / 2
    port_y = -(spiral.outer_diameter / 2 + IND_MARGIN)

    def on_flat(ring, crossing, x):
        return (x, apothems[ring] if crossing % 2 == 0 else -apothems[ring])

    points = [(-lead_x, port_y), (-lead_x, -apothems[0])]
    layers = ["tm2"]

    def follow(ring, start, end, layer_of_jog, jog_to):
        points.extend(_clockwise(apothems[ring], start, end))
        layers.extend(["tm2"] * (len(points) - 1 - len(layers)))
        if jog_to is not None:
            points.append(jog_to)
            layers.append(layer_of_jog)

    current = points[-1]
    for ring in range(spiral.turns - 1):
        top = ring % 2 == 0
        entry = on_flat(ring, ring, -half if top else half)
        jog = on_flat(ring + 1, ring, half if top else -half)
        follow(ring, current, entry, "tm2", jog)
        current = jog
    for ring in range(spiral.turns - 1, 0, -1):
        crossing = ring - 1
        top = crossing % 2 == 0
        entry = on_flat(ring, crossing, -half if top else half)
        jog = on_flat(ring - 1, crossing, half if top else -half)
        follow(ring, current, entry, "tm1", jog)
        current = jog
    follow(0, current, (lead_x, -apothems[0]), None, None)
    points.append((lead_x, port_y))
    layers.append("tm2")
    return np.array(points), layers


_NODES, _WEIGHTS = np.polynomial.legendre.leggauss(16)


def partial_inductance(spiral):
    """Sum of partial self and mutual inductances over the winding's straight segments, uniform current.

    Parallel segments use the closed form for parallel filaments at the geometric mean distance of
    their cross-sections. Inclined segments are integrated along their centre lines by Gauss-Legendre,
    with the cross-section's own distance added where two segments meet at a corner.
    """
    points, _ = winding_path(spiral)
    starts, ends = points[:-1], points[1:]
    keep = np.hypot(*(ends - starts).T) > 1e-12
    starts, ends = starts[keep], ends[keep]
    lengths = np.hypot(*(ends - starts).T)
    units = (ends - starts) / lengths[:, None]
    own = 0.2235 * (spiral.w + TM2_THICKNESS)
    fractions = (_NODES + 1) / 2
    weights = np.outer(_WEIGHTS, _WEIGHTS) / 4

    total = 0.0
    for i in range(len(starts)):
        for j in range(len(starts)):
            cosine = units[i] @ units[j]
            sine = units[i, 0] * units[j, 1] - units[i, 1] * units[j, 0]
            if abs(sine) < 1e-9:
                offset = starts[j] - starts[i]
                lateral = abs(units[i, 0] * offset[1] - units[i, 1] * offset[0])
                low, high = sorted((units[i] @ offset, units[i] @ (ends[j] - starts[i])))
                if lateral < 1e-12:
                    distance = own
                elif lateral < spiral.w:
                    distance = math.hypot(lateral, own)
                else:
                    distance = _strip_gmd(lateral, spiral.w)
                value = (_parallel_term(lengths[i] - low, distance) - _parallel_term(low, distance)
                         - _parallel_term(lengths[i] - high, distance) + _parallel_term(high, distance))
                total += math.copysign(1.0, cosine) * value
            else:
                touching = np.allclose(ends[i], starts[j]) or np.allclose(ends[j], starts[i])
                along_i = starts[i] + np.outer(fractions, ends[i] - starts[i])
                along_j = starts[j] + np.outer(fractions, ends[j] - starts[j])
                squared = ((along_i[:, None, :] - along_j[None, :, :]) ** 2).sum(axis=2)
                if touching:
                    squared = squared + own * own
                total += cosine * lengths[i] * lengths[j] * np.sum(weights / np.sqrt(squared))
    return mu_0 / (4 * math.pi) * total


def inductance(spiral):
    """Design inductance: the series branch at 1 GHz, typical sheet resistances and 27 C."""
    z = series_impedance(spiral, DESIGN_FREQUENCY, TYPICAL_SHEET[0], TYPICAL_SHEET[1], TNOM)
    return float(z.imag) / (2 * math.pi * DESIGN_FREQUENCY)


def external_inductance(spiral):
    return fitted.EXTERNAL_SCALE * ring_inductance(spiral)


def _ring_coupling(outer):
    """k^2 of two coaxial loops of half-sizes r and R, (r / R)^3, for the winding and its guard ring."""
    ratio = outer / (outer + 2 * RING_DISTANCE)
    return ratio * ratio * ratio


def _ring_loss(ring, outer):
    """Inductance and resistance of the section for the loss in the closed p+ guard ring.

    A secondary of resistance R and inductance L2 coupled by M reflects a parallel pair M^2 / L2
    and R (M / L2)^2 into the winding, so the section's inductance is a share of the winding's,
    which grows with the coupling as the winding fills more of the ring.
    """
    share = fitted.RING_LOSS * _ring_coupling(outer)
    return share * ring, 2 * math.pi * RING_CORNER * share * ring


def _proximity(w, turns):
    # current crowding to the strip's edges and the field of the neighbouring turns act as the
    # skin effect of a thicker conductor would, so the slab is taken at a frequency raised by this factor
    return _exp(fitted.WIDTH_EXPONENT * _ln(w / (fitted.WIDTH_REFERENCE * 1e-6))) * (1 + fitted.PROXIMITY * (turns - 1))


def solve_diameter(target, w, s, turns, grid=None):
    grid = grid or DRAWING_GRID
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


def _frequencies(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if not np.all(np.isfinite(frequency) & (frequency > 0)):
        raise ValueError(f"frequency must be finite and above zero, got {frequency!r}")
    return frequency


def _conductors(spiral, rsh_tm2, rsh_tm1, temp):
    """DC resistance and skin frequency of each layer at the temperature."""
    rsh_tm2 = _checked("rsh_tm2", rsh_tm2, 0.0) * _temperature_factor(TC_TM2, _checked("temp", temp, -273.15))
    rsh_tm1 = _checked("rsh_tm1", rsh_tm1, 0.0) * _temperature_factor(TC_TM1, temp)
    return {
        "tm2": (rsh_tm2 * spiral.tm2_length / spiral.w, _skin_frequency(rsh_tm2, TM2_THICKNESS)),
        "tm1": (rsh_tm1 * spiral.tm1_length / spiral.w, _skin_frequency(rsh_tm1, TM1_THICKNESS)),
    }


def series_impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp):
    """Series branch from the skin and crowding expressions: R(f) is its real part, L(f) its imaginary part over omega."""
    frequency = _frequencies(frequency)
    parts = _conductors(spiral, rsh_tm2, rsh_tm1, temp)
    z = 1j * 2 * np.pi * frequency * external_inductance(spiral)
    proximity = _proximity(spiral.w, spiral.turns)
    for layer in ("tm2", "tm1"):
        resistance, skin = parts[layer]
        z = z + resistance * slab_impedance(proximity * frequency / skin)
    inductance_, resistance = _ring_loss(ring_inductance(spiral), spiral.outer_diameter)
    branch = 1j * 2 * np.pi * frequency * inductance_
    return z + branch * resistance / (branch + resistance)


def elements(spiral, rsh_tm2, rsh_tm1, temp):
    """Element values of the library's subcircuit at one corner and temperature."""
    parts = _conductors(spiral, rsh_tm2, rsh_tm1, temp)
    sections = []
    series = external_inductance(spiral)
    proximity = _proximity(spiral.w, spiral.turns)
    for layer in ("tm2", "tm1"):
        resistance, skin = parts[layer]
        for pole, residue in zip(fitted.SKIN_POLES, fitted.SKIN_RESIDUES):
            section = residue * resistance
            sections.append((section, proximity * section / (2 * math.pi * pole * skin)))
        series += proximity * fitted.SKIN_SERIES * resistance / (2 * math.pi * skin)
    sections.append(tuple(reversed(_ring_loss(ring_inductance(spiral), spiral.outer_diameter))))

    area = spiral.tm2_area
    return {
        "ls": series,
        "rs": parts["tm2"][0] + parts["tm1"][0],
        "sections": sections,
        "cs": _winding_capacitance(spiral.w, spiral.s, spiral.d, spiral.turns),
        "cox": _oxide_capacitance(area),
        "csi": _substrate_capacitance(area),
        "rsi": _substrate_resistance(area),
    }


def ladder_impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp):
    """Series branch as the library's R-L ladder computes it."""
    frequency = _frequencies(frequency)
    values = elements(spiral, rsh_tm2, rsh_tm1, temp)
    omega = 2 * np.pi * frequency
    z = values["rs"] + 1j * omega * values["ls"]
    for resistance, inductance_ in values["sections"]:
        if resistance > 0:
            z = z + resistance * 1j * omega * inductance_ / (resistance + 1j * omega * inductance_)
    return z


# pi circuit


def impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp, port="grounded"):
    """Impedance at la: with lb and sub grounded ('grounded'), or across la and lb with sub open ('floating')."""
    if port not in ("grounded", "floating"):
        raise ValueError(f"port must be 'grounded' or 'floating', not {port!r}")
    values = elements(spiral, rsh_tm2, rsh_tm1, temp)
    series = ladder_impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if values["cs"] > 0:
        series = 1 / (1 / series + 1j * omega * values["cs"])
    substrate = 1 / (1 / values["rsi"] + 1j * omega * values["csi"])
    shunt = 1 / (1j * omega * values["cox"]) + substrate
    if port == "floating":
        shunt = 2 * shunt
    return series * shunt / (series + shunt)


def inductance_and_q(spiral, frequency, rsh_tm2, rsh_tm1, temp, port="grounded"):
    z = impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp, port)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return z.imag / omega, z.imag / z.real


def self_resonance(spiral, rsh_tm2, rsh_tm1, temp, port="grounded"):
    def reactance(frequency):
        return float(impedance(spiral, frequency, rsh_tm2, rsh_tm1, temp, port).imag)

    frequencies = np.geomspace(1e9, 500e9, 801)
    values = impedance(spiral, frequencies, rsh_tm2, rsh_tm1, temp, port).imag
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
    rsh = {"tm2": _Expression("rsh_tm2"), "tm1": _Expression("rsh_tm1")}
    thickness = {"tm2": TM2_THICKNESS, "tm1": TM1_THICKNESS}
    coefficient = {"tm2": TC_TM2, "tm1": TC_TM1}
    named = {}
    steps = [
        ("dout", lambda: _outer_diameter(w, s, d, turns)),
        ("len_tm2", lambda: _tm2_length(w, s, d, turns)),
        ("len_tm1", lambda: _tm1_length(w, s, turns)),
        ("area", lambda: _tm2_area(w, named["len_tm2"])),
        ("l_ring", lambda: _ring_inductance(w, s, d, turns)),
        ("prox", lambda: _proximity(w, turns)),
        ("l_ext", lambda: fitted.EXTERNAL_SCALE * named["l_ring"] + named["prox"] * sum(
            fitted.SKIN_SERIES * named[f"len_{layer}"] * mu_0 * thickness[layer] / (2 * w) for layer in ("tm2", "tm1"))),
        ("r_tm2", lambda: rsh["tm2"] * named["len_tm2"] / w),
        ("r_tm1", lambda: rsh["tm1"] * named["len_tm1"] / w),
    ]
    for layer in ("tm2", "tm1"):
        for index, (pole, residue) in enumerate(zip(fitted.SKIN_POLES, fitted.SKIN_RESIDUES), start=1):
            steps.append((f"r_{layer}_{index}", lambda layer=layer, residue=residue: residue * named[f"r_{layer}"]))
            steps.append((f"l_{layer}_{index}", lambda layer=layer, pole=pole, residue=residue:
                          named["prox"] * residue * named[f"len_{layer}"] * mu_0 * thickness[layer] / (2 * pole * w)))
    steps += [
        ("l_ring_loss", lambda: _ring_loss(named["l_ring"], named["dout"])[0]),
        ("r_ring_loss", lambda: 2 * math.pi * RING_CORNER * named["l_ring_loss"]),
    ]
    shunt = [
        ("len_tm2", lambda: _tm2_length(w, s, d, turns)),
        ("area", lambda: _tm2_area(w, named["len_tm2"])),
        ("cs", lambda: _winding_capacitance(w, s, d, turns)),
        ("cox", lambda: _oxide_capacitance(named["area"])),
        ("csi", lambda: _substrate_capacitance(named["area"])),
        ("rsi", lambda: _substrate_resistance(named["area"])),
    ]
    lines = [
        "* generated by sieve_sizer/spiral.py, do not edit by hand",
        "* octagonal TopMetal2 spiral as a pi model whose series branch is an R-L ladder",
        "* rsh_tm2 and rsh_tm1 (ohm per square) must be set by the corner",
        "* the resistor tc1 values assume tnom = 27 C, the ngspice default",
        f"* the closed-form inductance holds up to nr_r={MAX_TURNS}",
        ".subckt inductor2_branch la lb w=10u s=2.1u d=60u nr_r=1 strap=0",
    ]
    for name, formula in steps:
        lines.append(f".param {name}={{{formula()}}}")
        named[name] = _Expression(name)

    # the ladder: external inductance with the layout's straps, DC resistances, then one parallel
    # R-L pair per section. The straps join lext rather than sit outside the shunt capacitances, so
    # that a schematic, whose straps are zero, keeps exactly the circuit it had without them.
    lines.append("lext la n0 {l_ext+strap}")
    lines.append(f"rtm2 n0 n1 {{r_tm2}} tc1={TC_TM2!r}")
    lines.append(f"rtm1 n1 t0 {{max(r_tm1,{R_FLOOR!r})}} tc1={TC_TM1!r}")
    node = "t0"
    count = len(fitted.SKIN_POLES)
    for layer in ("tm2", "tm1"):
        for index in range(1, count + 1):
            following = f"{layer}_{index}"
            lines.append(f"r{layer}_{index} {node} {following} {{max(r_{layer}_{index},{R_FLOOR!r})}} "
                         f"tc1={coefficient[layer]!r}")
            lines.append(f"l{layer}_{index} {node} {following} {{max(l_{layer}_{index},{L_FLOOR!r})}}")
            node = following
    lines += [
        f"rring {node} lb {{max(r_ring_loss,{R_FLOOR!r})}}",
        f"lring {node} lb {{max(l_ring_loss,{L_FLOOR!r})}}",
        ".ends inductor2_branch",
        "",
        ".subckt inductor2 la lb sub w=10u s=2.1u d=60u nr_r=1 strap_la=0 strap_lb=0",
    ]
    for name, formula in shunt:
        lines.append(f".param {name}={{{formula()}}}")
        named[name] = _Expression(name)
    lines += [
        "xbranch la lb inductor2_branch w={w} s={s} d={d} nr_r={nr_r} strap={strap_la+strap_lb}",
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
    parser = argparse.ArgumentParser(description="Write the inductor2 library of the spiral model.")
    parser.add_argument("path", nargs="?", default="models/spiral.lib")
    arguments = parser.parse_args(argv)
    write_library(arguments.path)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
