import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, kit, lib  # noqa: E402
from wistick import characterise as ch  # noqa: E402

study = lib.load_module("benches/clock_load_study.py")

DETFF = "wi_detff_1"
DFRBP = "sg13g2_dfrbp_1"
PORTS = {DETFF: ("CLK", "D", "Q", "VDD", "VSS"), DFRBP: ("Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS")}
REQUIRED = ("CLK", "D", "VDD", "VSS")

# pin connections, D held low and RESET_B released
TIES = {"CLK": "cp", "D": "0", "VDD": "vsp", "VSS": "0", "RESET_B": "vsp"}
OUTPUTS = ("Q", "Q_N")
WORKERS = 3


class PinError(Exception):
    pass


# netlist
def ports_of(netlist, cell):
    """Ports of the subckt, which must be closed by .ends before any other .subckt."""
    path = Path(netlist)
    if not path.is_file():
        raise PinError(f"no netlist {netlist}")
    lines = [line.strip() for line in re.sub(r"\n\+", " ", path.read_text(errors="replace")).splitlines()]
    heads = [index for index, line in enumerate(lines)
             if re.match(rf"\.subckt\s+{re.escape(cell)}(\s|$)", line, re.I)]
    if not heads:
        raise PinError(f"{netlist} has no .subckt {cell}")
    if len(heads) > 1:
        raise PinError(f"{netlist} defines {cell} {len(heads)} times")
    for line in lines[heads[0] + 1:]:
        if re.match(r"\.subckt\b", line, re.I):
            raise PinError(f"{netlist}: .subckt {cell} is not closed before the next .subckt")
        if re.match(r"\.ends\b", line, re.I):
            break
    else:
        raise PinError(f"{netlist}: .subckt {cell} has no .ends")
    try:
        ports = ch.subckt_ports(path, cell)
    except ch.CharacteriseError as err:
        raise PinError(str(err)) from err
    missing = [port for port in PORTS.get(cell, REQUIRED) + REQUIRED if port not in [p.upper() for p in ports]]
    if missing:
        raise PinError(f"{netlist}: .subckt {cell} has no port {', '.join(dict.fromkeys(missing))}")
    return ports


def instance(cell, ports):
    nodes = []
    for port in ports:
        name = port.upper()
        if name in TIES:
            nodes.append(TIES[name])
        elif name in OUTPUTS:
            nodes.append(f"open_{name.lower()}")
        else:
            raise PinError(f"{cell}: no level known for port {port}")
    return f"xpin {' '.join(nodes)} {cell}"


# runs
def capacitance(cell, log):
    """The CLK pin in fF from a pin run's log; a run that printed no positive number fails."""
    try:
        value = study.figures_of(log, ["pin_ff"])["pin_ff"]
    except (study.StudyError, benches.BenchError) as err:
        raise PinError(f"{cell}: {err}") from err
    if not value > 0:
        raise PinError(f"{cell}: a CLK pin of {value} fF is not a capacitance")
    return value


def measure(entries, folder):
    """{cell: CLK pin in fF} of (netlist, cell) pairs at typ_1p20V_25C, in the order given."""
    jobs = []
    for netlist, cell in entries:
        deck = study.pin_deck(instance(cell, ports_of(netlist, cell)))
        jobs.append(ch.Job(None, study.TYPICAL, cell, benches.deck_for(deck, [netlist], study.TYPICAL, 25), 1,
                           folder=Path(folder) / cell))
    try:
        ch.Queue(min(WORKERS, len(jobs))).run(jobs)
    except ch.CharacteriseError as err:
        raise PinError(str(err)) from err
    return {job.kind: capacitance(job.kind, job.log) for job in jobs}


def ratio(values):
    """wi_detff_1 over sg13g2_dfrbp_1, or None unless both were measured."""
    if DETFF in values and DFRBP in values:
        return values[DETFF] / values[DFRBP]
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="CLK pin capacitance at typ_1p20V_25C")
    parser.add_argument("--netlist", action="append", required=True, help="a netlist holding the cell")
    parser.add_argument("--cell", action="append", required=True, help="subckt name, one for each --netlist")
    parser.add_argument("--dir", required=True, help="folder for the decks and logs")
    arguments = parser.parse_args(argv)
    if len(arguments.netlist) != len(arguments.cell):
        parser.error("give one --cell for each --netlist")
    if len(set(arguments.cell)) != len(arguments.cell):
        parser.error("each cell can be given once")

    try:
        values = measure(zip(arguments.netlist, arguments.cell), arguments.dir)
    except (PinError, benches.BenchError, kit.KitError, OSError) as err:
        print(f"clock_pin: {err}", file=sys.stderr)
        return 1

    for cell, value in values.items():
        print(f"{cell}.clk_pin_ff = {value:.3f}")
    found = ratio(values)
    if found is not None:
        print(f"clk_pin_ratio = {found:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
