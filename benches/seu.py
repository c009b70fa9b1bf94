"""Strike bench of wi_tmrdet_1: a charge on one net of one copy must never flip Q.

signoff runs it as a command bench once for each corner; it reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in
$SIGNOFF_DIR and prints seu.flips, seu.unstruck and the counts behind them. The net list comes from the schematic
hierarchy (cells/wi_tmrdet.py and cells/wi_detff.py): every net inside each copy and each copy's output. CLK, D,
VDD and VSS are shared by the copies and left out. For each net, each stored value and the middle of the high and
of the low clock phase, one double-exponential current of STRIKE_FC moves charge onto or off the net in the sense
that disturbs it, the level the net has at that moment in an unstruck run telling which. Q flips when it crosses
VDD/2 within two clock periods after the strike. Several strikes share one transient, each in a slot of its own
with the clock running and D unchanged, so that the struck copy is written back before the next slot; the
transients run on every core through the characteriser's queue.

With --seed S --draws N it strikes N random nets of all three copies at random moments with log-uniform charges
between DRAW_FC and a random sense, and lists the strikes that flip Q; CI never runs it and nothing holds it.
After the copies it strikes the voter's own nets and Q just before each clock edge, with a second wi_tmrdet_1 on Q,
and counts the strikes that the second register stores (seu.voter_stored); --voter runs that part alone.
"""
import argparse
import functools
import math
import os
import random
import re
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import lib  # noqa: E402
from wistick.characterise import NUMBER, CharacteriseError, Job, Queue, subckt_ports  # noqa: E402

CELL = "wi_tmrdet_1"
COPY_CELL = "wi_detff_1"
VOTER_CELL = "wi_maj3_1"

# stimulus
PERIOD_NS = 2.0
EDGE_PS = 20
SETTLE_PERIODS = 2
SLOT_PERIODS = 3
WINDOW_PERIODS = 2
LOAD_FF = 5
MAX_STEP_PS = 20
STRIKES_PER_RUN = 16

# the strike: a double exponential carrying STRIKE_FC, rising with TAU_RISE_PS and falling with TAU_FALL_PS
STRIKE_FC = 500.0
TAU_RISE_PS = 5.0
TAU_FALL_PS = 50.0
DRAW_FC = (10.0, 1000.0)

# the voter strikes start these times before the clock edge's 50 % point
VOTER_LEADS_PS = (20, 50, 100, 200)

PHASES = ("high", "low")
# the voter strikes start just before the rising and the falling edge, by each lead
EDGES = tuple(f"{edge}@{lead}" for edge in ("rise", "fall") for lead in VOTER_LEADS_PS)
VALUES = (0, 1)
ERROR = re.compile(r"\berror\b|failed|no such variable|not found|timestep too small|aborted", re.I)


class SeuError(Exception):
    pass


@dataclass(frozen=True)
class Strike:
    net: str            # as the net list names it: x1.MID, or q1 for a copy's output
    value: int          # the stored value, which D holds throughout the strike's slot
    phase: str          # "high" or "low", the phase whose middle the strike starts in, or "rise@L" and "fall@L", L ps
                        # before that edge
    charge_fc: float = STRIKE_FC
    sense: str = ""     # "down" takes charge off the net, "up" puts charge on it; "" until the levels are known
    at_ps: float = None # start in a random draw, where the slot's phase middle is not used


# the net list
@functools.lru_cache(maxsize=None)
def tmrdet():
    """The wi_tmrdet schematic's source, read once: its copies, voter and shared nets."""
    return lib.load_module("cells/wi_tmrdet.py")


def copy_nets():
    """Nets inside wi_detff_1, from its schematic module: every signal that is not a port."""
    module = lib.cell(COPY_CELL).module()
    return [name for name, signal in module.signals.items() if name not in module.ports]


def net_list():
    """Every net inside each copy and each copy's output, in the order of the copies."""
    source = tmrdet()
    found = []
    for copy in source.COPIES:
        found += [f"{copy}.{net}" for net in copy_nets()]
        found.append(source.OUTPUTS[copy])
    return found


def copy_output(net):
    """The output net of the copy that a listed net belongs to: q1 for x1.MID and for q1 itself."""
    outputs = tmrdet().OUTPUTS
    copy, _, _ = net.rpartition(".")
    if copy:
        if copy not in outputs:
            raise SeuError(f"{net} belongs to no copy")
        return outputs[copy]
    if net not in outputs.values():
        raise SeuError(f"{net} is neither a copy's net nor a copy's output")
    return net


