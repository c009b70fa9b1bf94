import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import characterise, kit  # noqa: E402
from wistick.characterise import NUMBER, PROCESS_SECTIONS, CharacteriseError  # noqa: E402

CELL = "wi_dlyflt_1"
NODES = {"A": "a", "Y": "y", "VDD": "vdd", "VSS": "vss"}
POLARITIES = ("high", "low")

# stimulus
EDGE_PS = 20
LOAD_FF = 5
SETTLE_NS = 2.0
OBSERVE_NS = 3.0
# finer than the characteriser's 5 ps, because the search resolves 0.12 ps
MAX_STEP_PS = 2

# judgement and search
RAIL_PCT = 10
# the ends of the 250 ps to 700 ps band, widened by 5 %
SHORT_PS = 237.5
LONG_PS = 735.0
# where the search goes when a threshold lies outside the band, as in a cell with a shortened chain
FLOOR_PS = 40.0
CEILING_PS = 2000.0
STEPS = 12
MOST_TRANSIENTS = 2 * len(POLARITIES) + (1 + STEPS) * len(POLARITIES)

TAG = "window_y"
ERROR = re.compile(r"\berror\b|failed|no such variable|not found|timestep too small|aborted", re.I)


class WindowError(Exception):
    pass


@dataclass(frozen=True)
class Extremes:
    rest: float
    lowest: float
    highest: float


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


def pulse_deck(polarity, width_ps, vdd, header, netlist, ports):
    if width_ps < EDGE_PS:
        raise WindowError(f"a {width_ps:g} ps pulse is shorter than its own {EDGE_PS} ps edges")
    rest, other = (0.0, vdd) if polarity == "high" else (vdd, 0.0)
    start = SETTLE_NS * 1000

    # the width runs from 50 % of the leading edge to 50 % of the trailing edge, not over the flat top
    times = (0, start, start + EDGE_PS, start + width_ps, start + width_ps + EDGE_PS)
    levels = (rest, rest, other, other, rest)
    points = " ".join(f"{time:.4f}p {level:g}" for time, level in zip(times, levels))
    stop = times[-1] + OBSERVE_NS * 1000
    lines = [f"* {CELL} {polarity} pulse of {width_ps:.4f} ps",
             f'.include "{header}"', f'.include "{netlist}"', ".option reltol=1e-4",
             f"vsupply vdd 0 {vdd:g}", "vground vss 0 0", f"va a 0 pwl({points})", f"cy y 0 {LOAD_FF}f",
             instance(ports),
             ".control", "set num_threads=1", f"tran 1p {stop:.4f}p 0 {MAX_STEP_PS}p",
             f"meas tran yrest find v(y) at={start:.4f}p",
             f"meas tran ymin min v(y) from={start:.4f}p to={stop:.4f}p",
             f"meas tran ymax max v(y) from={start:.4f}p to={stop:.4f}p",
             f'echo "{TAG} $&yrest $&ymin $&ymax"', ".endc", ".end"]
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
    def __init__(self, netlist, header, vdd, folder, environment):
        self.netlist, self.header, self.vdd = Path(netlist), Path(header), vdd
        self.folder, self.environment = Path(folder), environment
        self.ports = subckt_ports(self.netlist, CELL)
        self.transients = 0

    def run(self, polarity, width_ps):
        if self.transients >= MOST_TRANSIENTS:
            raise WindowError(f"the bench would run more than {MOST_TRANSIENTS} transients")
        self.transients += 1
        name = f"{self.transients:02d}_{polarity}_{width_ps:.4f}ps"
        deck = self.folder / f"{name}.sp"
        deck.write_text(pulse_deck(polarity, width_ps, self.vdd, self.header.resolve(), self.netlist.resolve(),
                                   self.ports))
        log = self.folder / f"{name}.log"
        with open(log, "w") as stream:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, env=self.environment)
        if done.returncode:
            raise WindowError(f"ngspice exited with {done.returncode}; see {log}")
        try:
            return outcome(polarity, log.read_text(errors="replace"), self.vdd)
        except WindowError as error:
            raise WindowError(f"{error}; see {log}") from None


def measure(bench, figures):
    """Fills figures as the runs come in, so that a failed search leaves what was found before it."""
    ends = {polarity: (bench.run(polarity, SHORT_PS), bench.run(polarity, LONG_PS)) for polarity in POLARITIES}
    figures["dlyflt1_blocked_237ps"] = int(all(short == "blocked" for short, _ in ends.values()))
    figures["dlyflt1_passed_735ps"] = int(all(long == "passed" for _, long in ends.values()))

    found, failures = {}, []
    for polarity, (short, long) in ends.items():
        try:
            found[polarity] = threshold(lambda width: bench.run(polarity, width) == "passed", SHORT_PS, LONG_PS,
                                        short == "passed", long == "passed")
        except WindowError as error:
            failures.append(f"{polarity} pulses: {error}")
            continue
        figures[f"dlyflt1_threshold_{polarity}_ps"] = found[polarity]
    if failures:
        raise WindowError("; ".join(failures))
    figures["dlyflt1_threshold_ps"] = smaller(found["high"], found["low"])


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
    except (WindowError, OSError) as error:
        failure = error
    figures["transients"] = bench.transients
    print("\n".join(lines(figures)), flush=True)
    if failure:
        print(f"window: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
