"""Field solution of the octagonal spirals with Palace, written as L, R and Q over frequency."""

import argparse
import cmath
import contextlib
import csv
import json
import math
import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from layout import spiral as gen

# w, s, d in um and turns
SPIRALS = {
    "one_turn_150": (14.0, 2.1, 70.71, 1),
    "two_turn_500": (10.0, 2.1, 62.87, 2),
    "three_turn_900": (8.0, 2.1, 50.8, 3),
    "one_turn_100": (10.0, 2.1, 52.3, 1),
    "two_turn_300": (6.0, 2.1, 42.3, 2),
    "one_turn_500": (8.0, 2.1, 205.28, 1),
    "one_turn_300": (10.0, 2.1, 133.67, 1),
    "one_turn_70": (10.5, 2.1, 32.51, 1),
    "one_turn_50": (8.0, 2.1, 22.0, 1),
    "two_turn_525": (8.0, 2.1, 66.89, 2),
    "two_turn_700": (8.0, 2.1, 85.0, 2),
    "one_turn_600": (10.0, 2.1, 240.0, 1),
}

FREQUENCIES_GHZ = (1, 5, 10, 20, 30, 40, 60)

# The largest spiral is solved at three compared frequencies and 60 GHz only, because each of its
# solves takes about 7 minutes. 60 GHz stays, because only a row dropped above resonance bounds the
# compared points.
OWN_FREQUENCIES_GHZ = {"one_turn_600": (5, 20, 40, 60)}
MESH_UM = 2.5
ORDER = 2
RANKS = 4
MAX_RANKS = 6
Z0 = 50.0
STACK = "SG13G2_FEM_200um.xml"
PORT_LAYER = 201
MARGIN_UM = 100
AIR_UM = 50

# The shield's strips and slots and the ring's contacts hold most of the mesh, and a spiral of
# 200 um does not fit in memory with them at the spiral's own edge size. They are meshed coarser,
# and each via and contact array is merged into one body of the array's conductance.
SHIELD_LAYERS = ("Metal1", "Activ", "Cont")
SHIELD_MESH_UM = 5.0
MERGE_UM = 2.0

# MUMPS needs less memory than SuperLU for the coarse solve and gives the same result
COARSE_SOLVER = "MUMPS"

# what the plan may move a committed result by
L_SHIFT = 0.01
Q_SHIFT = 0.03

# Palace is stopped when the machine's available memory falls below this, so that no other
# process is taken by the kernel's out-of-memory killer in its place
MEMORY_FLOOR_GB = 1.0
POLL_SECONDS = 1.0

BUILD = Path("build/em")
MODELS = Path("models/em")


class EmError(RuntimeError):
    pass


def geometry(name):
    w, s, d, turns = SPIRALS[name]
    return gen.Geometry.from_um(w, s, d, turns)


def port_box(g):
    la, lb = gen.port_boxes(g)
    return gen.box(la.right, la.bottom, lb.left, la.top)


def draw(name, g, path):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"em_{name}")
    spiral = gen.draw_spiral(layout, f"{name}_spiral", g)
    top.insert(kdb.CellInstArray(spiral.cell_index(), kdb.Trans()))
    gen.draw_shield(layout, top, g, 0, 0)
    gen.draw_guard_ring(layout, top, g, 0, 0)

    # port sheet in the gap between the lead ends, on TopMetal2's level
    top.shapes(layout.layer(PORT_LAYER, 0)).insert(port_box(g))

    options = kdb.SaveLayoutOptions()
    options.add_cell(top.cell_index())
    layout.write(str(path), options)
    return top.name


@contextlib.contextmanager
def output_to(path):
    """Sends this process's stdout and stderr, including gmsh's own, to a file."""
    sys.stdout.flush()
    sys.stderr.flush()
    saved = os.dup(1), os.dup(2)
    with open(path, "w") as log:
        os.dup2(log.fileno(), 1)
        os.dup2(log.fileno(), 2)
        try:
            yield
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            os.dup2(saved[0], 1)
            os.dup2(saved[1], 2)
            os.close(saved[0])
            os.close(saved[1])


