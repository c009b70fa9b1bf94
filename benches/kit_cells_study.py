"""Characterises kit cells on the netlists that `signoff extract` writes, at the CI corners, and compares them with
the kit's Liberty: the median delay and slew error, and the least internal energy of each. Figures only; it is
the run that design review R13 names (negative internal energy at heavy loads).

    signoff extract signoff/wistick.toml sg13g2_a21oi_1 sg13g2_nand2_1 sg13g2_inv_2
    .venv/bin/python benches/kit_cells_study.py [--workers N]
"""
import argparse
import statistics
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import characterise as ch  # noqa: E402
from wistick import kit, liberty  # noqa: E402

# name, inputs, output, function (as the kit's Liberty states it) and ports in the extracted netlist's order
CELLS = (
    ("sg13g2_a21oi_1", ["A1", "A2", "B1"], "Y", "!((A1&A2)|B1)"),
    ("sg13g2_nand2_1", ["A", "B"], "Y", "!(A&B)"),
    ("sg13g2_inv_2", ["A"], "Y", "!A"),
)


def kit_tables(corner_name):
    """{(cell, pin): {table name: {(slew, load): value}}} of the cells of CELLS, from the kit's Liberty of the
    corner, for the arcs to their output Y."""
    path = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{corner_name}.lib"
    wanted = {name for name, *_ in CELLS}
    cells = liberty.read(path.read_text(), wanted)
    if set(cells) != wanted:
        raise SystemExit(f"{path} lacks {', '.join(sorted(wanted - set(cells)))}")
    return {(name, related): tables for name, cell in cells.items()
            for (pin, related), tables in cell["points"].items() if pin == "Y"}


def least_energy(arcs):
    """(energy, pin, edge, (slew ns, load pF)) of the least internal energy of every table; ties keep the first."""
    least = None
    for pin, arc in arcs.items():
        for (i, j), edges in arc["table"].items():
            for edge in ("rise", "fall"):
                if least is None or edges[edge]["energy"] < least[0]:
                    least = (edges[edge]["energy"], pin, edge, (ch.SLEWS_NS[i], ch.LOADS_PF[j]))
    if least is None:
        raise SystemExit("no table to pick from")
    return least


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int)
    args = parser.parse_args()
    specs = []
    for name, inputs, output, function in CELLS:
        netlist = ROOT / "build" / "extracted" / f"{name}.spice"
        if not netlist.is_file():
            raise SystemExit(f"{netlist} is missing: run signoff extract first")
        spec = ch.CellSpec(name, inputs, output, function, 0.0, netlist)
        spec.ports = ch.subckt_ports(netlist, name)
        specs.append(spec)
    corners = ch.corners(ROOT / "signoff" / "wistick.limits.toml")
    folder = Path(tempfile.mkdtemp(prefix="kit_cells_"))
    results = ch.characterise(specs, corners, folder, args.workers)
    print("cell             corner            delay error  slew error  energy sum ratio  least energy  "
          "at (slew ns, load pF)")
    for corner in corners:
        reference = kit_tables(corner.name)
        for spec in specs:
            result = results[(spec.name, corner.name)]
            delays, slews, energies = [], [], []
            for pin, arc in result.arcs.items():
                kit_arc = reference[(spec.name, pin)]
                for (i, j), edges in arc["table"].items():
                    key = (ch.SLEWS_NS[i], ch.LOADS_PF[j])
                    if key not in kit_arc["cell_rise"]:
                        continue
                    for edge, delay, slew in (("rise", "cell_rise", "rise_transition"),
                                              ("fall", "cell_fall", "fall_transition")):
                        delays.append(edges[edge]["delay"] * 1e9 / kit_arc[delay][key] - 1)
                        slews.append(edges[edge]["slew"] * 1e9 / kit_arc[slew][key] - 1)
                        if key in kit_arc.get(f"{edge}_power", {}):
                            energies.append((edges[edge]["energy"] * 1e12, kit_arc[f"{edge}_power"][key]))
            if not delays:
                raise SystemExit(f"{spec.name}: no point of the kit's tables at {corner.name} is on this grid")
            energy, pin, edge, (slew, load) = least_energy(result.arcs)
            if not energies:
                raise SystemExit(f"{spec.name}: no energy point of the kit's tables at {corner.name} is on this grid")
            ratio = sum(ours for ours, _ in energies) / sum(theirs for _, theirs in energies)
            print(f"{spec.name:16} {corner.name:16} {statistics.median(delays) * 100:+10.1f} % "
                  f"{statistics.median(slews) * 100:+9.1f} % {ratio:16.2f} {energy * 1e15:10.2f} fJ  "
                  f"{pin} {edge} ({slew:g}, {load:g})"
                  f"  {result.transients} transients, {len(delays) // 2} points compared")


if __name__ == "__main__":
    main()
