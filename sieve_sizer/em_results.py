import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

COLUMNS = ("freq_ghz", "l_ph", "r_ohm", "q")
GEOMETRY = ("w", "s", "d", "nr_r")
SPIRAL = re.compile(r"^#\s*spiral\s+([A-Za-z0-9_]+)\s*:\s*(.+?)\s*$")
DROPPED = re.compile(r"^#\s*dropped\s+([0-9.,\s]+?)\s*GHz\b")
LENGTH = re.compile(r"^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*um$")


@dataclass(frozen=True)
class Result:
    """Field-solver result of one spiral: geometry in metres, frequency in Hz, L in H, R in ohm."""

    name: str
    w: float
    s: float
    d: float
    turns: int
    frequency: np.ndarray
    inductance: np.ndarray
    resistance: np.ndarray
    quality: np.ndarray
    settings: dict


def _length(path, key, text):
    match = LENGTH.match(text)
    if not match:
        raise ValueError(f"{path}: {key} = {text!r} is not a length in um")
    value = float(match.group(1)) * 1e-6
    if not value > 0:
        raise ValueError(f"{path}: {key} = {text!r} is not positive")
    return value


def read(path):
    """Read models/em/NAME.csv; any line that does not parse is an error naming the file and line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    settings = {}
    header = None
    rows = []
    for number, raw in enumerate(path.read_text().splitlines(), start=1):
        line = raw.strip()
        if not line:
            continue
        if line.startswith("#"):
            dropped = DROPPED.match(line)
            if dropped:
                try:
                    values = [float(value) * 1e9 for value in dropped.group(1).split(",")]
                except ValueError:
                    raise ValueError(f"{path}:{number}: unreadable dropped frequency") from None
                settings.setdefault("dropped", []).extend(values)
                continue
            match = SPIRAL.match(line)
            if match:
                if "spiral" in settings:
                    raise ValueError(f"{path}:{number}: a second geometry line")
                settings["spiral"] = match.group(1)
                for pair in match.group(2).split(","):
                    key, sep, value = pair.partition("=")
                    if not sep or key.strip() not in GEOMETRY:
                        raise ValueError(f"{path}:{number}: {pair.strip()!r} is not one of w, s, d, nr_r")
                    settings[key.strip()] = value.strip()
            continue
        cells = [cell.strip() for cell in line.split(",")]
        if header is None:
            header = cells
            missing = [column for column in COLUMNS if column not in header]
            if missing:
                raise ValueError(f"{path}:{number}: header lacks {', '.join(missing)}")
            if len(set(header)) != len(header):
                raise ValueError(f"{path}:{number}: a column is named twice")
            continue
        if len(cells) != len(header):
            raise ValueError(f"{path}:{number}: {len(cells)} fields where the header has {len(header)}")
        row = {}
        for column, cell in zip(header, cells):
            try:
                value = float(cell)
            except ValueError:
                raise ValueError(f"{path}:{number}: {column} = {cell!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {column} = {cell!r} is not finite")
            row[column] = value
        rows.append(row)

    if header is None:
        raise ValueError(f"{path}: no header line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    missing = [key for key in GEOMETRY if key not in settings]
    if missing:
        raise ValueError(f"{path}: no geometry line for {', '.join(missing)}")
    if not re.fullmatch(r"[0-9]+", settings["nr_r"]) or int(settings["nr_r"]) < 1:
        raise ValueError(f"{path}: nr_r = {settings['nr_r']!r} is not a whole number of turns")

    table = {column: np.array([row[column] for row in rows]) for column in COLUMNS}
    if np.any(table["freq_ghz"] <= 0) or np.any(np.diff(table["freq_ghz"]) <= 0):
        raise ValueError(f"{path}: frequencies must be positive and rising")
    if np.any(table["r_ohm"] <= 0) or np.any(table["l_ph"] <= 0):
        raise ValueError(f"{path}: every L and R must be above zero below the self-resonance")
    quality = 2 * np.pi * table["freq_ghz"] * 1e9 * table["l_ph"] * 1e-12 / table["r_ohm"]
    if np.any(np.abs(quality / table["q"] - 1) > 0.01):
        raise ValueError(f"{path}: q disagrees with 2 pi f L / R by more than 1%")

    return Result(
        name=path.stem,
        w=_length(path, "w", settings["w"]),
        s=_length(path, "s", settings["s"]),
        d=_length(path, "d", settings["d"]),
        turns=int(settings["nr_r"]),
        frequency=table["freq_ghz"] * 1e9,
        inductance=table["l_ph"] * 1e-12,
        resistance=table["r_ohm"],
        quality=table["q"],
        settings=settings,
    )


def resonance(result):
    """Self-resonance of a result that dropped rows above it, else None.

    It lies below the first dropped frequency. The apparent inductance near it rises as
    L / (1 - (f / f_res)^2), so the last kept point and the least inductance give an estimate too,
    and the lower of the two is taken.
    """
    dropped = result.settings.get("dropped")
    if not dropped:
        return None
    last = result.inductance[-1]
    least = result.inductance.min()
    estimate = result.frequency[-1] / math.sqrt(1 - least / last) if last > least else math.inf
    return min(min(dropped), estimate)


def compared(result, band=(5e9, 40e9), share=0.8):
    """Points that the model is held to: inside the band and below share of the self-resonance."""
    keep = (result.frequency >= band[0] * (1 - 1e-9)) & (result.frequency <= band[1] * (1 + 1e-9))
    limit = resonance(result)
    if limit is not None:
        keep &= result.frequency <= share * limit
    return keep


def read_all(folder):
    folder = Path(folder)
    paths = sorted(folder.glob("*.csv"))
    if not paths:
        raise ValueError(f"{folder}: no solver results")
    return [read(path) for path in paths]
