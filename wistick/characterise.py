import ast
import itertools
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

PROCESS_SECTIONS = {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff", "sf": "mos_sf", "fs": "mos_fs"}

# thresholds of the kit's Liberty files
DELAY_PCT = 50
SLEW_LOW_PCT = 20
SLEW_HIGH_PCT = 80
MAX_STEP_PS = 5

# grids taken from the kit's 7-point index, keeping its end points
KIT_SLEWS_NS = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
KIT_LOADS_PF = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
GRID = (0, 1, 3, 5, 6)
SLEWS_NS = tuple(KIT_SLEWS_NS[i] for i in GRID)
LOADS_PF = tuple(KIT_LOADS_PF[i] for i in GRID)

# settling time after an edge's ramp; the window of an edge is its ramp and this time, so that it grows with the
# slew and the load
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
START_NS = 0.2
# An edge has settled when, at the end of its window, the output is within SETTLE_PCT of VDD of its rail and the
# supply current, averaged over the window's last SETTLE_AVERAGE_NS, is so close to the leakage current of the new
# input state that the difference, flowing for as long again as the window, would carry at most SETTLE_ENERGY_J.
# A point that has not is run again with its settling time SETTLE_GROWTH times longer, up to SETTLE_TRIES windows
# in all, and is an error after.
SETTLE_PCT = 1.0
SETTLE_ENERGY_J = 0.1e-15
SETTLE_AVERAGE_NS = 0.2
SETTLE_GROWTH = 2
SETTLE_TRIES = 4
# An internal energy below minus a floor is an error. An input edge can give back to the supply at most the charge
# it moves through its own pin, so the floor is ENERGY_FLOOR_J plus the pin's capacitance x VDD^2; the
# accounting's own error is well inside ENERGY_FLOOR_J.
ENERGY_FLOOR_J = 0.2e-15
CAP_SLEW_NS = 0.0966
CAP_LOAD_PF = 0.0048


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float

    @property
    def section(self):
        if self.process not in PROCESS_SECTIONS:
            raise CharacteriseError(f"corner {self.name}: unknown process '{self.process}'")
        return PROCESS_SECTIONS[self.process]


def corners(limits):
    """Corners of a limits file, in its order."""
    try:
        table = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise CharacteriseError(f"cannot read corners from {limits}: {err}") from err
    found = [Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"])) for c in table.get("corner", [])]
    if not found:
        raise CharacteriseError(f"{limits} has no [[corner]]")
    return found


# boolean functions in Liberty notation
def parse_function(text):
    """A Liberty function (! & * | + and parentheses) as a Python expression tree."""
    source = text.replace("!", " not ").replace("&", " and ").replace("|", " or ").replace("*", " and ")
    source = source.replace("+", " or ")
    if "^" in source:
        raise CharacteriseError(f"function '{text}': exclusive or is not supported")
    try:
        tree = ast.parse(source.strip(), mode="eval")
    except SyntaxError:
        raise CharacteriseError(f"function '{text}' cannot be parsed") from None
    for node in ast.walk(tree):
        if not isinstance(node, (ast.Expression, ast.BoolOp, ast.UnaryOp, ast.Not, ast.And, ast.Or, ast.Name,
                                 ast.Load)):
            raise CharacteriseError(f"function '{text}' holds '{type(node).__name__}'")
    return tree


def evaluate(tree, values):
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Name):
            if node.id not in values:
                raise CharacteriseError(f"function names unknown pin {node.id}")
            return bool(values[node.id])
        if isinstance(node, ast.UnaryOp):
            return not walk(node.operand)
        results = [walk(v) for v in node.values]
        return all(results) if isinstance(node.op, ast.And) else any(results)
    return walk(tree)


@dataclass
class CellSpec:
    name: str
    inputs: list
    output: str
    function: str
    area: float
    netlist: Path
    ports: list = field(default_factory=list)
    # max_transition of each input pin that sets its own, in ns
    max_transition: dict = field(default_factory=dict)

    def tree(self):
        return parse_function(self.function)

    def arcs(self):
        """(pin, side states, sense) for each input; a side state makes the output follow the pin."""
        tree = self.tree()
        found = []
        for pin in self.inputs:
            others = [p for p in self.inputs if p != pin]
            sides, senses = [], set()
            for bits in itertools.product((0, 1), repeat=len(others)):
                state = dict(zip(others, bits))
                low = evaluate(tree, {**state, pin: 0})
                high = evaluate(tree, {**state, pin: 1})
                if low != high:
                    sides.append(state)
                    senses.add("positive_unate" if high else "negative_unate")
            if not sides:
                raise CharacteriseError(f"{self.name}: output does not depend on {pin}")
            if len(senses) > 1:
                raise CharacteriseError(f"{self.name}: {pin} is not unate")
            found.append((pin, sides, senses.pop()))
        return found

    def states(self):
        tree = self.tree()
        for bits in itertools.product((0, 1), repeat=len(self.inputs)):
            state = dict(zip(self.inputs, bits))
            yield state, evaluate(tree, state)


def subckt_ports(netlist, name):
    """Ports of a subcircuit in order, its header continued on '+' lines and its parameters left out."""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {name}")
    return [word for word in match.group(1).split() if "=" not in word]


# decks
def header(title, spec, corner):
    return [title, f".lib cornerMOSlv.lib {corner.section}", f".include {Path(spec.netlist).resolve()}",
            f".temp {corner.temp:g}", ".option reltol=1e-4"]


def instance(spec):
    return f"xdut {' '.join(spec.ports)} {spec.name}"


def ramp_ns(slew_ns):
    """Rail-to-rail time of a straight ramp whose SLEW_LOW_PCT to SLEW_HIGH_PCT time is slew_ns."""
    return slew_ns * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)


