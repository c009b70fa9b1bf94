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

# settling time after an edge, generous for the slow corner
SETTLE_NS = 1.0
SETTLE_NS_PER_PF = 25.0
START_NS = 0.2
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
    text = Path(netlist).read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text, re.M | re.I)
    if not match:
        raise CharacteriseError(f"{netlist} has no .subckt {name}")
    return match.group(1).split()


# decks
def header(title, spec, corner):
    return [title, f".lib cornerMOSlv.lib {corner.section}", f".include {Path(spec.netlist).resolve()}",
            f".temp {corner.temp:g}", ".option reltol=1e-4"]


def instance(spec):
    return f"xdut {' '.join(spec.ports)} {spec.name}"


def settle_ns(load_pf):
    return SETTLE_NS + SETTLE_NS_PER_PF * load_pf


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


def drive(spec, vdd, pin, side, slew, load):
    """Control lines that set the ramp on pin, the side levels and the load, and rebuild the circuit."""
    settle = settle_ns(load)
    lines = [f"alterparam slew={slew}n", f"alterparam load={load}p", f"alterparam settle={settle}n"]
    for other in spec.inputs:
        if other == pin:
            lines += [f"alterparam lo_{other}=0", f"alterparam hi_{other}={vdd:g}"]
        else:
            level = vdd if side[other] else 0
            lines += [f"alterparam lo_{other}={level:g}", f"alterparam hi_{other}={level:g}"]
    lines.append("reset")
    ramp = slew * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
    t1, t2 = START_NS, START_NS + ramp + settle
    return lines, t1, t2, t2 + ramp + settle


