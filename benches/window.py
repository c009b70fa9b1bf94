import argparse
import os
import re
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import characterise, kit, lib  # noqa: E402
from wistick.characterise import NUMBER, PROCESS_SECTIONS, CharacteriseError  # noqa: E402

CELL = "wi_dlyflt_1"
NODES = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
POLARITIES = ("high", "low")

# drives of A: the ideal source itself, or the kit's weakest buffer fed by it, through a wire capacitance; for
# buf1_max the wire is found at each corner so that the slower edge at A is the max_transition that the cell's
# Liberty sets on A
KIT_DRIVER = "sg13g2_buf_1"
MAX = "max"
DRIVES = {"ideal": None, "buf1_3f": 3.0, "buf1_30f": 30.0, "buf1_max": MAX}

# stimulus
EDGE_PS = 20
LOAD_FF = 5
SETTLE_NS = 2.0
OBSERVE_NS = 3.0
# finer than the characteriser's 5 ps, because widths at A are read to a fraction of a picosecond
MAX_STEP_PS = 2

# judgement and search
RAIL_PCT = 10
SLEW_LOW_PCT, SLEW_HIGH_PCT = 20, 80
# the ends of the 250 ps to 700 ps band, widened by 5 %, as widths at A
SHORT_PS = 237.5
LONG_PS = 735.0
# where the search goes when a threshold lies outside the band, as in a cell with a shortened chain
FLOOR_PS = 40.0
CEILING_PS = 2000.0
STEPS = 10
# a pulse at A through a kit cell comes out wider or narrower than its source; the source is corrected until the
# width at A is within the tolerance
WIDTH_TOLERANCE_PS = 1.0
CORRECTIONS = 4
TRANSIENTS_PER_POLARITY = 2 * (1 + CORRECTIONS) + STEPS + 1
# the wire for buf1_max: two first loads, then a step along the line through the two runs nearest the aim, until
# the slower edge is the max_transition or at most this much slower
FIRST_LOADS_FF = (3.0, 30.0)
SLEW_TOLERANCE_PCT = 2
LOAD_CORRECTIONS = 3
LOAD_TRANSIENTS = len(FIRST_LOADS_FF) + 1 + LOAD_CORRECTIONS
MOST_TRANSIENTS = len(DRIVES) * len(POLARITIES) * TRANSIENTS_PER_POLARITY + LOAD_TRANSIENTS

TAG = "window_y"
ERROR = re.compile(r"\berror\b|failed|no such variable|not found|timestep too small|aborted", re.I)


class WindowError(Exception):
    pass


@dataclass(frozen=True)
class Extremes:
    rest: float
    lowest: float
    highest: float


@dataclass(frozen=True)
class Pulse:
    """The pulse at A: its width at 50 % (0 where A never crossed), and the 20-80 % times of its rising and
    falling edges (None where the edge stopped short of a level), in ps."""
    width: float
    rise: float | None
    fall: float | None


@dataclass(frozen=True)
class Run:
    verdict: str
    pulse: Pulse


# judgement
def judge(polarity, lowest, highest, vdd):
    """blocked, passed or neither, from Y's extremes after the pulse starts."""
    band = vdd * RAIL_PCT / 100
    rest = 0.0 if polarity == "high" else vdd
    if polarity == "high" and highest >= vdd - band or polarity == "low" and lowest <= band:
        return "passed"
    if rest - band <= lowest and highest <= rest + band:
        return "blocked"
    return "neither"


def rests(polarity, level, vdd):
    rest = 0.0 if polarity == "high" else vdd
    return abs(level - rest) <= vdd * RAIL_PCT / 100


def smaller(first, second):
    return first if first <= second else second


def greater(first, second):
    return first if first >= second else second


def threshold(passes, short, long, short_passed, long_passed, steps=STEPS, floor=FLOOR_PS, ceiling=CEILING_PS):
    """The least width found to pass, halving the bracket steps times; passes(width) runs one transient.

    A threshold below the short pulse or above the long one is searched between the floor and the short pulse, or
    between the long pulse and the ceiling, once the floor is blocked or the ceiling passes.
    """
    low, high = short, long
    if short_passed:
        if passes(floor):
            raise WindowError(f"a {floor:g} ps pulse already passes, so the search range does not bracket the "
                              "threshold")
        low, high = floor, short
    elif not long_passed:
        if not passes(ceiling):
            raise WindowError(f"a {ceiling:g} ps pulse does not pass, so the search range does not bracket the "
                              "threshold")
        low, high = long, ceiling
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


