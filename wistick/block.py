import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PREFIX = "wi_"
TOP = "wi_block"
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
TIMEOUT = 300


class BlockError(Exception):
    pass


def flow_home():
    return Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))


def default_libs():
    return [flow_home() / "platforms" / "ihp-sg13g2" / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib",
            ROOT / "lib" / "wistick_typ_1p20V_25C.lib"]


def plain_path(path):
    path = Path(path)
    if not path.is_file():
        raise BlockError(f"{path} does not exist")
    text = str(path.resolve())
    if re.search(r"[\s\"';#{}$\\]", text):
        raise BlockError(f"path {text} cannot be passed to Yosys as it is")
    return text


def last_error(output):
    lines = [line.strip() for line in output.splitlines() if line.strip()]
    errors = [line for line in lines if re.search(r"ERROR|Error|what\(\)", line)]
    return errors[0] if errors else (lines or ["no output"])[-1]


# instance count

YOSYS_SCRIPT = """\
{reads}
read_verilog {netlist}
hierarchy -check -top {top}
proc
flatten
write_json {json}
"""


def count(netlist, top=TOP, libs=None):
    """Instances of every wi_* master in the elaborated, flattened netlist."""
    program = shutil.which("yosys")
    if not program:
        raise BlockError("yosys is not on PATH")
    if not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", top):
        raise BlockError(f"'{top}' is not a module name")
    netlist_path = plain_path(netlist)
    reads = "\n".join(f"read_liberty -lib {plain_path(lib)}" for lib in (libs or default_libs()))

    with tempfile.TemporaryDirectory(prefix="wistick-block-") as folder:
        folder = Path(folder)
        (folder / "count.ys").write_text(YOSYS_SCRIPT.format(reads=reads, netlist=netlist_path, top=top,
                                                              json="netlist.json"))
        try:
            done = subprocess.run([program, "-q", "-s", "count.ys"], cwd=folder, capture_output=True, text=True,
                                  timeout=TIMEOUT, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BlockError(f"yosys did not finish {netlist} in {TIMEOUT} s")
        if done.returncode != 0:
            raise BlockError(f"yosys cannot read {netlist}: {last_error(done.stdout + done.stderr)}")
        try:
            design = json.loads((folder / "netlist.json").read_text())
        except (OSError, ValueError) as err:
            raise BlockError(f"no netlist from yosys for {netlist}: {err}") from err

    module = design.get("modules", {}).get(top)
    if not isinstance(module, dict) or not isinstance(module.get("cells"), dict):
        raise BlockError(f"no module {top} in {netlist}")
    types = [cell.get("type") for cell in module["cells"].values()]
    if not all(isinstance(kind, str) for kind in types):
        raise BlockError(f"a cell of {top} in {netlist} has no type")
    return Counter(kind for kind in types if kind.startswith(PREFIX))


def differences(source, routed):
    """(cell, source count, routed count) for every wi_* cell whose counts differ."""
    cells = sorted(set(source) | set(routed))
    return [(cell, source[cell], routed[cell]) for cell in cells if source[cell] != routed[cell]]


# signed-off cells in the block

def signed_off_cells(config):
    """Cells of [library] that have a layout, in the order the configuration lists them."""
    try:
        table = tomllib.loads(Path(config).read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as err:
        raise BlockError(f"cannot read {config}: {err}") from err

    library = table.get("library")
    cells = library.get("cells") if isinstance(library, dict) else None
    if not isinstance(cells, list) or not all(isinstance(cell, str) for cell in cells):
        raise BlockError(f"{config} has no [library] cells list")
    entries = table.get("cell", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise BlockError(f"[[cell]] in {config} is not a list of tables")

    undrawn = set()
    for entry in entries:
        if not isinstance(entry.get("name"), str):
            raise BlockError(f"a [[cell]] entry in {config} has no name")
        if entry.get("layout") == "":
            undrawn.add(entry["name"])
    found = [cell for cell in dict.fromkeys(cells) if cell not in undrawn]
    if not found:
        raise BlockError(f"no cell in {config} has a layout")
    return found


def absent(cells, source):
    """Signed-off cells without an instance in the source netlist."""
    if not cells:
        raise BlockError("no cells given")
    return [cell for cell in cells if not source[cell]]


def listed_misses(pending):
    """Cells whose routed use stands in the pending list (a row NAME:routed:uses/CELL with its reason)."""
    try:
        lines = Path(pending).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as err:
        raise BlockError(f"cannot read {pending}: {err}") from err
    found = {}
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        name, _, reason = line.partition(" ")
        if not reason.strip() or ":" not in name:
            raise BlockError(f"{pending}:{number}: no item and reason in '{line}'")
        _, _, item = name.partition(":")
        if item.startswith("routed:uses/"):
            found[item.removeprefix("routed:uses/")] = reason.strip()
    return found


# supply pins

ODB_SCRIPT = """\
import json
import sys

import odb

database = odb.dbDatabase.create()
odb.read_db(database, sys.argv[1])
chip = database.getChip()
if chip is None or chip.getBlock() is None:
    sys.exit("no block in " + sys.argv[1])

instances = []
for inst in chip.getBlock().getInsts():
    master = inst.getMaster().getName()
    if not master.startswith({prefix!r}):
        continue
    pins = {{}}
    for iterm in inst.getITerms():
        name = iterm.getMTerm().getName()
        if name in {supplies!r}:
            net = iterm.getNet()
            pins[name] = [net.getName(), net.getSigType()] if net else None
    instances.append({{"name": inst.getName(), "master": master, "pins": pins}})

with open(sys.argv[2], "w") as out:
    json.dump({{"block": chip.getBlock().getName(), "instances": instances}}, out)
"""


def read_supplies(odb_path):
    """Every wi_* instance of the database with the net and net type of its VDD and VSS pins."""
    program = shutil.which("openroad")
    if not program:
        raise BlockError("openroad is not on PATH")
    odb_path = Path(odb_path)
    if not odb_path.is_file():
        raise BlockError(f"{odb_path} does not exist")

    with tempfile.TemporaryDirectory(prefix="wistick-block-") as folder:
        folder = Path(folder)
        (folder / "supplies.py").write_text(ODB_SCRIPT.format(prefix=PREFIX, supplies=tuple(SUPPLIES)))
        command = [program, "-python", "-exit", "-no_splash", "-no_init", "supplies.py", str(odb_path.resolve()),
                   "supplies.json"]
        try:
            done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=TIMEOUT,
                                  stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise BlockError(f"openroad did not finish {odb_path} in {TIMEOUT} s")
        if done.returncode != 0:
            raise BlockError(f"openroad cannot read {odb_path} (exit {done.returncode}):"
                             f" {last_error(done.stdout + done.stderr)}")
        try:
            report = json.loads((folder / "supplies.json").read_text())
        except (OSError, ValueError) as err:
            raise BlockError(f"no report from openroad for {odb_path}: {err}") from err

    if not isinstance(report.get("instances"), list):
        raise BlockError(f"the openroad report for {odb_path} has no instances")
    return report["instances"]


def supply_faults(instances):
    """(instance, master, pin, fault) for every VDD or VSS pin that is missing, has no net or sits on the wrong
    kind of net."""
    if not instances:
        raise BlockError("no wi_* instances to check")
    faults = []
    for inst in instances:
        for pin, kind in SUPPLIES.items():
            if pin not in inst["pins"]:
                faults.append((inst["name"], inst["master"], pin, f"{inst['master']} has no {pin} pin"))
            elif inst["pins"][pin] is None:
                faults.append((inst["name"], inst["master"], pin, f"{pin} has no net"))
            elif inst["pins"][pin][1] != kind:
                net, found = inst["pins"][pin]
                faults.append((inst["name"], inst["master"], pin, f"{pin} is on {net}, a {found} net"))
    return faults


# command line

def run_count(args):
    source = count(args.source, args.top, args.lib)
    routed = count(args.routed, args.top, args.lib)
    if not source:
        raise BlockError(f"no wi_* instances in {args.source}")
    differing = {cell for cell, _, _ in differences(source, routed)}
    for cell in sorted(set(source) | set(routed)):
        line = f"{cell}: {source[cell]} in the source, {routed[cell]} routed"
        print(line + (" (differs)" if cell in differing else ""))
    return not differing


def run_cells(args):
    cells = signed_off_cells(args.config)
    source = count(args.source, args.top, args.lib)
    missing = absent(cells, source)
    listed = listed_misses(args.pending) if args.pending else {}
    passed = True
    for cell in cells:
        if cell in missing and cell in listed:
            print(f"{cell}: no instance in the source, listed in {args.pending}: {listed[cell]}")
        elif cell in missing:
            print(f"{cell}: no instance in the source")
            passed = False
        elif cell in listed:
            print(f"{cell}: {source[cell]} in the source, but still listed in {args.pending}: remove the row")
            passed = False
        else:
            print(f"{cell}: {source[cell]} in the source")
    return passed


def run_supplies(args):
    instances = read_supplies(args.odb)
    faults = supply_faults(instances)
    for name, master, _, fault in faults:
        print(f"{name} ({master}): {fault}")
    print(f"{len(instances)} wi_* instances checked, {len(faults)} supply pins at fault")
    return not faults


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m wistick.block",
                                     description="checks of the wistick cells in a placed and routed block")
    commands = parser.add_subparsers(dest="command", required=True)

    count_parser = commands.add_parser("count", help="instances of every wi_* cell, source against routed")
    count_parser.add_argument("--source", required=True, help="source Verilog of the block")
    count_parser.add_argument("--routed", required=True, help="routed Verilog of the block")

    cells_parser = commands.add_parser("cells", help="every signed-off cell instanced in the source")
    cells_parser.add_argument("--source", required=True, help="source Verilog of the block")
    cells_parser.add_argument("--config", default="signoff/wistick.toml", help="signoff configuration")
    cells_parser.add_argument("--pending", help="pending list whose NAME:routed:uses/CELL rows mark a cell's absence "
                                                "as a listed miss")

    for sub in (count_parser, cells_parser):
        sub.add_argument("--top", default=TOP, help="top module")
        sub.add_argument("--lib", action="append", help="Liberty of the cells, repeated (default: the platform's"
                                                        " and the library's typical Liberty)")

    supplies_parser = commands.add_parser("supplies", help="VDD and VSS of every wi_* instance on a net")
    supplies_parser.add_argument("odb", help="OpenROAD database of the block")

    args = parser.parse_args(argv)
    run = {"count": run_count, "cells": run_cells, "supplies": run_supplies}[args.command]
    try:
        passed = run(args)
    except BlockError as err:
        print(f"block {args.command}: cannot run: {err}")
        return 2
    print(f"block {args.command}: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
