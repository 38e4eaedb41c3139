import hashlib
import json
from pathlib import Path

import jinja2
import jinja2.meta

from sieve_sizer import ngspice, search
from sieve_sizer.spec import SpecError

# the modules that turn a point into netlists, runs, figures and a score
SCORING_CODE = ("render", "spiral", "spiral_fitted", "ngspice", "evaluate", "search", "sieve", "worst", "mismatch",
                "drivers")


def _digest(data):
    if isinstance(data, bytes):
        return hashlib.sha256(data).hexdigest()[:16]
    return _digest(json.dumps(data, sort_keys=True, default=str).encode())


def _file(path):
    try:
        return _digest(Path(path).read_bytes())
    except OSError as error:
        raise SpecError(path, None, None, f"cannot be read for the study's fingerprint ({error.strerror})") from None


def _shown(path, root):
    try:
        return str(Path(path).resolve().relative_to(root))
    except ValueError:
        return str(path)


def _tables(source, shown):
    """One entry per table of a TOML file, a list of tables entered by the name of each."""
    entries = []
    for key, value in source.data.items():
        if isinstance(value, list) and all(isinstance(item, dict) for item in value):
            for position, item in enumerate(value):
                entries.append((f"[[{key}]] {item.get('name', position)} of {shown}", _digest(item)))
        elif isinstance(value, dict):
            entries.append((f"[{key}] of {shown}", _digest(value)))
        else:
            entries.append((f"{key} of {shown}", _digest(value)))
    return entries


def _templates(spec):
    """The template and every template that it includes, extends or imports."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(spec.template.parent)))
    found, waiting = [], [spec.template.name]
    while waiting:
        name = waiting.pop(0)
        if name in found:
            continue
        found.append(name)
        path = spec.template.parent / name
        try:
            tree = environment.parse(path.read_text())
        except jinja2.TemplateSyntaxError as error:
            raise SpecError(path, error.lineno, None, f"template syntax: {error.message}") from None
        except OSError as error:
            raise SpecError(path, None, None, f"template cannot be read ({error.strerror})") from None
        waiting += [item for item in jinja2.meta.find_referenced_templates(tree) if item is not None]
    return [spec.template.parent / name for name in found]


def fingerprint(spec, last=None):
    """(input, digest) of everything that a candidate's score depends on, in a fixed order.

    The specification and limits files enter table by table, so that a difference can be named,
    and comments and layout of those files do not count. Every other input enters byte for byte.
    """
    root = spec.root
    stages = [stage.name for stage, _rows in search.stages_of(spec, last=last)]
    entries = [("stages run", _digest(stages))]
    entries += _tables(spec.source, _shown(spec.path, root))
    entries += _tables(spec.limits_source, _shown(spec.limits, root))
    for path in _templates(spec):
        entries.append((f"template {_shown(path, root)}", _file(path)))
    for bench in spec.benches.values():
        entries.append((f"bench deck {_shown(bench.deck, root)}", _file(bench.deck)))
    for library in spec.libraries:
        entries.append((f"library {_shown(library, root)}", _file(library)))

    kit = sorted(ngspice.models_folder().glob("*.lib")) + sorted(ngspice.osdi_folder().glob("*.osdi"))
    if not kit:
        raise SpecError(ngspice.models_folder(), None, None, "no kit models found (is PDK_ROOT right?)")
    entries.append(("kit models", _digest([(path.name, _file(path)) for path in kit])))

    package = Path(__file__).parent
    for name in SCORING_CODE:
        entries.append((f"sizer code sieve_sizer/{name}.py", _file(package / f"{name}.py")))
    return entries


def difference(stored, current):
    """The first input whose digest differs between two fingerprints, or None when they agree."""
    before = {label: digest for label, digest in stored}
    now = {label: digest for label, digest in current}
    for label, digest in current:
        if before.get(label) != digest:
            return label if label in before else f"{label} (new)"
    for label, _ in stored:
        if label not in now:
            return f"{label} (gone)"
    return None
