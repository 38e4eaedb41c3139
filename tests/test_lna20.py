import re
from pathlib import Path

import pytest

from sieve_sizer import netcheck, render
from sieve_sizer.spec import load_point, load_spec

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "blocks" / "lna20" / "lna20.toml"
START = ROOT / "blocks" / "lna20" / "start.toml"
RENDERED = ROOT / "blocks" / "lna20" / "lna20.spice"
OP = ROOT / "benches" / "op.sp"
PROBE = re.compile(r"^let vce\[\d+\] = v\(([\w.]+)\)(?: - v\(([\w.]+)\))?$")


def test_committed_schematic_is_the_rendered_start():
    spec = load_spec(SPEC)
    text = render.netlist_text(spec, load_point(spec, START), "blocks/lna20/start.toml")
    assert RENDERED.read_text() == text, "run: sieve-sizer netlist blocks/lna20/lna20.toml --point blocks/lna20/start.toml -o blocks/lna20/lna20.spice"


def bench_name(net, core_ports, core_nets):
    """Name of a core net as the bench sees it under xdut."""
    if net == "gnd":
        return None
    if net in core_ports:
        return f"xdut.{core_nets[core_ports.index(net)]}"
    return f"xdut.xcore.{net}"


def transistors(text):
    """(instance, collector, emitter) of every npn13G2 of lna20, named as the op bench reads them."""
    cells = netcheck.subcircuits(text)
    core_ports, core_instances = cells["lna20_core"]
    core_line = next(nets for _, nets, cell in cells["lna20"][1] if cell == "lna20_core")
    if any(cell.lower() == "npn13g2" for _, _, cell in cells["lna20"][1]):
        raise AssertionError("an npn13G2 outside lna20_core")
    found = []
    for instance, nets, cell in core_instances:
        if cell.lower() == "npn13g2":
            found.append((instance, bench_name(nets[0], core_ports, core_line),
                          bench_name(nets[2], core_ports, core_line)))
    return found


def probes(deck):
    pairs = set()
    for line in deck.splitlines():
        match = PROBE.match(line.strip())
        if match:
            pairs.add((match.group(1), match.group(2)))
    return pairs


def test_op_bench_reads_every_transistor():
    devices = transistors(RENDERED.read_text())
    assert len(devices) == 7
    read = probes(OP.read_text())
    missing = [instance for instance, collector, emitter in devices if (collector, emitter) not in read]
    assert not missing, f"the op bench reads no VCE of {missing}"


def test_coverage_check_sees_a_missing_probe():
    deck = "\n".join(line for line in OP.read_text().splitlines() if "xdut.xcore.pe" not in line)
    read = probes(deck)
    missing = [instance for instance, collector, emitter in transistors(RENDERED.read_text())
               if (collector, emitter) not in read]
    assert missing == ["xqp"]


def test_coverage_check_refuses_garbled_netlist():
    with pytest.raises((netcheck.NetlistError, KeyError, StopIteration)):
        transistors(".subckt lna20 rfin rfout vcc gnd\n.ends lna20\n")
