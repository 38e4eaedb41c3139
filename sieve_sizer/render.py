import ast
import functools
import math
import re
import traceback
from dataclasses import dataclass
from pathlib import Path

import jinja2

from sieve_sizer import spiral as spiral_model
from sieve_sizer.ngspice import models_folder, number
from sieve_sizer.spec import SpecError

LAYOUT_GRID = 0.005

# rppd at tt and 27 C has 260 ohm per square over a width widened by 6 nm in the kit's subcircuit
# and 6 nm more in its model, and 35 ohm um at each end (measured with ngspice 45)
RPPD_SHEET = 260.0
RPPD_WIDENING = 0.012
RPPD_END = 35.0
RPPD_MIN = 0.5

CMIM_AREA = 1.5
CMIM_PERIMETER = 0.04
CMIM_MIN = 5.0
CMIM_MAX = 150.0
# the largest MIM of one device that the kit's DRC deck takes (MIM.g, 5625 um2)
CMIM_PIECE_AREA = 5625.0

ALLOWED_DOTS = (".subckt", ".ends", ".param", ".end")


class TemplateError(SpecError):
    """A fault of the template or of the netlist it renders, which no choice of point mends."""


class Problem(ValueError):
    def __init__(self, key, message):
        self.key = key
        super().__init__(message)


class Value(float):
    """A number that keeps the name it was given in the template's context."""

    def __new__(cls, value, name):
        instance = super().__new__(cls, value)
        instance.name = name
        return instance

    def __str__(self):
        return number(self)


@dataclass(frozen=True)
class SpiralValue:
    name: str
    w_um: float
    s_um: float
    d_um: float
    turns: int
    inductance_ph: float

    @property
    def text(self):
        return f"w={microns(self.w_um)}u s={microns(self.s_um)}u d={microns(self.d_um)}u nr_r={self.turns}"

    def __str__(self):
        return self.text


def microns(value):
    return number(round(value, 4))


def _on_grid(value):
    return float(f"{round(value / LAYOUT_GRID) * LAYOUT_GRID:.6f}")


def _name(value, what):
    return getattr(value, "name", None) or what