def check_tools():
    try:
        import gds2palace  # noqa: F401
        import gmsh  # noqa: F401
        import palace_solver
    except ImportError as error:
        raise EmError(f"{error.name} is not installed, run make em to install the em extra") from None
    try:
        palace_solver.binary_path()
    except FileNotFoundError as error:
        raise EmError(str(error)) from None


def stack_path():
    from gds2palace import utilities

    return Path(utilities.get_stackup_path(STACK))


def mesh(name, gds, cell, run_dir, mesh_um, frequencies):
    from gds2palace import gds_reader, simulation_setup, stackup_reader

    materials, dielectrics, metals = stackup_reader.read_substrate(str(stack_path()))
    layers = metals.getlayernumbers()

    ports = simulation_setup.all_simulation_ports()
    ports.add_port(simulation_setup.simulation_port(
        portnumber=1, voltage=1, port_Z0=Z0, source_layernum=PORT_LAYER,
        target_layername="TopMetal2", direction="x"))
    layers.extend(ports.portlayers)

    polygons = gds_reader.read_gds(
        str(gds), layers, purposelist=[0], metals_list=metals, merge_polygon_size=MERGE_UM,
        gds_boundary_layers=dielectrics.get_boundary_layers(), cellname=cell)

    settings = {
        "unit": 1e-6,
        "margin": MARGIN_UM,
        "air_around": AIR_UM,
        "fpoint": [f * 1e9 for f in frequencies],
        "adaptive_sweep": False,
        "refined_cellsize": mesh_um,
        "refined_cellsize_override": [[layer, SHIELD_MESH_UM] for layer in SHIELD_LAYERS],
        "conductor_model": "surface",
        "order": ORDER,
        "cells_per_wavelength": 10,
        "meshsize_max": 70,
        "no_gui": True,
        "simulation_ports": ports,
        "materials_list": materials,
        "dielectrics_list": dielectrics,
        "metals_list": metals,
        "layernumbers": layers,
        "allpolygons": polygons,
        "sim_path": str(run_dir),
        "model_basename": name,
    }
    config, output = simulation_setup.create_palace(ports.all_active_excitations(), settings)
    return Path(config), run_dir / output


def prepare_config(config, run_dir, name):
    msh = run_dir / f"{name}.msh"
    if not config.is_file() or not msh.is_file() or msh.stat().st_size == 0:
        raise EmError(f"gds2palace wrote no config or mesh in {run_dir}")
    with open(config) as handle:
        data = json.load(handle)
    boundaries = data["Boundaries"]
    ports = boundaries.get("LumpedPort", [])
    if len(ports) != 1 or not ports[0]["Attributes"]:
        raise EmError(f"{config}: expected exactly one lumped port, found {len(ports)}")
    if not boundaries.get("Conductivity"):
        raise EmError(f"{config}: no conductor surfaces, so the metals were not meshed")

    # The error indicator only steers adaptive refinement, which is off. Its flux projection is
    # solved loosely, which saves about 80 s per frequency and leaves S11 unchanged.
    data["Solver"]["Linear"].update({"EstimatorTol": 1e-2, "EstimatorMG": True, "Type": COARSE_SOLVER})
    with open(config, "w") as handle:
        json.dump(data, handle, indent=2)


def available_memory_gb(path="/proc/meminfo"):
    try:
        with open(path) as handle:
            for line in handle:
                if line.startswith("MemAvailable:"):
                    return int(line.split()[1]) / 1024 ** 2
    except (OSError, ValueError, IndexError):
        pass
    raise EmError(f"cannot read MemAvailable from {path}, so the run's memory cannot be watched")


# what MPICH and the C++ runtime print when a rank dies for want of memory
OUT_OF_MEMORY = ("std::bad_alloc", "out of memory", "Out of memory", "KILLED BY SIGNAL: 9", "Cannot allocate memory")


def ran_out_of_memory(returncode, text):
    return returncode in (-signal.SIGKILL, 128 + signal.SIGKILL) or any(word in text for word in OUT_OF_MEMORY)


