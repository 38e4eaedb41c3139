import ast
import math
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from sieve_sizer.ngspice import CORNER_SECTIONS, FAMILIES, KIT, PROCESSES
from sieve_sizer.spiral import DRAWING_GRID
from sieve_sizer.worst import Row

FUNCTIONS = ("rppd", "cmim", "spiral")
RESERVED = FUNCTIONS + ("min", "max", "true", "false", "none", "loop", "range")
NAME = re.compile(r"^[A-Za-z_]\w*$")

BLOCK_KEYS = {"name", "ports", "template", "cells", "devices", "libraries", "batch", "limits"}
VARIABLE_KEYS = {"name", "low", "high", "scale", "grid", "start", "unit"}
SPIRAL_KEYS = {"name", "kind", "inductance", "width", "spacing", "turns"}
EXPRESSION_KEYS = {"name", "kind", "value"}
BENCH_KEYS = {"name", "deck"}
STAGE_KEYS = {"name", "benches", "corners", "conditions", "rows", "samples"}
OBJECTIVE_KEYS = {"minimize", "maximize", "front"}
RECIPE_KEYS = {"driver", "budget", "last", "through", "until", "runs"}
ESTIMATE_KEYS = {"name", "figure", "min", "max", "unit", "about", "ahead_of"}
DRIVER_NAMES = ("feasible", "nsga2", "polish", "tpe")
LIMITS_KEYS = {"kind", "kit", "corner", "spec"}
CORNER_KEYS = {"name", "process", "hbt", "res", "cap", "vdd", "temp", "params"}
ROW_KEYS = {"name", "figure", "min", "max", "unit", "stretch", "at", "samples", "statistic", "about",
            "cell", "corners", "out_of_reach"}
CONDITION_KEYS = ("vdd", "temp")
MAX_TURNS = 3


class SpecError(Exception):
    def __init__(self, path, line, key, message):
        self.path = Path(path)
        self.line = line
        self.key = key
        self.message = message
        super().__init__(str(self))

    def __str__(self):
        try:
            shown = os.path.relpath(self.path)
        except ValueError:
            shown = str(self.path)
        if shown.startswith(".."):
            shown = str(self.path)
        place = f"{shown}:{self.line}" if self.line else shown
        return f"{place}: {self.key}: {self.message}" if self.key else f"{place}: {self.message}"


class Source:
    """A TOML file with the line of each key, found by searching its text."""

    HEADER = re.compile(r"^\s*(\[\[?)\s*([\w.\-]+)\s*\]\]?")

    def __init__(self, path, what):
        self.path = Path(path)
        if not self.path.is_file():
            raise SpecError(self.path, None, None, f"{what} not found")
        self.text = self.path.read_text()
        try:
            self.data = tomllib.loads(self.text)
        except tomllib.TOMLDecodeError as error:
            found = re.search(r"line (\d+)", str(error))
            raise SpecError(self.path, int(found.group(1)) if found else None, None,
                            f"not valid TOML ({error})") from None
        self.lines = self.text.splitlines()
        self.headers = []
        counts = {}
        for number, line in enumerate(self.lines, 1):
            match = self.HEADER.match(line)
            if match:
                table = match.group(2)
                index = counts.get(table, 0)
                counts[table] = index + 1
                self.headers.append((number, table, index))

    def line(self, table=None, index=0, key=None):
        start, end = 1, len(self.lines)
        if table is not None:
            found = [number for number, name, position in self.headers if name == table and position == index]
            if not found:
                return self._anywhere(key)
            start = found[0]
            later = [number for number, _, _ in self.headers if number > start]
            end = later[0] - 1 if later else len(self.lines)
        else:
            for number, name, _ in self.headers:
                if name == key:
                    return number
            if self.headers:
                end = self.headers[0][0] - 1
        if key is None:
            return start
        pattern = re.compile(rf"^\s*{re.escape(key)}\s*=")
        for number in range(start, end + 1):
            if pattern.match(self.lines[number - 1]):
                return number
        return start if table is not None else self._anywhere(key)

    def _anywhere(self, key):
        if key is None:
            return None
        pattern = re.compile(rf"(^|[\s{{,\[]){re.escape(key)}\s*=")
        for number, line in enumerate(self.lines, 1):
            if pattern.search(line):
                return number
        return None

    def error(self, table, index, key, message, shown=None):
        return SpecError(self.path, self.line(table, index, key), shown or key, message)


