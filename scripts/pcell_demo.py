import os
import sys

import klayout.db as db

sys.path.insert(0, os.environ.get("WISTICK_ROOT", "."))
from wistick import pcells  # noqa: E402

pcells.register()
layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("demo")
rows = [("nmos", "3", "0.74"), ("pmos", "2", "1.12u")]
for number, (kind, nf, width) in enumerate(rows):
    cell = layout.create_cell("wi_mosrow", "wistick", {"nf": nf, "w": width, "l": "0.13", "type": kind})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, number * 3000)))
    box = cell.bbox()
    print(f"wi_mosrow {kind} nf={nf} w={width}: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, "
          f"{cell.shapes(layout.layer(6, 0)).size()} contacts")
for bad in ({"w": "0.1"}, {"type": "nfet"}, {"nf": "two"}, {"l": "abc"}):
    params = {"nf": "1", "w": "0.5", "l": "0.13", "type": "nmos"}
    params.update(bad)
    try:
        pcells.mosrow_parameters(**params)
    except ValueError as err:
        print(f"refused: {err}")
    cell = layout.create_cell("wi_mosrow", "wistick", params)
    drawn = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    print(f"  drawn shapes: {drawn}")
composites = [("wi_tgate", "0.50", "0.96"), ("wi_c2inv", "0.50", "0.96"), ("wi_keeper", "0.15", "0.15")]
for number, (name, width_n, width_p) in enumerate(composites):
    cell = layout.create_cell(name, "wistick", {"w_n": width_n, "w_p": width_p, "l": "0.13"})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(number * 2500, 6000)))
    box = cell.bbox()
    print(f"{name} w_n={width_n} w_p={width_p}: {box.width() / 1000:.3f} x {box.height() / 1000:.3f} um, "
          f"{cell.shapes(layout.layer(6, 0)).size()} contacts")
for name, bad in (("wi_tgate", {"w_n": "1.20", "w_p": "1.10"}), ("wi_c2inv", {"contacts": "some"}),
                  ("wi_keeper", {"w_p": "0.1"})):
    params = {"w_n": "0.5", "w_p": "0.96", "l": "0.13", "contacts": "all"}
    params.update(bad)
    try:
        pcells.composite_parameters(name, **params)
    except ValueError as err:
        print(f"refused: {err}")
    cell = layout.create_cell(name, "wistick", params)
    drawn = sum(cell.shapes(index).size() for index in layout.layer_indexes())
    print(f"  drawn shapes: {drawn}")
output = os.environ.get("WISTICK_DEMO_GDS")
if output:
    layout.write(output)
print(f"technology {layout.technology_name}, library {db.Library.library_by_name('wistick').name()}")
