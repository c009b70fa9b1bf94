from dataclasses import dataclass, field
from pathlib import Path

from .characterise import (CAP_LOAD_PF, CAP_SLEW_NS, DELAY_PCT, KIT_SLEWS_NS, LOADS_PF, MAX_STEP_PS,
                           SETTLE_AVERAGE_NS, SETTLE_PCT, SETTLE_TRIES, SLEW_HIGH_PCT, SLEW_LOW_PCT, SLEWS_NS, CharacteriseError, Job, header,
                           parse_rows, ramp_ns, settle_ns)

EDGES = ("rise", "fall")
SENSES = ("rise", "fall")
# end points of the kit's constraint index, for the constrained pin and for the clock
CONSTRAINT_SLEWS_NS = (KIT_SLEWS_NS[0], KIT_SLEWS_NS[-1])
# a constraint is the data-to-clock time at which clock-to-Q has grown by this much
PUSHOUT = 1.10
# the first sweep of a constraint search covers COARSE_NS from COARSE_STEP_NS apart, the second the step it
# found, FINE_STEP_NS apart
COARSE_NS = (-1.0, 1.0)
COARSE_STEP_NS = 0.1
FINE_STEP_NS = 0.01
# data slew of the clock-to-Q decks, and data edges that far from any clock edge count as settled data
DATA_SLEW_NS = CAP_SLEW_NS
# time after a clock ramp for clock-to-Q and for the output to settle, in a constraint sweep, and the setup or
# hold time of its reference cycle
SWEEP_SETTLE_NS = 1.5
REFERENCE_NS = 1.5


@dataclass
class FlopSpec:
    """A flip-flop: D is stored on each clock edge of edges and shown on output. held maps other inputs to the level
    they keep; ports not named here are left open."""
    name: str
    netlist: Path
    ports: list
    edges: tuple = ("rise",)
    clock: str = "CLK"
    data: str = "D"
    output: str = "Q"
    held: dict = field(default_factory=dict)

    def node(self, port):
        if port in (self.clock, self.data, self.output, "VDD", "VSS") or port in self.held:
            return port
        return f"open_{port}"

    def arcs(self):
        """(clock edge, output sense) of every clock-to-output arc."""
        return [(edge, sense) for edge in self.edges for sense in SENSES]


def edge_plan(spec):
    """Clock edges from CLK low as (edge, D before it, measured arc or None), until every arc has been measured
    once: two edges of D low first, then at each storing edge D is set to change Q where that arc is still
    wanted, and two edges at the end that change nothing."""
    wanted = spec.arcs()
    plan, level, stored = [], 0, 0
    for _ in range(2):
        edge = "rise" if level == 0 else "fall"
        plan.append((edge, 0, None))
        level = 1 - level
    while wanted:
        edge = "rise" if level == 0 else "fall"
        level = 1 - level
        if edge not in spec.edges:
            plan.append((edge, stored, None))
            continue
        arc = (edge, "rise" if stored == 0 else "fall")
        if arc in wanted:
            wanted.remove(arc)
            stored = 1 - stored
            plan.append((edge, stored, arc))
        else:
            plan.append((edge, stored, None))
        if len(plan) > 4 * (len(spec.arcs()) + 2):
            raise CharacteriseError(f"{spec.name}: no clock sequence measures every arc")
    # one edge of each kind more, with the data at the stored value, for the energy of an edge that changes nothing
    for _ in range(2):
        edge = "rise" if level == 0 else "fall"
        level = 1 - level
        plan.append((edge, stored, None))
    return plan


def pwl(points):
    return "pwl(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def source_lines(spec, vdd, clock, data):
    lines = [f"vdd VDD 0 {vdd:g}", "vss VSS 0 0", f"vclk {spec.clock} 0 {pwl(clock)}",
             f"vdata {spec.data} 0 {pwl(data)}"]
    # a held pin is tied through 1 ohm: with an ideal source on it ngspice stopped with "timestep too small"
    # at corners of the clock and data waveforms of the extracted sg13g2_dfrbp_1, at its RESET_B source
    for pin, level in spec.held.items():
        lines += [f"v{pin.lower()} {pin}_tie 0 {vdd if level else 0:g}", f"r{pin.lower()} {pin}_tie {pin} 1"]
    lines.append(f"xdut {' '.join(spec.node(p) for p in spec.ports)} {spec.name}")
    return lines


