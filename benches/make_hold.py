"""Writes benches/hold.sp, whose expected rails come from the switch-level model of the schematic."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, floating, lib  # noqa: E402

CELL = "wi_detff_1"
TOGGLE_US = 1.0
TOGGLES = 20
STOP_MS = 2.0
EDGE_NS = 0.1
RELTOL = 1e-4


def case_events(clock_level, stored):
    """(time in ns, CLK, D) after each change: D toggles every 1 us for 20 us and then rests at the opposite of
    the stored value; CLK toggles halfway between data changes and stops at clock_level, so that its last edge
    stores the value."""
    events = []
    data = stored if TOGGLES % 2 == 0 else 1 - stored
    clock = clock_level if TOGGLES % 2 == 0 else 1 - clock_level
    events.append((0.0, clock, data))
    for step in range(1, TOGGLES + 1):
        data = 1 - data
        events.append(((step - 0.5) * TOGGLE_US * 1000, clock, data))
        clock = 1 - clock
        events.append((step * TOGGLE_US * 1000, clock, data))
    events.append(((TOGGLES + 0.5) * TOGGLE_US * 1000, clock, 1 - data))
    return events


def main():
    cell = lib.cell(CELL)
    circuit = floating.parse(cell.cdl(), CELL)
    nets = sorted((circuit.gate_nets() | {"Q"}) - set(floating.RAILS) - {"CLK", "D"})
    cases = [(clock, stored) for clock in (0, 1) for stored in (0, 1)]
    stop = TOGGLES * TOGGLE_US * 1e-6 + 0.5e-6 + STOP_MS * 1e-3
    lines = ["* hold: clock stopped 2 ms at either level with either stored value, every gate-driving net judged",
             "* written by benches/make_hold.py from the switch-level model of the schematic; do not edit",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0"]
    checks = []
    for index, (clock, stored) in enumerate(cases, start=1):
        events = case_events(clock, stored)
        values = benches.settle_sequence(circuit, events)[-1]
        lines += [f"* case {index}: CLK stopped at {clock}, stored {stored}",
                  f"vclk{index} clk{index} 0 {benches.pwl_source(events, 1, EDGE_NS)}",
                  f"vd{index} d{index} 0 {benches.pwl_source(events, 2, EDGE_NS)}",
                  f"xdut{index} clk{index} d{index} q{index} VDD VSS {CELL}"]
        for net in nets:
            level = values.get(net)
            if level is None:
                raise SystemExit(f"case {index}: the switch-level model leaves {net} unknown")
            node = f"q{index}" if net == "Q" else f"xdut{index}.{net}"
            checks.append((node.lower(), level))
    probe = stop - 1e-9
    # The 2 ms stop runs in steps of up to 2 us, and ngspice's default reltol of 1e-3 lets a driven node drift
    # there: at ss, 1.08 V, 25 C the figure was 5.63 % of VDD at 1e-3, 0.28 % at 1e-4, 0.011 % at 1e-5 and
    # 0.0019 % at 1e-6, with MIDb 54 mV above VDD at 1e-3. 1e-4 is the characteriser's tolerance.
    lines += [f".option reltol={RELTOL}"]
    lines += [".control", "set num_threads=1", f"tran 100n {stop:.6g} 0 2u",
              f"meas tran vsup find v(vdd) at={probe:.9g}", "let worst = 0"]
    for number, (node, level) in enumerate(checks):
        lines += [f"meas tran v{number} find v({node}) at={probe:.9g}",
                  f"let distance = abs(v{number} - {level} * vsup)", "if distance gt worst", "let worst = distance",
                  "end"]
    lines += ["let pct = 100 * worst / vsup", 'echo "worst_rail_distance_pct = $&pct"', ".endc", ".end"]
    text = "hold bench for wi_detff_1\n" + "\n".join(lines) + "\n"
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "hold.sp"
    out.write_text(text)


if __name__ == "__main__":
    main()
