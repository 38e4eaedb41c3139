import math
from dataclasses import dataclass, field

# condition keys are a corner name alone ("tt") or with its overrides ("tt vdd=2.625 temp=85")
OVERRIDES = ("vdd", "temp")
TEXT_KEYS = ("about", "reason", "out_of_reach")


@dataclass
class Row:
    name: str
    figure: str
    minimum: float | None = None
    maximum: float | None = None
    stretch: bool = False
    unit: str = ""
    at: dict | None = None
    samples: int | None = None
    statistic: str | None = None

    @classmethod
    def from_spec(cls, table):
        name = table.get("name")
        if not isinstance(name, str) or not name:
            raise ValueError(f"a [[spec]] table has no name: {table}")
        unknown = set(table) - {"name", "figure", "min", "max", "unit", "stretch", "at", "samples", "statistic", *TEXT_KEYS}
        if unknown:
            raise ValueError(f"row {name}: unknown key {', '.join(sorted(unknown))}")

        figure = table.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise ValueError(f"row {name}: figure must be BENCH.NAME or CELL.area_um2, not {figure!r}")

        limits = {}
        for key in ("min", "max"):
            if key in table:
                if not is_number(table[key]) or not math.isfinite(table[key]):
                    raise ValueError(f"row {name}: {key} is not a number: {table[key]!r}")
                limits[key] = float(table[key])
        if not limits:
            raise ValueError(f"row {name}: neither min nor max is given")
        if limits.get("min", -math.inf) > limits.get("max", math.inf):
            raise ValueError(f"row {name}: min {limits['min']:g} is above max {limits['max']:g}")

        stretch = table.get("stretch", False)
        if not isinstance(stretch, bool):
            raise ValueError(f"row {name}: stretch must be true or false")

        at = None
        if "at" in table:
            at = {}
            if not isinstance(table["at"], dict) or not table["at"]:
                raise ValueError(f"row {name}: at must be a table of vdd and temp lists")
            for key, values in table["at"].items():
                if key not in OVERRIDES:
                    raise ValueError(f"row {name}: at.{key} is not one of {', '.join(OVERRIDES)}")
                if not isinstance(values, list) or not values or not all(is_number(value) for value in values):
                    raise ValueError(f"row {name}: at.{key} must be a list of numbers")
                at[key] = tuple(float(value) for value in values)

        samples = table.get("samples")
        if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
            raise ValueError(f"row {name}: samples must be a positive count")
        statistic = table.get("statistic")
        if statistic is not None and samples is None:
            raise ValueError(f"row {name}: a statistic needs samples")

        return cls(name, figure, limits.get("min"), limits.get("max"), stretch, str(table.get("unit", "")),
                   at, samples, statistic)


@dataclass
class Worst:
    row: Row
    value: float | None
    condition: str | None
    margin: float
    passed: bool
    reason: str
    checks: tuple = field(default=())


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def condition(corner, vdd=None, temp=None):
    words = [corner]
    if vdd is not None:
        words.append(f"vdd={vdd:g}")
    if temp is not None:
        words.append(f"temp={temp:g}")
    return " ".join(words)


def parse_condition(key):
    words = key.split() if isinstance(key, str) else []
    if not words or "=" in words[0]:
        raise ValueError(f"condition {key!r} names no corner")
    overrides = {}
    for word in words[1:]:
        name, equals, text = word.partition("=")
        if not equals or name not in OVERRIDES or name in overrides:
            raise ValueError(f"condition {key!r}: cannot read {word!r}")
        try:
            overrides[name] = float(text)
        except ValueError:
            raise ValueError(f"condition {key!r}: {text!r} is not a number") from None
        if not math.isfinite(overrides[name]):
            raise ValueError(f"condition {key!r}: {text!r} is not a number")
    return words[0], overrides


def applies(row, overrides):
    if not overrides:
        return True
    if not row.at:
        return False
    return all(name in row.at and any(math.isclose(value, listed) for listed in row.at[name])
               for name, value in overrides.items())


def least(measured):
    return min(measured, key=lambda pair: pair[0])


def greatest(measured):
    return max(measured, key=lambda pair: pair[0])


def judge(row, results):
    seen, missing, broken, measured = [], [], [], []
    for key, figures in results.items():
        if not applies(row, parse_condition(key)[1]):
            continue
        seen.append(key)
        if row.figure not in figures:
            missing.append(key)
        elif not is_number(figures[row.figure]) or not math.isfinite(figures[row.figure]):
            broken.append((figures[row.figure], key))
        else:
            measured.append((float(figures[row.figure]), key))

    # unjudged rows
    if not seen or len(missing) == len(seen):
        return Worst(row, None, None, math.nan, False, f"{row.figure} printed at no condition")
    if missing:
        return Worst(row, None, missing[0], math.nan, False, f"{row.figure} missing at {', '.join(missing)}")
    if broken:
        value, key = broken[0]
        return Worst(row, value, key, math.nan, False, f"{row.figure} is not a finite number at {key} ({value!r})")

    # worst of each limit
    checks = []
    if row.minimum is not None:
        value, key = least(measured)
        checks.append((row.minimum, value, key, value - row.minimum))
    if row.maximum is not None:
        value, key = greatest(measured)
        checks.append((row.maximum, value, key, row.maximum - value))

    limit, value, key, margin = min(checks, key=lambda check: check[3])
    if margin >= 0:
        return Worst(row, value, key, margin, True, "met", tuple(checks))
    amount = f"{value:g} {row.unit}".strip()
    side = "below" if value < limit else "above"
    return Worst(row, value, key, margin, False, f"{amount} at {key}, {side} {limit:g}", tuple(checks))


def worst_case(rows, results):
    # mismatch rows are refused, because a statistic over samples is not a worst over conditions
    for row in rows:
        if row.samples is not None:
            raise ValueError(f"row {row.name} is a mismatch row ({row.samples} samples) and is not judged over conditions")
        if row.minimum is None and row.maximum is None:
            raise ValueError(f"row {row.name} has no limit")
    for key in results:
        parse_condition(key)
    return [judge(row, results) for row in rows]