def waves(plan, vdd, clock_ramp, data_ramp, half):
    """Clock and data pwl points for a plan, each clock edge starting one half period after the one before, and
    the data changing midway between the end of the clock ramp before and the edge it sets up; returns (clock,
    data, edge start times)."""
    clock, data, starts = [(0, 0)], [(0, 0)], []
    level, value = 0, 0
    for index, (edge, before, _) in enumerate(plan):
        start = half * (index + 1)
        if before != value:
            change = start - (half - clock_ramp + data_ramp) / 2
            data += [(change, vdd * value), (change + data_ramp, vdd * before)]
            value = before
        clock += [(start, vdd * level), (start + clock_ramp, vdd * (1 - level))]
        level = 1 - level
        starts.append(start)
    return clock, data, starts


def measure_arc(name, spec, vdd, edge, sense, after):
    """Clock-to-output delay and output slew of the first such clock edge and output edge after a time."""
    mid, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    clock, out = spec.clock.lower(), spec.output.lower()
    first, last = (low, high) if sense == "rise" else (high, low)
    return [f"meas tran d{name} trig v({clock}) val={mid:g} {edge}=1 td={after:.4f}n "
            f"targ v({out}) val={mid:g} {sense}=1 td={after:.4f}n",
            f"meas tran s{name} trig v({out}) val={first:g} {sense}=1 td={after:.4f}n "
            f"targ v({out}) val={last:g} {sense}=1 td={after:.4f}n"]


def arc_tag(arc):
    return f"{arc[0][0]}{arc[1][0]}"


