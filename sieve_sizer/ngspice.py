import math
import os
import re
import subprocess
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
FAMILIES = ("hbt", "res", "cap", "mos")
CORNER_LIBRARIES = (
    ("hbt", "cornerHBT.lib"),
    ("res", "cornerRES.lib"),
    ("cap", "cornerCAP.lib"),
)
CORNER_SECTIONS = ("typ", "wcs", "bcs")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
MOS_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "mosvar.osdi")

# ngspice pauses any one analysis after this many time or frequency points, which ends a hung
# transient by a count and not by a clock
STEP_LIMIT = 2_000_000

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=(.*)$")
NUMBER = r"[+-]?(?:(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][+-]?\d+)?|nan|inf(?:inity)?)"
VALUE = re.compile(rf"^\s*({NUMBER})((?:\s+\w+=\s*{NUMBER})*)\s*$", re.IGNORECASE)

# ngspice 45 reports a failed operating point or time step with these, and may still go on to
# print figures from a fallback solution or from the last good step
NO_CONVERGENCE = re.compile(
    r"timestep too small|source stepping failed|transient op failed"
    r"|operating point could not be simulated|dc solution failed|no convergence|iteration limit reached"
    r"|simulation\(s\) aborted",
    re.IGNORECASE)

# a failed gmin stepping, or a singular matrix met by the first Newton iteration of an operating
# point, counts only when no later stepping method completes. The transient operating point
# after a failed source stepping is not taken, because ngspice 45 reports it as finished
# successfully even for a singular circuit.
STEPPING_FAILED = re.compile(r"gmin stepping failed|singular matrix", re.IGNORECASE)
STEPPING_COMPLETED = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)
STEP_BOUND = re.compile(r"condition met: stop\s+after", re.IGNORECASE)
ERROR = re.compile(
    r"^\s*error\b|fatal error|unable to find definition of model|unknown subckt"
    r"|could not find a valid modelname|can't find model|no such vector|no such variable"
    r"|is not available or has zero length|undefined parameter|cannot compute substitute"
    r"|^\s*meas\w*\s.*\bfailed!",
    re.IGNORECASE)


class FigureError(ValueError):
    pass


@dataclass
class RunResult:
    figures: dict
    log: Path
    failure: str | None = None
    cpu: float = 0.0
    returncode: int | None = None


def pdk_root():
    return Path(os.environ.get("PDK_ROOT") or "/opt/pdk")


def models_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "models"


def osdi_folder():
    return pdk_root() / KIT / "libs.tech" / "ngspice" / "osdi"


def number(value):
    if float(value).is_integer() and abs(value) < 1e15:
        return str(int(value))
    return f"{float(value):.12g}"


def _field(corner, key, default=None):
    if isinstance(corner, Mapping):
        return corner.get(key, default)
    value = getattr(corner, key, default)
    return default if value is None else value


def _checked_devices(devices):
    devices = list(devices)
    unknown = [name for name in devices if name not in FAMILIES]
    if unknown:
        raise ValueError(f"unknown device family {unknown[0]!r}, known are {', '.join(FAMILIES)}")
    return devices


def header(corner, devices, libraries, root, vdd=None, temp=None, bench=None, seed=None):
    devices = _checked_devices(devices)
    name = _field(corner, "name")
    process = _field(corner, "process", "tt")
    if process not in PROCESSES:
        raise ValueError(f"corner {name}: unknown process {process!r}")
    vdd = _field(corner, "vdd") if vdd is None else vdd
    temp = _field(corner, "temp") if temp is None else temp
    if vdd is None or temp is None:
        raise ValueError(f"corner {name}: vdd and temp must be given")
    params = _field(corner, "params", {}) or {}

    sections = {}
    for family, _ in CORNER_LIBRARIES:
        section = _field(corner, family, "typ")
        if section not in CORNER_SECTIONS:
            raise ValueError(f"corner {name}: {family} must be typ, wcs or bcs, got {section!r}")
        sections[family] = section

    described = [f"{family} {sections[family]}" for family, _ in CORNER_LIBRARIES if family in devices]
    if "mos" in devices:
        described.append(f"mos {process}")
    described += [f"{number(vdd)} V", f"{number(temp)} C"]
    if seed is not None:
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
            raise ValueError(f"mismatch seed must be a count from 1, got {seed!r}")
        described.append(f"mismatch seed {seed}")
    lines = [f"* {bench or 'run'} at {name}: {', '.join(described)}"]

    # a mismatch sample takes the kit's mismatch sections, whose instance parameters draw
    # from the seed
    models = models_folder()
    ending = "" if seed is None else "_mismatch"
    for family, library in CORNER_LIBRARIES:
        if family in devices:
            lines.append(f".lib {models / library} {family}_{sections[family]}{ending}")
    if "mos" in devices:
        lines.append(f".lib {models / 'cornerMOSlv.lib'} mos_{process}{ending}")

    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".temp {number(temp)}")
    lines.append(f".param vdd={number(vdd)}")
    for key, value in params.items():
        lines.append(f".param {key}={number(value)}")

    for library in libraries:
        path = Path(library)
        if not path.is_absolute():
            path = Path(root) / path
        lines.append(f'.include "{path.resolve()}"')
    return "\n".join(lines) + "\n"


