import argparse
import sys

from . import check, compiler, lib, stick
from . import kit
from .kit import KitError


def stick_command(args):
    try:
        kit.kit_dir(args.kit)
    except KitError as err:
        print(f"{args.file}:1:1: error: {err}")
        return 2
    try:
        diagram = stick.read(args.file, args.drive)
    except stick.StickError as err:
        print(f"{args.file}:{err.line}:{err.column}: error: {err.message}")
        return 2
    except KitError as err:
        print(f"{args.file}:1:1: error: {err}")
        return 2
    if args.places:
        try:
            built = compiler.build(diagram)
        except (compiler.CompileError, KitError) as err:
            print(f"{args.file}:1:1: error: {err}")
            return 1
        print(f"{args.file}: {built.name}, {built.width / 1000:.3f} um wide")
        for net, (free, covered) in compiler.pin_places(built.shapes, built.pins, built.width, built.height).items():
            where = " ".join(f"({x / 1000:.2f},{y / 1000:.2f})" for x, y in free)
            print(f"{net}: {len(free)} access places {where}" + (f", {len(covered)} under Metal2 or a via" if covered else ""))
        return 0
    if not args.check:
        print(f"{args.file}: {diagram.name}, {len(diagram.columns)} columns, {len(diagram.straps)} straps")
        return 0
    try:
        conflicts = check.check(diagram)
    except KitError as err:
        print(f"{args.file}:1:1: error: {err}")
        return 2
    for conflict in conflicts:
        print(f"{args.file}:{conflict.line}:{conflict.column}: {conflict.rule} kit={conflict.kit_value} "
              f"stick={conflict.stick_value}")
    return 1 if conflicts else 0


def build_command(args):
    name = args.cell
    if args.drive is not None:
        family = name.rpartition("_")[0]
        name = f"{family}_{args.drive}"
    try:
        paths = lib.write_cell(name, args.out, args.schematic)
    except KeyError as err:
        print(f"error: {err.args[0]}")
        return 2
    except (stick.StickError, compiler.CompileError, KitError) as err:
        print(f"error: {name}: {err}")
        return 1
    for kind, path in paths.items():
        print(f"{kind}: {path}")
    return 0


def floating_command(args):
    from .floating import NetlistError

    status = 0
    for name in args.cells:
        try:
            findings, states = lib.cell(name).floating()
        except KeyError as err:
            print(f"error: {err.args[0]}")
            return 2
        except NetlistError as err:
            print(f"error: {name}: {err}")
            return 2
        for finding in findings:
            print(f"{name}: {finding}")
        print(f"{name}: {len(findings)} floating gate-driving nets in {states} input vectors and stored states")
        status = max(status, 1 if findings else 0)
    return status


def bench_command(args):
    """Runs benches on a schematic at the keeper design corners and prints every figure. It judges no row of the
    specification, which signoff holds; --zero names counts of wrong results that must be zero."""
    from pathlib import Path

    from . import benches

    corners = [(corner, tuple(t for t in temps if args.temp is None or t == args.temp))
               for corner, temps in benches.DESIGN_CORNERS if args.corner in (None, corner.name)]
    corners = [(corner, temps) for corner, temps in corners if temps]
    if not corners:
        print(f"error: no design corner named {args.corner} at {args.temp} C")
        return 2
    try:
        cell = lib.cell(args.cell)
        netlist = Path(args.out) / "netlist" / f"{args.cell}.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(cell.netlist())
        includes = [netlist] + [Path(p) for p in args.include]
        runs = benches.run(args.benches, includes, corners, Path(args.out) / "benches", args.workers)
        wrong = benches.nonzero(runs, args.zero)
    except KeyError as err:
        print(f"error: {err.args[0]}")
        return 2
    except benches.BenchError as err:
        print(f"error: {err}")
        return 1
    shown = set(args.figure)
    for item in runs:
        for figure, value in sorted(item.figures.items()):
            if not shown or figure in shown:
                print(f"{item.bench:10} {item.corner.name:16} {item.corner.section:7} {item.temp:5g} C  "
                      f"{figure} = {value:.4g}")
    for item, name, value in wrong:
        print(f"error: {item.bench} at {item.corner.name} {item.temp:g} C: {name} = {value:g}, not 0")
    cpu = sum(item.cpu for item in runs)
    print(f"{len(runs)} runs of {args.cell} on the schematic, {cpu / 60:.1f} CPU-minutes")
    return 1 if wrong else 0


def lib_command(args):
    from .characterise import CharacteriseError
    from .liberty import LibertyError

    try:
        lib.characterise_library(args.cells, args.limits, args.out, args.workers)
    except KeyError as err:
        print(f"error: {err.args[0]}")
        return 2
    except (CharacteriseError, LibertyError, OSError, ValueError) as err:
        print(f"error: {err}")
        return 1
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wistick")
    commands = parser.add_subparsers(dest="command", required=True)
    stick_parser = commands.add_parser("stick", help="read a stick diagram")
    stick_parser.add_argument("file")
    stick_parser.add_argument("--check", action="store_true", help="report rule conflicts against the kit")
    stick_parser.add_argument("--places", action="store_true", help="compile and list each pin's access places")
    stick_parser.add_argument("--drive", type=int, default=1)
    stick_parser.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    build_parser = commands.add_parser("build", help="write netlist, layout, CDL and LEF of a cell")
    build_parser.add_argument("cell")
    build_parser.add_argument("--drive", type=int)
    build_parser.add_argument("--out", default="build")
    build_parser.add_argument("--schematic", action="store_true", help="netlist and CDL only, for a cell not drawn yet")
    lib_parser = commands.add_parser("lib", help="characterise cells into Liberty and Verilog views")
    lib_parser.add_argument("cells", nargs="+")
    lib_parser.add_argument("--limits", default="signoff/wistick.limits.toml", help="file whose corners are run")
    lib_parser.add_argument("--out", default="build")
    lib_parser.add_argument("--workers", type=int, help="ngspice sessions at once (default: cores)")
    bench_parser = commands.add_parser("bench", help="run benches on a schematic at the keeper design corners and print their figures")
    bench_parser.add_argument("benches", nargs="+")
    bench_parser.add_argument("--cell", default="wi_detff_1")
    bench_parser.add_argument("--out", default="build")
    bench_parser.add_argument("--workers", type=int)
    bench_parser.add_argument("--corner", help="one design corner only")
    bench_parser.add_argument("--temp", type=float, help="one temperature only")
    bench_parser.add_argument("--include", action="append", default=[], help="more netlists, such as kit cells")
    bench_parser.add_argument("--figure", action="append", default=[], help="print this figure only (repeatable)")
    bench_parser.add_argument("--zero", action="append", default=[],
                              help="a figure that counts wrong results and must be 0 (repeatable)")
    floating_parser = commands.add_parser("floating", help="switch-level check for floating gate-driving nets")
    floating_parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    if args.command == "floating":
        return floating_command(args)
    if args.command == "bench":
        return bench_command(args)
    if args.command == "stick":
        return stick_command(args)
    if args.command == "lib":
        return lib_command(args)
    return build_command(args)


if __name__ == "__main__":
    sys.exit(main())
