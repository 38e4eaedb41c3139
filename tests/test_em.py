import sys
import time
import types
from pathlib import Path

import numpy as np
import pytest

from layout import em
from sieve_sizer import em_results

ROOT = Path(__file__).resolve().parents[1]

MEMINFO = "MemTotal:       24000000 kB\nMemFree:         1000000 kB\nMemAvailable:    8388608 kB\n"


def fake_palace(tmp_path, monkeypatch, body):
    script = tmp_path / "palace"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    monkeypatch.setitem(sys.modules, "palace_solver", types.SimpleNamespace(executable_path=lambda: script))
    run_dir = tmp_path / "run"
    run_dir.mkdir()
    config = run_dir / "config.json"
    config.write_text("{}")
    return config, run_dir


def alive(pid):
    # a killed process may stay a zombie for a moment until its new parent reaps it
    for _ in range(50):
        try:
            state = Path(f"/proc/{pid}/stat").read_text().rsplit(")", 1)[1].split()[0]
        except (FileNotFoundError, ProcessLookupError):
            return False
        if state in ("Z", "X"):
            return False
        time.sleep(0.1)
    return True


@pytest.fixture
def plenty(monkeypatch):
    monkeypatch.setattr(em, "available_memory_gb", lambda: 8.0)
    monkeypatch.setattr(em, "POLL_SECONDS", 0.05)


# out of memory


@pytest.mark.parametrize("body", [
    "echo \"terminate called after throwing an instance of 'std::bad_alloc'\"; exit 134",
    "echo '=   BAD TERMINATION OF ONE OF YOUR APPLICATION PROCESSES'; echo '=   KILLED BY SIGNAL: 9 (Killed)'; exit 9",
    "kill -9 $$",
    "exit 137",
], ids=["bad_alloc", "mpich_killed", "sigkill", "exit_137"])
def test_palace_out_of_memory_says_so(tmp_path, monkeypatch, plenty, body):
    config, run_dir = fake_palace(tmp_path, monkeypatch, body)
    with pytest.raises(em.EmError, match="ran out of memory"):
        em.solve(config, run_dir, 2)


def test_other_palace_failure_is_not_called_memory(tmp_path, monkeypatch, plenty):
    config, run_dir = fake_palace(tmp_path, monkeypatch, "echo 'Error: no such boundary attribute'; exit 1")
    with pytest.raises(em.EmError, match="exited with 1") as caught:
        em.solve(config, run_dir, 2)
    assert "memory" not in str(caught.value)


def test_unconverged_solve_fails(tmp_path, monkeypatch, plenty):
    config, run_dir = fake_palace(tmp_path, monkeypatch, "echo 'GMRES solver did NOT converge in 400 iterations'")
    with pytest.raises(em.EmError, match="did not converge"):
        em.solve(config, run_dir, 2)


def test_watchdog_stops_palace_below_the_floor(tmp_path, monkeypatch):
    # the rank runs in a session of its own, as MPICH's ranks do
    config, run_dir = fake_palace(tmp_path, monkeypatch, "setsid sleep 60 & echo $! > pid; wait")
    readings = iter([8.0, 8.0, 0.9])
    monkeypatch.setattr(em, "available_memory_gb", lambda: next(readings, 0.9))
    monkeypatch.setattr(em, "POLL_SECONDS", 0.05)
    start = time.monotonic()
    with pytest.raises(em.EmError, match="ran out of memory.*0.9 GB"):
        em.solve(config, run_dir, 2)
    assert time.monotonic() - start < 20
    pid = int((run_dir / "pid").read_text())
    assert not alive(pid)


def test_watchdog_lets_palace_finish_just_above_the_floor(tmp_path, monkeypatch):
    config, run_dir = fake_palace(tmp_path, monkeypatch, "sleep 0.3; echo done")
    monkeypatch.setattr(em, "available_memory_gb", lambda: em.MEMORY_FLOOR_GB + 0.01)
    monkeypatch.setattr(em, "POLL_SECONDS", 0.05)
    assert em.solve(config, run_dir, 2) > 0


def test_no_run_starts_below_the_floor(tmp_path, monkeypatch):
    config, run_dir = fake_palace(tmp_path, monkeypatch, "touch started")
    monkeypatch.setattr(em, "available_memory_gb", lambda: em.MEMORY_FLOOR_GB - 0.01)
    with pytest.raises(em.EmError, match="less than"):
        em.solve(config, run_dir, 2)
    assert not (run_dir / "started").exists()


@pytest.mark.parametrize("text", ["", "MemTotal: 24000000 kB\n", "MemAvailable: lots kB\n", "MemAvailable:\n"],
                         ids=["empty", "no_line", "not_a_number", "no_value"])
def test_unreadable_meminfo_fails(tmp_path, text):
    path = tmp_path / "meminfo"
    path.write_text(text)
    with pytest.raises(em.EmError, match="MemAvailable"):
        em.available_memory_gb(path)


def test_missing_meminfo_fails(tmp_path):
    with pytest.raises(em.EmError, match="MemAvailable"):
        em.available_memory_gb(tmp_path / "absent")


def test_meminfo_reads(tmp_path):
    path = tmp_path / "meminfo"
    path.write_text(MEMINFO)
    assert em.available_memory_gb(path) == pytest.approx(8.0)


