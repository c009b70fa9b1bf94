"""Critical charge of bare wi_detff_1: the least strike charge on one net that flips Q.

signoff runs it as a command bench once for each corner, on the extracted netlist of wi_detff_1, or on its schematic
until the layout exists. For each net inside the cell, each stored value and the middle of each clock phase, the
search tries LEAST_FC and MOST_FC first, then bisects the logarithm of the charge in at most STEPS steps, with the
strike in the sense that disturbs the net (as benches/seu.py). A case that does not flip at MOST_FC is recorded as
above it. The cases run in step, several strikes to a transient: after each round a case is dropped once it has
not flipped at the least charge found so far to flip any case, so that CI pays for the least charge only. With
--table every case is searched to the end, for the datasheet (make study). The bench fails if LEAST_FC flips Q, if no
case flips at MOST_FC, or if a run fails. Q itself, CLK, D and the supplies are not struck: Q's own transient
restores within a phase and is the voter's concern in wi_tmrdet_1, and the others are ideal sources here.
"""
import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick.lib import load_module  # noqa: E402

seu = load_module("benches/seu.py")
SeuError, Strike = seu.SeuError, seu.Strike

CELL = "wi_detff_1"
LEAST_FC = 1.0
MOST_FC = 1000.0
STEPS = 10


@dataclass
class Case:
    net: str
    value: int
    phase: str
    sense: str = ""
    low: float = 0.0            # the greatest charge known not to flip Q
    high: float = None          # the least charge known to flip Q
    steps: int = 0
    dropped: bool = False

    @property
    def key(self):
        return (self.net, self.value, self.phase)

    def middle(self):
        return math.exp((math.log(self.low) + math.log(self.high)) / 2)


def cases(nets):
    return [Case(net, value, phase) for net in nets for value in seu.VALUES for phase in seu.PHASES]


def record(case, charge, flipped):
    """Narrows a case's bracket with one result; the first two results are the range's ends."""
    if flipped:
        case.high = charge if case.high is None else min(case.high, charge)
    else:
        case.low = max(case.low, charge)
    if case.high is not None and case.low and case.low >= case.high:
        raise SeuError(f"{case.net}, stored {case.value}, {case.phase} phase: {case.low:g} fC did not flip Q but "
                       f"{case.high:g} fC did")


def check_ends(all_cases):
    """After the ends are tried: LEAST_FC must not flip Q, and some case must flip at MOST_FC."""
    early = [c for c in all_cases if c.high is not None and c.high <= LEAST_FC]
    if early:
        c = early[0]
        raise SeuError(f"{LEAST_FC:g} fC on {c.net} (stored {c.value}, {c.phase} phase) flips Q")
    if not any(c.high is not None for c in all_cases):
        raise SeuError(f"no net flips Q at {MOST_FC:g} fC")


def least(all_cases):
    """The least charge known to flip Q and its case; with unequal charges the smaller wins, in either order."""
    flipping = [c for c in all_cases if c.high is not None]
    if not flipping:
        raise SeuError("no case has flipped Q")
    return min(flipping, key=lambda c: (c.high, c.net, c.value, c.phase))


def next_round(all_cases, prune=True):
    """The cases to try next and the charge for each: each open bracket's middle, unless pruned by the least
    charge found so far (a case whose lower end already reaches it cannot give a smaller one)."""
    found = least(all_cases).high
    plan = []
    for case in all_cases:
        if case.high is None or case.steps >= STEPS or case.dropped:
            continue
        if prune and case.low >= found:
            case.dropped = True
            continue
        plan.append((case, case.middle()))
    return plan


class Bench(seu.Bench):
    def __init__(self, netlist, header, vdd, folder, queue=None):
        super().__init__(netlist, header, vdd, folder, queue, CELL)
        self.rounds = 0

    def flips(self, tried, paths):
        """Q flipped or not for each (case, charge); a strike without a result fails."""
        strikes = [Strike(case.net, case.value, case.phase, charge, case.sense) for case, charge in tried]
        runs = seu.batches(strikes)
        self.rounds += 1
        decks = [seu.strike_deck(run, paths, self.vdd, self.header, self.netlist, self.ports, "critical charge",
                                 cell=CELL) for run in runs]
        outcome = {}
        for run, log in zip(runs, self.run(decks, f"round{self.rounds:02d}")):
            results = seu.strike_results(log, len(run))
            if len(results) != len(run):
                raise SeuError(f"round {self.rounds}: {len(run) - len(results)} strikes gave no result")
            for k, (q_least, q_greatest, _, _) in results.items():
                strike = run[k]
                outcome[(strike.net, strike.value, strike.phase, strike.charge_fc)] = seu.flipped(
                    strike.value, q_least, q_greatest, self.vdd)
        return [outcome[(case.net, case.value, case.phase, charge)] for case, charge in tried]


def search(bench, all_cases, paths, prune=True):
    ends = [(case, charge) for case in all_cases for charge in (LEAST_FC, MOST_FC)]
    for (case, charge), flip in zip(ends, bench.flips(ends, paths)):
        record(case, charge, flip)
    check_ends(all_cases)
    while True:
        plan = next_round(all_cases, prune)
        if not plan:
            break
        for (case, charge), flip in zip(plan, bench.flips(plan, paths)):
            record(case, charge, flip)
            case.steps += 1
    return least(all_cases)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", action="store_true", help="search every case to the end")
    args = parser.parse_args(argv)
    try:
        netlist, header, vdd, folder = seu.environment()
        bench = Bench(netlist, header, vdd, folder)
        nets = seu.copy_nets()
        paths = seu.probes(nets, bench.text, top=CELL)
        levels = bench.levels(paths)
        all_cases = cases(nets)
        for case in all_cases:
            case.sense = seu.sense_of(levels.get((case.net, (case.value, case.phase))), vdd)
        found = search(bench, all_cases, paths, prune=not args.table)
        above = sum(1 for c in all_cases if c.high is None)
        print(f"qcrit: {len(all_cases)} cases ({len(nets)} nets), {above} do not flip Q at {MOST_FC:g} fC; "
              f"least charge on {found.net}, stored {found.value}, {found.phase} phase, {found.sense}")
        if args.table:
            for c in sorted(all_cases, key=lambda c: (c.high if c.high is not None else math.inf, c.key)):
                shown = f"{c.high:.1f} fC" if c.high is not None else f"above {MOST_FC:g} fC"
                print(f"qcrit table: {c.net} stored {c.value} {c.phase} phase {c.sense}: {shown}")
        print(f"least_fc = {found.high:.2f}")
        print(f"cases = {len(all_cases)}")
        print(f"above_most = {above}")
        print(f"qcrit: {bench.rounds} rounds, {bench.transients} transients, {bench.cpu / 60:.1f} CPU-minutes")
    except SeuError as error:
        print(f"qcrit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