def voter_nets():
    """The voter's own nets, from wi_maj3's schematic module, and Q."""
    module = lib.cell(VOTER_CELL).module()
    return [f"{tmrdet().VOTER}.{name}" for name, signal in module.signals.items() if name not in module.ports] + ["Q"]


def shared_nets():
    return list(tmrdet().SHARED)


def planned(nets):
    """Four strikes for each net: each stored value, in the middle of each clock phase."""
    return [Strike(net, value, phase) for net in nets for value in VALUES for phase in PHASES]


# the netlist under test
def subckts(text):
    """Each subcircuit's name and its body lines, continuation lines joined, names lowered."""
    text = re.sub(r"\n\+", " ", text)
    found, name, body = {}, None, []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt":
            name, body = words[1].lower(), [words[2:]]
        elif head == ".ends" and name:
            found[name] = body
            name = None
        elif name:
            body.append(words)
    return found


def node_names(body):
    """Every word of a subcircuit's ports and element lines that can name a node."""
    names = set()
    for words in body:
        names.update(word.lower() for word in words if "=" not in word)
    return names


def probes(nets, text, top=CELL):
    """The ngspice path of each net under xdut: xdut.x1.mid where the copy is an instance in the netlist, or
    xdut.x1_mid where the netlist is flat and names the copy's nets with its prefix. A net found neither way fails
    the bench."""
    cells = subckts(text)
    if top.lower() not in cells:
        raise SeuError(f"the netlist has no .subckt {top}")
    body = cells[top.lower()]
    instances = {words[0].lower(): words[-1].lower() for words in body[1:] if words[0].lower().startswith("x")}
    top_nodes = node_names(body)
    paths, missing = {}, []
    for net in nets:
        copy, _, inner = net.rpartition(".")
        if not copy:
            if net.lower() in top_nodes:
                paths[net] = f"xdut.{net.lower()}"
            else:
                missing.append(net)
            continue
        sub = instances.get(copy.lower())
        if sub and sub in cells and inner.lower() in node_names(cells[sub]):
            paths[net] = f"xdut.{copy.lower()}.{inner.lower()}"
        elif f"{copy}_{inner}".lower() in top_nodes:
            paths[net] = f"xdut.{copy.lower()}_{inner.lower()}"
        else:
            missing.append(net)
    if missing:
        raise SeuError(f"{len(missing)} listed nets are not in the netlist under test: {', '.join(missing[:8])}")
    return paths


# stimulus and decks
def peak_ma(charge_fc):
    """Peak amplitude of the double exponential that carries charge_fc."""
    return charge_fc / (TAU_FALL_PS - TAU_RISE_PS)


def source_line(name, node, sense, start_ps, charge_fc):
    """A current source that takes charge off node (down) or puts it on (up)."""
    if sense not in ("down", "up"):
        raise SeuError(f"strike on {node} has no sense")
    ends = f"{node} 0" if sense == "down" else f"0 {node}"
    return (f"{name} {ends} exp(0 {peak_ma(charge_fc):.6g}m {start_ps:.4f}p {TAU_RISE_PS:g}p {start_ps:.4f}p "
            f"{TAU_FALL_PS:g}p)")


def slots(strikes):
    """Start of each strike in ps and the run's stop time: a settling time whenever D takes a new value, then one
    slot of SLOT_PERIODS periods for each strike, starting on a rising edge."""
    period = PERIOD_NS * 1000
    times, t, value = [], 0.0, None
    changes = []
    for strike in strikes:
        if strike.value != value:
            changes.append((t, strike.value))
            t += SETTLE_PERIODS * period
            value = strike.value
        times.append(t + offset_ps(strike.phase))
        t += SLOT_PERIODS * period
    return times, t, changes


def offset_ps(phase):
    """Start of a strike in its slot, which begins on a rising edge: the middle of the high or of the low phase, or
    'fall@L' and 'rise@L', L ps before the falling or the next rising edge."""
    period = PERIOD_NS * 1000
    edge, _, lead = phase.partition("@")
    offsets = {"high": period / 4, "low": 3 * period / 4, "fall": period / 2, "rise": period}
    if edge not in offsets or bool(lead) != (edge in ("fall", "rise")):
        raise SeuError(f"unknown strike moment '{phase}'")
    try:
        before = float(lead) if lead else 0.0
    except ValueError:
        raise SeuError(f"unknown strike moment '{phase}'") from None
    if not 0 <= before < period / 2:
        raise SeuError(f"a strike {before:g} ps before an edge is not in the phase before it")
    return offsets[edge] - before


