import importlib.util
import re
from pathlib import Path

import klayout.db as db

from . import compiler, floating, lef, schematic, stick

ROOT = Path(__file__).resolve().parent.parent
LEF_DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}

# family: stick diagram, schematic module and generator
FAMILIES = {
    "wi_maj3": ("cells/wi_maj3_1.stk", "cells/wi_maj3.py", "wi_maj3"),
    "wi_detff": ("cells/wi_detff_1.stk", "cells/wi_detff.py", "wi_detff"),
    "wi_dlyflt": ("cells/wi_dlyflt_1.stk", "cells/wi_dlyflt.py", "wi_dlyflt"),
    "wi_tmrdet": (None, "cells/wi_tmrdet.py", "wi_tmrdet"),
}
DRIVES = {"wi_maj3": (1, 2), "wi_detff": (1, 2), "wi_dlyflt": (1,), "wi_tmrdet": (1,)}


def known():
    return sorted(f"{family}_{drive}" for family, drives in DRIVES.items() for drive in drives)


def split(name):
    family, _, drive = name.rpartition("_")
    if family not in FAMILIES or not drive.isdigit() or int(drive) not in DRIVES[family]:
        raise KeyError(f"unknown cell '{name}'; known cells: {', '.join(known())}")
    return family, int(drive)


def load_module(path):
    """A fresh module from a Python file, its path relative to the project or absolute."""
    spec = importlib.util.spec_from_file_location(Path(path).stem, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Cell:
    def __init__(self, name):
        self.family, self.drive = split(name)
        self.name = name
        stick_path, module_path, generator = FAMILIES[self.family]
        self.stick_path = ROOT / stick_path if stick_path else None
        self.source = load_module(module_path)
        self.generator = getattr(self.source, generator)

    def module(self):
        return self.generator(self.drive)

    def directions(self):
        return dict(self.source.DIRECTIONS)

    def netlist(self):
        return schematic.spice(self.module())

    def cdl(self):
        return schematic.cdl(self.module(), self.directions())

    def stick(self):
        if self.stick_path is None:
            raise stick.StickError(1, 1, f"{self.name} has no stick diagram yet")
        return stick.read(self.stick_path, self.drive)

    def inputs(self):
        return [p for p, d in self.directions().items() if d == "I"]

    def floating(self):
        """Gate-driving nets of the schematic that float in some input vector and stored state."""
        circuit = floating.parse(self.cdl(), self.name)
        return floating.check(circuit, self.inputs())

    def built(self):
        return compiler.build(self.stick())

    def layout(self):
        layout, top = compiler.write_layout(self.built())
        top.name = self.name
        return layout

    def lef(self):
        layout = self.layout()
        top = layout.cell(self.name)
        directions = {p: LEF_DIRECTIONS[d] for p, d in self.directions().items()}
        return lef.write(layout, top, directions)


def cell(name):
    return Cell(name)


def write_cell(name, out, schematic_only=False):
    """Netlist, CDL, GDS and LEF of one cell under the build folder; netlist and CDL alone where schematic_only."""
    item = cell(name)
    out = Path(out)
    paths = {
        "netlist": out / "netlist" / f"{name}.spice",
        "cdl": out / "views" / "cdl" / f"{name}.cdl",
    }
    if not schematic_only:
        paths["gds"] = out / "gds" / f"{name}.gds"
        paths["lef"] = out / "views" / "lef" / f"{name}.lef"
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["netlist"].write_text(item.netlist())
    paths["cdl"].write_text(item.cdl())
    if schematic_only:
        return paths
    layout = item.layout()
    top = layout.cell(name)
    layout.write(str(paths["gds"]))
    directions = {p: LEF_DIRECTIONS[d] for p, d in item.directions().items()}
    reread = db.Layout()
    reread.read(str(paths["gds"]))
    paths["lef"].write_text(lef.library([lef.write(reread, reread.cell(name), directions)]))
    return paths


def lef_area(path, name):
    text = Path(path).read_text()
    found = re.search(rf"MACRO {re.escape(name)}\b.*?SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", text, re.S)
    if not found:
        raise ValueError(f"{path} has no SIZE for {name}")
    return round(float(found.group(1)) * float(found.group(2)), 4)


def characterise_library(names, limits, out, workers=None, report=print):
    """Liberty of every CI corner and the Verilog of every cell, from the extracted netlists under out."""
    from . import characterise as ch
    from . import liberty

    out = Path(out)
    specs, windows = [], {}
    for name in names:
        item = cell(name)
        windows[name] = getattr(item.source, "WINDOW_NS", None)
        netlist = out / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise ch.CharacteriseError(f"{netlist} is missing; run signoff extract first")
        function = item.source.FUNCTION
        (output, expression), = function.items()
        spec = ch.CellSpec(name, item.inputs(), output, expression,
                           lef_area(out / "views" / "lef" / f"{name}.lef", name), netlist)
        spec.ports = ch.subckt_ports(netlist, name)
        spec.max_transition = dict(getattr(item.source, "MAX_TRANSITION_NS", {}))
        specs.append(spec)
    corner_list = ch.corners(limits)
    results = ch.characterise(specs, corner_list, out / "char", workers)
    paths = []
    (out / "views" / "lib").mkdir(parents=True, exist_ok=True)
    (out / "views" / "verilog").mkdir(parents=True, exist_ok=True)
    total_transients, total_cpu = 0, 0.0
    for corner in corner_list:
        mine = [results[(s.name, corner.name)] for s in specs]
        for result in mine:
            report(f"characterised {result.cell.name} at {corner.name}: {result.transients} transients, "
                   f"{result.cpu:.1f} CPU-s")
            total_transients += result.transients
            total_cpu += result.cpu
        path = out / "views" / "lib" / f"wistick_{corner.name}.lib"
        path.write_text(liberty.library(f"wistick_{corner.name}", corner, mine, "wistick lib"))
        paths.append(path)
    report(f"characterised {len(specs)} cells at {len(corner_list)} corners: {total_transients} transients, "
           f"{total_cpu / 60:.1f} CPU-minutes")
    typical = liberty.read(paths[0].read_text())
    for spec in specs:
        path = out / "views" / "verilog" / f"{spec.name}.v"
        path.write_text(liberty.verilog(spec.name, typical[spec.name], spec.inputs, spec.output,
                                        window=windows[spec.name]))
        paths.append(path)
    return paths
