import argparse
import sys

from sieve_sizer import spiral

CORNERS = {
    "tt": (0.011, 0.018, 27.0),
    "slow_hot": (0.0145, 0.021, 85.0),
    "fast_cold": (0.0075, 0.015, -40.0),
}


def spiral_command(args):
    d = spiral.solve_diameter(args.inductance * 1e-12, args.w * 1e-6, args.s * 1e-6, args.turns, grid=10e-9)
    coil = spiral.Spiral(args.w * 1e-6, args.s * 1e-6, d, args.turns)
    print(f"w={args.w:g}u s={args.s:g}u d={d * 1e6:.3f}u nr_r={args.turns}  outer {coil.outer_diameter * 1e6:.2f} um")
    print(f"{'corner':10} {'L 20 GHz pH':>12} {'Q 20 GHz':>9} {'SRF GHz':>8}")
    for name, (rsh_tm2, rsh_tm1, temp) in CORNERS.items():
        inductance, quality = spiral.inductance_and_q(coil, 20e9, rsh_tm2, rsh_tm1, temp)
        resonance = spiral.self_resonance(coil, rsh_tm2, rsh_tm1, temp)
        print(f"{name:10} {inductance * 1e12:12.1f} {quality:9.2f} {resonance / 1e9:8.1f}")
    return 0


def library_command(args):
    spiral.write_library(args.output)
    print(f"wrote {args.output}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sieve-sizer", description="Sizes RF blocks on IHP SG13G2 against a specification file.")
    commands = parser.add_subparsers(dest="command", required=True)

    solve = commands.add_parser("spiral", help="solve a spiral's inner diameter from its inductance and show its pi model")
    solve.add_argument("--inductance", type=float, required=True, help="target in pH")
    solve.add_argument("--w", type=float, required=True, help="width in um")
    solve.add_argument("--s", type=float, default=2.1, help="spacing in um")
    solve.add_argument("--turns", type=int, required=True)
    solve.set_defaults(handler=spiral_command)

    library = commands.add_parser("library", help="write the spiral pi model library")
    library.add_argument("output", nargs="?", default="models/spiral.lib")
    library.set_defaults(handler=library_command)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except ValueError as error:
        print(f"sieve-sizer: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