@dataclass(frozen=True)
class Variable:
    name: str
    low: float
    high: float
    grid: float
    scale: str = "linear"
    start: float | None = None
    unit: str = ""


@dataclass(frozen=True)
class Derived:
    name: str
    kind: str
    inductance: object = None
    width: object = None
    spacing: float | None = None
    turns: int | None = None
    value: str | None = None
    tree: object = None
    names: tuple = ()


@dataclass(frozen=True)
class Bench:
    name: str
    deck: Path


@dataclass(frozen=True)
class Stage:
    name: str
    benches: tuple
    corners: tuple
    conditions: bool
    rows: tuple
    samples: int | None = None


@dataclass(frozen=True)
class Step:
    driver: str
    budget: int
    last: str | None = None
    through: str | None = None
    until: str | None = None
    runs: int | None = None


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    hbt: str
    res: str
    cap: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)


@dataclass
class Spec:
    path: Path
    root: Path
    name: str
    ports: tuple
    template: Path
    cells: tuple
    devices: tuple
    libraries: tuple
    batch: int
    limits: Path
    variables: dict
    derived: list
    benches: dict
    stages: list
    objective: dict
    margins: dict
    corners: dict
    rows: list
    recipe: list = field(default_factory=list)
    least_margin: dict = field(default_factory=dict)
    estimates: list = field(default_factory=list)
    source: Source = None
    limits_source: Source = None

    def corner(self, name):
        return self.corners[name]

    def row(self, name):
        for row in self.rows + self.estimates:
            if row["name"] == name:
                return row
        raise KeyError(name)

    def row_bench(self, row):
        """The bench of a row's figure, or None when no listed bench prints it."""
        bench = row["figure"].split(".", 1)[0]
        return bench if bench in self.benches else None


def row_table(entry):
    """A limits row without the keys that only signoff reads."""
    return {key: value for key, value in entry.items() if key not in ("cell", "corners")}


def find_root(start):
    folder = Path(start).resolve()
    for candidate in (folder, *folder.parents):
        if (candidate / "pyproject.toml").is_file():
            return candidate
    return None


# type checks


def _on_drawing_grid(micrometres):
    steps = micrometres * 1e-6 / DRAWING_GRID
    return abs(steps - round(steps)) < 1e-6


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _number(source, table, index, key, value):
    if not _is_number(value):
        raise source.error(table, index, key, f"must be a number, got {value!r}")
    return float(value)


def _integer(source, table, index, key, value, lowest):
    if isinstance(value, bool) or not isinstance(value, int) or value < lowest:
        raise source.error(table, index, key, f"must be an integer of at least {lowest}, got {value!r}")
    return value


def _text(source, table, index, key, value):
    if not isinstance(value, str) or not value:
        raise source.error(table, index, key, f"must be a non-empty string, got {value!r}")
    return value


def _texts(source, table, index, key, value):
    if not isinstance(value, list) or not all(isinstance(item, str) and item for item in value):
        raise source.error(table, index, key, f"must be a list of strings, got {value!r}")
    return tuple(value)


def _known(source, table, index, entry, keys, what):
    for key in entry:
        if key not in keys:
            raise source.error(table, index, key, f"unknown key in {what}")


def _required(source, table, index, entry, keys, what):
    for key in keys:
        if key not in entry:
            raise source.error(table, index, None, f"{what} has no {key}", shown=key)