def _own_lines(deck_text):
    """The deck less its title line and its own model and cell includes."""
    lines = deck_text.splitlines()
    kept = []
    for line in lines[1:]:
        word = line.strip().split(maxsplit=1)[0].lower() if line.strip() else ""
        if word in (".include", ".inc", ".lib"):
            continue
        kept.append(line)
    return kept


def compose(header_text, netlist_path, deck_path, steps=STEP_LIMIT):
    deck_path = Path(deck_path)
    deck_text = deck_path.read_text()
    parts = [header_text.rstrip("\n"), f'.include "{netlist_path}"']
    if steps:
        parts.append(f".control\nstop after {int(steps)}\n.endc")
    parts += _own_lines(deck_text)
    return "\n".join(parts) + "\n"


def spiceinit(devices):
    devices = _checked_devices(devices)
    folder = osdi_folder()
    lines = ["set num_threads=1", "set ng_nomodcheck", f"osdi {folder / 'r3_cmc.osdi'}"]
    if "mos" in devices:
        lines += [f"osdi {folder / name}" for name in MOS_MODELS]
    return "\n".join(lines) + "\n"


def parse_figures(text, expected=None):
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, rest = match.groups()
        parsed = VALUE.match(rest)
        if not parsed:
            raise FigureError(f"garbled figure line: {line.strip()}")
        value = float(parsed.group(1))
        if not math.isfinite(value):
            raise FigureError(f"not finite {name}")
        if name in values and values[name] != value:
            raise FigureError(f"figure {name} printed twice ({number(values[name])} and {number(value)})")
        values[name] = value
    for name in expected or ():
        if name not in values:
            raise FigureError(f"missing figure {name}")
    return values


def classify(text, returncode):
    """Short reason of a failed run, or None."""
    if returncode is not None and returncode < 0:
        return f"crash (signal {-returncode})"
    for line in text.splitlines():
        if STEP_BOUND.search(line):
            return "step limit reached"
    pending = None
    for line in text.splitlines():
        # an unresolved earlier warning names the node or method that failed first
        if NO_CONVERGENCE.search(line):
            return f"no convergence: {line.strip()}" + (f" (first: {pending})" if pending else "")
        if STEPPING_FAILED.search(line):
            pending = pending or line.strip()
        elif STEPPING_COMPLETED.search(line):
            pending = None
    if pending:
        return f"no convergence: {pending}"
    for line in text.splitlines():
        if ERROR.search(line):
            return f"ngspice error: {line.strip()}"
    if returncode:
        return f"crash (exit {returncode})"
    return None


def run_deck(run_text, folder, devices, expected=None):
    folder = Path(folder).resolve()
    home = folder / "home"
    home.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(devices))
    (folder / "run.sp").write_text(run_text)
    log = folder / "run.log"

    environment = dict(os.environ, HOME=str(home))
    with open(log, "w") as stream:
        try:
            process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                       stdin=subprocess.DEVNULL, stdout=stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            return RunResult({}, log, "ngspice not found on PATH")

        # ngspice -b carries on through SIGINT, so a stopped caller ends its run
        try:
            _, status, usage = os.wait4(process.pid, 0)
        except BaseException:
            process.kill()
            process.wait()
            raise
    process.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime

    text = log.read_text(errors="replace")
    failure = classify(text, process.returncode)
    if failure:
        return RunResult({}, log, failure, cpu, process.returncode)
    try:
        figures = parse_figures(text, expected)
    except FigureError as error:
        return RunResult({}, log, str(error), cpu, process.returncode)
    return RunResult(figures, log, None, cpu, process.returncode)
