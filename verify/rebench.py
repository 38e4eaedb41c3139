#!/usr/bin/env python3
import argparse
import csv
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf
from scipy.interpolate import CubicSpline

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
KIT = "ihp-sg13g2"
CORNER_LIBRARIES = (("hbt", "cornerHBT.lib"), ("res", "cornerRES.lib"), ("cap", "cornerCAP.lib"))
SECTIONS = ("typ", "wcs", "bcs")
PORTS = ("rfin", "rfout", "vcc", "0")
GROUND = ("0", "gnd")

# band and sweeps
BAND_POINTS = 66
DECADE_POINTS = 100
REFERENCE_KELVIN = 290.0
KELVIN = 273.15

# supply feeds, as series ohms and henries from the ideal supply to vcc
FEEDS = {
    "direct": (0.0, 0.0),
    "lead_10p": (0.02, 10e-12),
    "lead_12p5": (0.025, 12.5e-12),
    "lead_15p": (0.03, 15e-12),
    "lead_20p": (0.04, 20e-12),
    "lead_25p": (0.05, 25e-12),
    "lead_250p": (0.5, 250e-12),
}
P1DB_FEEDS = ("direct", "lead_20p", "lead_250p")

# p1db levels
P1DB_GHZ = (19.7, 20.35, 21.0)
SAMPLES = 32
HOLD = 30e-9
REFERENCE_DBM = -40.0
REFERENCE_HOLD = 5e-9
WINDOW_PERIODS = 20
SETTLE_DB = 0.01
START_DBM = -20.0
GRID_DB = 0.25
GAP_DB = 1.0
LOWEST_DBM = -35.0
HIGHEST_DBM = 10.0
MAX_LEVELS = 10

ROWS = ("gain", "nf", "s11", "s22", "mu", "ip1db", "vce")
SMALL_SIGNAL_ROWS = ("gain", "nf", "s11", "s22", "mu")
TOLERANCE = {"gain": 0.2, "nf": 0.2, "s11": 0.2, "s22": 0.2, "mu": 0.02, "ip1db": 0.5, "vce": 0.010}
UNITS = {"gain": "dB", "nf": "dB", "s11": "dB", "s22": "dB", "mu": "", "ip1db": "dBm", "vce": "V"}

FAILED_RUN = re.compile(
    r"\berror\b|timestep too small|no convergence|aborted|unknown subckt|condition met"
    r"|could not find|can't find|unable to find|undefined|not found",
    re.IGNORECASE)
# a singular first iteration or a failed gmin stepping of an operating point counts only when no
# later stepping method completes
RECOVERED = re.compile(r"stepping completed", re.IGNORECASE)
STEPPING = re.compile(r"gmin stepping failed|singular matrix", re.IGNORECASE)


class RebenchError(RuntimeError):
    pass


# kit and decks

def kit_models():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk") / KIT / "libs.tech" / "ngspice"


def spiceinit():
    osdi = kit_models() / "osdi" / "r3_cmc.osdi"
    if not osdi.is_file():
        raise RebenchError(f"the kit's compiled rppd model {osdi} is missing")
    return f"set num_threads=1\nosdi {osdi}\n"


def header(corner, vdd, temp, includes, netlist):
    models = kit_models() / "models"
    lines = []
    for family, library in CORNER_LIBRARIES:
        section = corner.get(family, "typ")
        if section not in SECTIONS:
            raise RebenchError(f"corner {corner['name']}: {family} section {section!r} is not one of {SECTIONS}")
        path = models / library
        if not path.is_file():
            raise RebenchError(f"the kit's corner library {path} is missing")
        lines.append(f".lib {path} {family}_{section}")
    lines.append(f".temp {temp:.12g}")
    lines.append(f".param vdd={vdd:.12g}")
    for key, value in corner.get("params", {}).items():
        lines.append(f".param {key}={value:.12g}")
    for path in [*includes, netlist]:
        if not Path(path).is_file():
            raise RebenchError(f"{path} is missing")
        lines.append(f'.include "{Path(path).resolve()}"')
    return "\n".join(lines)