def _entries(source, data, table):
    entries = data.get(table, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise source.error(None, 0, table, f"must be written as [[{table}]] tables")
    return entries


def _named(source, table, entries, taken=None):
    taken = {} if taken is None else taken
    for index, entry in enumerate(entries):
        name = _text(source, table, index, "name", entry.get("name"))
        if not NAME.match(name):
            raise source.error(table, index, "name", f"{name!r} is not a plain name")
        if name in taken:
            raise source.error(table, index, "name", f"duplicate name {name!r} (first defined as {taken[name]})")
        taken[name] = f"[[{table}]]"
    return taken


# expressions


def expression_names(tree):
    """Names used by an arithmetic expression; anything beyond arithmetic raises ValueError."""
    called = {id(node.func) for node in ast.walk(tree) if isinstance(node, ast.Call)}
    names = []
    for node in ast.walk(tree):
        if isinstance(node, (ast.Expression, ast.Load, ast.operator, ast.unaryop)):
            continue
        if isinstance(node, ast.BinOp):
            if not isinstance(node.op, (ast.Add, ast.Sub, ast.Mult, ast.Div, ast.Pow)):
                raise ValueError(f"operator {type(node.op).__name__} is not allowed")
        elif isinstance(node, ast.UnaryOp):
            if not isinstance(node.op, (ast.UAdd, ast.USub)):
                raise ValueError(f"operator {type(node.op).__name__} is not allowed")
        elif isinstance(node, ast.Constant):
            if not _is_number(node.value):
                raise ValueError(f"constant {node.value!r} is not a number")
        elif isinstance(node, ast.Call):
            if not (isinstance(node.func, ast.Name) and node.func.id in ("min", "max")):
                raise ValueError("only min and max may be called")
            if node.keywords or not node.args:
                raise ValueError(f"{node.func.id} takes one or more plain arguments")
        elif isinstance(node, ast.Name):
            if node.id in ("min", "max"):
                if id(node) not in called:
                    raise ValueError(f"{node.id} must be called")
            else:
                names.append((node.col_offset, node.id))
        else:
            raise ValueError(f"{type(node).__name__} is not allowed")
    return tuple(dict.fromkeys(name for _, name in sorted(names)))


def parse_expression(text):
    tree = ast.parse(text.strip(), mode="eval")
    return tree, expression_names(tree)


# tables


def _block(source, data, spec_folder, root):
    block = data.get("block")
    if not isinstance(block, dict):
        raise SpecError(source.path, None, "block", "the [block] table is missing")
    _known(source, "block", 0, block, BLOCK_KEYS, "[block]")
    _required(source, "block", 0, block, ("name", "ports", "template", "cells", "devices", "batch", "limits"),
              "[block]")

    name = _text(source, "block", 0, "name", block["name"])
    ports = _texts(source, "block", 0, "ports", block["ports"])
    cells = _texts(source, "block", 0, "cells", block["cells"])
    if name not in cells:
        raise source.error("block", 0, "cells", f"must list the block {name!r}")
    for position, cell in enumerate(cells):
        if cell in cells[:position]:
            raise source.error("block", 0, "cells", f"duplicate name {cell!r}")
    devices = _texts(source, "block", 0, "devices", block["devices"])
    for device in devices:
        if device not in FAMILIES:
            raise source.error("block", 0, "devices", f"unknown device family {device!r}, known are "
                               + ", ".join(FAMILIES))
    batch = _integer(source, "block", 0, "batch", block["batch"], 1)

    template = spec_folder / _text(source, "block", 0, "template", block["template"])
    if not template.is_file():
        raise source.error("block", 0, "template", f"template {template} not found")
    limits = root / _text(source, "block", 0, "limits", block["limits"])
    if not limits.is_file():
        raise source.error("block", 0, "limits", f"limits file {limits} not found")
    libraries = []
    for library in _texts(source, "block", 0, "libraries", block.get("libraries", [])):
        path = root / library
        if not path.is_file():
            raise source.error("block", 0, "libraries", f"library {path} not found")
        libraries.append(path)
    return dict(name=name, ports=ports, template=template, cells=cells, devices=devices,
                libraries=tuple(libraries), batch=batch, limits=limits)


def _variables(source, data, taken):
    entries = _entries(source, data, "variable")
    _named(source, "variable", entries, taken)
    variables = {}
    for index, entry in enumerate(entries):
        _known(source, "variable", index, entry, VARIABLE_KEYS, "[[variable]]")
        _required(source, "variable", index, entry, ("name", "low", "high", "grid"), "[[variable]]")
        low = _number(source, "variable", index, "low", entry["low"])
        high = _number(source, "variable", index, "high", entry["high"])
        if low > high:
            raise source.error("variable", index, "low", f"low {low:g} is above high {high:g}")
        grid = _number(source, "variable", index, "grid", entry["grid"])
        if grid <= 0:
            raise source.error("variable", index, "grid", f"must be above zero, got {grid:g}")
        scale = entry.get("scale", "linear")
        if scale not in ("linear", "log"):
            raise source.error("variable", index, "scale", f"must be linear or log, got {scale!r}")
        if scale == "log" and low <= 0:
            raise source.error("variable", index, "low", "a log scale needs low above zero")
        start = None
        if "start" in entry:
            start = _number(source, "variable", index, "start", entry["start"])
            if not low <= start <= high:
                raise source.error("variable", index, "start", f"start {start:g} is outside [{low:g}, {high:g}]")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise source.error("variable", index, "unit", f"must be a string, got {unit!r}")
        variables[entry["name"]] = Variable(entry["name"], low, high, grid, scale, start, unit)
    return variables


def _derived(source, data, variables, taken):
    entries = _entries(source, data, "derived")
    _named(source, "derived", entries, taken)
    derived = []
    numbers = set(variables)
    for index, entry in enumerate(entries):
        name = entry["name"]
        kind = entry.get("kind")
        if kind == "spiral":
            _known(source, "derived", index, entry, SPIRAL_KEYS, "a spiral [[derived]]")
            _required(source, "derived", index, entry, ("inductance", "width", "spacing", "turns"),
                      "a spiral [[derived]]")
            for key in ("inductance", "width"):
                value = entry[key]
                if isinstance(value, str):
                    if value not in variables:
                        raise source.error("derived", index, key, f"unknown variable {value!r}")
                elif not _is_number(value) or value <= 0:
                    raise source.error("derived", index, key, f"must name a variable or be a number above zero, "
                                       f"got {value!r}")
            spacing = _number(source, "derived", index, "spacing", entry["spacing"])
            if spacing <= 0:
                raise source.error("derived", index, "spacing", f"must be above zero, got {spacing:g}")
            if not _on_drawing_grid(spacing):
                raise source.error("derived", index, "spacing", f"{spacing:g} um is not a multiple of the "
                                   f"generator's {DRAWING_GRID * 1e9:g} nm grid")
            width = entry["width"]
            if isinstance(width, str) and not _on_drawing_grid(variables[width].grid):
                raise source.error("derived", index, "width", f"the grid of {width} ({variables[width].grid:g} um) "
                                   f"is not a multiple of the generator's {DRAWING_GRID * 1e9:g} nm grid")
            if not isinstance(width, str) and not _on_drawing_grid(width):
                raise source.error("derived", index, "width", f"{width:g} um is not a multiple of the "
                                   f"generator's {DRAWING_GRID * 1e9:g} nm grid")
            turns = entry["turns"]
            if isinstance(turns, bool) or not isinstance(turns, int) or not 1 <= turns <= MAX_TURNS:
                raise source.error("derived", index, "turns", f"must be an integer from 1 to {MAX_TURNS}, "
                                   f"got {turns!r}")
            derived.append(Derived(name, kind, inductance=entry["inductance"], width=entry["width"],
                                   spacing=spacing, turns=turns))
        elif kind == "expression":
            _known(source, "derived", index, entry, EXPRESSION_KEYS, "an expression [[derived]]")
            _required(source, "derived", index, entry, ("value",), "an expression [[derived]]")
            text = _text(source, "derived", index, "value", entry["value"])
            try:
                tree, names = parse_expression(text)
            except SyntaxError as error:
                raise source.error("derived", index, "value", f"not an expression ({error.msg})") from None
            except ValueError as error:
                raise source.error("derived", index, "value", str(error)) from None
            for used in names:
                if used not in numbers:
                    raise source.error("derived", index, "value",
                                       f"unknown variable {used!r} (variables and earlier expressions only)")
            numbers.add(name)
            derived.append(Derived(name, kind, value=text, tree=tree, names=names))
        else:
            raise source.error("derived", index, "kind", f"must be spiral or expression, got {kind!r}")
    return derived


def _benches(source, data, root):
    entries = _entries(source, data, "bench")
    _named(source, "bench", entries)
    benches = {}
    for index, entry in enumerate(entries):
        _known(source, "bench", index, entry, BENCH_KEYS, "[[bench]]")
        _required(source, "bench", index, entry, ("deck",), "[[bench]]")
        deck = root / _text(source, "bench", index, "deck", entry["deck"])
        if not deck.is_file():
            raise source.error("bench", index, "deck", f"deck {deck} not found")
        benches[entry["name"]] = Bench(entry["name"], deck)
    return benches


def _limits(path):
    source = Source(path, "limits file")
    data = source.data
    _known(source, None, 0, data, LIMITS_KEYS, "the limits file")
    kit = data.get("kit")
    if kit != KIT:
        raise source.error(None, 0, "kit", f"kit {kit!r} is not supported, the sizer knows {KIT!r} only")

    corners = {}
    entries = _entries(source, data, "corner")
    if not entries:
        raise SpecError(source.path, None, "corner", "the limits file has no [[corner]]")
    _named(source, "corner", entries)
    for index, entry in enumerate(entries):
        _known(source, "corner", index, entry, CORNER_KEYS, "[[corner]]")
        _required(source, "corner", index, entry, ("vdd", "temp"), "[[corner]]")
        process = entry.get("process", "tt")
        if process not in PROCESSES:
            raise source.error("corner", index, "process", f"unknown process {process!r}")
        sections = {}
        for family in ("hbt", "res", "cap"):
            sections[family] = entry.get(family, "typ")
            if sections[family] not in CORNER_SECTIONS:
                raise source.error("corner", index, family, f"must be wcs or bcs, got {sections[family]!r}")
        params = entry.get("params", {})
        if not isinstance(params, dict):
            raise source.error("corner", index, "params", "must be a table")
        for key, value in params.items():
            if not NAME.match(key) or not _is_number(value):
                raise source.error("corner", index, "params", f"{key} must be a name with a number")
        corners[entry["name"]] = Corner(entry["name"], process, sections["hbt"], sections["res"], sections["cap"],
                                        _number(source, "corner", index, "vdd", entry["vdd"]),
                                        _number(source, "corner", index, "temp", entry["temp"]), dict(params))

    rows = []
    entries = _entries(source, data, "spec")
    _named(source, "spec", entries)
    for index, entry in enumerate(entries):
        _known(source, "spec", index, entry, ROW_KEYS, "[[spec]]")
        _required(source, "spec", index, entry, ("figure",), "[[spec]]")
        figure = _text(source, "spec", index, "figure", entry["figure"])
        if not re.match(r"^[\w$]+\.\w+$", figure):
            raise source.error("spec", index, "figure", f"must be BENCH.NAME or CELL.area_um2, got {figure!r}")
        if "min" not in entry and "max" not in entry:
            raise source.error("spec", index, None, "a row needs min or max", shown="min")
        for key in ("min", "max"):
            if key in entry:
                _number(source, "spec", index, key, entry[key])
        if "min" in entry and "max" in entry and entry["min"] > entry["max"]:
            raise source.error("spec", index, "min", f"min {entry['min']:g} is above max {entry['max']:g}")
        at = entry.get("at", {})
        if not isinstance(at, dict):
            raise source.error("spec", index, "at", "must be a table of values")
        for key, values in at.items():
            if key not in CONDITION_KEYS:
                raise source.error("spec", index, "at", f"condition {key!r} cannot be set by the sizer "
                                   "(vdd and temp only)")
            values = values if isinstance(values, list) else [values]
            if not values or not all(_is_number(value) for value in values):
                raise source.error("spec", index, "at", f"{key} must be a number or a list of numbers")
        for corner in entry.get("corners", []):
            if corner not in corners:
                raise source.error("spec", index, "corners", f"unknown corner {corner!r}")
        try:
            Row.from_spec(row_table(entry))
        except ValueError as error:
            raise source.error("spec", index, "name", str(error), shown=entry["name"]) from None
        rows.append(dict(entry))
    return source, corners, rows


def _stages(source, data, benches, corners, rows):
    entries = _entries(source, data, "stage")
    _named(source, "stage", entries)
    row_names = {row["name"] for row in rows}
    stages = []
    for index, entry in enumerate(entries):
        _known(source, "stage", index, entry, STAGE_KEYS, "[[stage]]")
        _required(source, "stage", index, entry, ("benches", "corners", "rows"), "[[stage]]")
        names = _texts(source, "stage", index, "benches", entry["benches"])
        for bench in names:
            if bench not in benches:
                raise source.error("stage", index, "benches", f"unknown bench {bench!r}")
        listed = entry["corners"]
        if listed == "all":
            chosen = tuple(corners)
        else:
            chosen = _texts(source, "stage", index, "corners", listed)
            for corner in chosen:
                if corner not in corners:
                    raise source.error("stage", index, "corners", f"unknown corner {corner!r}")
        decided = _texts(source, "stage", index, "rows", entry["rows"])
        for row in decided:
            if row not in row_names:
                raise source.error("stage", index, "rows", f"unknown row {row!r}")
            bench = next(item for item in rows if item["name"] == row)["figure"].split(".", 1)[0]
            if bench not in names:
                raise source.error("stage", index, "rows", f"row {row!r} needs bench {bench!r}, "
                                   "which the stage does not run")
        conditions = entry.get("conditions", False)
        if not isinstance(conditions, bool):
            raise source.error("stage", index, "conditions", f"must be true or false, got {conditions!r}")
        samples = None
        if "samples" in entry:
            samples = _integer(source, "stage", index, "samples", entry["samples"], 1)
        stages.append(Stage(entry["name"], names, chosen, conditions, decided, samples))
    return stages


def _objective(source, data, rows):
    objective = data.get("objective", {})
    if not isinstance(objective, dict):
        raise source.error(None, 0, "objective", "must be a table")
    _known(source, "objective", 0, objective, OBJECTIVE_KEYS, "[objective]")
    row_names = {row["name"] for row in rows}
    for key in ("minimize", "maximize"):
        if key in objective:
            row = _text(source, "objective", 0, key, objective[key])
            if row not in row_names:
                raise source.error("objective", 0, key, f"unknown row {row!r}")
    if "minimize" in objective and "maximize" in objective:
        raise source.error("objective", 0, "maximize", "give minimize or maximize, not both")
    for row in _texts(source, "objective", 0, "front", objective.get("front", [])):
        if row not in row_names:
            raise source.error("objective", 0, "front", f"unknown row {row!r}")
    return dict(objective)


def _margins(source, data, rows):
    margins = data.get("margins", {})
    if not isinstance(margins, dict):
        raise source.error(None, 0, "margins", "must be a table")
    row_names = {row["name"] for row in rows}
    result = {}
    for key, value in margins.items():
        if key not in row_names:
            raise source.error("margins", 0, key, f"unknown row {key!r}")
        result[key] = _number(source, "margins", 0, key, value)
        if result[key] < 0:
            raise source.error("margins", 0, key, f"must not be negative, got {value!r}")
    return result


def _estimates(source, data, rows, benches):
    """Rows of the sizer's own, each a cheaper estimate that a stage can decide ahead of a locked row."""
    entries = _entries(source, data, "estimate")
    _named(source, "estimate", entries, {row["name"]: "a row of the limits file" for row in rows})
    row_names = {row["name"] for row in rows}
    estimates = []
    for index, entry in enumerate(entries):
        _known(source, "estimate", index, entry, ESTIMATE_KEYS, "[[estimate]]")
        _required(source, "estimate", index, entry, ("figure", "ahead_of"), "[[estimate]]")
        figure = _text(source, "estimate", index, "figure", entry["figure"])
        if not re.match(r"^\w+\.\w+$", figure) or figure.split(".", 1)[0] not in benches:
            raise source.error("estimate", index, "figure", f"must be BENCH.NAME of a listed bench, got {figure!r}")
        ahead = _text(source, "estimate", index, "ahead_of", entry["ahead_of"])
        if ahead not in row_names:
            raise source.error("estimate", index, "ahead_of", f"unknown row {ahead!r}")
        if "min" not in entry and "max" not in entry:
            raise source.error("estimate", index, None, "an estimate needs min or max", shown="min")
        for key in ("min", "max"):
            if key in entry:
                _number(source, "estimate", index, key, entry[key])
        table = {key: value for key, value in entry.items() if key != "ahead_of"}
        try:
            Row.from_spec(table)
        except ValueError as error:
            raise source.error("estimate", index, "name", str(error), shown=entry["name"]) from None
        estimates.append(table)
    return estimates


def _recipe(source, data, stages):
    entries = _entries(source, data, "recipe")
    names = [stage.name for stage in stages]
    steps = []
    for index, entry in enumerate(entries):
        _known(source, "recipe", index, entry, RECIPE_KEYS, "[[recipe]]")
        _required(source, "recipe", index, entry, ("driver", "budget"), "[[recipe]]")
        driver = _text(source, "recipe", index, "driver", entry["driver"])
        if driver not in DRIVER_NAMES:
            raise source.error("recipe", index, "driver", f"unknown driver {driver!r}, known are "
                               + ", ".join(DRIVER_NAMES))
        budget = _integer(source, "recipe", index, "budget", entry["budget"], 1)
        chosen = {}
        for key in ("last", "through", "until"):
            if key in entry:
                chosen[key] = _text(source, "recipe", index, key, entry[key])
                if chosen[key] not in names:
                    raise source.error("recipe", index, key, f"unknown stage {chosen[key]!r}")
        for key in ("through", "until"):
            if key not in chosen:
                continue
            if driver != "feasible":
                raise source.error("recipe", index, key, "applies to the feasible driver only")
            end = names.index(chosen.get("last", names[-1]))
            if names.index(chosen[key]) > end:
                raise source.error("recipe", index, key, f"stage {chosen[key]!r} comes after the "
                                   "last stage of the step")
        runs = None
        if "runs" in entry:
            runs = _integer(source, "recipe", index, "runs", entry["runs"], 1)
        steps.append(Step(driver, budget, chosen.get("last"), chosen.get("through"), chosen.get("until"), runs))
    return steps


def _least_margin(source, data, rows, benches):
    """Row name to the figures that the least margin reads for it: one BENCH.NAME, or a list of them,
    such as one figure per device where the row's own figure is the greatest over the devices."""
    table = data.get("least_margin", {})
    if not isinstance(table, dict):
        raise source.error(None, 0, "least_margin", "must be a table")
    row_names = {row["name"] for row in rows}
    figures = {}
    for key, value in table.items():
        if key not in row_names:
            raise source.error("least_margin", 0, key, f"unknown row {key!r}")
        if isinstance(value, list):
            if not value:
                raise source.error("least_margin", 0, key, "must name at least one figure")
            named = [_text(source, "least_margin", 0, key, item) for item in value]
        else:
            named = [_text(source, "least_margin", 0, key, value)]
        for figure in named:
            if not re.match(r"^\w+\.\w+$", figure) or figure.split(".", 1)[0] not in benches:
                raise source.error("least_margin", 0, key, f"must be BENCH.NAME of a listed bench, got {figure!r}")
        if len(set(named)) != len(named):
            raise source.error("least_margin", 0, key, "names a figure twice")
        figures[key] = named
    return figures


def load_spec(path, root=None):
    path = Path(path).resolve()
    source = Source(path, "specification file")
    data = source.data
    for key, value in data.items():
        if key not in ("block", "variable", "derived", "bench", "stage", "objective", "margins", "recipe",
                       "least_margin", "estimate"):
            what = "table" if isinstance(value, (dict, list)) else "key"
            raise source.error(None, 0, key, f"unknown {what}")

    root = Path(root).resolve() if root else find_root(path.parent)
    if root is None:
        raise SpecError(path, None, None, "no project root (a folder with pyproject.toml) above the file")

    block = _block(source, data, path.parent, root)
    limits_source, corners, rows = _limits(block["limits"])
    taken = {name: "a template function" for name in RESERVED}
    variables = _variables(source, data, taken)
    derived = _derived(source, data, variables, taken)
    benches = _benches(source, data, root)
    estimates = _estimates(source, data, rows, benches)
    stages = _stages(source, data, benches, corners, rows + estimates)
    objective = _objective(source, data, rows)
    margins = _margins(source, data, rows + estimates)
    recipe = _recipe(source, data, stages)
    least_margin = _least_margin(source, data, rows + estimates, benches)
    return Spec(path=path, root=root, variables=variables, derived=derived, benches=benches, stages=stages,
                objective=objective, margins=margins, corners=corners, rows=rows, recipe=recipe,
                least_margin=least_margin, estimates=estimates, source=source, limits_source=limits_source, **block)


def load_point(spec, path):
    source = Source(path, "point file")
    point = {}
    for key, value in source.data.items():
        if key not in spec.variables:
            raise source.error(None, 0, key, "unknown variable")
        if not _is_number(value):
            raise source.error(None, 0, key, f"must be a number, got {value!r}")
        variable = spec.variables[key]
        if not variable.low <= value <= variable.high:
            raise source.error(None, 0, key, f"{value:g} is outside [{variable.low:g}, {variable.high:g}]")
        point[key] = float(value)
    for name in spec.variables:
        if name not in point:
            raise SpecError(source.path, None, name, "not given (every variable must be given)")
    return point
