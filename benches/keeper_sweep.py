"""Write and hold figures of wi_detff_1 on the schematic for several keeper sizes, at the keeper corners."""
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, lib, schematic  # noqa: E402

# width and length of every keeper, in um
# the figure that each bench prints for its row
FIGURES = {"write": "worst_phase_pct", "hold": "worst_rail_distance_pct"}
SIZES = ((0.15, 0.13), (0.15, 0.30), (0.15, 0.60), (0.30, 0.30), (0.30, 0.60), (0.30, 1.00))


def main():
    module = lib.load_module("cells/wi_detff.py")
    corners = [c for c in benches.DESIGN_CORNERS if c[0].process in ("sf", "fs", "ss")]
    folder = Path(tempfile.mkdtemp(prefix="keeper_sweep_"))
    print("keeper W/L (um)  corner            temp   write (% of phase)  hold (% of VDD)")
    for width, length in SIZES:
        module.KEEP_W, module.KEEP_L = width, length
        netlist = folder / f"wi_detff_1_{width}_{length}.spice"
        netlist.write_text(schematic.spice(module.wi_detff(1)))
        runs = {}
        decks = [ROOT / "benches" / f"{bench}.sp" for bench in ("write", "hold")]
        for item in benches.run(decks, [netlist], corners, folder / f"{width}_{length}", strict=False):
            figure = FIGURES[item.bench]
            value = "fails" if item.error or figure not in item.figures else f"{item.figures[figure]:.2f}"
            runs.setdefault((item.corner.name, item.temp), {})[item.bench] = value
        for (corner, temp), found in runs.items():
            print(f"{width:.2f}/{length:.2f}      {corner:16}  {temp:5g}  {found['write']:>18}  {found['hold']:>15}")


if __name__ == "__main__":
    main()