def fill(template, values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = re.search(r"@\w+@", text)
    if left:
        raise RebenchError(f"{template}: {left.group()} is not filled")
    return text


def feed_values(feed):
    if feed not in FEEDS:
        raise RebenchError(f"no supply feed {feed!r}; the feeds are {', '.join(FEEDS)}")
    return FEEDS[feed]


def feed_lines(feed, supply, node, name):
    """Deck lines that feed node from supply, with r, l or v and name as element names."""
    ohms, henries = feed_values(feed)
    if ohms == 0 and henries == 0:
        return f"v{name} {supply} {node} dc 0"
    # the lead is outside the block, so it is kept noiseless
    return f"r{name} {supply} {name} {ohms:.12g} noisy=0\nl{name} {name} {node} {henries:.12g}"


def feed_title(feed):
    ohms, henries = feed_values(feed)
    if ohms == 0 and henries == 0:
        return "directly"
    return f"through {ohms:g} ohm and {henries * 1e12:g} pH"


def simulate(deck, folder, outputs):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / "deck.sp").write_text(deck)
    log = folder / "deck.log"
    with open(log, "w") as stream:
        try:
            process = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                     stdout=stream, stderr=subprocess.STDOUT,
                                     env=dict(os.environ, HOME=str(folder)))
        except FileNotFoundError:
            raise RebenchError("ngspice is not on PATH") from None
    text = log.read_text(errors="replace")
    check_log(text, process.returncode, log)
    return {name: read_raw(folder / name) for name in outputs}


def check_log(text, returncode, log="ngspice"):
    if returncode != 0:
        raise RebenchError(f"{log}: ngspice exited with {returncode}")
    stepping = None
    for line in text.splitlines():
        if RECOVERED.search(line):
            stepping = None
        elif STEPPING.search(line):
            stepping = line.strip()
        elif FAILED_RUN.search(line):
            raise RebenchError(f"{log}: {line.strip()}")
    if stepping:
        raise RebenchError(f"{log}: {stepping}")


# ngspice's ascii raw file, one plot

def read_raw(path):
    path = Path(path)
    if not path.is_file():
        raise RebenchError(f"{path}: ngspice wrote no output")
    lines = path.read_text(errors="replace").splitlines()
    fields = {}
    index = 0
    while index < len(lines) and lines[index].strip() != "Variables:":
        key, _, value = lines[index].partition(":")
        fields[key.strip()] = value.strip()
        index += 1
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
        complex_values = fields["Flags"] == "complex"
    except (KeyError, ValueError):
        raise RebenchError(f"{path}: not an ascii raw file") from None
    names = []
    for line in lines[index + 1:index + 1 + count]:
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise RebenchError(f"{path}: garbled variable line {line!r}")
        names.append(parts[1].lower())
    index += 1 + count
    if len(names) != count or index >= len(lines) or lines[index].strip() != "Values:":
        raise RebenchError(f"{path}: no values")
    numbers = [line.split() for line in lines[index + 1:] if line.strip()]
    if len(numbers) != count * points:
        raise RebenchError(f"{path}: {len(numbers)} values where {count} x {points} were announced")
    table = np.zeros((points, count), dtype=complex if complex_values else float)
    for point in range(points):
        for variable in range(count):
            parts = numbers[point * count + variable]
            if variable == 0:
                if len(parts) != 2 or parts[0] != str(point):
                    raise RebenchError(f"{path}: garbled point {point}")
                parts = parts[1:]
            if len(parts) != 1:
                raise RebenchError(f"{path}: garbled value at point {point}")
            table[point, variable] = parse_number(parts[0], complex_values, path)
    if not np.all(np.isfinite(table)):
        raise RebenchError(f"{path}: a value is not finite")
    return {name: table[:, column] for column, name in enumerate(names)}


def parse_number(text, complex_values, path):
    try:
        if complex_values:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise RebenchError(f"{path}: {text!r} is not a number") from None


# small-signal figures

def two_port(raw, feed):
    frequency = raw["frequency"].real
    s11 = 2 * raw["v(f_in)"] - 1
    s21 = 2 * raw["v(f_out)"]
    s12 = 2 * raw["v(r_in)"]
    s22 = 2 * raw["v(r_out)"] - 1
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50, name=feed)


def mu(network):
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    return (1 - abs(s[:, 0, 0]) ** 2) / (abs(s[:, 1, 1] - delta * np.conj(s[:, 0, 0])) + abs(s[:, 0, 1] * s[:, 1, 0]))


def stability(network):
    s = network.s
    delta = abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    rollett = network.stability
    unstable = (rollett < 1) | (delta > 1)
    return {"mu_min": float(mu(network).min()), "k_min": float(rollett.min()), "delta_max": float(delta.max()),
            "potentially_unstable": bool(unstable.any())}