def clock_line(stop_ps, vdd):
    period = PERIOD_NS * 1000
    return (f"vclk clk 0 pulse(0 {vdd:g} 0p {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS:.4f}p {period:.4f}p)")


def data_line(changes, stop_ps, vdd):
    """D takes each new value in the middle of the low phase before its settling time, far from both edges."""
    period = PERIOD_NS * 1000
    points, level = [], None
    for start, value in changes:
        # the change falls in the middle of a low phase, far from both edges
        at = max(start - period / 4, 0.0)
        new = vdd * value
        if level is None:
            points.append((0.0, new))
        else:
            points += [(at, level), (at + EDGE_PS, new)]
        level = new
    points.append((stop_ps, level))
    return "vd d 0 pwl(" + " ".join(f"{t:.4f}p {v:g}" for t, v in points) + ")"


def strike_deck(strikes, paths, vdd, header, netlist, ports, title="strikes", load=False, cell=CELL):
    """One transient of several strikes. Q is judged, or with load the output of a second cell that Q feeds; the
    struck copy's output is watched as well where the cell has copies."""
    times, stop, changes = slots(strikes)
    lines = [f"* {cell} {title}", f'.include "{header}"', f'.include "{netlist}"', ".option reltol=1e-4",
             f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", clock_line(stop, vdd), data_line(changes, stop, vdd),
             instance(ports, cell=cell)]
    judged = "q"
    if load:
        lines += [instance(ports, "xload", "q", "qload", cell), f"cqload qload 0 {LOAD_FF}f"]
        judged = "qload"
    else:
        lines.append(f"cq q 0 {LOAD_FF}f")
    for k, (strike, at) in enumerate(zip(strikes, times)):
        start = strike.at_ps if strike.at_ps is not None else at
        lines.append(source_line(f"istrike{k}", paths[strike.net], strike.sense, start, strike.charge_fc))
    lines += [".control", "set num_threads=1", f"tran 1p {stop:.4f}p 0 {MAX_STEP_PS}p"]
    for k, (strike, at) in enumerate(zip(strikes, times)):
        start = strike.at_ps if strike.at_ps is not None else at
        output = "q" if load or cell != CELL else paths[copy_output(strike.net)]
        lines += measure_lines(k, start, judged, output)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure_lines(k, start_ps, judged, other):
    """Least and greatest level of the judged node and of one other over the two periods after strike k starts."""
    stop = start_ps + WINDOW_PERIODS * PERIOD_NS * 1000
    return [f"meas tran qn{k} min v({judged}) from={start_ps:.4f}p to={stop:.4f}p",
            f"meas tran qx{k} max v({judged}) from={start_ps:.4f}p to={stop:.4f}p",
            f"meas tran cn{k} min v({other}) from={start_ps:.4f}p to={stop:.4f}p",
            f"meas tran cx{k} max v({other}) from={start_ps:.4f}p to={stop:.4f}p",
            f'echo "seu_strike {k} $&qn{k} $&qx{k} $&cn{k} $&cx{k}"']