def _positive(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise Problem(_name(value, what), f"{what} needs a finite number, got {value!r}")
    return float(value)


# kit device text


def rppd(ohms, w_um):
    key = _name(ohms, "rppd")
    ohms = _positive(ohms, "rppd")
    w_um = _positive(w_um, "rppd width")
    if w_um < RPPD_MIN:
        raise Problem(key, f"rppd width {w_um:g} um is below the kit's {RPPD_MIN:g} um")
    length = (ohms - 2 * RPPD_END / w_um) * (w_um + RPPD_WIDENING) / RPPD_SHEET
    snapped = _on_grid(length)
    if snapped < RPPD_MIN:
        raise Problem(key, f"rppd of {ohms:g} ohm at w={w_um:g} um needs l={length:.4g} um, "
                      f"below the kit's {RPPD_MIN:g} um")
    return f"w={number(w_um)}u l={number(snapped)}u"


def rppd_resistance(w_um, l_um):
    return RPPD_SHEET * l_um / (w_um + RPPD_WIDENING) + 2 * RPPD_END / w_um


def cmim(ff):
    key = _name(ff, "cmim")
    ff = _positive(ff, "cmim")
    if ff <= 0:
        raise Problem(key, f"cmim of {ff:g} fF is not above zero")

    side = _cmim_side(ff)
    if not CMIM_MIN <= _on_grid(side) <= CMIM_MAX:
        raise Problem(key, f"cmim of {ff:g} fF needs a side of {side:.4g} um, outside {CMIM_MIN:g} to "
                      f"{CMIM_MAX:g} um")

    # equal square pieces, as few as keep each inside the largest MIM of one device
    pieces = 1
    snapped = _on_grid(side)
    while snapped ** 2 > CMIM_PIECE_AREA + 1e-9:
        pieces += 1
        snapped = _on_grid(_cmim_side(ff / pieces))
    text = f"w={number(snapped)}u l={number(snapped)}u"
    return text if pieces == 1 else f"{text} m={pieces}"


def _cmim_side(ff):
    # a square of side a holds 1.5 a^2 + 4 * 0.04 a fF
    return (-4 * CMIM_PERIMETER + math.sqrt((4 * CMIM_PERIMETER) ** 2 + 4 * CMIM_AREA * ff)) / (2 * CMIM_AREA)


def cmim_capacitance(side_um):
    return CMIM_AREA * side_um ** 2 + 4 * CMIM_PERIMETER * side_um


def spiral(value):
    if not isinstance(value, SpiralValue):
        raise Problem(_name(value, "spiral"), f"spiral() takes a derived spiral, got {value!r}")
    return value.text


# point and derived quantities


def snap(variable, value):
    if not variable.low <= value <= variable.high:
        raise ValueError(f"{value:g} is outside [{variable.low:g}, {variable.high:g}]")
    grid = variable.grid
    steps = round(value / grid)
    if steps * grid < variable.low - 1e-12 * abs(variable.low):
        steps += 1
    if steps * grid > variable.high + 1e-12 * abs(variable.high):
        steps -= 1
    snapped = float(f"{steps * grid:.12g}")
    if not variable.low - 1e-12 <= snapped <= variable.high + 1e-12:
        raise ValueError(f"no point of the {grid:g} grid lies in [{variable.low:g}, {variable.high:g}]")
    return snapped


def snap_point(spec, point):
    unknown = [name for name in point if name not in spec.variables]
    if unknown:
        raise SpecError(spec.path, None, unknown[0], "unknown variable in the point")
    values = {}
    for name, variable in spec.variables.items():
        if name not in point:
            raise SpecError(spec.path, spec.source.line("variable", _index(spec, name), "name"), name,
                            "not given in the point")
        try:
            values[name] = snap(variable, float(point[name]))
        except ValueError as error:
            raise SpecError(spec.path, spec.source.line("variable", _index(spec, name), "name"), name,
                            f"point value {error}") from None
    return values


def _index(spec, name):
    return list(spec.variables).index(name)


OPERATORS = {
    ast.Add: lambda left, right: left + right,
    ast.Sub: lambda left, right: left - right,
    ast.Mult: lambda left, right: left * right,
    ast.Div: lambda left, right: left / right,
    ast.Pow: lambda left, right: left ** right,
}


def evaluate_expression(tree, values):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) \
                and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name) and node.id in values:
            return float(values[node.id])
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            operand = walk(node.operand)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id in ("min", "max") \
                and node.args and not node.keywords:
            arguments = [walk(argument) for argument in node.args]
            return min(arguments) if node.func.id == "min" else max(arguments)
        raise ValueError(f"cannot evaluate {ast.dump(node)}")

    result = walk(tree)
    if isinstance(result, complex) or not math.isfinite(result):
        raise ValueError(f"gives {result!r}")
    return result


def _spiral_input(value, values):
    return values[value] if isinstance(value, str) else float(value)


def derive(spec, values):
    numbers = dict(values)
    derived = {}
    for index, item in enumerate(spec.derived):
        if item.kind == "spiral":
            inductance = _spiral_input(item.inductance, values)
            width = _spiral_input(item.width, values)
            try:
                d = spiral_model.solve_diameter(inductance * 1e-12, width * 1e-6, item.spacing * 1e-6, item.turns)
            except ValueError as error:
                raise SpecError(spec.path, spec.source.line("derived", index, "inductance"), item.name,
                                f"spiral of {inductance:g} pH at w={width:g} um: {error}") from None
            derived[item.name] = SpiralValue(item.name, width, item.spacing, round(d * 1e6, 3), item.turns,
                                             inductance)
        else:
            try:
                result = evaluate_expression(item.tree, numbers)
            except (ArithmeticError, ValueError) as error:
                raise SpecError(spec.path, spec.source.line("derived", index, "value"), item.name,
                                f"{item.value} cannot be evaluated ({error})") from None
            numbers[item.name] = result
            derived[item.name] = Value(result, item.name)
    return derived


def context(spec, point):
    values = snap_point(spec, point)
    names = {name: Value(value, name) for name, value in values.items()}
    names.update(derive(spec, values))
    names.update(rppd=rppd, cmim=cmim, spiral=spiral)
    return names


# rendering


def _template_line(error, template):
    line = None
    for frame in traceback.extract_tb(error.__traceback__):
        if frame.filename == str(template):
            line = frame.lineno
    return line


def template_of(spec):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(spec.template.parent)),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True,
                                     autoescape=False)
    try:
        return environment.get_template(spec.template.name)
    except jinja2.TemplateSyntaxError as error:
        path = Path(error.filename) if error.filename else spec.template
        raise TemplateError(path, error.lineno, None, f"template syntax: {error.message}") from None