def noise_figure(quiet, noisy, temp):
    """Noise figure in dB from the output noise behind a noiseless and a noisy source at temp C."""
    quiet_power = np.asarray(quiet) ** 2
    source = np.asarray(noisy) ** 2 - quiet_power
    if np.any(source <= 0):
        raise RebenchError("the noisy source adds no output noise")
    # the source's share scales with its absolute temperature, so it is brought to 290 K
    source_290 = source * REFERENCE_KELVIN / (temp + KELVIN)
    return 10 * np.log10(1 + quiet_power / source_290)


def small_signal(netlist, corner, folder, cell="lna20", includes=()):
    figures = {feed: small_signal_feed(netlist, corner, feed, Path(folder) / feed, cell, includes)
               for feed in FEEDS}
    return combine(figures)


def small_signal_feed(netlist, corner, feed, folder, cell="lna20", includes=()):
    deck = fill("small_signal.sp", {
        "cell": cell, "band_points": BAND_POINTS, "decade_points": DECADE_POINTS, "feed": feed_title(feed),
        **{f"{copy}_feed": feed_lines(feed, "vcc", f"{copy[0]}_vcc", f"{copy[0]}_lead")
           for copy in ("forward", "reverse", "noisy")},
        "header": header(corner, corner["vdd"], corner["temp"], includes, netlist)})
    raw = simulate(deck, folder, ["band.raw", "wide.raw", "noise_quiet.raw", "noise_noisy.raw"])
    for name, table in raw.items():
        check_sweep(name, table["frequency"].real)
    band = two_port(raw["band.raw"], feed)
    wide = two_port(raw["wide.raw"], feed)
    quiet = raw["noise_quiet.raw"]
    noisy = raw["noise_noisy.raw"]
    if not np.allclose(quiet["frequency"], noisy["frequency"]):
        raise RebenchError("the two noise sweeps differ in frequency")

    # a port matched exactly reads minus infinity in dB, which is a valid figure
    with np.errstate(divide="ignore"):
        decibels = band.s_db
    return {
        "gain": float(decibels[:, 1, 0].min()),
        "s11": float(decibels[:, 0, 0].max()),
        "s22": float(decibels[:, 1, 1].max()),
        "nf": float(noise_figure(quiet["onoise_spectrum"], noisy["onoise_spectrum"], corner["temp"]).max()),
        **stability(wide),
    }


def check_sweep(name, frequency):
    """A sweep that stopped short or ran over another span fails."""
    low, high = (10e6, 110e9) if name == "wide.raw" else (19.7e9, 21e9)
    if frequency.size < 2 or name != "wide.raw" and frequency.size != BAND_POINTS or not (
            math.isclose(frequency[0], low, rel_tol=1e-9) and math.isclose(frequency[-1], high, rel_tol=1e-3)):
        span = f"from {frequency[0]:g} to {frequency[-1]:g} Hz" if frequency.size else ""
        raise RebenchError(f"{name}: the sweep holds {frequency.size} points {span}")


def combine(figures):
    """The worst feed of each small-signal figure."""
    if set(figures) != set(FEEDS):
        raise RebenchError(f"small-signal figures of {sorted(figures)} where {list(FEEDS)} were run")
    least = {"gain": "gain", "mu": "mu_min", "k_min": "k_min"}
    greatest = {"s11": "s11", "s22": "s22", "nf": "nf", "delta_max": "delta_max"}

    # min and max pass over a nan depending on where it falls, so a figure that is no number fails here
    for feed in FEEDS:
        for key in [*least.values(), *greatest.values()]:
            value = figures[feed].get(key)
            if not isinstance(value, (int, float)) or math.isnan(value):
                raise RebenchError(f"the {feed} feed gives {key} as {value!r}")
    result = {row: min(figures[feed][key] for feed in FEEDS) for row, key in least.items()}
    result.update({row: max(figures[feed][key] for feed in FEEDS) for row, key in greatest.items()})
    result["potentially_unstable"] = any(figures[feed]["potentially_unstable"] for feed in FEEDS)
    result["by_feed"] = figures
    return result


# collector-emitter voltage of every npn13G2

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        line = re.split(r"\s[;$]", line)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise RebenchError("a continuation line opens the netlist")
            lines[-1] += " " + stripped[1:]
        else:
            lines.append(stripped)
    return [line.lower().split() for line in lines]


