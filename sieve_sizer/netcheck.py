"""DC connectivity of a rendered block: which ports reach each other through anything but a capacitor."""

from sieve_sizer.render import statements

# terminals of each kit device and of the spiral that conduct DC between each other; the
# substrate terminals (bn, sub) sit behind a junction or an oxide and are left out
CONDUCTING = {
    "cap_cmim": (),
    "rppd": ((0, 1),),
    "npn13g2": ((0, 1), (1, 2)),
    "inductor2": ((0, 1),),
}
TERMINALS = {"cap_cmim": 2, "rppd": 3, "npn13g2": 4, "inductor2": 3}


class NetlistError(ValueError):
    pass


def _statements(text):
    try:
        return [line for _number, line in statements(text)]
    except ValueError as error:
        raise NetlistError(str(error)) from None


def subcircuits(text):
    """{name: (ports, [(instance, nets, cell)])} of every .subckt in the text."""
    cells = {}
    current = None
    for line in _statements(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f".subckt {words[1]} inside {current[0]}")
            ports = [word for word in words[2:] if "=" not in word]
            current = (words[1], ports, [])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends with no .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif keyword.startswith("."):
            continue
        elif current is None:
            raise NetlistError(f"element outside a subcircuit: {line}")
        elif keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise NetlistError(f"instance with no cell: {line}")
            current[2].append((words[0], nodes[:-1], nodes[-1]))
        else:
            raise NetlistError(f"element {words[0]} is not a subcircuit instance")
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return cells


def _edges(cells, cell, prefix, mapping, edges, depth=0):
    if depth > 20:
        raise NetlistError(f"subcircuits nest too deep at {cell}")
    ports, instances = cells[cell]

    def net(name):
        return mapping.get(name, f"{prefix}{name}")

    for instance, nodes, target in instances:
        kind = target.lower()
        if target in cells:
            inner_ports = cells[target][0]
            if len(inner_ports) != len(nodes):
                raise NetlistError(f"{instance}: {len(nodes)} nets for the {len(inner_ports)} ports of {target}")
            inner = {port: net(node) for port, node in zip(inner_ports, nodes)}
            _edges(cells, target, f"{prefix}{instance}.", inner, edges, depth + 1)
        elif kind in CONDUCTING:
            if len(nodes) != TERMINALS[kind]:
                raise NetlistError(f"{instance}: {target} takes {TERMINALS[kind]} nets, got {len(nodes)}")
            for a, b in CONDUCTING[kind]:
                edges.append((net(nodes[a]), net(nodes[b])))
            for node in nodes:
                edges.append((net(node), net(node)))
        else:
            raise NetlistError(f"{instance}: no DC rule for {target}")


def dc_groups(text, top):
    """Sets of the top cell's ports that are joined by a DC path."""
    cells = subcircuits(text)
    if top not in cells:
        raise NetlistError(f"no subcircuit {top}")
    ports = cells[top][0]
    edges = []
    _edges(cells, top, "", {port: port for port in ports}, edges)

    parent = {}

    def find(node):
        parent.setdefault(node, node)
        while parent[node] != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for a, b in edges:
        parent[find(a)] = find(b)
    groups = {}
    for port in ports:
        groups.setdefault(find(port), set()).add(port)
    return list(groups.values())


def dc_blocked(text, top, ports):
    """Ports of the list that share a DC path with any other port of the top cell."""
    joined = []
    for group in dc_groups(text, top):
        if len(group) > 1:
            joined += [port for port in ports if port in group]
    return sorted(joined)