def render(spec, point):
    template = template_of(spec)
    names = context(spec, point)
    try:
        text = template.render(names)
    except jinja2.UndefinedError as error:
        found = re.search(r"'([^']+)' is undefined", str(error))
        raise TemplateError(spec.template, _template_line(error, spec.template),
                            found.group(1) if found else None, f"undefined name ({error})") from None
    except Problem as error:
        raise SpecError(spec.template, _template_line(error, spec.template), error.key, str(error)) from None
    except (TypeError, ValueError, ArithmeticError) as error:
        raise SpecError(spec.template, _template_line(error, spec.template), None, str(error)) from None
    check_netlist(text, spec)
    return text


def netlist_text(spec, point, origin):
    template = relative(spec.template, spec.root)
    return f"* generated by sieve-sizer from {template} and {origin}, do not edit\n" + render(spec, point)


def relative(path, root):
    try:
        return str(Path(path).resolve().relative_to(root))
    except ValueError:
        return str(path)


@functools.lru_cache(maxsize=None)
def _subcircuits(path, stamp):
    names = set()
    for line in Path(path).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            names.add(words[1].lower())
    return frozenset(names)


def library_cells(paths):
    """Subcircuits defined by the specification's libraries, read again when a file changes."""
    names = set()
    for path in paths:
        path = Path(path)
        stamp = path.stat()
        names |= _subcircuits(str(path), (stamp.st_mtime_ns, stamp.st_size))
    return frozenset(names)


@functools.lru_cache(maxsize=None)
def kit_cells():
    folder = models_folder()
    names = set()
    for library in sorted(folder.glob("*.lib")):
        for line in library.read_text(errors="replace").splitlines():
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt":
                names.add(words[1].lower())
    if not names:
        raise SpecError(folder, None, None, "no kit subcircuits found (is PDK_ROOT right?)")
    return frozenset(names)


def statements(text):
    """Logical lines of a netlist, continuations joined, each with its first physical line number."""
    joined = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";", 1)[0].split("$ ", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise ValueError(f"rendered line {number}: continuation line with nothing to continue")
            joined[-1][1] += " " + stripped[1:].strip()
            continue
        joined.append([number, stripped])
    return [(number, line) for number, line in joined]


def check_netlist(text, spec):
    template = spec.template

    def refuse(number, key, message):
        return TemplateError(template, None, key, f"rendered line {number}: {message}")

    try:
        lines = statements(text)
    except ValueError as error:
        raise TemplateError(template, None, None, str(error)) from None

    defined = {}
    instances = []
    current = None
    for number, line in lines:
        words = line.split()
        head = words[0].lower()
        if head.startswith("."):
            if head not in ALLOWED_DOTS:
                raise refuse(number, words[0], f"{words[0]} is not allowed in a block netlist")
            if head == ".subckt":
                if len(words) < 2:
                    raise refuse(number, None, ".subckt without a name")
                name = words[1].lower()
                if name in defined:
                    raise refuse(number, words[1], "subcircuit defined twice")
                ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
                defined[name] = ports
                current = name
            elif head == ".ends":
                current = None
            continue
        if head[0] != "x":
            raise refuse(number, words[0], f"ideal element {words[0]} ({head[0].upper()}) is not a kit device")
        if current is None:
            raise refuse(number, words[0], "instance outside a subcircuit")
        positional = [word for word in words[1:] if "=" not in word]
        if not positional:
            raise refuse(number, words[0], "instance without a subcircuit name")
        instances.append((number, words[0], positional[-1].lower()))

    allowed = kit_cells() | library_cells(spec.libraries) | set(defined)
    for number, name, cell in instances:
        if cell not in allowed:
            raise refuse(number, name, f"subcircuit {cell} is neither a kit device nor defined here or by a "
                         f"library of {relative(spec.path, spec.root)}")

    for cell in spec.cells:
        if cell.lower() not in defined:
            raise TemplateError(template, None, cell, "the rendered netlist does not define this cell")
    ports = defined[spec.name.lower()]
    wanted = [port.lower() for port in spec.ports]
    if ports != wanted:
        raise TemplateError(template, None, spec.name, f"ports {' '.join(ports)} differ from the "
                            f"specification's {' '.join(wanted)}")
