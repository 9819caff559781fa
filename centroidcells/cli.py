import argparse
import sys
from pathlib import Path

from . import benches, compare, library
from .devices import FitError
from .kits import KITS, KitError, load_kit
from .layout.magic import MagicError
from .lef import write_lef
from .sim import SimulationError

BENCHES = ("switch", "tgate", "mirror", "grgc", "copier_memory", "copier_compliance", "copier_settle", "memory",
           "compliance", "supply", "gain", "gain_low", "settle")


def build_cells(cells, root):
    """Netlist, layout and LEF of every cell under root/KIT, subcells included."""
    for cell in library.everything(cells):
        folder = Path(root) / cell.kit.name
        net = cell.write_netlist(folder / "netlist" / f"{cell.name}.spice")
        if not library.drawn(cell):
            print(f"{cell.kit.name} {cell.name}: {net}, no layout generator yet")
            continue
        gds = cell.layout(folder / "gds" / f"{cell.name}.gds", folder / "magic" / cell.name)
        lef = write_lef(cell.kit, gds, folder / "lef" / f"{cell.name}.lef", folder / "lef_magic" / cell.name,
                        cell.ports)
        print(f"{cell.kit.name} {cell.name}: {net} {gds} {lef}")


def build(kit_name, root, lists=(), primitive=None, pairs=(), benches_too=True):
    kit = load_kit(kit_name)
    if primitive:
        cells = [library.from_arguments(kit, primitive, pairs)]
    else:
        cells = library.defaults(kit) + library.blocks(kit)
    for path in lists:
        cells += library.read_list(kit, path)
    build_cells(cells, root)
    if benches_too and not primitive:
        for bench in BENCHES:
            deck = benches.write(kit, bench, Path(root) / kit.name / "benches" / f"{bench}.sp")
            print(f"{kit.name} bench {bench}: {deck}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="centroidcells")
    commands = parser.add_subparsers(dest="command", required=True)
    make = commands.add_parser("build", help="write the netlists and layouts of one kit")
    make.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    make.add_argument("--cell", metavar="PRIMITIVE", choices=tuple(library.FUNCTIONS),
                      help="one cell of this primitive, sized by --param; default: the kit's default cells")
    make.add_argument("--param", action="append", default=[], metavar="KEY=VALUE",
                      help="a parameter of --cell, such as w=6 or ratio=2")
    make.add_argument("--list", action="append", default=[], metavar="FILE",
                      help="a TOML file of [[cell]] tables to build as well")
    make.add_argument("--root", default="build")
    limits = commands.add_parser("headroom", help="compare the Appendix D equations with ngspice sweeps")
    limits.add_argument("--kit", action="append", help="default: both kits")
    limits.add_argument("--root", default="build/headroom")
    limits.add_argument("--report", default="doc/headroom.rst")
    limits.add_argument("--pending", default="signoff/pending")
    limits.add_argument("--jobs", type=int, default=2)
    sheet = commands.add_parser("datasheet", help="write the datasheets of one kit from a signoff run")
    sheet.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    sheet.add_argument("--run", help="the signoff run's folder; default: build/signoff/KIT")
    sheet.add_argument("--out", default="doc/datasheet")
    sheet.add_argument("--config", help="default: signoff/KIT.toml")
    sheet.add_argument("--pending", default="signoff/pending")
    sheet.add_argument("--work", default="build/datasheet", help="folder of the generator's own simulations")
    sheet.add_argument("--tables-only", action="store_true", help="no simulation: tables and pending rows only")
    args = parser.parse_args(argv)
    try:
        if args.command == "datasheet":
            from .datasheet import DatasheetError, generate
            try:
                for path in generate(args.kit, args.run or f"build/signoff/{args.kit}", args.out, args.config,
                                     args.pending, work=args.work, tables_only=args.tables_only):
                    print(f"datasheet {args.kit}: {path}")
            except DatasheetError as error:
                print(f"centroidcells datasheet: {error}", file=sys.stderr)
                return 1
            return 0
        if args.command == "headroom":
            for name in args.kit or KITS:
                load_kit(name)
            return compare.main(args.kit or list(KITS), args.root, args.report, args.pending, args.jobs)
        if args.param and not args.cell:
            parser.error("--param needs --cell")
        build(args.kit, args.root, args.list, args.cell, args.param)
    except (KitError, ValueError, MagicError, FitError, SimulationError) as error:
        print(f"centroidcells: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
