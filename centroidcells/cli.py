import argparse
import sys
from pathlib import Path

from . import benches, compare, netlist
from .devices import FitError
from .sim import SimulationError
from .kits import KITS, KitError, load_kit
from .layout import GENERATORS
from .layout.magic import MagicError

CELLS = tuple(GENERATORS)
BENCHES = ("switch", "mirror", "grgc", "memory", "compliance", "settle")


def build(kit_name, cells, root):
    kit = load_kit(kit_name)
    root = Path(root) / kit.name
    for cell in cells:
        net = netlist.write(kit, cell, root / "netlist" / f"{cell}.spice")
        gds = root / "gds" / f"{cell}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        gds.unlink(missing_ok=True)
        GENERATORS[cell](kit, gds, root / "magic" / cell)
        if not gds.is_file():
            raise MagicError(f"{gds} was not written")
        print(f"{kit.name} {cell}: {net} {gds}")
    for bench in BENCHES:
        deck = benches.write(kit, bench, root / "benches" / f"{bench}.sp")
        print(f"{kit.name} bench {bench}: {deck}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="centroidcells")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the netlists and layouts of one kit")
    make.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    make.add_argument("--cell", action="append", choices=CELLS, help="default: every cell")
    make.add_argument("--root", default="build")
    limits = commands.add_parser("headroom", help="compare the Appendix D equations with ngspice sweeps")
    limits.add_argument("--kit", action="append", help="default: both kits")
    limits.add_argument("--root", default="build/headroom")
    limits.add_argument("--report", default="doc/headroom.rst")
    limits.add_argument("--pending", default="signoff/pending")
    limits.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    try:
        if args.command == "headroom":
            for name in args.kit or KITS:
                load_kit(name)
            return compare.main(args.kit or list(KITS), args.root, args.report, args.pending, args.jobs)
        build(args.kit, args.cell or CELLS, args.root)
    except (KitError, ValueError, MagicError, FitError, SimulationError) as error:
        print(f"centroidcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