def level_deck(situations, paths, vdd, header, netlist, ports, cell=CELL):
    """The unstruck run: each net's level at the moment of each situation's strike."""
    strikes = [Strike("", value, phase) for value, phase in situations]
    times, stop, changes = slots(strikes)
    lines = [f"* {cell} levels at the strike moments, no strike", f'.include "{header}"', f'.include "{netlist}"',
             ".option reltol=1e-4", f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", clock_line(stop, vdd),
             data_line(changes, stop, vdd), f"cq q 0 {LOAD_FF}f", instance(ports, cell=cell),
             ".control", "set num_threads=1", f"tran 1p {stop:.4f}p 0 {MAX_STEP_PS}p"]
    names = sorted(paths)
    for s, at in enumerate(times):
        for i, net in enumerate(names):
            lines += [f"meas tran l{s}_{i} find v({paths[net]}) at={at:.4f}p",
                      f'echo "seu_level {s} {i} $&l{s}_{i}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


def instance(ports, name="xdut", d="d", q="q", cell=CELL):
    nodes = {"CLK": "clk", "D": d, "Q": q, "VDD": "vdd", "VSS": "vss"}
    if sorted(p.upper() for p in ports) != sorted(nodes):
        raise SeuError(f"{cell} has ports {' '.join(ports)}, not {' '.join(nodes)}")
    return f"{name} {' '.join(nodes[p.upper()] for p in ports)} {cell}"


# results
def tagged(log, tag, width):
    """The numbers of each line that starts with tag; an ngspice error or a line of other length or with a word that
    is no number fails."""
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SeuError(f"ngspice reported: {bad[0].strip()}")
    found = []
    for line in log.splitlines():
        words = line.split()
        if words[:1] != [tag]:
            continue
        if len(words) != width + 1 or not all(re.fullmatch(NUMBER, w) for w in words[1:]):
            raise SeuError(f"unreadable result line: {line.strip()}")
        found.append((line.strip(), [float(w) for w in words[1:]]))
    return found


def strike_results(log, count):
    """(Q's least, Q's greatest, the struck copy's output least and greatest) after each strike k; a missing
    strike is left out, for the unstruck count."""
    found = {}
    for line, numbers in tagged(log, "seu_strike", 5):
        k = int(numbers[0])
        if not 0 <= k < count or k in found:
            raise SeuError(f"unexpected strike number in: {line}")
        found[k] = tuple(numbers[1:])
    return found


def parse_levels(log, situations, names):
    """Each (net, situation)'s level from an unstruck run; an error, an unreadable line or a missing level fails."""
    found = {(int(numbers[0]), int(numbers[1])): numbers[2] for _, numbers in tagged(log, "seu_level", 3)}
    if len(found) != len(situations) * len(names):
        raise SeuError(f"the unstruck run gave {len(found)} levels of {len(situations) * len(names)}")
    return {(names[i], situations[s]): level for (s, i), level in found.items()}


def flipped(value, q_least, q_greatest, vdd):
    """Q crossed VDD/2 away from the stored value."""
    if value == 1:
        return q_least < vdd / 2
    return q_greatest > vdd / 2


def sense_of(level, vdd):
    """The sense that disturbs a net at this level: a high net is pulled down, a low one up."""
    if level is None or not math.isfinite(level):
        raise SeuError("a net has no level at a strike moment")
    return "down" if level > vdd / 2 else "up"


def batches(strikes, size=STRIKES_PER_RUN):
    """Runs of at most size strikes, each with its strikes ordered by stored value so that D changes once."""
    ordered = sorted(strikes, key=lambda s: (s.value, s.phase, s.net))
    return [ordered[i:i + size] for i in range(0, len(ordered), size)]


# the bench
class Bench:
    def __init__(self, netlist, header, vdd, folder, queue=None, cell=CELL):
        self.netlist, self.header, self.vdd = Path(netlist).resolve(), Path(header).resolve(), vdd
        self.folder, self.cell = Path(folder), cell
        self.queue = queue or Queue()
        try:
            self.ports = subckt_ports(self.netlist, cell)
        except CharacteriseError as error:
            raise SeuError(str(error)) from None
        self.text = self.netlist.read_text()
        self.transients, self.cpu = 0, 0.0

    def run(self, decks, name):
        jobs = [Job(None, None, name, deck, 1, folder=self.folder / f"{name}_{k:03d}") for k, deck in
                enumerate(decks)]
        try:
            done = self.queue.run(jobs)
        except CharacteriseError as error:
            raise SeuError(str(error)) from None
        self.transients += len(done)
        self.cpu += sum(job.cpu for job in done)
        return [job.log for job in done]

    def levels(self, paths, moments=PHASES):
        situations = [(value, phase) for value in VALUES for phase in moments]
        deck, names = level_deck(situations, paths, self.vdd, self.header, self.netlist, self.ports, self.cell)
        log, = self.run([deck], "levels")
        return parse_levels(log, situations, names)

    def strike(self, strikes, paths, title="strikes", load=False):
        """(strike, Q flipped, the struck copy's output flipped) for each strike made; the ones without a result
        are left out. With load, the first is the second register's output and the second Q."""
        runs = batches(strikes)
        decks = [strike_deck(run, paths, self.vdd, self.header, self.netlist, self.ports, title, load, self.cell)
                 for run in runs]
        logs = self.run(decks, title)
        made = []
        for run, log in zip(runs, logs):
            for k, (least, greatest, copy_least, copy_greatest) in strike_results(log, len(run)).items():
                made.append((run[k], flipped(run[k].value, least, greatest, self.vdd),
                             flipped(run[k].value, copy_least, copy_greatest, self.vdd)))
        return made


def with_senses(strikes, levels, vdd):
    return [Strike(s.net, s.value, s.phase, s.charge_fc, sense_of(levels.get((s.net, (s.value, s.phase))), vdd),
                   s.at_ps) for s in strikes]


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SeuError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise SeuError(f"SIGNOFF_VDD is no number: {os.environ['SIGNOFF_VDD']}") from None
    return os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_HEADER"], vdd, os.environ["SIGNOFF_DIR"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--seed", type=int)
    parser.add_argument("--draws", type=int)
    parser.add_argument("--voter", action="store_true")
    args = parser.parse_args(argv)
    try:
        netlist, header, vdd, folder = environment()
        bench = Bench(netlist, header, vdd, folder)
        nets = net_list()
        paths = probes(nets, bench.text)
        if args.voter:
            return voter(bench, vdd)
        levels = bench.levels(paths)
        if args.draws is not None:
            return draw(bench, nets, paths, levels, vdd, args.seed, args.draws)
        plan = with_senses(planned(nets), levels, vdd)
        print(f"seu: {len(nets)} nets ({len(nets) // 3} in each copy), {len(plan)} strikes planned in "
              f"{len(batches(plan))} transients; shared and not struck: {', '.join(shared_nets())}")
        made = bench.strike(plan, paths)
        flips = [strike for strike, flip, _ in made if flip]
        upsets = sum(1 for _, _, upset in made if upset)
        for strike in flips:
            print(f"seu: Q flipped after {strike.charge_fc:g} fC {strike.sense} on {strike.net}, stored "
                  f"{strike.value}, {strike.phase} phase")
        print(f"planned = {len(plan)}")
        print(f"made = {len(made)}")
        print(f"copy_upsets = {upsets}")
        print(f"flips = {len(flips)}")
        print(f"unstruck = {len(plan) - len(made)}")
        voter(bench, vdd)
    except SeuError as error:
        print(f"seu: {error}", file=sys.stderr)
        return 1
    return 0