def subcircuits(text):
    cells = {}
    current = None
    for tokens in logical_lines(text):
        word = tokens[0]
        if word == ".subckt":
            if current is not None:
                raise RebenchError(f"subcircuit {current} is not closed before {tokens[1]}")
            current = tokens[1]
            cells[current] = ([token for token in tokens[2:] if "=" not in token], [])
        elif word == ".ends":
            if current is None:
                raise RebenchError(".ends without .subckt")
            current = None
        elif word in (".include", ".inc", ".lib"):
            raise RebenchError(f"the netlist includes another file ({' '.join(tokens)}), which is not followed")
        elif current is not None and not word.startswith("."):
            cells[current][1].append(tokens)
    if current is not None:
        raise RebenchError(f"subcircuit {current} is not closed")
    return cells


def npn_terminals(text, cell="lna20", instance="xdut", ports=PORTS):
    """(device, collector node, emitter node) of every npn13G2 under one instance of cell."""
    cells = subcircuits(text)
    cell = cell.lower()
    if cell not in cells:
        raise RebenchError(f"the netlist defines no subcircuit {cell}")
    devices = []

    def walk(name, prefix, nets, depth):
        if depth > 20:
            raise RebenchError(f"subcircuit {name} nests too deep")
        formal, body = cells[name]
        if len(formal) != len(nets):
            raise RebenchError(f"{prefix}: {name} has {len(formal)} ports, {len(nets)} are connected")
        mapping = dict(zip(formal, nets))

        def node(net):
            if net in mapping:
                return mapping[net]
            if net in GROUND:
                return "0"
            return f"{prefix}.{net}"

        for tokens in body:
            if tokens[0].startswith("q") and any(token == "npn13g2" for token in tokens):
                raise RebenchError(f"{prefix}.{tokens[0]}: a bipolar primitive is not read")
            if not tokens[0].startswith("x"):
                continue
            connected = [token for token in tokens[1:] if "=" not in token]
            if not connected:
                raise RebenchError(f"{prefix}.{tokens[0]}: no subcircuit named")
            model = connected[-1]
            pins = connected[:-1]
            path = f"{prefix}.{tokens[0]}"
            if model == "npn13g2":
                if len(pins) != 4:
                    raise RebenchError(f"{path}: npn13G2 with {len(pins)} pins")
                devices.append((path, node(pins[0]), node(pins[2])))
            elif model in cells:
                walk(model, path, [node(pin) for pin in pins], depth + 1)

    walk(cell, instance, list(ports), 0)
    if not devices:
        raise RebenchError(f"{cell} holds no npn13G2")
    return devices


def voltage(raw, node):
    if node == "0":
        return 0.0
    key = f"v({node})"
    if key not in raw:
        raise RebenchError(f"node {node} is not in the operating point")
    return float(raw[key][0])


def operating_point(netlist, corner, vdd, temp, folder, cell="lna20", includes=()):
    deck = fill("op.sp", {"cell": cell, "header": header(corner, vdd, temp, includes, netlist)})
    raw = simulate(deck, folder, ["op.raw"])["op.raw"]
    vce = [(voltage(raw, collector) - voltage(raw, emitter), device)
           for device, collector, emitter in npn_terminals(Path(netlist).read_text(), cell)]
    value, device = max(vce)
    return {"vce": value, "device": device, "devices": len(vce)}


# compression

def fundamental(time_points, wave, frequency, start, periods):
    """Amplitude of the fundamental over whole periods from start, after cubic resampling."""
    order = np.argsort(time_points, kind="stable")
    time_points = time_points[order]
    wave = wave[order]
    keep = np.concatenate([[True], np.diff(time_points) > 0])
    spline = CubicSpline(time_points[keep], wave[keep])
    count = periods * SAMPLES * 4
    grid = start + np.arange(count) * periods / frequency / count
    if grid[0] < time_points[0] - 1e-15 or grid[-1] > time_points[-1] + 1e-15:
        raise RebenchError("the transient does not cover the Fourier window")
    values = spline(grid)
    phase = 2 * np.pi * frequency * grid
    return 2 * math.hypot(np.mean(values * np.cos(phase)), np.mean(values * np.sin(phase)))


