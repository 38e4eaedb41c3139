import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "ind.sp"
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
PAD = 30e-15


@dataclass(frozen=True)
class Branch:
    """Ideal spiral: series r and l with a shunt c across both ends."""

    l: float
    r: float
    c: float

    def impedance(self, frequency, pad=0.0):
        omega = 2 * np.pi * frequency
        return 1 / (1j * omega * (self.c + pad) + 1 / (self.r + 1j * omega * self.l))

    def q(self, pad=0.0):
        z = self.impedance(20e9, pad)
        return z.imag / z.real

    def l_ph(self, frequency, pad=0.0):
        return self.impedance(frequency, pad).imag / (2 * np.pi * frequency) * 1e12

    def srf_ghz(self, pad=0.0):
        # the imaginary part of the impedance is zero where omega^2 = 1/(l c) - (r/l)^2
        return np.sqrt(1 / (self.l * (self.c + pad)) - (self.r / self.l) ** 2) / (2 * np.pi) / 1e9


# q rises and srf falls from the first to the last
BRANCHES = (
    Branch(150e-12, 1.0, 20e-15),
    Branch(500e-12, 2.5, 15e-15),
    Branch(900e-12, 3.0, 12e-15),
)
ORDERS = [(0, 1, 2), (2, 1, 0)]


@dataclass
class Run:
    returncode: int
    stdout: str
    stderr: str
    figures: dict


def figures(stdout):
    """name = number lines; a name printed without a number maps to None."""
    values = {}
    for line in stdout.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            values[match.group(1)] = None
    return values


@pytest.fixture(scope="module")
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path