def voter(bench, vdd):
    """Strikes on the voter's own nets and on Q just before each clock edge, with a second wi_tmrdet_1 on Q: the
    strikes that the second register stores, which no copy of the first can mask."""
    nets = voter_nets()
    paths = probes([net for net in nets if net != "Q"], bench.text)
    paths["Q"] = "q"
    levels = bench.levels(paths, EDGES)
    plan = with_senses([Strike(net, value, edge) for net in nets for value in VALUES for edge in EDGES], levels,
                       vdd)
    made = bench.strike(plan, paths, "voter", load=True)
    stored = [strike for strike, flip, _ in made if flip]
    for strike in stored:
        edge, _, lead = strike.phase.partition("@")
        print(f"seu voter: the second register stored {1 - strike.value} after {strike.charge_fc:g} fC "
              f"{strike.sense} on {strike.net}, {lead} ps before the {edge} edge")
    print(f"voter_planned = {len(plan)}")
    print(f"voter_made = {len(made)}")
    print(f"voter_q_upsets = {sum(1 for _, _, upset in made if upset)}")
    print(f"voter_stored = {len(stored)}")
    print(f"seu: {bench.transients} transients, {bench.cpu / 60:.1f} CPU-minutes")
    return 0


def draw(bench, nets, paths, levels, vdd, seed, count):
    """Random strikes over every net of all three copies; prints each that flips Q. A score, judged by nothing."""
    if seed is None or count is None or count < 1:
        raise SeuError("a random draw needs --seed and --draws of at least 1")
    chance = random.Random(seed)
    period = PERIOD_NS * 1000
    strikes = []
    for _ in range(count):
        value, phase = chance.choice(VALUES), chance.choice(PHASES)
        low, high = DRAW_FC
        charge = math.exp(chance.uniform(math.log(low), math.log(high)))
        strikes.append(Strike(chance.choice(nets), value, phase, charge, chance.choice(("down", "up"))))
    runs = batches(strikes)
    timed = []
    for run in runs:
        times, _, _ = slots(run)
        for strike, at in zip(run, times):
            # anywhere in the strike's phase, not only its middle
            start = at - period / 4 + chance.uniform(0, period / 2 - EDGE_PS)
            timed.append(Strike(strike.net, strike.value, strike.phase, strike.charge_fc, strike.sense, start))
    made = bench.strike(timed, paths, "draw")
    for strike, flip, _ in made:
        if flip:
            print(f"seu draw: Q flipped after {strike.charge_fc:.1f} fC {strike.sense} on {strike.net} at "
                  f"{strike.at_ps:.1f} ps (stored {strike.value}, {strike.phase} phase)")
    print(f"seu draw: seed {seed}, {len(made)} of {count} strikes made, "
          f"{sum(1 for _, flip, _ in made if flip)} flipped Q")
    return 0


if __name__ == "__main__":
    sys.exit(main())
