"""Extracted netlist of a cell with spirals: Magic's extraction of its core plus the spirals' pi models."""

import argparse
import os
import re
import sys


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


def compose(core_netlist, core, schematic, top):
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

    lines = [
        f"* {top}: composed by layout/compose.py from {core_netlist} and the inductor2 instances of {schematic}",
        f".subckt {top} {' '.join(top_ports)}",
        f"xcore {' '.join(core_ports)} {core}",
    ]
    lines += spirals
    lines.append(f".ends {top}")
    lines.append("")
    lines.append(f".subckt {core} {' '.join(core_ports)}")
    lines += core_body
    lines.append(f".ends {core}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Composes the extracted netlist of a cell with spirals.")
    parser.add_argument("--core-netlist", required=True)
    parser.add_argument("--core", required=True)
    parser.add_argument("--schematic", required=True)
    parser.add_argument("--top", required=True)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args(argv)
    try:
        text = compose(args.core_netlist, args.core, args.schematic, args.top)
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