def level_gain(netlist, corner, ghz, feed, dbm, hold, folder, cell="lna20", includes=()):
    frequency = ghz * 1e9
    period = 1 / frequency
    stop = math.ceil(hold * frequency) * period
    start = stop - 2 * WINDOW_PERIODS * period
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (dbm / 10))
    deck = fill("level.sp", {
        "cell": cell, "feed": feed_lines(feed, "supply", "vcc", "lead"), "emf": f"{emf:.12g}",
        "frequency": f"{frequency:.12g}",
        "step": f"{period / SAMPLES:.12g}", "stop": f"{stop:.12g}", "start": f"{start - 4 * period / SAMPLES:.12g}",
        "header": header(corner, corner["vdd"], corner["temp"], includes, netlist)})
    raw = simulate(deck, folder, ["level.raw"])["level.raw"]
    return settled_gain(raw["time"], raw["v(rfout)"], frequency, start, dbm)


def settled_gain(time_points, wave, frequency, start, dbm):
    """Transducer gain in dB over the last window from start, once it agrees with the window before."""
    period = 1 / frequency
    earlier = fundamental(time_points, wave, frequency, start, WINDOW_PERIODS)
    later = fundamental(time_points, wave, frequency, start + WINDOW_PERIODS * period, WINDOW_PERIODS)
    if earlier <= 0 or later <= 0:
        raise RebenchError(f"no fundamental at {dbm:g} dBm, {frequency / 1e9:g} GHz")
    drift = 20 * math.log10(later / earlier)
    if not abs(drift) <= SETTLE_DB:
        raise RebenchError(f"{dbm:g} dBm at {frequency / 1e9:g} GHz moved {drift:.4f} dB between its last two "
                           f"windows of {WINDOW_PERIODS} periods, so it has not settled")
    return 10 * math.log10(later ** 2 / 100 / (1e-3 * 10 ** (dbm / 10)))


def compression_point(points):
    """Available input power where the gain has dropped by 1 dB, from (dBm, drop in dB) pairs in any
    order, or None when no pair of neighbouring levels at most GAP_DB apart brackets it."""
    levels = sorted((float(dbm), float(drop)) for dbm, drop in points)
    for index, (dbm, drop) in enumerate(levels):
        if not (math.isfinite(dbm) and math.isfinite(drop)):
            raise RebenchError(f"level {dbm} dBm reads {drop} dB")
        if drop <= -1:
            if index == 0:
                return None
            below, below_drop = levels[index - 1]
            if dbm - below > GAP_DB + 1e-9:
                return None
            return below + (dbm - below) * (-1 - below_drop) / (drop - below_drop)
    return None


def snap(dbm):
    return round(dbm / GRID_DB) * GRID_DB


def next_level(points):
    compressed = [dbm for dbm, drop in points.items() if drop <= -1]
    if not compressed:
        top = max(points)
        drop = points[top]
        # the drop in dB is taken to grow in proportion to the input power, and the next level aims just
        # past -1 dB so that it brackets the point
        step = 10 * math.log10(1 / -drop) + GRID_DB if drop < -0.02 else 6.0
        return snap(top + min(max(step, GRID_DB), 6.0))
    lowest = min(compressed)
    under = [dbm for dbm in points if dbm < lowest]
    if not under:
        step = 10 * math.log10(-points[lowest])
        return snap(lowest - min(max(step + 0.5, 1.0), 6.0))
    below = max(under)
    estimate = below + (lowest - below) * (-1 - points[below]) / (points[lowest] - points[below])
    # the next level is put on the far side of the estimate from the nearer end, so that one more
    # level closes the bracket to GAP_DB when the estimate holds
    if estimate - below <= lowest - estimate:
        level = min(below + GAP_DB, math.ceil((estimate + GRID_DB) / GRID_DB) * GRID_DB)
    else:
        level = max(lowest - GAP_DB, math.floor((estimate - GRID_DB) / GRID_DB) * GRID_DB)
    return min(max(level, below + GRID_DB), lowest - GRID_DB)


def p1db_search(measure, start=START_DBM):
    """measure(dbm, hold) gives the gain in dB; the search returns the 1 dB point and every level."""
    reference = measure(REFERENCE_DBM, REFERENCE_HOLD)
    points = {}
    level = start
    for _ in range(MAX_LEVELS):
        if not LOWEST_DBM <= level <= HIGHEST_DBM:
            raise RebenchError(f"no 1 dB point from {LOWEST_DBM:g} to {HIGHEST_DBM:g} dBm: {points}")
        if level in points:
            raise RebenchError(f"the search came back to {level:g} dBm: {points}")
        points[level] = measure(level, HOLD) - reference
        found = compression_point(points.items())
        if found is not None:
            return found, reference, points
        level = next_level(points)
    raise RebenchError(f"no 1 dB point after {MAX_LEVELS} levels: {points}")