def clock_deck(spec, corner, point):
    """One transient at one table point (i, j, clock slew, load, settle_ns) that measures every clock-to-output
    arc in turn, and prints the delay and slew of each and the output at the end of its half period."""
    i, j, slew, load, settle = point
    vdd = corner.vdd
    plan = edge_plan(spec)
    half = ramp_ns(slew) + settle + ramp_ns(DATA_SLEW_NS)
    clock, data, starts = waves(plan, vdd, ramp_ns(slew), ramp_ns(DATA_SLEW_NS), half)
    lines = header(f"* {spec.name} clock to {spec.output} at {corner.name}, point {i},{j}", spec, corner)
    lines += [f"cload {spec.output} 0 {load}p"] + source_lines(spec, vdd, clock, data)
    lines += [".control", "set num_threads=1", f"tran 1p {starts[-1] + half:.4f}n 0 {MAX_STEP_PS}p"]
    values = []
    for index, (edge, _, arc) in enumerate(plan):
        if arc is None:
            continue
        tag = arc_tag(arc)
        lines += measure_arc(tag, spec, vdd, edge, arc[1], starts[index] - 0.001)
        lines.append(f"meas tran y{tag} find v({spec.output.lower()}) at={starts[index] + half - 0.002:.4f}n")
        values += [f"$&d{tag}", f"$&s{tag}", f"$&y{tag}"]
    lines.append(f'echo "POINT {i} {j} {" ".join(values)}"')
    # supply charge over each clock edge's half period, the current over its last SETTLE_AVERAGE_NS, and the
    # output at its start and end
    out = spec.output.lower()
    for index, start in enumerate(starts):
        end = start + half
        lines += [f"meas tran q{index} integ i(vdd) from={start:.4f}n to={end - 0.001:.4f}n",
                  f"meas tran i{index} avg i(vdd) from={end - SETTLE_AVERAGE_NS - 0.01:.4f}n to={end - 0.01:.4f}n",
                  f"meas tran a{index} find v({out}) at={start:.4f}n",
                  f"meas tran b{index} find v({out}) at={end - 0.002:.4f}n",
                  f'echo "EDGE {i} {j} {index} $&q{index} $&i{index} $&a{index} $&b{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def clock_jobs(spec, corner, folder, slews=SLEWS_NS, loads=LOADS_PF, tries=1, points=None):
    """One job for each point of the clock-to-output table."""
    if points is None:
        points = [(i, j, slew, load, settle_ns(load, tries)) for i, slew in enumerate(slews)
                  for j, load in enumerate(loads)]
    found = []
    for point in points:
        i, j = point[:2]
        suffix = f"_try{tries}" if tries > 1 else ""
        job = Job(spec, corner, "clock", clock_deck(spec, corner, point), 1,
                  folder=Path(folder) / f"point_{i}_{j}{suffix}", points=[point], tries=tries)
        found.append(job)
    return found


def edge_energies(job, plan):
    """Internal energy of each clock edge of a clock job's point, keyed by (edge, output change: "rise", "fall"
    or "none"): the supply's energy over the edge's half period, less the current at its end over the same time
    and the charge that the load took on a rising output. Of several edges of one key the last is kept, so that
    the edges that change nothing are those at the end of the plan, with the data and the output low, and the
    first two edges of the plan are left out."""
    _, _, slew, load, settle = job.points[0]
    half = (ramp_ns(slew) + settle + ramp_ns(DATA_SLEW_NS)) * 1e-9
    rows = parse_rows(job.log, "EDGE", 7, (len(plan), 4))
    vdd = job.corner.vdd
    found = {}
    for (_, _, index), (charge, current, before, after) in sorted(rows.items()):
        if index >= len(plan):
            raise CharacteriseError(f"{job.folder}: edge {index} was not asked for")
        # the first two edges set the output from wherever the operating point left it
        if index < 2:
            continue
        change = "none" if abs(after - before) < vdd / 2 else ("rise" if after > before else "fall")
        energy = -vdd * (charge - current * half)
        if change == "rise":
            energy -= load * 1e-12 * vdd * (after - before)
        found[(plan[index][0], change)] = energy
    return found


def clock_results(job):
    """{(i, j): {(edge, sense): {"delay": s, "slew": s}, "energy": {(edge, change): J}}} of a settled point, and
    the points whose output did not reach its rail within SETTLE_PCT of VDD at the end of a measured edge's half
    period."""
    plan = edge_plan(job.cell)
    arcs = [arc for _, _, arc in plan if arc is not None]
    rows = parse_rows(job.log, "POINT", 2 + 3 * len(arcs), (len(job.points), 3 * len(arcs)))
    vdd = job.corner.vdd
    table, unsettled = {}, []
    for (i, j), values in rows.items():
        if (i, j) not in {p[:2] for p in job.points}:
            raise CharacteriseError(f"{job.folder}: point {i},{j} was not asked for")
        found, reason = {}, ""
        for index, arc in enumerate(arcs):
            delay, slew, final = values[3 * index: 3 * index + 3]
            rail = vdd if arc[1] == "rise" else 0.0
            if abs(final - rail) > SETTLE_PCT / 100 * vdd:
                reason = f"{arc_name(arc)}: output {final:.4f} V at the end of its half period"
                break
            if delay <= 0 or slew <= 0:
                raise CharacteriseError(f"{job.folder}: point {i},{j}, {arc_name(arc)}: a delay or slew that is "
                                        f"not positive")
            found[arc] = {"delay": delay, "slew": slew}
        if reason:
            unsettled.append(((i, j), reason))
        else:
            found["energy"] = edge_energies(job, plan)
            table[(i, j)] = found
    return table, unsettled


def arc_name(arc):
    return f"clock {arc[0]} to output {arc[1]}"


def settled_table(queue, spec, corner, jobs):
    """The table of clock jobs that have run, with points that have not settled run again with a longer
    settling time, up to SETTLE_TRIES; returns (table, every job run)."""
    table, ran, waiting = {}, list(jobs), jobs
    while waiting:
        again = []
        for job in waiting:
            found, unsettled = clock_results(job)
            table.update(found)
            for (i, j), reason in unsettled:
                if job.tries >= SETTLE_TRIES:
                    raise CharacteriseError(f"{job.folder}: point {i},{j} did not settle in {SETTLE_TRIES} tries: "
                                            f"{reason}")
                _, _, slew, load, _ = job.points[0]
                tries = job.tries + 1
                again += clock_jobs(spec, corner, job.folder.parent, tries=tries,
                                    points=[(i, j, slew, load, settle_ns(load, tries))])
        if again:
            queue.run(again)
            ran += again
        waiting = again
    return table, ran


# constraint searches
@dataclass(frozen=True)
class Search:
    """One constraint: setup or hold of data changing in sense before or after the clock edge."""
    kind: str
    edge: str
    sense: str
    data_slew: float
    clock_slew: float

    @property
    def label(self):
        return f"{self.kind}_{self.edge}_{self.sense}_{self.data_slew:g}_{self.clock_slew:g}"


def searches(spec, data_slews=CONSTRAINT_SLEWS_NS, clock_slews=CONSTRAINT_SLEWS_NS):
    return [Search(kind, edge, sense, data_slew, clock_slew) for kind in ("setup", "hold") for edge in spec.edges
            for sense in SENSES for data_slew in data_slews for clock_slew in clock_slews]


def offsets(low, high, step):
    count = int(round((high - low) / step))
    return [round(low + step * k, 4) for k in range(count + 1)]


def sweep_waves(spec, search, times, vdd):
    """Clock and data of a sweep: before each measured edge a storing edge of the other kind (dual-edge) or the
    same kind (single-edge, with the edge between) loads the old value. For setup the data reaches the new value
    times[k] before the measured edge, 50 % to 50 %, and leaves after the output has settled; for hold it arrives
    long before and leaves times[k] after the edge. A first cycle with REFERENCE_NS gives the unhurried delay.
    Returns (clock, data, [(edge start, end of its cycle)])."""
    old, new = (0, 1) if search.sense == "rise" else (1, 0)
    clock_ramp, data_ramp = ramp_ns(search.clock_slew), ramp_ns(search.data_slew)
    span = max(abs(t) for t in list(times) + [REFERENCE_NS]) + data_ramp
    settle = clock_ramp + SWEEP_SETTLE_NS
    level = 0 if search.edge == "rise" else 1
    clock, data = [(0, vdd * level)], [(0, vdd * old)]
    t, measured = 1.0, []
    for time_ns in [REFERENCE_NS] + list(times):
        # the storing edge with the old value, the edge between where the flip-flop stores on one edge only, and
        # room for the data to arrive before the measured edge
        stored = False
        while True:
            edge = "rise" if level == 0 else "fall"
            if edge == search.edge and stored:
                break
            clock += [(t, vdd * level), (t + clock_ramp, vdd * (1 - level))]
            stored = stored or edge in spec.edges
            level, t = 1 - level, t + settle
        t += span + data_ramp
        edge_mid = t + clock_ramp / 2
        if search.kind == "setup":
            arrive, leave = edge_mid - time_ns - data_ramp / 2, edge_mid + span + settle
        else:
            arrive, leave = edge_mid - span - data_ramp, edge_mid + time_ns - data_ramp / 2
        data += [(arrive, vdd * old), (arrive + data_ramp, vdd * new), (leave, vdd * new),
                 (leave + data_ramp, vdd * old)]
        clock += [(t, vdd * level), (t + clock_ramp, vdd * (1 - level))]
        level = 1 - level
        end = max(leave + data_ramp, t + settle) + SWEEP_SETTLE_NS
        measured.append((t, end))
        t = end
    for wave in (clock, data):
        if any(b[0] <= a[0] for a, b in zip(wave, wave[1:])):
            raise CharacteriseError(f"{spec.name} {search.label}: the sweep's edges overlap")
    return clock, data, measured


def sweep_deck(spec, corner, search, times):
    """One transient of a sweep; each cycle prints the clock-to-output delay of its measured edge and the output
    at the end of the cycle."""
    vdd = corner.vdd
    clock, data, measured = sweep_waves(spec, search, times, vdd)
    lines = header(f"* {spec.name} {search.label} at {corner.name}", spec, corner)
    lines += [f"cload {spec.output} 0 {CAP_LOAD_PF}p"] + source_lines(spec, vdd, clock, data)
    lines += [".control", "set num_threads=1", f"tran 1p {measured[-1][1]:.4f}n 0 {MAX_STEP_PS}p"]
    mid = vdd * DELAY_PCT / 100
    for index, (start, end) in enumerate(measured):
        lines += [f"meas tran d{index} trig v({spec.clock.lower()}) val={mid:g} {search.edge}=1 "
                  f"td={start - 0.001:.4f}n targ v({spec.output.lower()}) val={mid:g} {search.sense}=1 "
                  f"td={start - 0.001:.4f}n",
                  f"meas tran y{index} find v({spec.output.lower()}) at={end - 0.002:.4f}n",
                  f'echo "CYCLE {index} $&d{index} $&y{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sweep_job(spec, corner, search, times, folder, stage):
    job = Job(spec, corner, f"{search.kind}_{stage}", sweep_deck(spec, corner, search, times), 1,
              folder=Path(folder))
    job.search, job.times = search, list(times)
    return job


def cycle_results(log, count, vdd, sense):
    """(delay or None, stored) of each cycle. ngspice prints nothing for a delay measure that failed, which
    happens where the output never moved after the cycle's edge, so such a line has three words."""
    found = {}
    for line in log.splitlines():
        if not line.startswith("CYCLE "):
            continue
        words = line.split()
        if len(words) not in (3, 4):
            raise CharacteriseError(f"unparsed result line: {line.strip()}")
        try:
            index, final = int(words[1]), float(words[-1])
            delay = float(words[2]) if len(words) == 4 else None
        except ValueError:
            raise CharacteriseError(f"unparsed result line: {line.strip()}") from None
        if index in found:
            raise CharacteriseError(f"cycle {index} reported twice")
        rail = vdd if sense == "rise" else 0.0
        found[index] = (delay, abs(final - rail) <= SETTLE_PCT / 100 * vdd)
    if sorted(found) != list(range(count)):
        raise CharacteriseError(f"{len(found)} cycle results where {count} were expected")
    return [found[k] for k in range(count)]


def passes(result, limit):
    delay, stored = result
    return stored and delay is not None and 0 < delay <= limit


def bracket(search, times, results):
    """The two neighbouring times between which a sweep turns from failing to passing, as (fail, pass), from the
    reference cycle and one result for each time. Setup passes from some time upwards, hold from some time
    upwards too (the data may leave that long after the edge). A sweep that does not turn is an error."""
    reference = results[0]
    if not passes(reference, float("inf")):
        raise CharacteriseError(f"{search.label}: the reference cycle did not store the data")
    limit = reference[0] * PUSHOUT
    verdicts = [passes(r, limit) for r in results[1:]]
    if len(verdicts) != len(times):
        raise CharacteriseError(f"{search.label}: {len(verdicts)} results for {len(times)} times")
    pattern = "".join("P" if v else "f" for v in verdicts)
    turns = [k for k in range(1, len(times)) if not verdicts[k - 1] and verdicts[k]]
    if not turns or not verdicts[-1] or verdicts[0]:
        raise CharacteriseError(f"{search.label}: the sweep from {times[0]} to {times[-1]} ns does not bracket "
                                f"the constraint ({pattern})")
    if any(verdicts[k - 1] and not verdicts[k] for k in range(1, len(times))):
        raise CharacteriseError(f"{search.label}: the sweep fails again after passing ({pattern})")
    k = turns[0]
    return times[k - 1], times[k]


def constraint_first(spec, corner, folder, chosen=None):
    """The first sweep of every setup and hold search of a cell at a corner."""
    chosen = searches(spec) if chosen is None else chosen
    base = Path(folder) / corner.name / spec.name
    coarse = offsets(*COARSE_NS, COARSE_STEP_NS)
    return [sweep_job(spec, corner, s, coarse, base / f"{s.label}_coarse", "coarse") for s in chosen]


def constraint_second(first):
    """The second sweep of each search, between the last failing and the first passing time of its first."""
    second = []
    for job in first:
        results = cycle_results(job.log, len(job.times) + 1, job.corner.vdd, job.search.sense)
        low, high = bracket(job.search, job.times, results)
        second.append(sweep_job(job.cell, job.corner, job.search, offsets(low, high, FINE_STEP_NS),
                                job.folder.parent / f"{job.search.label}_fine", "fine"))
    return second


def constraint_found(second):
    """{Search: the first passing time of its second sweep, in ns}."""
    found = {}
    for job in second:
        results = cycle_results(job.log, len(job.times) + 1, job.corner.vdd, job.search.sense)
        found[job.search] = bracket(job.search, job.times, results)[1]
    return found


def constraint_searches(queue, spec, corner, folder, chosen=None):
    """Every setup and hold search of a cell at a corner, each in two sweep transients; returns
    ({Search: constraint in ns}, every job run)."""
    first = constraint_first(spec, corner, folder, chosen)
    queue.run(first)
    second = constraint_second(first)
    queue.run(second)
    return constraint_found(second), first + second


# pin capacitance
def pin_deck(spec, corner):
    """Charge into the clock over a rise and a fall with the data low, and into the data over a rise and a fall
    with the clock low, each edge CAP_SLEW_NS and no stored value changing."""
    vdd = corner.vdd
    ramp = ramp_ns(CAP_SLEW_NS)
    clock = [(0, 0)] + [point for start, low, high in ((2, 0, vdd), (4, vdd, 0), (6, 0, vdd), (8, vdd, 0))
                         for point in ((start, low), (start + ramp, high))]
    data = [(0, 0), (10, 0), (10 + ramp, vdd), (12, vdd), (12 + ramp, 0)]
    lines = header(f"* {spec.name} pin capacitance at {corner.name}", spec, corner)
    lines += [f"cload {spec.output} 0 {CAP_LOAD_PF}p"] + source_lines(spec, vdd, clock, data)
    lines += [".control", "set num_threads=1", f"tran 1p 14n 0 {MAX_STEP_PS}p"]
    windows = (("clock_rise", "vclk", 5.9), ("clock_fall", "vclk", 7.9), ("data_rise", "vdata", 9.9),
               ("data_fall", "vdata", 11.9))
    for name, source, begin in windows:
        lines.append(f"meas tran {name} integ i({source}) from={begin}n to={begin + 2}n")
    lines += [f'echo "PINS 0 {" ".join(f"$&{name}" for name, _, _ in windows)}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pin_job(spec, corner, folder):
    return Job(spec, corner, "pins", pin_deck(spec, corner), 1, folder=Path(folder) / corner.name / spec.name / "pins")


def pin_results(job):
    rows = parse_rows(job.log, "PINS", 5, (1, 4))
    clock_rise, clock_fall, data_rise, data_fall = rows[(0,)]
    vdd = job.corner.vdd
    found = {"clock": {"rise": -clock_rise / vdd, "fall": clock_fall / vdd},
             "data": {"rise": -data_rise / vdd, "fall": data_fall / vdd}}
    for pin, values in found.items():
        if min(values.values()) <= 0:
            raise CharacteriseError(f"{job.folder}: the {pin} pin has a capacitance that is not positive")
    return found


def worst_edge(found, kind, sense, data_slew, clock_slew):
    """The larger constraint of the storing edges for one data sense and slew point, with its edge; ties keep
    the rising edge."""
    options = [(found[Search(kind, edge, sense, data_slew, clock_slew)], edge) for edge in EDGES
               if Search(kind, edge, sense, data_slew, clock_slew) in found]
    if not options:
        raise CharacteriseError(f"no {kind} figure for data {sense} at {data_slew:g} ns, clock {clock_slew:g} ns")
    best = options[0]
    for option in options[1:]:
        if option[0] > best[0]:
            best = option
    return best


# minimum pulse width
PULSE_STEPS = 20
PULSE_MARGIN_NS = 0.6


@dataclass(frozen=True)
class Pulse:
    """The shortest clock pulse of one level that still stores the data, at one clock slew."""
    level: str
    clock_slew: float

    @property
    def label(self):
        return f"pulse_{self.level}_{self.clock_slew:g}"


def pulses(slews=CONSTRAINT_SLEWS_NS):
    return [Pulse(level, slew) for level in ("high", "low") for slew in slews]


def pulse_points(start, width, ramp, base, top):
    """A clock pulse whose 50 % crossings lie width apart: a trapezoid with ramps of ramp, or below width = ramp a
    triangle whose peak still passes the middle."""
    if width > ramp:
        return [(start, base), (start + ramp, top), (start + width, top), (start + width + ramp, base)]
    rise = (width + ramp) / 2
    return [(start, base), (start + rise, base + (top - base) * rise / ramp), (start + 2 * rise, base)]


def pulse_widths(pulse, low=None, high=None):
    """The coarse widths of a search, from 0.02 ns to the clock ramp and PULSE_MARGIN_NS in PULSE_STEPS, or
    PULSE_STEPS between two widths of a coarse sweep."""
    ramp = ramp_ns(pulse.clock_slew)
    low = 0.02 if low is None else low
    high = ramp + PULSE_MARGIN_NS if high is None else high
    return [round(low + (high - low) * k / PULSE_STEPS, 4) for k in range(PULSE_STEPS + 1)]


def pulse_waves(spec, pulse, widths, vdd):
    """Clock and data of a pulse sweep. In each cycle a storing edge loads the old value with the clock settled
    at the level before the pulse, the data moves to the new value, and a pulse of the searched level follows;
    the new value must be stored at the end of the cycle. Each width is tried with the output rising and then
    falling. Returns (clock, data, [end of each cycle])."""
    ramp, data_ramp = ramp_ns(pulse.clock_slew), ramp_ns(DATA_SLEW_NS)
    settle = ramp + SWEEP_SETTLE_NS
    rest = 0 if pulse.level == "high" else 1
    level = rest
    clock, data, ends = [(0, vdd * level)], [(0, 0.0)], []
    t, value = 1.0, 0
    # each width twice, so that the output rises in one cycle and falls in the next
    for width in (w for w in widths for _ in range(2)):
        old = value
        new = 1 - old
        # a storing edge with the old value, the clock back at its resting level after it
        stored = False
        while not (stored and level == rest):
            edge = "rise" if level == 0 else "fall"
            clock += [(t, vdd * level), (t + ramp, vdd * (1 - level))]
            stored = stored or edge in spec.edges
            level, t = 1 - level, t + settle
        data += [(t, vdd * old), (t + data_ramp, vdd * new)]
        t += data_ramp + SWEEP_SETTLE_NS
        clock += pulse_points(t, width, ramp, vdd * rest, vdd * (1 - rest))
        t = clock[-1][0] + settle
        ends.append(t)
        value = new
        t += SWEEP_SETTLE_NS
    if any(b[0] <= a[0] for a, b in zip(clock, clock[1:])):
        raise CharacteriseError(f"{spec.name} {pulse.label}: the sweep's edges overlap")
    return clock, data, ends


def pulse_deck(spec, corner, pulse, widths):
    vdd = corner.vdd
    clock, data, ends = pulse_waves(spec, pulse, widths, vdd)
    lines = header(f"* {spec.name} {pulse.label} at {corner.name}", spec, corner)
    lines += [f"cload {spec.output} 0 {CAP_LOAD_PF}p"] + source_lines(spec, vdd, clock, data)
    lines += [".control", "set num_threads=1", f"tran 1p {ends[-1] + 0.01:.4f}n 0 {MAX_STEP_PS}p"]
    for index, end in enumerate(ends):
        lines += [f"meas tran y{index} find v({spec.output.lower()}) at={end - 0.002:.4f}n",
                  f'echo "PULSE {index} $&y{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pulse_results(log, widths, vdd):
    """True for each width whose two cycles both stored their new value: the output ends within SETTLE_PCT of
    VDD of the rail that each cycle's data asks for, high in the first of the two and low in the second."""
    rows = parse_rows(log, "PULSE", 2, (2 * len(widths), 1))
    found = []
    for k in range(len(widths)):
        high, low = rows[(2 * k,)][0], rows[(2 * k + 1,)][0]
        found.append(abs(high - vdd) <= SETTLE_PCT / 100 * vdd and abs(low) <= SETTLE_PCT / 100 * vdd)
    return found


def pulse_bracket(pulse, widths, stored):
    """The two neighbouring widths between which the sweep turns from failing to storing; anything else is an
    error."""
    pattern = "".join("P" if v else "f" for v in stored)
    if len(stored) != len(widths):
        raise CharacteriseError(f"{pulse.label}: {len(stored)} results for {len(widths)} widths")
    turns = [k for k in range(1, len(widths)) if not stored[k - 1] and stored[k]]
    if len(turns) != 1 or stored[0] or not stored[-1] or \
            any(stored[k - 1] and not stored[k] for k in range(1, len(widths))):
        raise CharacteriseError(f"{pulse.label}: the sweep from {widths[0]} to {widths[-1]} ns does not bracket "
                                f"the pulse width ({pattern})")
    return widths[turns[0] - 1], widths[turns[0]]


def pulse_job(spec, corner, pulse, widths, folder, stage):
    job = Job(spec, corner, f"pulse_{stage}", pulse_deck(spec, corner, pulse, widths), 1,
              folder=Path(folder) / f"{pulse.label}_{stage}")
    job.search, job.times = pulse, widths
    return job


def pulse_first(spec, corner, folder, chosen=None):
    chosen = pulses() if chosen is None else chosen
    base = Path(folder) / corner.name / spec.name
    return [pulse_job(spec, corner, pulse, pulse_widths(pulse), base, "coarse") for pulse in chosen]


def pulse_second(first):
    second = []
    for job in first:
        low, high = pulse_bracket(job.search, job.times, pulse_results(job.log, job.times, job.corner.vdd))
        second.append(pulse_job(job.cell, job.corner, job.search, pulse_widths(job.search, low, high),
                                job.folder.parent, "fine"))
    return second


def pulse_found(second):
    return {job.search: pulse_bracket(job.search, job.times, pulse_results(job.log, job.times, job.corner.vdd))[1]
            for job in second}


@dataclass
class FlopResult:
    cell: FlopSpec
    area: float
    corner: object
    table: dict
    constraints: dict
    pulses: dict
    capacitance: dict
    transients: int = 0
    cpu: float = 0.0


def characterise(specs, corner_list, folder, areas, queue):
    """Every table and search of every flip-flop at every corner through one queue: the clock tables, the pins
    and every first sweep together, then the second sweeps, then points of the clock tables run again where
    they had not settled; returns {(cell, corner): FlopResult}. areas maps each cell to its area in um2."""
    pairs = [(spec, corner) for corner in corner_list for spec in specs]
    keys = [(spec.name, corner.name) for spec, corner in pairs]
    clocks = {key: clock_jobs(spec, corner, Path(folder) / corner.name / spec.name / "clock")
              for key, (spec, corner) in zip(keys, pairs)}
    pins = {key: pin_job(spec, corner, folder) for key, (spec, corner) in zip(keys, pairs)}
    firsts = {key: constraint_first(spec, corner, folder) for key, (spec, corner) in zip(keys, pairs)}
    widths = {key: pulse_first(spec, corner, folder) for key, (spec, corner) in zip(keys, pairs)}
    queue.run([job for key in keys for job in clocks[key] + [pins[key]] + firsts[key] + widths[key]])
    seconds = {key: constraint_second(firsts[key]) for key in keys}
    narrow = {key: pulse_second(widths[key]) for key in keys}
    queue.run([job for key in keys for job in seconds[key] + narrow[key]])
    results = {}
    for key, (spec, corner) in zip(keys, pairs):
        table, ran = settled_table(queue, spec, corner, clocks[key])
        spent = ran + [pins[key]] + firsts[key] + seconds[key] + widths[key] + narrow[key]
        results[key] = FlopResult(spec, areas[spec.name], corner, table, constraint_found(seconds[key]),
                                  pulse_found(narrow[key]), pin_results(pins[key]),
                                  sum(j.transients for j in spent), sum(j.cpu for j in spent))
    return results
