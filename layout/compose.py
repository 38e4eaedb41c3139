"""Extracted netlist of a cell with spirals: Magic's extraction of its core, flattened, plus the spirals' pi models."""

import argparse
import math
import os
import re
import sys

MU_0 = 4e-7 * math.pi

# metal thickness in um, from the layer stack of the process specification as the kit repeats it
THICKNESS = {
    "metal1": 0.42,
    "metal2": 0.49,
    "metal3": 0.49,
    "metal4": 0.49,
    "metal5": 0.49,
    "topmetal1": 2.0,
    "topmetal2": 3.0,
}
SPIRAL_PORTS = ("la", "lb")


class ComposeError(Exception):
    pass


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ComposeError("continuation line with nothing to continue")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text, source):
    """Subcircuits of a netlist as {name: (ports, body lines)}."""
    result = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise ComposeError(f"{source}: .subckt {words[1]} opens inside {current[0]}")
            if len(words) < 2:
                raise ComposeError(f"{source}: .subckt without a name")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise ComposeError(f"{source}: .ends without .subckt")
            result[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif keyword in (".end",):
            continue
        else:
            raise ComposeError(f"{source}: line outside any subcircuit: {line}")
    if current is not None:
        raise ComposeError(f"{source}: .subckt {current[0]} is never closed")
    return result


def read(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ComposeError(f"{path}: {error.strerror}") from error


def spiral_instances(body, source):
    spirals = []
    for line in body:
        words = line.split()
        params = [word for word in words if "=" in word]
        nodes = [word for word in words[1:] if "=" not in word]
        if nodes and nodes[-1].lower() == "inductor2":
            if len(nodes) != 4:
                raise ComposeError(f"{source}: {words[0]} needs three nodes before inductor2")
            keys = {param.split("=")[0].lower() for param in params}
            missing = {"w", "s", "d", "nr_r"} - keys
            if missing:
                raise ComposeError(f"{source}: {words[0]} lacks {', '.join(sorted(missing))}")
            spirals.append(line)
    return spirals


def bar_inductance(length, width, thickness):
    """Partial self-inductance in H of a straight rectangular bar, all sizes in m.

    The bar is taken as two filaments at the geometric mean distance of its cross-section
    from itself, 0.2235 (w + t).
    """
    if min(length, width, thickness) <= 0:
        raise ComposeError(f"a bar of {length:g} by {width:g} by {thickness:g} m has no inductance")
    gmd = 0.2235 * (width + thickness)
    return MU_0 / (2 * math.pi) * (length * math.asinh(length / gmd) - math.hypot(length, gmd) + gmd)


def read_straps(path):
    """{(spiral, port): (net, inductance in H)} from the strap table that the layout generator writes."""
    straps = {}
    for number, raw in enumerate(read(path).splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if len(words) != 6:
            raise ComposeError(f"{path}, line {number}: six fields expected, not {len(words)}")
        spiral, port, net, layer, length, width = words
        spiral = spiral.lower()
        if port not in SPIRAL_PORTS:
            raise ComposeError(f"{path}, line {number}: port {port} is neither la nor lb")
        if layer not in THICKNESS:
            raise ComposeError(f"{path}, line {number}: no thickness known for layer {layer}")
        try:
            length, width = float(length), float(width)
        except ValueError:
            raise ComposeError(f"{path}, line {number}: length and width must be numbers") from None
        if not (math.isfinite(length) and math.isfinite(width) and length > 0 and width > 0):
            raise ComposeError(f"{path}, line {number}: length and width must be positive")
        known, total = straps.get((spiral, port), (net, 0.0))
        if known != net:
            raise ComposeError(f"{path}, line {number}: port {port} of {spiral} is on {known}, not {net}")
        straps[(spiral, port)] = (net, total + bar_inductance(length * 1e-6, width * 1e-6, THICKNESS[layer] * 1e-6))
    if not straps:
        raise ComposeError(f"{path}: no strap")
    return straps


def with_straps(spirals, straps, source):
    """The spiral lines with each port's strap inductance as the parameters strap_la and strap_lb."""
    lines = []
    named = set()
    for line in spirals:
        words = line.split()
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        extra = []
        for port, net in zip(SPIRAL_PORTS, nodes):
            if (name, port) not in straps:
                raise ComposeError(f"{source}: no strap for port {port} of {words[0]}")
            strap_net, inductance = straps[(name, port)]
            if strap_net != net:
                raise ComposeError(f"{source}: port {port} of {words[0]} is on {strap_net}, the schematic has {net}")
            extra.append(f"strap_{port}={inductance * 1e12:.3f}p")
            named.add((name, port))
        lines.append(" ".join([line] + extra))
    unknown = sorted(f"{port} of {name}" for name, port in set(straps) - named)
    if unknown:
        raise ComposeError(f"{source}: straps for no spiral of the schematic: {', '.join(unknown)}")
    return lines


def core_instance(top_body, core):
    """Name of the core's instance in the schematic's top, or xcore where the top places none."""
    for line in top_body:
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[-1] == core:
            return words[0].lower()
    return "xcore"


def flattened(core_ports, core_body, prefix, source):
    """The core's elements with its inner nets named as a flat extraction names them (xcore/n becomes xcore_n)."""
    ports = set(core_ports)

    def net(name):
        return name if name in ports or name == "0" else f"{prefix}_{name}"

    lines = []
    for line in core_body:
        words = line.split()
        kind = words[0][0].lower()
        if kind in "rc":
            if len(words) < 4:
                raise ComposeError(f"{source}: {words[0]} needs two nodes and a value")
            words[1:3] = [net(word) for word in words[1:3]]
        elif kind == "x":
            nodes = [index for index, word in enumerate(words[1:], 1) if "=" not in word][:-1]
            if not nodes:
                raise ComposeError(f"{source}: {words[0]} has no nodes")
            for index in nodes:
                words[index] = net(words[index])
        else:
            raise ComposeError(f"{source}: cannot flatten {words[0]}, only R, C and X elements")
        lines.append(" ".join(words))
    return lines


def compose(core_netlist, core, schematic, top, straps=None):
    core_text = read(core_netlist)
    schematic_text = read(schematic)
    cores = subcircuits(core_text, core_netlist)
    if core not in cores:
        raise ComposeError(f"{core_netlist}: no subcircuit {core}")
    cells = subcircuits(schematic_text, schematic)
    if top not in cells:
        raise ComposeError(f"{schematic}: no subcircuit {top}")

    top_ports, top_body = cells[top]
    spirals = spiral_instances(top_body, schematic)
    if not spirals:
        raise ComposeError(f"{schematic}: {top} holds no inductor2")
    core_ports, core_body = cores[core]
    if not core_body:
        raise ComposeError(f"{core_netlist}: {core} is empty")

    nets = set(top_ports)
    for line in top_body:
        nets.update(word for word in line.split()[1:] if "=" not in word)
    unknown = [port for port in core_ports if port not in nets]
    if unknown:
        raise ComposeError(f"{core_netlist}: ports {', '.join(unknown)} of {core} are no nets of {top}")

    if straps is not None:
        spirals = with_straps(spirals, read_straps(straps), straps)
    body = flattened(core_ports, core_body, core_instance(top_body, core), core_netlist)
    names = set()
    for line in body + spirals:
        name = line.split()[0]
        if name.lower() in names:
            raise ComposeError(f"{schematic}: {name} is also an element of {core} in {core_netlist}")
        names.add(name.lower())

    source = f"* {top}: composed by layout/compose.py from {core_netlist} and the inductor2 instances of {schematic}"
    if straps is not None:
        source += f", with the strap inductances of {straps}"
    lines = [source, f".subckt {top} {' '.join(top_ports)}"] + body + spirals + [f".ends {top}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Composes the extracted netlist of a cell with spirals.")
    parser.add_argument("--core-netlist", required=True)
    parser.add_argument("--core", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("--straps", help="strap table of the layout generator, for each spiral port's partial inductance")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = compose(args.core_netlist, args.core, args.schematic, args.top, args.straps)
    except ComposeError as error:
        print(f"compose: {error}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(args.output) or ".", exist_ok=True)
    with open(args.output, "w") as handle:
        handle.write(text)
    print(f"compose: wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