def p1db(netlist, corner, ghz, feed, folder, cell="lna20", includes=()):
    def measure(dbm, hold):
        return level_gain(netlist, corner, ghz, feed, dbm, hold, folder, cell, includes)

    point, reference, points = p1db_search(measure)
    return {"ip1db": point, "gain": reference, "levels": points}


# corners and the comparison with signoff

def load_limits(path):
    limits = tomllib.loads(Path(path).read_text())
    corners = limits.get("corner", [])
    if not corners:
        raise RebenchError(f"{path} names no corner")
    specs = {spec["name"]: spec for spec in limits.get("spec", [])}
    for row in ROWS:
        if row not in specs or ("min" in specs[row]) == ("max" in specs[row]):
            raise RebenchError(f"{path}: row {row} must have exactly one of min and max")
    at = specs["vce"].get("at", {})
    conditions = [(float(vdd), float(temp)) for vdd in listed(at.get("vdd")) for temp in listed(at.get("temp"))]
    return corners, specs, conditions


def listed(value):
    if value is None:
        return []
    return value if isinstance(value, list) else [value]


def where(corner, vdd=None, temp=None):
    if vdd is None:
        return corner
    return f"{corner} temp={temp:g} vdd={vdd:g}"


def worst(values, spec):
    """The worst (value, where) of a row by its own limit: least for a minimum, greatest for a maximum."""
    if not values:
        raise RebenchError(f"row {spec['name']} has no values")
    for key, value in values.items():
        if value is None or not math.isfinite(value):
            raise RebenchError(f"row {spec['name']} has no finite value at {key}")
    pick = min if "min" in spec else max
    key = pick(values, key=lambda name: values[name])
    return values[key], key


def run_all(netlist, limits, folder, rows=ROWS, includes=(), workers=2, cell="lna20"):
    corners, specs, conditions = load_limits(limits)
    folder = Path(folder)
    jobs = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        # long searches first, so that the short runs fill in behind them
        if "ip1db" in rows:
            for corner in corners:
                for ghz in P1DB_GHZ:
                    for feed in P1DB_FEEDS:
                        jobs[("ip1db", corner["name"], ghz, feed)] = pool.submit(
                            p1db, netlist, corner, ghz, feed, folder / corner["name"] / f"p1db_{ghz:g}_{feed}",
                            cell, includes)
        if set(rows) & set(SMALL_SIGNAL_ROWS):
            for corner in corners:
                for feed in FEEDS:
                    jobs[("small", corner["name"], feed)] = pool.submit(
                        small_signal_feed, netlist, corner, feed, folder / corner["name"] / "small" / feed, cell,
                        includes)
        if "vce" in rows:
            for corner in corners:
                for vdd, temp in conditions:
                    jobs[("vce", corner["name"], vdd, temp)] = pool.submit(
                        operating_point, netlist, corner, vdd, temp,
                        folder / corner["name"] / f"op_{vdd:g}_{temp:g}", cell, includes)
        results = {key: job.result() for key, job in jobs.items()}

    values = {row: {} for row in rows}
    details = {"ip1db": {}, "small": {}, "vce": {}}
    by_corner = {}
    for key, result in results.items():
        if key[0] == "ip1db":
            _, name, ghz, feed = key
            details["ip1db"][(name, ghz, feed)] = result
        elif key[0] == "small":
            _, name, feed = key
            by_corner.setdefault(name, {})[feed] = result
        else:
            _, name, vdd, temp = key
            details["vce"][where(name, vdd, temp)] = result
            values["vce"][where(name, vdd, temp)] = result["vce"]
    for name, figures in by_corner.items():
        details["small"][name] = combine(figures)
        for row in SMALL_SIGNAL_ROWS:
            if row in rows:
                values[row][name] = details["small"][name][row]
    if "ip1db" in rows:
        values["ip1db"] = least_ip1db(details["ip1db"])
    return values, specs, details