def delay_deck(spec, corner, pin, side, slews=SLEWS_NS, loads=LOADS_PF, step_ps=MAX_STEP_PS):
    """One transient for each grid point: the pin rises, then falls, with the side inputs held."""
    vdd = corner.vdd
    lines = header(f"* {spec.name} {pin} delay table at {corner.name}", spec, corner) + inputs(spec, vdd)
    lines += [".control", "set num_threads=1"]
    mid, low, high = vdd * DELAY_PCT / 100, vdd * SLEW_LOW_PCT / 100, vdd * SLEW_HIGH_PCT / 100
    out = spec.output.lower()
    rise_out, fall_out = ("rise", "fall") if side_sense(spec, pin, side) else ("fall", "rise")
    for i, slew in enumerate(slews):
        for j, load in enumerate(loads):
            control, t1, t2, stop = drive(spec, vdd, pin, side, slew, load)
            lines += control
            lines += [f"tran 1p {stop:.4f}n 0 {step_ps}p",
                      f"meas tran d1 trig v({pin.lower()}) val={mid:g} rise=1 targ v({out}) val={mid:g} {rise_out}=1",
                      f"meas tran d2 trig v({pin.lower()}) val={mid:g} fall=1 targ v({out}) val={mid:g} {fall_out}=1",
                      slew_meas("s1", out, low, high, rise_out), slew_meas("s2", out, low, high, fall_out),
                      f"meas tran q1 integ i(vdd) from={t1:.4f}n to={t2:.4f}n",
                      f"meas tran q2 integ i(vdd) from={t2:.4f}n to={stop:.4f}n",
                      f"meas tran l1 find i(vdd) at={t2 - 0.002:.4f}n",
                      f"meas tran l2 find i(vdd) at={stop - 0.002:.4f}n",
                      f"meas tran y1 find v({out}) at={t2 - 0.002:.4f}n",
                      f"meas tran y2 find v({out}) at={stop - 0.002:.4f}n",
                      f'echo "POINT {i} {j} $&d1 $&d2 $&s1 $&s2 $&q1 $&q2 $&l1 $&l2 $&y1 $&y2"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", len(slews) * len(loads)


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
    """Power from every source, the supply and the inputs held high, in each input state."""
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
        lines += ["op", f"let pleak = -({sources})", f'echo "STATE {index} $&pleak"']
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
    slews: tuple = SLEWS_NS
    loads: tuple = LOADS_PF
    temp: float = None
    log: str = ""
    cpu: float = 0.0


class Queue:
    """Jobs run as ngspice sessions, one thread each, as many at once as there are cores."""

    def __init__(self, workers=None, timeout=1800):
        self.workers = workers or os.cpu_count() or 1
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
            label = "_".join(f"{k}{v}" for k, v in side.items())
            found.append(delay_job(spec, corner, pin, side, base / f"delay_{pin}_{label}"))
    deck, count = capacitance_deck(spec, corner)
    found.append(Job(spec, corner, "capacitance", deck, count, folder=base / "capacitance"))
    deck, count = leakage_deck(spec, corner)
    found.append(Job(spec, corner, "leakage", deck, 0, folder=base / "leakage"))
    return found


def worst(options):
    """The option with the largest delay; ties keep the first."""
    if not options:
        raise CharacteriseError("no side state to pick from")
    best = options[0]
    for option in options[1:]:
        if option["delay"] > best["delay"]:
            best = option
    return best


def delay_job(spec, corner, pin, side, folder, slews=SLEWS_NS, loads=LOADS_PF, step_ps=MAX_STEP_PS):
    deck, count = delay_deck(spec, corner, pin, side, slews, loads, step_ps)
    return Job(spec, corner, "delay", deck, count, pin, side, Path(folder), slews=tuple(slews), loads=tuple(loads))


def delay_results(job):
    rows = parse_rows(job.log, "POINT", 12, (len(job.slews) * len(job.loads), 10))
    vdd = job.corner.vdd
    rise_out = side_sense(job.cell, job.pin, job.side)
    table = {}
    for (i, j), values in rows.items():
        d1, d2, s1, s2, q1, q2, l1, l2, y1, y2 = values
        high, low = (y1, y2) if rise_out else (y2, y1)
        if high < 0.9 * vdd or low > 0.1 * vdd:
            raise CharacteriseError(f"{job.folder}: point {i},{j} did not settle (output {y1:.3f} V, {y2:.3f} V)")
        if min(d1, d2, s1, s2) <= 0:
            raise CharacteriseError(f"{job.folder}: point {i},{j} has a delay or slew that is not positive")
        load = job.loads[j] * 1e-12
        ramp = job.slews[i] * 1e-9 * 100 / (SLEW_HIGH_PCT - SLEW_LOW_PCT)
        window = ramp + settle_ns(job.loads[j]) * 1e-9
        energy1 = -vdd * (q1 - l1 * window)
        energy2 = -vdd * (q2 - l2 * window)
        # the supply charges the load only on the rising output edge
        if rise_out:
            rise = {"delay": d1, "slew": s1, "energy": energy1 - load * vdd * vdd}
            fall = {"delay": d2, "slew": s2, "energy": energy2}
        else:
            fall = {"delay": d1, "slew": s1, "energy": energy1}
            rise = {"delay": d2, "slew": s2, "energy": energy2 - load * vdd * vdd}
        table[(i, j)] = {"rise": rise, "fall": fall}
    return table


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


def leakage_results(job):
    states = list(job.cell.states())
    rows = parse_rows(job.log, "STATE", 2, (len(states), 1))
    found = []
    for (index,), (power,) in rows.items():
        state, output = states[index]
        found.append((state, output, power))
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
    """Every table of every cell at every corner through one queue; returns results by (cell, corner)."""
    jobs = [job for corner in corner_list for spec in specs for job in jobs_for(spec, corner, folder)]
    Queue(workers).run(jobs)
    results = {}
    for spec in specs:
        for corner in corner_list:
            mine = [j for j in jobs if j.cell is spec and j.corner == corner]
            arcs = {}
            for pin, sides, sense in spec.arcs():
                tables = [delay_results(j) for j in mine if j.kind == "delay" and j.pin == pin]
                merged = {}
                for point in tables[0]:
                    merged[point] = {edge: worst([t[point][edge] for t in tables]) for edge in ("rise", "fall")}
                arcs[pin] = {"sense": sense, "table": merged}
            capacitance = capacitance_results(next(j for j in mine if j.kind == "capacitance"))
            leakage = leakage_results(next(j for j in mine if j.kind == "leakage"))
            results[(spec.name, corner.name)] = Result(spec, corner, arcs, capacitance, leakage,
                                                       sum(j.transients for j in mine), sum(j.cpu for j in mine))
    return results
