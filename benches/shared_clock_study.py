"""Runs the function and hold benches on a copy of the wi_detff schematic in which both stages of each master and
slave share one clocked device, as the paper draws them, with the keepers of wi_detff unchanged."""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, lib, schematic  # noqa: E402
from wistick.characterise import Corner  # noqa: E402

# the figures that each bench prints for the study
FIGURES = {"function": ("mismatches", "edges"), "hold": ("worst_rail_distance_pct",)}

# the second clocked device of each pair goes, and what it fed moves to the first one's head or foot
SHARED = (
    ('    pfet("P3b", "hm", "CLK", "VDD", STACK_P)\n', ''),
    ('"MID", "X", "hm"', '"MID", "X", "hx"'),
    ('pfet("PKM", "hm",', 'pfet("PKM", "hx",'),
    ('    nfet("N4b", "fq", "CLK", "VSS", STACK_N)\n', ''),
    ('"QT", "Y", "fq"', '"QT", "Y", "fy"'),
    ('    nfet("N5b", "fmn", "CLK", "VSS", STACK_N)\n', ''),
    ('"MIDn", "Xn", "fmn"', '"MIDn", "Xn", "fxn"'),
    ('nfet("NKM", "fmn",', 'nfet("NKM", "fxn",'),
    ('    pfet("P6b", "hqn", "CLK", "VDD", STACK_P)\n', ''),
    ('"QT", "Yn", "hqn"', '"QT", "Yn", "hyn"'),
)


def main():
    text = (ROOT / "cells" / "wi_detff.py").read_text()
    for old, new in SHARED:
        if old not in text:
            raise SystemExit(f"the schematic no longer holds {old.strip()}")
        text = text.replace(old, new)
    folder = Path(tempfile.mkdtemp(prefix="shared_clock_"))
    source = folder / "wi_detff.py"
    source.write_text(text)
    module = lib.load_module(source)
    netlist = folder / "wi_detff_1.spice"
    netlist.write_text(schematic.spice(module.wi_detff(1)))
    corners = [(Corner("typ_1p20V_25C", "tt", 1.2, 25), (25,))]
    decks = [ROOT / "benches" / "function.sp", ROOT / "benches" / "hold.sp"]
    for item in benches.run(decks, [netlist], corners, folder / "runs", strict=False):
        found = item.error or ", ".join(f"{k} = {item.figures[k]:g}" if k in item.figures else f"{k} not printed"
                                        for k in FIGURES[item.bench])
        print(f"{item.bench:9} {item.corner.name} {item.temp:g} C: {found}")


if __name__ == "__main__":
    main()