def least_ip1db(searches):
    """The least 1 dB point of each corner over its frequencies and feeds."""
    least = {}
    for (name, ghz, feed), result in searches.items():
        value = result.get("ip1db")
        if not isinstance(value, (int, float)) or math.isnan(value):
            raise RebenchError(f"{name} at {ghz:g} GHz, {feed} feed: ip1db reads {value!r}")
        if name not in least or value < least[name]:
            least[name] = value
    for name in least:
        missing = [f"{ghz:g} GHz {feed}" for ghz in P1DB_GHZ for feed in P1DB_FEEDS
                   if (name, ghz, feed) not in searches]
        if missing:
            raise RebenchError(f"{name} has no 1 dB point at {', '.join(missing)}")
    return least


def signoff_figures(folder, label, netlist):
    folder = Path(folder)
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise RebenchError(f"{path} is missing; run signoff run signoff/lna20.toml first")
    report = json.loads(report_path.read_text())
    digest = hashlib.sha256(Path(netlist).read_bytes()).hexdigest()
    recorded = {key: value for key, value in report.get("inputs", {}).items()
                if Path(key).name == Path(netlist).name}
    if not recorded:
        raise RebenchError(f"{report_path} does not record {netlist} among its inputs")
    if digest not in recorded.values():
        raise RebenchError(f"{report_path} was made from another {netlist}")

    # signoff names a row's item and figure after the netlist only while no layout exists; after
    # extraction (values labelled layout) they carry the row's name alone
    suffix = "" if label == "layout" else f"/{label}"
    items = {item["name"]: item for item in report.get("checks", {}).get("spec", {}).get("items", [])}
    worst_values = {}
    for row in ROWS:
        figure = report.get("figures", {}).get(f"spec.{row}" + suffix.replace("/", "."))
        item = items.get(f"{row}{suffix}")
        if figure is None or item is None:
            continue
        found = re.search(r" at (.+?); \d+ values", item.get("text", ""))
        if not found:
            raise RebenchError(f"signoff's item {row}{suffix} names no corner: {item.get('text')!r}")
        worst_values[row] = (float(figure), found.group(1))

    corner_values = {row: {} for row in ROWS}
    with open(values_path, newline="") as stream:
        for line in csv.DictReader(stream):
            if line.get("netlist") != label or line.get("row") not in ROWS:
                continue
            try:
                corner_values[line["row"]][normal_where(line["where"])] = float(line["value"])
            except (KeyError, ValueError, TypeError):
                raise RebenchError(f"{values_path}: garbled line {line}") from None
    return worst_values, corner_values


def normal_where(text):
    parts = text.split()
    if len(parts) == 1:
        return parts[0]
    found = dict(part.split("=", 1) for part in parts[1:])
    return where(parts[0], float(found["vdd"]), float(found["temp"]))


@dataclass
class Comparison:
    rows: list = field(default_factory=list)
    misses: list = field(default_factory=list)


def compare(values, specs, worst_signoff, corner_signoff, whole=True):
    result = Comparison()
    for row in values:
        tolerance = TOLERANCE[row]
        for key in sorted(values[row], key=order_key):
            ours = values[row][key]
            theirs = corner_signoff.get(row, {}).get(key)
            entry = (row, key, theirs, ours, tolerance)
            result.rows.append(entry)
            if theirs is None:
                result.misses.append(f"{row} at {key}: signoff gives no value (rebench {ours:.4f})")
            elif not abs(ours - theirs) <= tolerance:
                result.misses.append(f"{row} at {key}: signoff {theirs:.4f}, rebench {ours:.4f}, "
                                     f"difference {ours - theirs:+.4f} beyond {tolerance:g}")
        if not whole:
            continue
        ours, key = worst(values[row], specs[row])
        if row not in worst_signoff:
            result.misses.append(f"{row}: signoff gives no worst case")
            continue
        theirs, their_key = worst_signoff[row]
        result.rows.append((row, f"worst: signoff at {their_key}, rebench at {key}", theirs, ours, tolerance))
        if not abs(ours - theirs) <= tolerance:
            result.misses.append(f"{row} worst: signoff {theirs:.4f} at {their_key}, rebench {ours:.4f} at {key}")
        elif their_key != key:
            # a different corner counts only when the two corners do not tie within the tolerance
            other = values[row].get(normal_where(their_key))
            if other is None or not abs(other - ours) <= tolerance:
                result.misses.append(f"{row} worst: signoff names {their_key}, rebench {key} "
                                     f"({ours:.4f} against {other if other is None else round(other, 4)})")
    return result