# waveform at A
def crossings(times, values, level, rising):
    """Times at which the waveform crosses level in one direction, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            fraction = before / (before - after)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def edge_time(times, values, polarity_rising, middle, vdd, low_pct, high_pct):
    """20-80 % time of the edge through middle, from the last crossing of its first level before middle to the
    first crossing of its second level after; None where the edge stops short."""
    first, second = (low_pct, high_pct) if polarity_rising else (high_pct, low_pct)
    before = [t for t in crossings(times, values, vdd * first / 100, polarity_rising) if t <= middle]
    after = [t for t in crossings(times, values, vdd * second / 100, polarity_rising) if t >= middle]
    if not before or not after:
        return None
    return after[0] - before[-1]


def pulse_at_a(times, values, polarity, start, vdd):
    half = vdd / 2
    lead_rising = polarity == "high"
    leads = [t for t in crossings(times, values, half, lead_rising) if t >= start]
    if not leads:
        return Pulse(0.0, None, None)
    trails = [t for t in crossings(times, values, half, not lead_rising) if t > leads[0]]
    if not trails:
        raise WindowError(f"A crosses VDD/2 at {leads[0] * 1e12:.1f} ps and never returns")
    lead = edge_time(times, values, lead_rising, leads[0], vdd, SLEW_LOW_PCT, SLEW_HIGH_PCT)
    trail = edge_time(times, values, not lead_rising, trails[0], vdd, SLEW_LOW_PCT, SLEW_HIGH_PCT)
    rise, fall = (lead, trail) if lead_rising else (trail, lead)
    scale = lambda value: None if value is None else value * 1e12  # noqa: E731
    return Pulse((trails[0] - leads[0]) * 1e12, scale(rise), scale(fall))


def waveform(path):
    """Time and value columns of an ngspice wrdata file; a missing, short or garbled file fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WindowError(f"no waveform of A: {error}") from None
    times, values = [], []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) != 2 or not all(re.fullmatch(NUMBER, word) for word in words):
            raise WindowError(f"{path}, line {number}: unreadable waveform row '{line.strip()}'")
        times.append(float(words[0]))
        values.append(float(words[1]))
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WindowError(f"{path}: the waveform has fewer than two rows or its time does not increase")
    return times, values


# decks and logs
def subckt_ports(netlist, name):
    try:
        return characterise.subckt_ports(netlist, name)
    except CharacteriseError as error:
        raise WindowError(str(error)) from None


def instance(ports):
    if sorted(port.upper() for port in ports) != sorted(NODES):
        raise WindowError(f"{CELL} has ports {' '.join(ports)}, not {' '.join(NODES)}")
    return f"xdut {' '.join(NODES[port.upper()] for port in ports)} {CELL}"


def driver_instance(ports):
    nodes = {"A": "src", "X": "a", "VDD": "vdd", "VSS": "vss"}
    if sorted(port.upper() for port in ports) != sorted(nodes):
        raise WindowError(f"{KIT_DRIVER} has ports {' '.join(ports)}, not {' '.join(nodes)}")
    return f"xdrive {' '.join(nodes[port.upper()] for port in ports)} {KIT_DRIVER}"