def settle_ns(load_pf, tries=1):
    """Settling time after an edge's ramp at try 1, 2, ... (each try SETTLE_GROWTH times longer)."""
    return (SETTLE_NS + SETTLE_NS_PER_PF * load_pf) * SETTLE_GROWTH ** (tries - 1)


def inputs(spec, vdd):
    """One source for each input, a ramp up and back down between lo_PIN and hi_PIN."""
    lines = [f".param vdd={vdd:g} slew=0.1n load=0.01p settle=2n",
             ".param ramp='slew*100/(%d-%d)' t1=%gn t2='t1+ramp+settle'" % (SLEW_HIGH_PCT, SLEW_LOW_PCT, START_NS),
             ".param " + " ".join(f"lo_{p}=0 hi_{p}=0" for p in spec.inputs),
             "vdd VDD 0 'vdd'", "vss VSS 0 0", f"cload {spec.output} 0 'load'", instance(spec)]
    for pin in spec.inputs:
        lines.append(f"v{pin} {pin} 0 pwl(0 'lo_{pin}' 't1' 'lo_{pin}' 't1+ramp' 'hi_{pin}' 't2' 'hi_{pin}' "
                     f"'t2+ramp' 'lo_{pin}')")
    return lines


def drive(spec, vdd, pin, side, slew, load, settle=None):
    """Control lines that set the ramp on pin, the side levels, the load and the settling time in ns, and rebuild
    the circuit."""
    settle = settle_ns(load) if settle is None else settle
    lines = [f"alterparam slew={slew}n", f"alterparam load={load}p", f"alterparam settle={settle}n"]
    for other in spec.inputs:
        if other == pin:
            lines += [f"alterparam lo_{other}=0", f"alterparam hi_{other}={vdd:g}"]
        else:
            level = vdd if side[other] else 0
            lines += [f"alterparam lo_{other}={level:g}", f"alterparam hi_{other}={level:g}"]
    lines.append("reset")
    ramp = ramp_ns(slew)
    t1, t2 = START_NS, START_NS + ramp + settle
    return lines, t1, t2, t2 + ramp + settle


def grid(slews=SLEWS_NS, loads=LOADS_PF, tries=1):
    """The points of a delay table as (i, j, slew, load, settle_ns)."""
    return [(i, j, slew, load, settle_ns(load, tries)) for i, slew in enumerate(slews) for j, load in enumerate(loads)]


