"""Writes benches/write.sp: the time for each clocked buffer to overwrite a keeper-held net, from the clock edge
that opens the buffer. Which net changes at which edge, and in which sense, comes from the switch-level model; a
change at the other edge is made by a keeper and is not a write."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, floating, lib  # noqa: E402

CELL = "wi_detff_1"
PHASE_NS = 2.5
PERIODS = 8
# the last periods are measured, after the first ones have settled the cell
MEASURED = 6
EDGE_NS = 0.05
# keeper-held nets and the clock level that opens the stage that writes them
OPENS_AT = {"X": 0, "MID": 0, "Y": 1, "Xn": 1, "MIDn": 1, "Yn": 0}
WITHIN = 0.1


def events():
    """CLK with 2.5 ns phases; D changes in the middle of two phases out of every three, so that rising and falling
    data arrive in both clock levels and opening edges find new data for every buffer."""
    clock, data = 0, 0
    found = [(0.0, clock, data)]
    for half in range(2 * PERIODS):
        if half % 3 != 2:
            data = 1 - data
            found.append(((half + 0.5) * PHASE_NS, clock, data))
        clock = 1 - clock
        found.append(((half + 1) * PHASE_NS, clock, data))
    return found


def main():
    cell = lib.cell(CELL)
    circuit = floating.parse(cell.cdl(), CELL)
    sequence = events()
    history = benches.settle_sequence(circuit, sequence)
    first = (2 * PERIODS - 2 * MEASURED) * PHASE_NS
    writes = []
    for index in range(1, len(sequence)):
        time_ns, clock, _ = sequence[index]
        if clock == sequence[index - 1][1] or time_ns < first:
            continue
        for net, level in OPENS_AT.items():
            if clock != level:
                continue
            before, after = history[index - 1][net], history[index][net]
            if before is None or after is None:
                raise SystemExit(f"the switch-level model leaves {net} unknown at {time_ns} ns")
            if before != after:
                writes.append((time_ns, net, after))
    if not writes:
        raise SystemExit("no keeper-held net is written in the measured periods")
    stop = 2 * PERIODS * PHASE_NS + PHASE_NS
    lines = ["write bench for wi_detff_1",
             "* write: time from the opening clock edge until a keeper-held net is within 10 % of its new rail",
             "* written by benches/make_write.py from the switch-level model of the schematic; do not edit",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0",
             f"vclk clk 0 {benches.pwl_source(sequence, 1, EDGE_NS)}",
             f"vd d 0 {benches.pwl_source(sequence, 2, EDGE_NS)}",
             f"xdut clk d q VDD VSS {CELL}", "cload q 0 5f",
             ".control", "set num_threads=1", f"tran 1p {stop}n 0 5p",
             f"meas tran vsup find v(vdd) at={stop - 1}n", "let worst = 0"]
    for number, (time_ns, net, level) in enumerate(writes):
        middle = time_ns + EDGE_NS / 2
        target = f"{1 - WITHIN} * vsup" if level else f"{WITHIN} * vsup"
        sense = "rise" if level else "fall"
        lines += [f"let target = {target}",
                  f"meas tran w{number} when v(xdut.{net.lower()})=$&target {sense}=1 td={middle}n",
                  f"let delay = w{number} - {middle}e-9", "if delay gt worst", "let worst = delay", "end"]
    lines += [f"let pct = 100 * worst / {PHASE_NS}e-9", 'echo "worst_phase_pct = $&pct"', ".endc", ".end"]
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "write.sp"
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