def process_tree(pid):
    """pid and every process below it, read from /proc."""
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            fields = stat.read_text().rsplit(")", 1)[1].split()
        except (OSError, IndexError):
            continue
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    tree = [pid]
    for parent in tree:
        tree.extend(children.get(parent, []))
    return tree


def stop(process):
    # mpiexec, its proxy and every rank each run in a session of their own, so the whole tree is
    # killed by pid rather than by process group
    for pid in process_tree(process.pid):
        with contextlib.suppress(ProcessLookupError):
            os.kill(pid, signal.SIGKILL)
    process.wait()


def solve(config, run_dir, ranks):
    import palace_solver

    available = available_memory_gb()
    if available < MEMORY_FLOOR_GB:
        raise EmError(f"only {available:.1f} GB of memory is available, less than the {MEMORY_FLOOR_GB:g} GB floor")

    command = [str(palace_solver.executable_path()), "--np", str(ranks), config.name]
    start = time.monotonic()
    least = available
    with open(run_dir / "palace.log", "w") as log:
        process = subprocess.Popen(command, cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
        try:
            while process.poll() is None:
                least = min(least, available_memory_gb())
                if least < MEMORY_FLOOR_GB:
                    stop(process)
                    raise EmError(f"Palace ran out of memory: the machine's available memory fell to {least:.1f} GB, "
                                  f"below the {MEMORY_FLOOR_GB:g} GB floor, so the run was stopped "
                                  f"(see {run_dir / 'palace.log'})")
                time.sleep(POLL_SECONDS)
        except BaseException:
            if process.poll() is None:
                stop(process)
            raise
    seconds = time.monotonic() - start
    with open(run_dir / "palace.log", errors="replace") as log:
        text = log.read()
    if process.returncode != 0:
        if ran_out_of_memory(process.returncode, text):
            raise EmError(f"Palace ran out of memory (exit {process.returncode}), see {run_dir / 'palace.log'}")
        raise EmError(f"Palace exited with {process.returncode}, see {run_dir / 'palace.log'}")
    if "GMRES solver did NOT converge" in text or "Linear solver did not converge" in text:
        raise EmError(f"the linear solver did not converge, see {run_dir / 'palace.log'}")
    return seconds


def column(header, *words):
    for index, title in enumerate(header):
        if all(word in title for word in words):
            return index
    raise EmError(f"no column with {' '.join(words)} in {header}")


def read_s11(output):
    path = output / "port-S.csv"
    if not path.is_file():
        raise EmError(f"Palace wrote no {path}")
    with open(path) as handle:
        rows = [row for row in csv.reader(handle) if row]
    header = [title.strip() for title in rows[0]]
    f_col = column(header, "f (GHz)")
    mag_col = column(header, "|S[1][1]|", "(dB)")
    arg_col = column(header, "arg(S[1][1])", "(deg.)")
    result = {}
    for row in rows[1:]:
        try:
            f, mag_db, arg_deg = (float(row[i]) for i in (f_col, mag_col, arg_col))
        except (ValueError, IndexError) as error:
            raise EmError(f"{path}: unparsable row {row}") from error
        if not all(math.isfinite(value) for value in (f, mag_db, arg_deg)):
            raise EmError(f"{path}: non-finite value in row {row}")
        result[round(f, 6)] = cmath.rect(10.0 ** (mag_db / 20.0), math.radians(arg_deg))
    return result


def impedances(s11, frequencies):
    rows = []
    for f in frequencies:
        s = s11.get(round(float(f), 6))
        if s is None:
            raise EmError(f"no result at {f} GHz")
        if s == 1:
            raise EmError(f"S11 = 1 at {f} GHz, the port sees an open")
        z = Z0 * (1 + s) / (1 - s)
        if not (math.isfinite(z.real) and math.isfinite(z.imag)):
            raise EmError(f"non-finite impedance at {f} GHz")
        rows.append((f, z))
    return rows


def significant(value):
    return f"{value:.5g}"


def write_csv(path, name, g, mesh_um, rows, versions, ranks=RANKS):
    w, s, d, turns = SPIRALS[name]
    lines = [
        "# generated by layout/em.py (make em), do not edit",
        f"# spiral {name}: w={w:g} um, s={s:g} um, d={d:g} um, nr_r={turns}",
        f"# mesh {mesh_um:g} um at the spiral's edges and {SHIELD_MESH_UM:g} um at the shield's and ring's, order {ORDER}",
        f"# via and contact arrays merged at {MERGE_UM:g} um spacing, conductivity scaled by their fill factor",
        f"# coarse solve {COARSE_SOLVER} on {ranks} ranks",
        "# conductor model surface (impedance boundary on every metal face)",
        f"# port: one lumped port from LA to LB across the lead ends at the IND edge, {Z0:g} ohm reference",
        f"# solver Palace {versions['palace']} (palace-solver {versions['wheel']}), gds2palace {versions['gds2palace']}",
        f"# stack {STACK}",
        "# the shield and guard ring are not grounded, and the ring's closed p+ diffusion and its contacts are in the model",
    ]

    # a spiral is inductive up to its first self-resonance, so rows from there on are dropped
    kept = []
    for f, z in rows:
        if z.imag <= 0:
            dropped = ", ".join(f"{f_:g}" for f_, _ in rows[len(kept):])
            lines.append(f"# dropped {dropped} GHz: above the first self-resonance (Im Z = {z.imag:.5g} ohm at {f:g} GHz)")
            break
        if z.real <= 0:
            raise EmError(f"Re Z = {z.real:.5g} ohm at {f} GHz, not a passive result")
        kept.append((f, z))
    if not kept:
        raise EmError("no frequency below the first self-resonance")

    lines.append("freq_ghz,l_ph,r_ohm,q")
    for f, z in kept:
        l_ph = z.imag / (2 * math.pi * f * 1e9) * 1e12
        lines.append(",".join(significant(value) for value in (f, l_ph, z.real, z.imag / z.real)))

    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_suffix(".csv.tmp")
    temporary.write_text("\n".join(lines) + "\n")
    temporary.replace(path)
    return lines


def versions():
    import gds2palace
    import palace_solver

    return {"palace": palace_solver.PALACE_VERSION, "wheel": palace_solver.__version__, "gds2palace": gds2palace.__version__}


def peak_memory(output):
    try:
        with open(output / "palace.json") as handle:
            return json.load(handle)["PeakMemoryMegabytes"]["Total"]
    except (OSError, KeyError, ValueError):
        return None


def plan_shift(reference, result):
    """Change of L and Q from the committed result to this run's at each of its frequencies."""
    rows = []
    for index, frequency in enumerate(reference.frequency):
        match = [other for other, value in enumerate(result.frequency) if math.isclose(value, frequency, rel_tol=1e-9)]
        if not match:
            raise EmError(f"{result.name}: no result at {frequency / 1e9:g} GHz, where the committed run has one")
        other = match[0]
        rows.append((frequency, result.inductance[other] / reference.inductance[index] - 1,
                     result.quality[other] / reference.quality[index] - 1))
    return rows


def shift_problems(rows):
    problems = []
    for frequency, l_shift, q_shift in rows:
        if not abs(l_shift) < L_SHIFT:
            problems.append(f"L moved {100 * l_shift:+.2f}% at {frequency / 1e9:g} GHz, the plan may move it by less than {100 * L_SHIFT:g}%")
        if not abs(q_shift) < Q_SHIFT:
            problems.append(f"Q moved {100 * q_shift:+.2f}% at {frequency / 1e9:g} GHz, the plan may move it by less than {100 * Q_SHIFT:g}%")
    return problems


def compare_with_committed(name, csv_path):
    from sieve_sizer import em_results

    try:
        reference = em_results.read(MODELS / f"{name}.csv")
        result = em_results.read(csv_path)
    except ValueError as error:
        raise EmError(str(error)) from None
    rows = plan_shift(reference, result)
    print(f"em: {name} against the committed {MODELS / f'{name}.csv'}")
    print("    freq_ghz,l_shift_pct,q_shift_pct")
    for frequency, l_shift, q_shift in rows:
        print(f"    {frequency / 1e9:g},{100 * l_shift:+.2f},{100 * q_shift:+.2f}")
    problems = shift_problems(rows)
    if problems:
        raise EmError("; ".join(problems))


def run(name, mesh_um, frequencies, ranks, compare=False):
    check_tools()
    g = geometry(name)
    fine = mesh_um < MESH_UM
    frequencies = frequencies or OWN_FREQUENCIES_GHZ.get(name, FREQUENCIES_GHZ)
    partial = frequencies != OWN_FREQUENCIES_GHZ.get(name, FREQUENCIES_GHZ)
    run_dir = BUILD / name / f"mesh{mesh_um:g}"
    if partial:
        run_dir = run_dir.with_name(run_dir.name + "_f" + "_".join(f"{f:g}" for f in frequencies))
    if compare:
        run_dir = run_dir.with_name(run_dir.name + "_compare")
    csv_name = f"{name}_fine.csv" if fine else f"{name}.csv"
    csv_path = run_dir / csv_name if partial or compare else MODELS / csv_name

    # results of an earlier run must never be read as this run's
    if run_dir.exists():
        shutil.rmtree(run_dir)
    run_dir.mkdir(parents=True)

    gds = run_dir / f"{name}.gds"
    cell = draw(name, g, gds)

    print(f"em: {name} {g.label()}, meshing ({run_dir / 'mesh.log'})", flush=True)
    start = time.monotonic()
    try:
        with output_to(run_dir / "mesh.log"):
            config, output = mesh(name, gds, cell, run_dir, mesh_um, frequencies)
    except SystemExit as error:
        raise EmError(f"gds2palace stopped with {error.code}, see {run_dir / 'mesh.log'}") from None
    prepare_config(config, run_dir, name)
    print(f"em: {name} meshed in {time.monotonic() - start:.0f} s, solving on {ranks} ranks ({run_dir / 'palace.log'})", flush=True)

    seconds = solve(config, run_dir, ranks)
    rows = impedances(read_s11(output), frequencies)
    lines = write_csv(csv_path, name, g, mesh_um, rows, versions(), ranks)

    peak = peak_memory(output)
    memory = f", peak {peak / 1024:.1f} GB" if peak else ""
    print(f"em: {name} solved {len(frequencies)} frequencies in {seconds:.0f} s{memory}, wrote {csv_path}")
    for line in lines:
        if not line.startswith("#"):
            print("    " + line)
    if compare:
        compare_with_committed(name, csv_path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Solves the spirals with Palace and writes L, R and Q to models/em.")
    parser.add_argument("names", nargs="*", help=f"spirals to solve, from: {', '.join(SPIRALS)}")
    parser.add_argument("--list", action="store_true", help="print the spiral names and stop")
    parser.add_argument("--mesh", type=float, default=MESH_UM, help="mesh size at the metal edges in um; below 2.5 writes NAME_fine.csv")
    parser.add_argument("--freq", type=float, nargs="+", help="solve only these frequencies in GHz; the CSV then stays in the run directory")
    parser.add_argument("--ranks", type=int, default=RANKS)
    parser.add_argument("--compare", action="store_true",
                        help="solve into the run directory and compare L and Q with the committed models/em/NAME.csv")
    args = parser.parse_args(argv)

    if args.list:
        print(" ".join(SPIRALS))
        return 0
    unknown = [name for name in args.names if name not in SPIRALS]
    if unknown or not args.names:
        parser.error(f"name one or more spirals from: {', '.join(SPIRALS)}")
    if args.mesh > MESH_UM:
        parser.error(f"--mesh must be {MESH_UM} um or finer")
    if not 1 <= args.ranks <= MAX_RANKS:
        parser.error(f"--ranks must be 1 to {MAX_RANKS}, because a run at more ranks does not fit in memory")

    frequencies = tuple(args.freq) if args.freq else None
    for name in args.names:
        try:
            run(name, args.mesh, frequencies, args.ranks, args.compare)
        except EmError as error:
            print(f"em: {name}: {error}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