def delay_deck(spec, corner, pin, side, points, step_ps=MAX_STEP_PS):
    """One transient for each point: the pin rises, then falls, with the side inputs held. Each point prints its
    delays, slews, the supply charge and the supply current at the end of each edge's window, and the output at
    the start of the first window and at the end of each."""
    vdd = corner.vdd
    lines = header(f"* {spec.name} {pin} delay table at {corner.name}", spec, corner) + inputs(spec, vdd)
    lines += [".control", "set num_threads=1"]
    mid, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    out = spec.output.lower()
    rise_out, fall_out = ("rise", "fall") if side_sense(spec, pin, side) else ("fall", "rise")
    for i, j, slew, load, settle in points:
        control, t1, t2, stop = drive(spec, vdd, pin, side, slew, load, settle)
        lines += control
        lines += [f"tran 1p {stop:.4f}n 0 {step_ps}p",
                  f"meas tran d1 trig v({pin.lower()}) val={mid:g} rise=1 targ v({out}) val={mid:g} {rise_out}=1",
                  f"meas tran d2 trig v({pin.lower()}) val={mid:g} fall=1 targ v({out}) val={mid:g} {fall_out}=1",
                  slew_meas("s1", out, low, high, rise_out), slew_meas("s2", out, low, high, fall_out),
                  f"meas tran q1 integ i(vdd) from={t1:.4f}n to={t2:.4f}n",
                  f"meas tran q2 integ i(vdd) from={t2:.4f}n to={stop:.4f}n",
                  current_meas("i1", t2), current_meas("i2", stop),
                  f"meas tran y0 find v({out}) at={t1:.4f}n",
                  f"meas tran y1 find v({out}) at={t2 - 0.002:.4f}n",
                  f"meas tran y2 find v({out}) at={stop - 0.002:.4f}n",
                  f'echo "POINT {i} {j} $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&i1 $&i2 $&y0 $&y1 $&y2"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(points)


def current_meas(name, end_ns):
    """The supply current averaged over SETTLE_AVERAGE_NS just before the end of a window. A value found at one
    time point can be far off: in the last picoseconds of a transient ngspice gave 30 nA into the supply of
    sg13g2_a21oi_1 where 10 ps earlier it gave the leakage, 62 pA out of it."""
    begin, end = end_ns - SETTLE_AVERAGE_NS - 0.01, end_ns - 0.01
    return f"meas tran {name} avg i(vdd) from={begin:.4f}n to={end:.4f}n"


def side_sense(spec, pin, side):
    """True where the output rises with the pin."""
    return evaluate(spec.tree(), {**side, pin: 1})


def slew_meas(name, node, low, high, edge):
    if edge == "rise":
        return f"meas tran {name} trig v({node}) val={low:g} rise=1 targ v({node}) val={high:g} rise=1"
    return f"meas tran {name} trig v({node}) val={high:g} fall=1 targ v({node}) val={low:g} fall=1"


def capacitance_deck(spec, corner):
    """Charge into each input over its rise and its fall, with a side state that makes the output switch."""
    vdd = corner.vdd
    lines = header(f"* {spec.name} input capacitance at {corner.name}", spec, corner) + inputs(spec, vdd)
    lines += [".control", "set num_threads=1"]
    arcs = spec.arcs()
    for index, (pin, sides, _) in enumerate(arcs):
        control, t1, t2, stop = drive(spec, vdd, pin, sides[0], CAP_SLEW_NS, CAP_LOAD_PF)
        lines += control
        lines += [f"tran 1p {stop:.4f}n 0 {MAX_STEP_PS}p",
                  f"meas tran c1 integ i(v{pin.lower()}) from={t1:.4f}n to={t2:.4f}n",
                  f"meas tran c2 integ i(v{pin.lower()}) from={t2:.4f}n to={stop:.4f}n",
                  f'echo "PIN {index} $&c1 $&c2"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(arcs)


def leakage_deck(spec, corner):
    """Power from every source, the supply and the inputs held high, and the supply's own current, in each input
    state."""
    vdd = corner.vdd
    lines = header(f"* {spec.name} leakage at {corner.name}", spec, corner)
    lines += ["vdd VDD 0 " + f"{vdd:g}", "vss VSS 0 0", instance(spec)]
    lines += [f"v{pin} {pin} 0 0" for pin in spec.inputs]
    lines += [".control", "set num_threads=1"]
    states = list(spec.states())
    for index, (state, _) in enumerate(states):
        lines += [f"alter v{pin.lower()} dc = {vdd if bit else 0:g}" for pin, bit in state.items()]
        sources = " + ".join([f"vdd#branch*{vdd:g}"] + [f"v{pin.lower()}#branch*v({pin.lower()})"
                                                          for pin in spec.inputs])
        lines += ["op", f"let pleak = -({sources})", "let ileak = vdd#branch",
                  f'echo "STATE {index} $&pleak $&ileak"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(states)


# results
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_rows(text, tag, width, expected):
    """Rows of numbers after a tag; an error line, a failed measure or a short row is an error."""
    bad = [line for line in text.splitlines() if re.search(r"\berror\b|failed|no such variable|not found",
                                                          line, re.I)]
    if bad:
        raise CharacteriseError(f"ngspice reported: {bad[0].strip()}")
    rows = {}
    for line in text.splitlines():
        if not line.startswith(tag + " "):
            continue
        words = line.split()[1:]
        if len(words) != width or not all(re.fullmatch(NUMBER, w) for w in words):
            raise CharacteriseError(f"unparsed result line: {line.strip()}")
        key = tuple(int(w) for w in words[:width - expected[1]])
        rows[key] = [float(w) for w in words[width - expected[1]:]]
    if len(rows) != expected[0]:
        raise CharacteriseError(f"{len(rows)} {tag} results where {expected[0]} were expected")
    return rows


@dataclass
class Job:
    cell: CellSpec
    corner: Corner
    kind: str
    deck: str
    transients: int
    pin: str = ""
    side: dict = field(default_factory=dict)
    folder: Path = None
    points: list = field(default_factory=list)
    tries: int = 1
    temp: float = None
    log: str = ""
    cpu: float = 0.0


class Queue:
    """Jobs run as ngspice sessions, one thread each, as many at once as there are cores."""

    def __init__(self, workers=None, timeout=1800):
        # the cores this process may run on, which a pinned run (taskset) narrows
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.timeout = timeout

    def run_one(self, job):
        job.folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", job.folder / ".spiceinit")
        (job.folder / "deck.sp").write_text(job.deck)
        env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
        with open(job.folder / "ngspice.log", "w") as log:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=job.folder, stdout=log,
                                       stderr=subprocess.STDOUT, env=env)
            begin = time.monotonic()
            while True:
                pid, status, usage = os.wait4(process.pid, os.WNOHANG)
                if pid:
                    break
                if time.monotonic() - begin > self.timeout:
                    process.kill()
                    os.wait4(process.pid, 0)
                    raise CharacteriseError(f"{job.folder}: ngspice did not finish within {self.timeout} s")
                time.sleep(0.05)
        job.cpu = usage.ru_utime + usage.ru_stime
        job.log = (job.folder / "ngspice.log").read_text(errors="replace")
        if os.waitstatus_to_exitcode(status) != 0:
            raise CharacteriseError(f"{job.folder}: ngspice exited with {os.waitstatus_to_exitcode(status)}")
        return job

    def run(self, jobs):
        with ThreadPoolExecutor(max_workers=self.workers) as pool:
            return list(pool.map(self.run_one, jobs))


def jobs_for(spec, corner, folder):
    found = []
    base = Path(folder) / corner.name / spec.name
    for pin, sides, _ in spec.arcs():
        for side in sides:
            found.append(delay_job(spec, corner, pin, side, base / f"delay_{pin}_{side_label(side)}"))
    deck, count = capacitance_deck(spec, corner)
    found.append(Job(spec, corner, "capacitance", deck, count, folder=base / "capacitance"))
    found.append(leakage_job(spec, corner, base / "leakage"))
    return found


def leakage_job(spec, corner, folder):
    return Job(spec, corner, "leakage", leakage_deck(spec, corner)[0], 0, folder=Path(folder))


def side_label(side):
    return "_".join(f"{k}{v}" for k, v in side.items())


def worst(options):
    """The option with the largest delay; ties keep the first."""
    if not options:
        raise CharacteriseError("no side state to pick from")
    best = options[0]
    for option in options[1:]:
        if option["delay"] > best["delay"]:
            best = option
    return best


def delay_job(spec, corner, pin, side, folder, slews=SLEWS_NS, loads=LOADS_PF, step_ps=MAX_STEP_PS, points=None,
              tries=1):
    """A delay table job over a grid, or over the points given as (i, j, slew, load, settle_ns)."""
    points = grid(slews, loads, tries) if points is None else points
    deck, count = delay_deck(spec, corner, pin, side, points, step_ps)
    return Job(spec, corner, "delay", deck, count, pin, side, Path(folder), points=list(points), tries=tries)


def state_key(state):
    return tuple(sorted(state.items()))


def settle_margin(vdd, window):
    """The largest difference between the supply current at the end of a window and the leakage current: flowing
    for as long again as the window, it would carry SETTLE_ENERGY_J."""
    return SETTLE_ENERGY_J / (vdd * window)


def unsettled_reason(y, rail, current, leak, vdd, window):
    """Why an edge has not settled at the end of its window (in s), or "" where it has: the output must be within
    SETTLE_PCT of VDD of its rail and the supply current within settle_margin of the state's leakage current."""
    if abs(y - rail) > SETTLE_PCT / 100 * vdd:
        return f"output {y:.4f} V, {abs(y - rail) / vdd * 100:.2f} % of VDD from its rail"
    if abs(current - leak) > settle_margin(vdd, window):
        return (f"supply current {current:.3g} A against a leakage of {leak:.3g} A, more than "
                f"{settle_margin(vdd, window):.3g} A apart")
    return ""


def energy_floor(vdd, pin_capacitance):
    """The least internal energy that an edge of a pin with this capacitance may have, as a positive number."""
    return ENERGY_FLOOR_J + pin_capacitance * vdd * vdd


def internal_energy(vdd, charge, leak_current, window, load, swing, charges_load, floor, where):
    """The energy that the cell drew from the supply in one window, less its state's leakage over the window and
    the charge that the load took from the supply (load x VDD x the output's swing, on a rising output only).
    charge and leak_current are ngspice's i(vdd), negative while the supply delivers. Below -floor it is an
    error."""
    energy = -vdd * (charge - leak_current * window)
    if charges_load:
        energy -= load * vdd * swing
    if energy < -floor:
        raise CharacteriseError(f"{where}: internal energy {energy * 1e15:.3f} fJ, below -{floor * 1e15:.3g} fJ")
    return energy


def delay_results(job, leakage, floor=ENERGY_FLOOR_J):
    """The settled points of a delay job as {(i, j): {"rise": ..., "fall": ...}}, and the others as
    [((i, j), reason)]. leakage maps each input state (state_key) to its supply current; floor is the pin's
    energy_floor."""
    rows = parse_rows(job.log, "POINT", 13, (len(job.points), 11))
    vdd = job.corner.vdd
    rise_out = side_sense(job.cell, job.pin, job.side)
    points = {(i, j): (slew, load, settle) for i, j, slew, load, settle in job.points}
    try:
        leak_high = leakage[state_key({**job.side, job.pin: 1})]
        leak_low = leakage[state_key({**job.side, job.pin: 0})]
    except KeyError as err:
        raise CharacteriseError(f"{job.folder}: no leakage for input state {err.args[0]}") from None
    rail1, rail2 = (vdd, 0.0) if rise_out else (0.0, vdd)
    table, unsettled = {}, []
    for (i, j), values in rows.items():
        if (i, j) not in points:
            raise CharacteriseError(f"{job.folder}: point {i},{j} was not asked for")
        d1, d2, s1, s2, q1, q2, i1, i2, y0, y1, y2 = values
        slew, load_pf, settle = points[(i, j)]
        window = (ramp_ns(slew) + settle) * 1e-9
        reason = (unsettled_reason(y1, rail1, i1, leak_high, vdd, window)
                  or unsettled_reason(y2, rail2, i2, leak_low, vdd, window))
        if reason:
            unsettled.append(((i, j), reason))
            continue
        if min(d1, d2, s1, s2) <= 0:
            raise CharacteriseError(f"{job.folder}: point {i},{j} has a delay or slew that is not positive")
        where = f"{job.folder}: point {i},{j}"
        # the pin rises in the first window and falls in the second; the load takes charge on a rising output
        energy1 = internal_energy(vdd, q1, leak_high, window, load_pf * 1e-12, y1 - y0, rise_out, floor, where)
        energy2 = internal_energy(vdd, q2, leak_low, window, load_pf * 1e-12, y2 - y1, not rise_out, floor, where)
        first = {"delay": d1, "slew": s1, "energy": energy1}
        second = {"delay": d2, "slew": s2, "energy": energy2}
        table[(i, j)] = {"rise": first, "fall": second} if rise_out else {"rise": second, "fall": first}
    return table, unsettled


def delay_tables(queue, jobs, leakage, floors=None):
    """The table of each delay job, with each point that has not settled run again in a longer window, up to
    SETTLE_TRIES windows; returns ({id of first job: table}, every job run, retries included). leakage and
    floors are keyed by (cell, corner), floors then by pin; without floors every pin has ENERGY_FLOOR_J."""
    tables = {id(job): {} for job in jobs}
    ran = list(jobs)
    waiting = [(job, job) for job in jobs]
    while waiting:
        again = []
        for first, job in waiting:
            key = (job.cell.name, job.corner.name)
            floor = floors[key][job.pin] if floors else ENERGY_FLOOR_J
            table, unsettled = delay_results(job, leakage[key], floor)
            tables[id(first)].update(table)
            if not unsettled:
                continue
            if job.tries >= SETTLE_TRIES:
                (i, j), reason = unsettled[0]
                settle = next(p[4] for p in job.points if p[:2] == (i, j))
                raise CharacteriseError(f"{first.folder}: point {i},{j} did not settle in {SETTLE_TRIES} windows, "
                                        f"the last {settle:.1f} ns after the ramp: {reason}")
            tries = job.tries + 1
            again_at = {point for point, _ in unsettled}
            points = [(i, j, slew, load, settle_ns(load, tries)) for i, j, slew, load, _ in job.points
                      if (i, j) in again_at]
            again.append((first, delay_job(job.cell, job.corner, job.pin, job.side,
                                           first.folder.parent / f"{first.folder.name}_try{tries}", points=points,
                                           tries=tries)))
        if again:
            queue.run([job for _, job in again])
            ran += [job for _, job in again]
        waiting = again
    return tables, ran


def capacitance_results(job):
    arcs = job.cell.arcs()
    rows = parse_rows(job.log, "PIN", 3, (len(arcs), 2))
    vdd = job.corner.vdd
    found = {}
    for (index,), (c1, c2) in rows.items():
        rise, fall = -c1 / vdd, c2 / vdd
        if rise <= 0 or fall <= 0:
            raise CharacteriseError(f"{job.folder}: pin {arcs[index][0]} has a capacitance that is not positive")
        found[arcs[index][0]] = {"rise": rise, "fall": fall}
    return found


def leakage_currents(leakage):
    """{state_key: supply current} from leakage_results."""
    return {state_key(state): current for state, _, _, current in leakage}


def leakage_results(job):
    """(state, output, power, supply current) of each input state."""
    states = list(job.cell.states())
    rows = parse_rows(job.log, "STATE", 3, (len(states), 2))
    found = []
    for (index,), (power, current) in rows.items():
        state, output = states[index]
        found.append((state, output, power, current))
    return found


@dataclass
class Result:
    cell: CellSpec
    corner: Corner
    arcs: dict
    capacitance: dict
    leakage: list
    transients: int
    cpu: float


def characterise(specs, corner_list, folder, workers=None):
    """Every table of every cell at every corner through one queue, and the points that did not settle again in
    longer windows; returns results by (cell, corner)."""
    queue = Queue(workers)
    jobs = [job for corner in corner_list for spec in specs for job in jobs_for(spec, corner, folder)]
    queue.run(jobs)
    leakage = {(j.cell.name, j.corner.name): leakage_results(j) for j in jobs if j.kind == "leakage"}
    currents = {key: leakage_currents(found) for key, found in leakage.items()}
    capacitance, floors = {}, {}
    for job in jobs:
        if job.kind == "capacitance":
            key = (job.cell.name, job.corner.name)
            capacitance[key] = capacitance_results(job)
            floors[key] = {pin: energy_floor(job.corner.vdd, max(c.values())) for pin, c in capacitance[key].items()}
    tables, ran = delay_tables(queue, [j for j in jobs if j.kind == "delay"], currents, floors)
    results = {}
    for spec in specs:
        for corner in corner_list:
            mine = [j for j in jobs if j.cell is spec and j.corner == corner]
            arcs = {}
            for pin, sides, sense in spec.arcs():
                found = [tables[id(j)] for j in mine if j.kind == "delay" and j.pin == pin]
                merged = {}
                for point in found[0]:
                    merged[point] = {edge: worst([t[point][edge] for t in found]) for edge in ("rise", "fall")}
                arcs[pin] = {"sense": sense, "table": merged}
            spent = [j for j in ran if j.cell is spec and j.corner == corner]
            spent += [j for j in mine if j.kind != "delay"]
            results[(spec.name, corner.name)] = Result(spec, corner, arcs, capacitance[(spec.name, corner.name)],
                                                       leakage[(spec.name, corner.name)],
                                                       sum(j.transients for j in spent), sum(j.cpu for j in spent))
    return results