def kit_cells():
    return kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def pulse_deck(polarity, width_ps, vdd, header, netlist, ports, wire_ff=None, driver_ports=None, wave="a.txt"):
    """One pulse from the source, straight onto A or through the kit driver and wire_ff of wire."""
    if width_ps < EDGE_PS:
        raise WindowError(f"a {width_ps:g} ps pulse is shorter than its own {EDGE_PS} ps edges")
    rest, other = (0.0, vdd) if polarity == "high" else (vdd, 0.0)
    start = SETTLE_NS * 1000

    # the width runs from 50 % of the leading edge to 50 % of the trailing edge, not over the flat top
    times = (0, start, start + EDGE_PS, start + width_ps, start + width_ps + EDGE_PS)
    levels = (rest, rest, other, other, rest)
    points = " ".join(f"{time:.4f}p {level:g}" for time, level in zip(times, levels))
    stop = times[-1] + OBSERVE_NS * 1000
    lines = [f"* {CELL} {polarity} pulse of {width_ps:.4f} ps", f'.include "{header}"', f'.include "{netlist}"']
    if wire_ff is None:
        source = [f"va a 0 pwl({points})"]
    else:
        lines.append(f'.include "{kit_cells()}"')
        source = [f"vsource src 0 pwl({points})", driver_instance(driver_ports), f"cwire a 0 {wire_ff:g}f"]
    lines += [".option reltol=1e-4", f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", *source,
              f"cy y 0 {LOAD_FF}f", instance(ports),
              ".control", "set num_threads=1", "set wr_singlescale", f"tran 1p {stop:.4f}p 0 {MAX_STEP_PS}p",
              f"meas tran yrest find v(y) at={start:.4f}p",
              f"meas tran ymin min v(y) from={start:.4f}p to={stop:.4f}p",
              f"meas tran ymax max v(y) from={start:.4f}p to={stop:.4f}p",
              f"wrdata {wave} v(a)", f'echo "{TAG} $&yrest $&ymin $&ymax"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def extremes(log):
    """Y at the pulse's start and its least and greatest value after; an ngspice error, a failed measure or an
    unreadable result line fails."""
    bad = [line for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise WindowError(f"ngspice reported: {bad[0].strip()}")
    rows = [line.split()[1:] for line in log.splitlines() if line.split()[:1] == [TAG]]
    if len(rows) != 1:
        raise WindowError(f"the run printed {len(rows)} '{TAG}' lines, not one")
    words = rows[0]
    if len(words) != 3 or not all(re.fullmatch(NUMBER, word) for word in words):
        raise WindowError(f"unreadable result line: {TAG} {' '.join(words)}")
    return Extremes(*map(float, words))


def outcome(polarity, log, vdd):
    found = extremes(log)
    if not rests(polarity, found.rest, vdd):
        raise WindowError(f"Y sits at {found.rest:.4g} V before the {polarity} pulse, away from its resting rail")
    return judge(polarity, found.lowest, found.highest, vdd)


# runs
class Bench:
    """Runs pulses one transient each, the searches of every drive and polarity side by side on every core that
    this process may use."""

    def __init__(self, netlist, header, vdd, folder, environment, workers=None):
        self.netlist, self.header, self.vdd = Path(netlist), Path(header), vdd
        self.folder, self.environment = Path(folder), environment
        self.ports = subckt_ports(self.netlist, CELL)
        self.driver_ports = None
        self.workers = workers or len(os.sched_getaffinity(0)) or 1
        self.transients = 0
        self.lock = threading.Lock()
        self.loads = {drive: wire for drive, wire in DRIVES.items() if wire != MAX}

    def run(self, drive, polarity, width_ps, wire_ff=None):
        """One pulse through the drive's wire, or through wire_ff where given."""
        if wire_ff is None:
            if drive not in self.loads:
                raise WindowError(f"the wire of drive {drive} is not known yet")
            wire_ff = self.loads[drive]
        with self.lock:
            if self.transients >= MOST_TRANSIENTS:
                raise WindowError(f"the bench would run more than {MOST_TRANSIENTS} transients")
            if wire_ff is not None and self.driver_ports is None:
                self.driver_ports = subckt_ports(kit_cells(), KIT_DRIVER)
            self.transients += 1
            name = f"{self.transients:03d}_{drive}_{polarity}_{width_ps:.4f}ps"
            if wire_ff is not None:
                name += f"_{wire_ff:.2f}fF"
        deck = self.folder / f"{name}.sp"
        wave = self.folder / f"{name}.a"
        deck.write_text(pulse_deck(polarity, width_ps, self.vdd, self.header.resolve(), self.netlist.resolve(),
                                   self.ports, wire_ff, self.driver_ports, wave.name))
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, env=self.environment)
        if done.returncode:
            raise WindowError(f"ngspice exited with {done.returncode}; see {log}")
        try:
            verdict = outcome(polarity, log.read_text(errors="replace"), self.vdd)
            times, values = waveform(wave)
            return Run(verdict, pulse_at_a(times, values, polarity, SETTLE_NS * 1e-9, self.vdd))
        except WindowError as error:
            raise WindowError(f"{error}; see {log}") from None


def fitted(run, wanted, side, offset=0.0, corrections=CORRECTIONS, tolerance=WIDTH_TOLERANCE_PS):
    """The source width whose pulse at A is at most tolerance ps wider than wanted (side +1) or narrower (side -1),
    with its run; run(source) runs one transient. A short pulse is thus never narrower and a long one never wider
    than the bound it stands for. The first source is wanted less offset. A correction steps along the line through
    the two runs nearest the aim, because a short pulse through a slow edge narrows by more than its source does."""
    aim = wanted + side * tolerance / 2
    source, tried = aim - offset, []
    for _ in range(1 + corrections):
        result = run(source)
        if 0 <= side * (result.pulse.width - wanted) <= tolerance:
            return source, result
        tried.append((source, result.pulse.width))
        slope = 1.0
        if len(tried) > 1:
            (first_source, first_width), (last_source, last_width) = sorted(
                tried, key=lambda point: abs(point[1] - aim))[:2]
            if last_source != first_source and (last_width - first_width) / (last_source - first_source) > 0:
                slope = (last_width - first_width) / (last_source - first_source)
        source = tried[-1][0] - (tried[-1][1] - aim) / slope
    raise WindowError(f"the pulse at A is {result.pulse.width:.2f} ps wide after {corrections} corrections, not "
                      f"{wanted:g} ps to {wanted + side * tolerance:g} ps")


def slower(pulse):
    """The 20-80 % time of the slower edge of a pulse at A."""
    if pulse.rise is None or pulse.fall is None:
        raise WindowError(f"an edge of the pulse at A stops short of {SLEW_HIGH_PCT} %")
    return greater(pulse.rise, pulse.fall)


def edge_load(run, slew_ps, loads=FIRST_LOADS_FF, corrections=LOAD_CORRECTIONS, tolerance_pct=SLEW_TOLERANCE_PCT):
    """The wire, in fF, at which the slower edge at A is slew_ps, at most tolerance_pct slower, with that edge's
    time; run(wire) runs one long pulse and returns it."""
    ceiling = slew_ps * (1 + tolerance_pct / 100)
    aim = (slew_ps + ceiling) / 2
    tried = [(load, slower(run(load))) for load in loads]
    for _ in range(1 + corrections):
        (first_load, first_slew), (last_load, last_slew) = sorted(tried, key=lambda point: abs(point[1] - aim))[:2]
        if last_slew == first_slew:
            raise WindowError(f"the edge at A is {last_slew:.1f} ps with {first_load:g} fF and {last_load:g} fF of "
                              "wire alike")
        load = last_load + (aim - last_slew) * (last_load - first_load) / (last_slew - first_slew)
        if load <= 0:
            raise WindowError(f"a {slew_ps:g} ps edge at A would need {load:.1f} fF of wire")
        slew = slower(run(load))
        tried.append((load, slew))
        if slew_ps <= slew <= ceiling:
            return load, slew
    raise WindowError(f"no wire found for a {slew_ps:g} ps edge at A after {corrections} corrections; the last "
                      f"gave {tried[-1][1]:.1f} ps with {tried[-1][0]:.2f} fF")


def max_transition_ps():
    """The max_transition that the cell's Liberty sets on A, from the cell's source."""
    limits = getattr(lib.cell(CELL).source, "MAX_TRANSITION_NS", {})
    if "A" not in limits:
        raise WindowError(f"{CELL} sets no max_transition on A")
    return limits["A"] * 1000


def find_max_load(bench, drive):
    """Sets the wire of drive to the one whose slower edge at A is the max_transition, and returns it."""
    def run(load):
        return bench.run(drive, "high", LONG_PS, load).pulse

    load, _ = edge_load(run, max_transition_ps())
    with bench.lock:
        bench.loads[drive] = load
    return load


def search(bench, drive, polarity):
    """The verdicts of the short and long pulses at A, the threshold as a width at A, and the long pulse."""
    widths = {}

    def run(source):
        result = bench.run(drive, polarity, source)
        widths[source] = result.pulse.width
        return result

    long_source, long_run = fitted(run, LONG_PS, -1)
    short_source, short_run = fitted(run, SHORT_PS, +1, long_run.pulse.width - long_source)
    source = threshold(lambda width: run(width).verdict == "passed", short_source, long_source,
                       short_run.verdict == "passed", long_run.verdict == "passed")
    return short_run.verdict, long_run.verdict, widths[source], long_run.pulse


def suffix(drive):
    return "" if drive == "ideal" else f"_{drive}"


def measure(bench, figures):
    """Fills figures from every search that ended, so that a failed search leaves what the others found."""
    found, failures, loads, futures = {}, [], {}, {}

    def after(load, drive, polarity):
        load.result()
        return search(bench, drive, polarity)

    # the wire searches go first, so that a search waiting on one never holds the last free worker
    with ThreadPoolExecutor(max_workers=bench.workers) as pool:
        for drive, wire in DRIVES.items():
            if wire == MAX:
                loads[drive] = pool.submit(find_max_load, bench, drive)
        for drive in DRIVES:
            for polarity in POLARITIES:
                if drive in loads:
                    futures[(drive, polarity)] = pool.submit(after, loads[drive], drive, polarity)
                else:
                    futures[(drive, polarity)] = pool.submit(search, bench, drive, polarity)
    for drive, future in loads.items():
        try:
            figures[f"dlyflt1_wire{suffix(drive)}_ff"] = future.result()
        except (WindowError, kit.KitError, OSError) as error:
            failures.append(f"{drive}, wire for the max_transition: {error}")
    for (drive, polarity), future in futures.items():
        try:
            found[(drive, polarity)] = future.result()
        except (WindowError, kit.KitError, OSError) as error:
            failures.append(f"{drive}, {polarity} pulses: {error}")
    for (drive, polarity), (_, _, width, pulse) in found.items():
        figures[f"dlyflt1_threshold_{polarity}{suffix(drive)}_ps"] = width
        if polarity != "high":
            continue
        for edge in ("rise", "fall"):
            if getattr(pulse, edge) is None:
                failures.append(f"{drive}: the {edge} of the long pulse at A stops short of {SLEW_HIGH_PCT} %")
            else:
                figures[f"dlyflt1_a_{edge}{suffix(drive)}_ps"] = getattr(pulse, edge)
    if failures:
        raise WindowError("; ".join(failures))
    figures["dlyflt1_blocked_237ps"] = int(all(short == "blocked" for short, _, _, _ in found.values()))
    figures["dlyflt1_passed_735ps"] = int(all(long == "passed" for _, long, _, _ in found.values()))
    thresholds = [width for _, _, width, _ in found.values()]
    least, greatest = thresholds[0], thresholds[0]
    for width in thresholds[1:]:
        least, greatest = smaller(least, width), greater(greatest, width)
    figures["dlyflt1_threshold_ps"] = least
    figures["dlyflt1_threshold_greatest_ps"] = greatest


def lines(figures):
    return [f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}"
            for name, value in figures.items()]


