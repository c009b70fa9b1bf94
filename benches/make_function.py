"""Writes benches/function.sp: Q after every clock edge, rising and falling, against D at that edge."""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches  # noqa: E402

CELL = "wi_detff_1"
PHASE_NS = 5.0
EDGES = 32
SEED = 7
EDGE_NS = 0.05
SETUP_NS = 1.5


def events():
    """D takes a fixed random value 1.5 ns before each clock edge; CLK starts low."""
    chooser = random.Random(SEED)
    clock, data = 0, 0
    found = [(0.0, clock, data)]
    samples = []
    for edge in range(1, EDGES + 1):
        new = chooser.randint(0, 1)
        time_ns = edge * PHASE_NS
        if new != data:
            data = new
            found.append((time_ns - SETUP_NS, clock, data))
        clock = 1 - clock
        found.append((time_ns, clock, data))
        samples.append((time_ns, data))
    return found, samples


def main():
    sequence, samples = events()
    stop = (EDGES + 1) * PHASE_NS
    lines = ["function bench for wi_detff_1",
             "* function: Q one phase after each rising and falling edge against D at the edge",
             "* written by benches/make_function.py; do not edit",
             "vsupply VDD 0 {vdd}", "vground VSS 0 0",
             f"vclk clk 0 {benches.pwl_source(sequence, 1, EDGE_NS)}",
             f"vd d 0 {benches.pwl_source(sequence, 2, EDGE_NS)}",
             f"xdut clk d q VDD VSS {CELL}", "cload q 0 5f",
             ".control", "set num_threads=1", f"tran 1p {stop}n 0 10p",
             f"meas tran vsup find v(vdd) at={stop - 1}n", "let wrong = 0"]
    for number, (time_ns, data) in enumerate(samples):
        lines += [f"meas tran q{number} find v(q) at={time_ns + PHASE_NS - 0.5}n",
                  f"let miss = abs(q{number} - {data} * vsup) gt 0.5 * vsup", "let wrong = wrong + miss"]
    lines += ['echo "mismatches = $&wrong"', f'echo "edges = {len(samples)}"', ".endc", ".end"]
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "function.sp"
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