def order_key(key):
    parts = key.split()
    return (parts[0], *[float(part.split("=")[1]) for part in parts[1:]])


# report

def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + (" with uncommitted changes" if dirty else "")


def table(header_row, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *lines)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header_row, widths)).rstrip(), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    text.append(rule)
    return "\n".join(text)


def number(value, row):
    if value is None:
        return "none"
    return f"{value:.3f}" if row != "mu" else f"{value:.5f}"


def write_report(path, comparisons, command, revision, cpu, wall, workers):
    lines = [f".. generated by {command} at commit {revision}; do not edit",
             "",
             "Independent bench of lna20",
             "==========================",
             "",
             f"The figures below were made by ``{command}`` at commit {revision}.",
             f"It took {cpu:.0f} s of CPU and {wall:.0f} s of wall time with at most {workers} ngspice runs at once.",
             "Each row compares the figure of the last sign-off run with the independent bench's own figure.",
             "Tolerances are 0.2 dB for gain, NF, S11 and S22, 0.5 dB for ip1db, 0.02 for mu and 10 mV for vce.",
             ""]
    for label, comparison in comparisons.items():
        title = f"The {label} netlist"
        lines += [title, "-" * len(title), ""]
        body = []
        for row, key, theirs, ours, tolerance in comparison.rows:
            difference = "" if theirs is None else f"{ours - theirs:+.4f}"
            agrees = theirs is not None and abs(ours - theirs) <= tolerance
            body.append((row, key, number(theirs, row), number(ours, row), difference, "yes" if agrees else "no"))
        lines += [table(("row", "where", "signoff", "rebench", "difference", "agrees"), body), ""]
        if comparison.misses:
            lines += ["Misses:", ""] + [f"- {miss}" for miss in comparison.misses] + [""]
        else:
            lines += ["Every figure agrees within its tolerance.", ""]
    Path(path).write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rebench",
                                     description="re-simulate lna20 from a plain netlist and compare with signoff")
    parser.add_argument("--netlist", action="append", required=True, metavar="LABEL=PATH",
                        help="netlist and the label that signoff gives it (schematic, or layout after extraction)")
    parser.add_argument("--limits", default="signoff/lna20.limits.toml")
    parser.add_argument("--include", action="append", default=None, help="model library (models/spiral.lib)")
    parser.add_argument("--signoff", default="build/signoff/lna20", help="folder of the last signoff run")
    parser.add_argument("--runs", default="build/rebench", help="run folders")
    parser.add_argument("--short", action="store_true", help="every row but ip1db, which takes most of the time")
    parser.add_argument("--report", help="reStructuredText report to write")
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args(argv)
    includes = arguments.include if arguments.include is not None else ["models/spiral.lib"]

    revision = commit()
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    comparisons = {}
    for entry in arguments.netlist:
        label, _, netlist = entry.partition("=")
        if not netlist:
            parser.error(f"--netlist {entry}: give LABEL=PATH")
        worst_signoff, corner_signoff = signoff_figures(arguments.signoff, label, netlist)
        rows = tuple(row for row in ROWS if row != "ip1db") if arguments.short else ROWS
        values, specs, _ = run_all(netlist, arguments.limits, Path(arguments.runs) / label, rows, includes,
                                   arguments.workers)
        comparisons[label] = compare(values, specs, worst_signoff, corner_signoff)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    wall = time.time() - started

    for label, comparison in comparisons.items():
        for row, key, theirs, ours, tolerance in comparison.rows:
            difference = "" if theirs is None else f"{ours - theirs:+.4f}"
            print(f"{label:10} {row:6} {key:40} signoff {number(theirs, row):>9} rebench {number(ours, row):>9} "
                  f"{difference}")
        for miss in comparison.misses:
            print(f"rebench: miss on the {label} netlist: {miss}")
    print(f"rebench: {cpu:.1f} s of CPU, {wall:.1f} s of wall time")
    if arguments.report:
        command = "make rebench" if not arguments.short else "verify/rebench.py --short"
        write_report(arguments.report, comparisons, command, revision, cpu, wall, arguments.workers)
    return 1 if any(comparison.misses for comparison in comparisons.values()) else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except RebenchError as error:
        print(f"rebench: {error}", file=sys.stderr)
        sys.exit(1)
