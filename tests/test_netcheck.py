from pathlib import Path

import pytest

from sieve_sizer import netcheck

ROOT = Path(__file__).resolve().parents[1]
RENDERED = ROOT / "blocks" / "lna20" / "lna20.spice"
CASES = ROOT / "tests" / "cases"


def test_rendered_lna20_ports_are_dc_blocked():
    text = RENDERED.read_text()
    assert netcheck.dc_blocked(text, "lna20", ["rfin", "rfout"]) == []
    groups = netcheck.dc_groups(text, "lna20")
    assert {"vcc", "gnd"} in groups


@pytest.mark.parametrize("case, joined", [
    ("netcheck_rfout_grounded.spice", ["rfout"]),
    ("netcheck_rfin_to_base.spice", ["rfin"]),
])
def test_a_dc_path_is_found(case, joined):
    assert netcheck.dc_blocked((CASES / case).read_text(), "lna20", ["rfin", "rfout"]) == joined


def test_cap_between_ports_blocks():
    text = ".subckt top a b gnd\nx1 a b cap_cmim w=10u l=10u\nx2 b gnd gnd rppd w=1u l=2u\n.ends top\n"
    assert netcheck.dc_blocked(text, "top", ["a"]) == []
    assert netcheck.dc_blocked(text, "top", ["b"]) == ["b"]


@pytest.mark.parametrize("text, message", [
    (".subckt top a\nr1 a 0 50\n.ends top\n", "not a subcircuit instance"),
    (".subckt top a\nx1 a 0 mystery\n.ends top\n", "no DC rule"),
    (".subckt top a\nx1 a cap_cmim w=1u\n.ends top\n", "takes 2 nets"),
    (".subckt top a\nx1 a b gnd rppd\n", "no .ends"),
    ("x1 a b gnd rppd\n", "outside a subcircuit"),
    ("+ a b\n.subckt top a\n.ends top\n", "continuation line with nothing to continue"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(netcheck.NetlistError, match=message):
        netcheck.dc_blocked(text, "top", ["a"])


def test_missing_top_fails():
    with pytest.raises(netcheck.NetlistError, match="no subcircuit"):
        netcheck.dc_groups(".subckt other a\n.ends other\n", "top")
