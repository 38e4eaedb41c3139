import math
import re
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "ring_loop.sp"

SPIRAL = 150e-12
RING = 438e-12
COUPLING = 0.37
OMEGA = 2 * math.pi * 20e9


def simulated_inductance(tmp_path, ring_resistance):
    deck = DECK.read_text().replace(".param rring=10", f".param rring={ring_resistance}")
    path = tmp_path / "ring_loop.sp"
    path.write_text(deck)
    run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    match = re.search(r"^l_ph = ([-+0-9.eE]+)\s*$", run.stdout, re.M)
    assert match, run.stdout
    return float(match.group(1)) * 1e-12


def reflected_inductance(ring_resistance):
    reactance = OMEGA * RING
    return SPIRAL * (1 - COUPLING**2 * reactance**2 / (ring_resistance**2 + reactance**2))


@pytest.mark.parametrize("ring_resistance", [10.0, 1400.0])
def test_shorted_turn_against_hand_calculation(tmp_path, ring_resistance):
    assert simulated_inductance(tmp_path, ring_resistance) == pytest.approx(reflected_inductance(ring_resistance), rel=2e-3)


def test_metal_ring_detunes_and_diffusion_ring_does_not(tmp_path):
    # a ring with closed Metal1 (about 10 ohm) against the diffusion-only ring (about 1.4 kohm by estimate)
    metal = simulated_inductance(tmp_path, 10.0) / SPIRAL - 1
    diffusion = simulated_inductance(tmp_path, 1400.0) / SPIRAL - 1
    assert metal < -0.12
    assert abs(diffusion) < 0.002
