"""Characterises sg13g2_dfrbp_1 on the netlist that `signoff extract` writes with the sequential characteriser, at
typ_1p20V_25C, and sets its clock-to-Q, setup, hold and pin capacitance beside the kit's Liberty at the same
points. Figures only.

    signoff extract signoff/wistick.toml sg13g2_dfrbp_1
    .venv/bin/python benches/kit_flop_study.py [--workers N] [--dir DIR]
"""
import argparse
import statistics
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import characterise as ch  # noqa: E402
from wistick import kit  # noqa: E402
from wistick.liberty import indexed  # noqa: E402
from wistick import sequential as sq  # noqa: E402

CELL = "sg13g2_dfrbp_1"
CORNER = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def kit_figures():
    """The kit's clock-to-Q tables (slew, load), setup and hold tables (data slew, clock slew) and CLK and D
    capacitances of the cell."""
    from liberty.parser import parse_liberty

    path = kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{CORNER.name}.lib"
    cells = [c for c in parse_liberty(path.read_text()).get_groups("cell") if str(c.args[0]).strip('"') == CELL]
    if len(cells) != 1:
        raise SystemExit(f"{path} has no single {CELL}")
    found = {"delay": {}, "slew": {}, "constraint": {}, "capacitance": {}, "energy": {}, "pulse": {}}
    for pin in cells[0].get_groups("pin"):
        name = str(pin.args[0]).strip('"')
        if name in ("CLK", "D"):
            found["capacitance"][name] = {"rise": float(pin["rise_capacitance"]),
                                          "fall": float(pin["fall_capacitance"])}
        # the clock's own energy with D and Q low and held, by clock slew, as the plan's last two edges leave them
        for power in pin.get_groups("internal_power") if name == "CLK" else []:
            if str(power["when"]).strip('"') == "(!D * RESET_B * !Q * Q_N)":
                for edge in ("rise", "fall"):
                    group = power.get_group(f"{edge}_power")
                    slews = [float(v) for v in group.get_array("index_1")[0]]
                    values = [float(v) for v in group.get_array("values")[0]]
                    found["energy"][edge] = dict(zip(slews, values))
        for timing in pin.get_groups("timing"):
            kind = str(timing["timing_type"]).strip('"')
            if name == "Q" and kind == "rising_edge":
                found["delay"]["rise"] = indexed(timing.get_group("cell_rise"))
                found["delay"]["fall"] = indexed(timing.get_group("cell_fall"))
                found["slew"]["rise"] = indexed(timing.get_group("rise_transition"))
                found["slew"]["fall"] = indexed(timing.get_group("fall_transition"))
            if name == "CLK" and kind == "min_pulse_width":
                for level, edge in (("high", "rise"), ("low", "fall")):
                    group = timing.get_group(f"{edge}_constraint")
                    slews = [float(v) for v in group.get_array("index_1")[0]]
                    values = [float(v) for v in group.get_array("values")[0]]
                    found["pulse"][level] = dict(zip(slews, values))
            if name == "D" and kind in ("setup_rising", "hold_rising"):
                for sense in ("rise", "fall"):
                    found["constraint"][(kind.split("_")[0], sense)] = indexed(timing.get_group(f"{sense}_constraint"))
    for part in ("delay", "constraint", "capacitance", "energy", "pulse"):
        if not found[part]:
            raise SystemExit(f"{path}: no {part} figures for {CELL}")
    return found


def error_pct(ours, theirs):
    return (ours - theirs) / abs(theirs) * 100


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int)
    parser.add_argument("--dir")
    args = parser.parse_args()
    netlist = ROOT / "build" / "extracted" / f"{CELL}.spice"
    if not netlist.is_file():
        raise SystemExit(f"{netlist} is missing: run signoff extract signoff/wistick.toml {CELL}")
    spec = sq.FlopSpec(CELL, netlist, ch.subckt_ports(netlist, CELL), held={"RESET_B": 1})
    folder = Path(args.dir or tempfile.mkdtemp(prefix="kit_flop_"))
    queue = ch.Queue(args.workers)
    begin = time.monotonic()
    result = sq.characterise([spec], [CORNER], folder, {CELL: None}, queue)[(CELL, CORNER.name)]
    table, constraints, widths, capacitance = result.table, result.constraints, result.pulses, result.capacitance
    kit_side = kit_figures()

    print(f"{CELL} at {CORNER.name}: {result.transients} transients, {result.cpu / 60:.1f} CPU-minutes, "
          f"{time.monotonic() - begin:.0f} s")
    print("\nclock-to-Q, CLK rising (ns)")
    print("| CLK slew | load | Q rise | kit | Q fall | kit |")
    print("|---|---|---|---|---|---|")
    errors = {"delay": [], "slew": []}
    for (i, j), arcs in sorted(table.items()):
        slew, load = ch.SLEWS_NS[i], ch.LOADS_PF[j]
        row = []
        for sense in ("rise", "fall"):
            ours = arcs[("rise", sense)]
            theirs = kit_side["delay"][sense][(slew, load)]
            errors["delay"].append(error_pct(ours["delay"] * 1e9, theirs))
            errors["slew"].append(error_pct(ours["slew"] * 1e9, kit_side["slew"][sense][(slew, load)]))
            row += [f"{ours['delay'] * 1e9:.4f}", f"{theirs:.4f}"]
        if (i, j) in ((0, 0), (1, 1), (4, 4)):
            print(f"| {slew} | {load} | " + " | ".join(row) + " |")
    print(f"median error over all {len(table)} points: delay {statistics.median(errors['delay']):+.1f} %, "
          f"slew {statistics.median(errors['slew']):+.1f} %")
    print("\nconstraints, D against CLK rising (ns)")
    print("| kind | D | D slew | CLK slew | ours | kit |")
    print("|---|---|---|---|---|---|")
    for search in sorted(constraints, key=lambda s: s.label):
        theirs = kit_side["constraint"][(search.kind, search.sense)][(search.data_slew, search.clock_slew)]
        print(f"| {search.kind} | {search.sense} | {search.data_slew} | {search.clock_slew} | "
              f"{constraints[search]:.3f} | {theirs:.3f} |")
    print("\nminimum pulse width of CLK (ns)")
    print("| level | CLK slew | ours | kit |")
    print("|---|---|---|---|")
    for pulse in sorted(widths, key=lambda p: p.label):
        print(f"| {pulse.level} | {pulse.clock_slew} | {widths[pulse]:.3f} | "
              f"{kit_side['pulse'][pulse.level][pulse.clock_slew]:.3f} |")
    print("\nCLK internal energy with D and Q held low, load 0.001 pF (fJ)")
    print("| CLK slew | rise | kit | fall | kit |")
    print("|---|---|---|---|---|")
    for i, slew in enumerate(ch.SLEWS_NS):
        energy = table[(i, 0)]["energy"]
        print(f"| {slew} | {energy[('rise', 'none')] * 1e15:.2f} | {kit_side['energy']['rise'][slew] * 1e3:.2f} | "
              f"{energy[('fall', 'none')] * 1e15:.2f} | {kit_side['energy']['fall'][slew] * 1e3:.2f} |")
    print("\npin capacitance (fF)")
    print("| pin | edge | ours | kit |")
    print("|---|---|---|---|")
    for ours_name, pin in (("clock", "CLK"), ("data", "D")):
        for edge in ("rise", "fall"):
            print(f"| {pin} | {edge} | {capacitance[ours_name][edge] * 1e15:.3f} | "
                  f"{kit_side['capacitance'][pin][edge] * 1e3:.3f} |")


if __name__ == "__main__":
    main()