def run(ngspice, tmp_path, branches, dut="ind_spirals.sp", dummy="ind_dummy.sp",
        cpad_dut=0.0, cpad_open=0.0, drop=None):
    values = {"cpad_dut": cpad_dut, "cpad_open": cpad_open}
    for number, branch in enumerate(branches, 1):
        values.update({f"l_{number}": branch.l, f"r_{number}": branch.r, f"c_{number}": branch.c})
    values.pop(drop, None)

    # the deck's first line stays its title, the sign-off header goes after it
    title, *body = BENCH.read_text().splitlines()
    header = [".temp 27", ".param " + " ".join(f"{key}={value!r}" for key, value in values.items())]
    header += [f".include {CASES / name}" for name in (dut, dummy) if name]
    deck = tmp_path / "ind.sp"
    deck.write_text("\n".join([title, *header, *body]) + "\n")

    result = subprocess.run(
        [ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True,
        env=dict(os.environ, HOME=str(tmp_path)),
    )
    return Run(result.returncode, result.stdout, result.stderr, figures(result.stdout))


def assert_within(value, reference, tolerance, name):
    assert value is not None, f"{name} is not printed as a number"
    assert abs(value / reference - 1) <= tolerance, f"{name} = {value}, hand value {reference}"


def assert_clean(result):
    assert result.returncode == 0, result.stderr
    assert "error" not in (result.stdout + result.stderr).lower(), result.stderr


# least q and srf

@pytest.mark.parametrize("order", ORDERS)
def test_least_q_and_srf_in_both_orders(ngspice, tmp_path, order):
    branches = [BRANCHES[index] for index in order]
    result = run(ngspice, tmp_path, branches)
    assert_clean(result)

    for number, branch in enumerate(branches, 1):
        assert_within(result.figures.get(f"q{number}"), branch.q(), 0.005, f"q{number}")
        assert_within(result.figures.get(f"srf{number}_ghz"), branch.srf_ghz(), 0.005, f"srf{number}_ghz")
    assert_within(result.figures.get("q_min"), min(b.q() for b in branches), 0.005, "q_min")
    assert_within(result.figures.get("srf_min_ghz"), min(b.srf_ghz() for b in branches), 0.005, "srf_min_ghz")


def test_orders_put_the_least_at_both_ends():
    for order in ORDERS:
        branches = [BRANCHES[index] for index in order]
        qs = [b.q() for b in branches]
        srfs = [b.srf_ghz() for b in branches]
        assert len(set(np.round(qs, 3))) == 3 and len(set(np.round(srfs, 3))) == 3
        assert {int(np.argmin(qs)), int(np.argmin(srfs))} == {0, 2}


def test_inductance_at_1ghz(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES)
    assert_clean(result)
    for number, branch in enumerate(BRANCHES, 1):
        assert_within(result.figures.get(f"l{number}_1g_ph"), branch.l_ph(1e9), 0.01, f"l{number}_1g_ph")
        assert_within(result.figures.get(f"l{number}_ph"), branch.l_ph(20e9), 0.005, f"l{number}_ph")


# de-embedding

def test_pads_in_the_dummy_are_removed(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES, cpad_dut=PAD, cpad_open=PAD)
    assert_clean(result)
    for number, branch in enumerate(BRANCHES, 1):
        assert_within(result.figures.get(f"q{number}"), branch.q(), 0.005, f"q{number}")
        assert_within(result.figures.get(f"srf{number}_ghz"), branch.srf_ghz(), 0.005, f"srf{number}_ghz")
        assert_within(result.figures.get(f"l{number}_1g_ph"), branch.l_ph(1e9), 0.005, f"l{number}_1g_ph")
    assert_within(result.figures.get("srf_min_ghz"), BRANCHES[2].srf_ghz(), 0.005, "srf_min_ghz")


def test_pad_only_in_the_dut_moves_srf(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES, cpad_dut=PAD, cpad_open=0.0)
    assert_clean(result)
    for number, branch in enumerate(BRANCHES, 1):
        srf = result.figures.get(f"srf{number}_ghz")
        assert_within(srf, branch.srf_ghz(pad=PAD), 0.005, f"srf{number}_ghz")
        assert srf < 0.8 * branch.srf_ghz()


# runs that must not give a figure

def test_resonance_above_the_sweep_gives_no_figure(ngspice, tmp_path):
    branches = [BRANCHES[0], Branch(500e-12, 2.5, 0.01e-15), BRANCHES[2]]
    assert branches[1].srf_ghz() > 500
    result = run(ngspice, tmp_path, branches)

    # ngspice 45 ends the run normally and reports the failed measurement on stderr; the bench
    # prints none of that spiral's figures and no least figure
    assert result.returncode == 0
    assert "Error: measure  srf  when(WHEN) : out of interval" in result.stderr
    assert "ind: spiral 2 could not be measured" in result.stdout
    for name in ("l2_ph", "l2_1g_ph", "q2", "srf2_ghz", "q_min", "srf_min_ghz"):
        assert name not in result.figures, name
    assert_within(result.figures.get("q3"), branches[2].q(), 0.005, "q3")


def test_open_spiral_port_gives_no_figure(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES, dut="ind_spirals_open.sp", cpad_dut=PAD, cpad_open=PAD)

    # the de-embedded admittance is exactly zero, so the impedance cannot be formed
    assert result.returncode == 0
    assert "Error: argument out of range for divide" in result.stderr
    assert "ind: spiral 2 could not be measured" in result.stdout
    for name in ("l2_ph", "l2_1g_ph", "q2", "srf2_ghz", "q_min", "srf_min_ghz"):
        assert name not in result.figures, name
    assert_within(result.figures.get("q1"), BRANCHES[0].q(), 0.005, "q1")


def test_missing_dummy_fails(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES, dummy=None)
    assert result.returncode == 1
    assert "unknown subckt" in result.stderr
    assert "q_min" not in result.figures and "srf_min_ghz" not in result.figures


def test_undefined_value_fails(ngspice, tmp_path):
    result = run(ngspice, tmp_path, BRANCHES, drop="l_2")
    assert result.returncode == 1
    assert "Undefined parameter [l_2]" in result.stderr
    assert "q_min" not in result.figures and "srf_min_ghz" not in result.figures