# setup by signoff or by hand
def by_hand(arguments):
    folder = Path(arguments.dir).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.corner not in PROCESS_SECTIONS:
        raise WindowError(f"no process corner {arguments.corner}; known: {' '.join(PROCESS_SECTIONS)}")
    header = folder / "header.spice"
    header.write_text(f"* {arguments.corner} {arguments.vdd:g} V {arguments.temp:g} C\n"
                      f".lib cornerMOSlv.lib {PROCESS_SECTIONS[arguments.corner]}\n"
                      f".temp {arguments.temp:g}\n.param vdd={arguments.vdd:g}\n")
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), SPICE_USERINIT_DIR=str(folder),
                       OMP_NUM_THREADS="1")
    return Bench(arguments.netlist, header, arguments.vdd, folder, environment)


def by_signoff(environ):
    names = ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_VDD", "SIGNOFF_DIR")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise WindowError(f"{' '.join(missing)} not set; give --netlist, --corner, --vdd, --temp and --dir to run "
                          "it by hand")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise WindowError(f"SIGNOFF_VDD is no number: {environ['SIGNOFF_VDD']}") from None
    environment = dict(environ, OMP_NUM_THREADS="1")
    return Bench(environ["SIGNOFF_NETLIST"], environ["SIGNOFF_HEADER"], vdd, environ["SIGNOFF_DIR"], environment)


def main(argv=None):
    parser = argparse.ArgumentParser(description=f"pulse filtering of {CELL} at one corner")
    parser.add_argument("--netlist", help=f"a netlist holding .subckt {CELL}; without it the SIGNOFF_ variables "
                                          "set the run")
    parser.add_argument("--corner", help="process corner of the models: " + ", ".join(PROCESS_SECTIONS))
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--dir", help="folder for the decks and logs")
    arguments = parser.parse_args(argv)

    figures, failure = {}, None
    try:
        if arguments.netlist:
            if None in (arguments.corner, arguments.vdd, arguments.temp, arguments.dir):
                parser.error("--netlist needs --corner, --vdd, --temp and --dir")
            bench = by_hand(arguments)
        else:
            bench = by_signoff(os.environ)
    except (WindowError, kit.KitError, OSError) as error:
        print(f"window: {error}", file=sys.stderr)
        return 2

    try:
        measure(bench, figures)
    except (WindowError, kit.KitError, OSError) as error:
        failure = error
    figures["transients"] = bench.transients
    print("\n".join(lines(figures)), flush=True)
    if failure:
        print(f"window: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