# no partial csv


def staged_run(tmp_path, monkeypatch, solve):
    monkeypatch.setattr(em, "BUILD", tmp_path / "build")
    monkeypatch.setattr(em, "MODELS", tmp_path / "models")
    monkeypatch.setattr(em, "check_tools", lambda: None)
    monkeypatch.setattr(em, "prepare_config", lambda config, run_dir, name: None)

    def mesh(name, gds, cell, run_dir, mesh_um, frequencies):
        (run_dir / "output").mkdir()
        return run_dir / "config.json", run_dir / "output"

    monkeypatch.setattr(em, "mesh", mesh)
    monkeypatch.setattr(em, "solve", solve)
    monkeypatch.setattr(em, "versions", lambda: {"palace": "0", "wheel": "0", "gds2palace": "0"})


def test_run_out_of_memory_leaves_no_csv(tmp_path, monkeypatch, capsys):
    def solve(config, run_dir, ranks):
        raise em.EmError("Palace ran out of memory (exit -9)")

    staged_run(tmp_path, monkeypatch, solve)
    assert em.main(["one_turn_150"]) == 1
    assert "ran out of memory" in capsys.readouterr().err
    assert not (tmp_path / "models").exists() or not list((tmp_path / "models").iterdir())


def test_run_with_frequencies_missing_leaves_no_csv(tmp_path, monkeypatch, capsys):
    # a solve cut short after three frequencies, as a rank lost to the kernel leaves it
    def solve(config, run_dir, ranks):
        (run_dir / "output" / "port-S.csv").write_text(
            "f (GHz), |S[1][1]| (dB), arg(S[1][1]) (deg.)\n"
            "1.0, -0.05, 170.0\n5.0, -0.2, 140.0\n10.0, -0.4, 110.0\n")
        return 1.0

    staged_run(tmp_path, monkeypatch, solve)
    assert em.main(["one_turn_150"]) == 1
    assert "no result at 20" in capsys.readouterr().err
    assert not (tmp_path / "models").exists() or not list((tmp_path / "models").iterdir())


# what the mesh plan may move


def solved(name, inductance, quality, frequency=(5, 20, 40)):
    frequency = np.array(frequency, dtype=float) * 1e9
    inductance = np.array(inductance) * 1e-12
    quality = np.array(quality)
    resistance = 2 * np.pi * frequency * inductance / quality
    return em_results.Result(name, 14e-6, 2.1e-6, 70.71e-6, 1, frequency, inductance, resistance, quality, {})


REFERENCE = solved("one_turn_150", [137.0, 131.2, 133.8], [7.29, 11.95, 13.73])


def moved(l_factor, q_factor, at=1):
    inductance = list(REFERENCE.inductance * 1e12)
    quality = list(REFERENCE.quality)
    inductance[at] *= l_factor
    quality[at] *= q_factor
    return solved("one_turn_150", inductance, quality)


def test_plan_within_its_shift_passes():
    rows = em.plan_shift(REFERENCE, moved(1.0099, 0.9701))
    assert em.shift_problems(rows) == []


@pytest.mark.parametrize("l_factor, q_factor, word", [
    (1.0101, 1.0, "L moved +1.01%"), (0.9899, 1.0, "L moved -1.01%"),
    (1.0, 1.0301, "Q moved +3.01%"), (1.0, 0.9699, "Q moved -3.01%"),
])
def test_plan_just_past_its_shift_fails(l_factor, q_factor, word):
    problems = em.shift_problems(em.plan_shift(REFERENCE, moved(l_factor, q_factor)))
    assert len(problems) == 1 and problems[0].startswith(word) and "20 GHz" in problems[0]


def test_shift_is_judged_at_every_frequency_in_either_order():
    first = em.shift_problems(em.plan_shift(REFERENCE, moved(1.02, 1.0, at=0)))
    last = em.shift_problems(em.plan_shift(REFERENCE, moved(1.02, 1.0, at=2)))
    assert "5 GHz" in first[0] and "40 GHz" in last[0]


def test_frequency_missing_from_the_run_fails():
    short = solved("one_turn_150", [137.0, 131.2], [7.29, 11.95], frequency=(5, 20))
    with pytest.raises(em.EmError, match="no result at 40 GHz"):
        em.plan_shift(REFERENCE, short)


def test_garbled_run_fails_the_comparison(tmp_path, monkeypatch):
    monkeypatch.setattr(em, "MODELS", ROOT / "models" / "em")
    garbled = tmp_path / "one_turn_150.csv"
    garbled.write_text("# spiral one_turn_150: w=14 um, s=2.1 um, d=70.71 um, nr_r=1\nfreq_ghz,l_ph,r_ohm,q\n5,13O,0.59,7.29\n")
    with pytest.raises(em.EmError, match="not a number"):
        em.compare_with_committed("one_turn_150", garbled)


def test_committed_run_compares_with_itself(monkeypatch, capsys):
    monkeypatch.setattr(em, "MODELS", ROOT / "models" / "em")
    em.compare_with_committed("one_turn_150", ROOT / "models" / "em" / "one_turn_150.csv")
    assert "20,+0.00,+0.00" in capsys.readouterr().out
