"""Clock-load study of wi_detff_1 (design review R14 and R18): variants of the schematic's clocked devices, each
with its CLK pin capacitance, energy per bit against sg13g2_dfrbp_1, clock-to-Q of all four arcs, setup and hold
against both edges, the function bench, the hold and write rows as signoff judges them on the schematic at the CI
corners and the keeper corners, the floating-net check, and its transistor count and summed gate width.

The study prints figures and picks a variant by the rule of the issue; it compares no figure with a locked limit:
whether a variant meets the hold and write rows is what `signoff sim --schematic` prints for it.

    .venv/bin/python benches/clock_load_study.py [--only NAME ...] [--workers N] [--out build/study/clock_load]
"""
import argparse
import copy
import re
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches, floating, kit, lib, schematic  # noqa: E402
from wistick import characterise as ch  # noqa: E402

energy = lib.load_module("benches/make_energy.py")

TYPICAL = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)
# the point at which clock-to-Q is compared: the kit's second input slew and second load
CLOCK_SLEW_NS = 0.0966
LOAD_PF = 0.0234
PHASE_NS = 5.0
# a constraint is the data-to-clock time at which clock-to-Q has grown by 10 % (architecture, Characterisation)
GROWTH = 1.10
SEARCH_NS = (-0.6, 1.2)
SEARCH_STEPS = 8
ROWS = ("hold", "write")
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


class StudyError(Exception):
    pass


@dataclass
class Variant:
    name: str
    about: str
    overrides: dict = field(default_factory=dict)


def half(width):
    return round(width / 2, 2)


def first_round(module):
    """The variants tried one by one: each clocked device of the data path at half its width, the keepers'
    clocked devices longer, and each buffer with one shared clocked device at two keeper sizes."""
    found = [Variant("present", "the schematic as it stands")]
    for device, width in module.CLOCKED.items():
        clocked = dict(module.CLOCKED, **{device: half(width)})
        found.append(Variant(f"narrow_{device}", f"{device} {width:.2f} to {half(width):.2f} um", {"CLOCKED": clocked}))
    found.append(Variant("keeper_clock_long", "N3 and P5 0.50 um long", {"KEEP_CLOCK_L": 0.50}))
    for pair in module.PAIRS:
        for width, length in ((0.15, 0.30), (0.30, 0.13)):
            found.append(Variant(f"shared_{pair}_{width:.2f}_{length:.2f}",
                                 f"{pair} with one clocked device, keepers on its nets {width:.2f}/{length:.2f} um",
                                 {"SHARED": (pair,), "SHARED_KEEP_W": width, "SHARED_KEEP_L": length}))
    return found


def combine(module, variants):
    """The overrides of several variants applied together."""
    combined = {}
    for variant in variants:
        for key, value in variant.overrides.items():
            if key == "CLOCKED":
                clocked = combined.setdefault("CLOCKED", dict(module.CLOCKED))
                clocked.update({d: w for d, w in value.items() if w != module.CLOCKED[d]})
            elif key == "SHARED":
                combined["SHARED"] = tuple(dict.fromkeys(combined.get("SHARED", ()) + value))
            else:
                combined[key] = value
    return combined


def together(module, results, bound):
    """The first-round changes that passed and drew less energy per bit at 5 % than the present schematic, applied
    together: those whose clock-to-Q is within the bound of the choice, and all of them; and the first with every
    clocked device at half width."""
    present = next(r for r in results if r.variant.name == "present")
    better = [r for r in results if r.passes() and r.variant.name != "present"
              and r.figures["detff_a05_fj"] < present.figures["detff_a05_fj"]]
    within = [r.variant for r in better if r.figures["clock_to_q_ps"] <= bound]
    combined = combine(module, within)
    all_half = dict(combined, CLOCKED={d: half(w) for d, w in module.CLOCKED.items()})
    return [Variant("together", "together: " + (", ".join(v.name for v in within) or "none"), combined),
            Variant("together_any_delay", "together, clock-to-Q aside: "
                    + (", ".join(r.variant.name for r in better) or "none"),
                    combine(module, [r.variant for r in better])),
            Variant("together_all_half", "as together, with every clocked device at half width", all_half)]


def bound_of(present_clock_to_q, dfrbp_clock_to_q):
    """The slowest clock-to-Q that the choice takes: 1.1 times sg13g2_dfrbp_1's, or the present schematic's where
    that is slower."""
    return max(GROWTH * dfrbp_clock_to_q, present_clock_to_q)


def load(variant):
    """A fresh schematic module with the variant's values."""
    module = lib.load_module("cells/wi_detff.py")
    for key, value in variant.overrides.items():
        if not hasattr(module, key):
            raise StudyError(f"variant {variant.name}: the schematic has no {key}")
        setattr(module, key, copy.deepcopy(value))
    return module


def devices(cdl):
    """(transistor count, summed gate width in um) of a CDL netlist."""
    count, width = 0, 0.0
    for line in cdl.splitlines():
        if not line.startswith("M"):
            continue
        found = re.search(r"\bw=([\d.]+)u\b", line)
        if not found:
            raise StudyError(f"no width in: {line}")
        count += 1
        width += float(found.group(1))
    if not count:
        raise StudyError("the netlist holds no transistor")
    return count, round(width, 3)


def pin_deck(instance, node="cp"):
    """Charge into a pin over one rising ramp from an ideal source, over the swing, as benches/energy.sp measures
    the clock pin: a rise, a fall and the measured rise at 10 ns, and the charge from 9.5 ns to 12 ns. instance
    names node as the pin, and 'vsp' and '0' as its supplies."""
    return "\n".join([
        "pin capacitance", "vsupply vsp 0 {vdd}", f"vcp cpsrc 0 {energy.clock_pin_source(10.0)}", f"vam cpsrc {node} 0",
        instance, ".control", "set num_threads=1", "tran 1p 12.5n 0 5p",
        "meas tran q integ i(vam) from=9.5n to=12n", "meas tran vs find v(vsp) at=11.9n",
        "let pin = q / vs * 1e15", 'echo "pin_ff = $&pin"', ".endc", ".end"]) + "\n"


def edges_deck(cell_line, sampled):
    """CLK of period 2 x PHASE_NS, a rising edge first at PHASE_NS, and D set half a phase before each edge to the
    value that edge samples; Q carries LOAD_PF. Prints the CLK to Q delay at each edge where Q changes, as
    'dN = seconds' with N the edge's number, 1 for the first."""
    vdd_ramp = ch.ramp_ns(CLOCK_SLEW_NS)
    clock = ["0 0"]
    for index in range(len(sampled)):
        at = PHASE_NS * (index + 1)
        low, high = ("0", "'{vdd}'") if index % 2 == 0 else ("'{vdd}'", "0")
        clock.append(f"{at:.4f}n {low} {at + vdd_ramp:.4f}n {high}")
    data, level = [f"0 '{sampled[0]}*{{vdd}}'"], sampled[0]
    for index, bit in enumerate(sampled):
        at = PHASE_NS * (index + 0.5)
        if bit != level and index:
            data.append(f"{at:.4f}n '{level}*{{vdd}}' {at + 0.05:.4f}n '{bit}*{{vdd}}'")
            level = bit
    stop = PHASE_NS * (len(sampled) + 1)
    lines = ["clock to Q", "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vclk clk 0 pwl({' '.join(clock)})",
             f"vd d 0 pwl({' '.join(data)})", f"cq q 0 {LOAD_PF}p", cell_line, ".control", "set num_threads=1",
             f"tran 1p {stop:.3f}n 0 5p", "meas tran vs find v(vdd) at=1n", "let half = vs / 2"]
    previous = None
    for index, bit in enumerate(sampled):
        if previous is not None and bit != previous:
            clock_sense = "rise" if index % 2 == 0 else "fall"
            q_sense = "rise" if bit else "fall"
            at = PHASE_NS * (index + 1) - 0.5
            lines += [f"meas tran d{index + 1} trig v(clk) val=$&half {clock_sense}=1 td={at:.3f}n "
                      f"targ v(q) val=$&half {q_sense}=1 td={at:.3f}n",
                      f'echo "d{index + 1} = $&d{index + 1}"']
        previous = bit
    return "\n".join(lines + [".endc", ".end"]) + "\n"


# D sampled at each edge; edges 1, 3 and 5 rise and 2, 4 and 6 fall. Edge 1 sets Q to 0, and then Q takes every
# arc once: edge 2 (fall) Q rises, 3 (rise) Q falls, 5 (rise) Q rises, 6 (fall) Q falls.
DETFF_SAMPLES = (0, 1, 0, 0, 1, 0)
DETFF_ARCS = {"fall_q_rise": "d2", "rise_q_fall": "d3", "rise_q_rise": "d5", "fall_q_fall": "d6"}
# sg13g2_dfrbp_1 samples on rising edges only (the odd-numbered ones here)
DFRBP_SAMPLES = (0, 0, 1, 1, 0, 0)
DFRBP_ARCS = {"rise_q_rise": "d3", "rise_q_fall": "d5"}


def constraint_deck(cell_line, edge, new, offset_ns, kind):
    """A tested clock edge of the given sense at 6 ns, after edges of the same sense at 1 ns and of the other at
    3.5 ns, with D at the opposite of new until then, so that a single-edge cell and both halves of a dual-edge one
    hold the old value. kind "setup": D becomes new offset_ns before the tested edge. kind "hold": D becomes new at
    4 ns and returns to the old value offset_ns after the tested edge. Prints whether Q reached new, and the delay
    from the tested edge to Q where it did."""
    old = 1 - new
    low, high = ("0", "'{vdd}'") if edge == "rise" else ("'{vdd}'", "0")
    r = ch.ramp_ns(CLOCK_SLEW_NS)
    clock = (f"pwl(0 {low} 1n {low} {1 + r:.4f}n {high} 3.5n {high} {3.5 + r:.4f}n {low} 6n {low} "
             f"{6 + r:.4f}n {high})")
    edge_mid = 6 + r / 2
    if kind == "setup":
        change = edge_mid - offset_ns
        data = f"pwl(0 '{old}*{{vdd}}' {change - 0.025:.4f}n '{old}*{{vdd}}' {change + 0.025:.4f}n '{new}*{{vdd}}')"
    else:
        back = edge_mid + offset_ns
        data = (f"pwl(0 '{old}*{{vdd}}' 4n '{old}*{{vdd}}' 4.05n '{new}*{{vdd}}' {back - 0.025:.4f}n "
                f"'{new}*{{vdd}}' {back + 0.025:.4f}n '{old}*{{vdd}}')")
    q_sense = "rise" if new else "fall"
    lines = ["constraint", "vsupply vdd 0 {vdd}", "vground vss 0 0", f"vclk clk 0 {clock}", f"vd d 0 {data}",
             f"cq q 0 {LOAD_PF}p", cell_line, ".control", "set num_threads=1", "tran 1p 11n 0 5p",
             "meas tran vs find v(vdd) at=0.5n", "meas tran qend find v(q) at=10.9n", "let half = vs / 2",
             f"let miss = abs(qend - {new} * vs) / vs", "let reached = 0", "if miss lt 0.1", "let reached = 1",
             f"meas tran dq trig v(clk) val=$&half {edge}=1 td=5.5n targ v(q) val=$&half {q_sense}=1 td=5.5n",
             'echo "delay = $&dq"', "end", 'echo "reached = $&reached"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Search:
    """One setup or hold search: the least offset in ns (before the edge for setup, after it for hold) at which Q
    takes the new value with a clock-to-Q at most GROWTH times the one at the far end of SEARCH_NS."""
    key: object
    cell_line: str
    netlists: list
    edge: str
    new: int
    kind: str
    folder: Path
    low: float = SEARCH_NS[0]
    high: float = SEARCH_NS[1]
    nominal: float = None
    value: float = None
    note: str = ""


def bisect(queue, searches, steps=SEARCH_STEPS):
    """Runs every search at both ends of SEARCH_NS and then halves each bracket steps times, one queue run for
    each round. A search whose far end fails, or whose near end already passes, keeps value None and a note."""

    def run(offsets, tag):
        jobs = []
        for search, offset in offsets:
            deck = constraint_deck(search.cell_line, search.edge, search.new, offset, search.kind)
            folder = search.folder / f"{search.kind}_{search.edge}_{search.new}_{tag}_{offset:+.4f}"
            jobs.append(ch.Job(None, TYPICAL, search.kind, benches.deck_for(deck, search.netlists, TYPICAL, 25), 1,
                               folder=folder))
        queue.run(jobs)
        found = []
        for job in jobs:
            try:
                figures = figures_of(job.log, ["reached"])
                found.append(figures["delay"] if figures["reached"] else None)
            except (StudyError, benches.BenchError, KeyError):
                found.append(None)
        return found

    far = run([(s, s.high) for s in searches], "far")
    near = run([(s, s.low) for s in searches], "near")
    live = []
    for search, passing, failing in zip(searches, far, near):
        search.nominal = passing
        if passing is None or failing is not None and failing <= GROWTH * passing:
            search.note = f"the search range {search.low} ns to {search.high} ns does not bracket the step"
        else:
            live.append(search)
    for step in range(steps):
        middles = [(s, (s.low + s.high) / 2) for s in live]
        for (search, middle), delay in zip(middles, run(middles, f"step{step}")):
            if delay is not None and delay <= GROWTH * search.nominal:
                search.high = middle
            else:
                search.low = middle
    for search in live:
        search.value = search.high


DETFF_LINE = "xdut clk d q vdd vss wi_detff_1"
DFRBP_LINE = "xref q qn clk d vdd vdd vss sg13g2_dfrbp_1"


def greatest(values):
    """The greatest of some numbers: the worst arc, the worst corner, the binding data sense."""
    if not values:
        raise StudyError("nothing to pick from")
    found = values[0]
    for value in values[1:]:
        if value > found:
            found = value
    return found


def figures_of(log, names):
    found = benches.figures(log)
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"the run printed no {', '.join(missing)}")
    return found


@dataclass
class Result:
    variant: Variant
    figures: dict = field(default_factory=dict)
    rows: dict = field(default_factory=dict)
    notes: list = field(default_factory=list)

    def passes(self):
        """Every bench at every corner: no wrong stored edge, no floating net, and signoff met hold and write."""
        return (self.figures.get("mismatches") == 0 and self.figures.get("floating") == 0
                and all(self.rows.get(row, ("", None))[0] == "met" for row in ROWS)
                and "clock_to_q_ps" in self.figures and "detff_a05_fj" in self.figures)


def signoff_rows(text):
    """{row: (met or missed, worst value)} from what `signoff sim --schematic` prints; a row it printed no
    verdict for, or any other word, is an error."""
    found = {}
    for row, word, value in re.findall(r"^row (\w+), (met|missed) on the schematic: (\S+)", text, re.M):
        if not re.fullmatch(ch.NUMBER, value):
            raise StudyError(f"signoff printed no number for {row}: {value}")
        found[row] = (word, float(value))
    for row in re.findall(r"^row (\w+), (?!met on|missed on)", text, re.M):
        raise StudyError(f"signoff could not judge row {row}: "
                         + next(line for line in text.splitlines() if line.startswith(f"row {row},")))
    return found


def choose(results, present_clock_to_q, dfrbp_clock_to_q):
    """The variant with the least energy per bit at 5 % among those that pass and whose worst clock-to-Q is at most
    1.1 times sg13g2_dfrbp_1's worst, or no slower than the present schematic's where that is already slower;
    ties keep the first. None where no variant qualifies."""
    bound = bound_of(present_clock_to_q, dfrbp_clock_to_q)
    best = None
    for result in results:
        if not result.passes() or result.figures["clock_to_q_ps"] > bound:
            continue
        if best is None or result.figures["detff_a05_fj"] < best.figures["detff_a05_fj"]:
            best = result
    return best


class Study:
    def __init__(self, out, workers):
        self.out = Path(out)
        self.queue = ch.Queue(workers)
        self.stdcell = kit.pdk_root() / "ihp-sg13g2" / STDCELL

    def jobs(self, name, decks, netlists, corner=TYPICAL, temp=25):
        return [ch.Job(None, corner, kind, benches.deck_for(text, netlists, corner, temp), 1,
                       folder=self.out / name / kind) for kind, text in decks.items()]

    def write_views(self, variant):
        module = load(variant)
        cell = module.wi_detff(1)
        folder = self.out / variant.name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "wi_detff_1.spice").write_text(schematic.spice(cell))
        cdl = schematic.cdl(cell, module.DIRECTIONS)
        (folder / "wi_detff_1.cdl").write_text(cdl)
        return folder, cdl

    def static(self, variant, result, cdl):
        circuit = floating.parse(cdl, "wi_detff_1")
        try:
            found, _ = floating.check(circuit, ["CLK", "D"])
            result.figures["floating"] = len(found)
            if found:
                result.notes.append("floats: " + ", ".join(sorted({f.net for f in found})))
        except floating.NetlistError as err:
            result.notes.append(f"switch-level check: {err}")
        result.figures["transistors"], result.figures["gate_width_um"] = devices(cdl)

    def signoff(self, variant, result, folder):
        config = (ROOT / "signoff" / "wistick_corners.toml").read_text()
        for old, new in (('name = "wistick_corners"', f'name = "clock_load_{variant.name}"'),
                         ('schematic = "build/views/cdl/{cell}.cdl"',
                          f'schematic = "{(folder / "wi_detff_1.cdl").resolve()}"')):
            if old not in config:
                raise StudyError(f"signoff/wistick_corners.toml no longer holds {old}")
            config = config.replace(old, new)
        path = folder / "corners.toml"
        path.write_text(config)
        for row in ROWS:
            if not result.figures.get("clock_to_q_ps"):
                result.rows[row] = ("not run", None)
                continue
            done = subprocess.run(["signoff", "sim", str(path.resolve()), row, "--schematic"], cwd=ROOT,
                                  capture_output=True, text=True, timeout=3600)
            (folder / f"signoff_{row}.log").write_text(done.stdout + done.stderr)
            try:
                rows = signoff_rows(done.stdout)
                if row not in rows:
                    raise StudyError(f"signoff sim printed no verdict for {row}")
                result.rows[row] = rows[row]
            except StudyError as err:
                result.notes.append(str(err))
                result.rows[row] = ("not judged", None)

    def measured(self, results):
        """Function (at the keeper design corners), energy, pin and clock-to-Q runs of every variant, and the
        clock-to-Q of sg13g2_dfrbp_1, through one queue. Returns sg13g2_dfrbp_1's arcs in ps."""
        jobs = {}
        for result in results:
            name = result.variant.name
            netlist = self.out / name / "wi_detff_1.spice"
            decks = {"energy": (ROOT / "benches" / "energy.sp").read_text(),
                     "pin": pin_deck("xpin cp 0 qpin vsp 0 wi_detff_1"),
                     "edges": edges_deck(DETFF_LINE, DETFF_SAMPLES)}
            jobs[name] = self.jobs(name, decks, [netlist, self.stdcell])
            jobs[name] += benches.bench_jobs(ROOT / "benches" / "function.sp", [netlist], benches.DESIGN_CORNERS,
                                             self.out / name)
        reference = self.jobs("sg13g2_dfrbp_1", {"edges": edges_deck(DFRBP_LINE, DFRBP_SAMPLES)}, [self.stdcell])
        self.queue.run([j for group in jobs.values() for j in group] + reference)
        dfrbp = figures_of(reference[0].log, DFRBP_ARCS.values())
        for result in results:
            by_kind = {job.kind: job for job in jobs[result.variant.name] if job.kind != "function"}
            try:
                energy = figures_of(by_kind["energy"].log, ENERGY_FIGURES)
                result.figures.update({k: energy[k] for k in ENERGY_FIGURES})
                result.figures["clk_pin_ff"] = figures_of(by_kind["pin"].log, ["pin_ff"])["pin_ff"]
                edges = figures_of(by_kind["edges"].log, DETFF_ARCS.values())
                for arc, name in DETFF_ARCS.items():
                    result.figures[f"{arc}_ps"] = edges[name] * 1e12
                result.figures["clock_to_q_ps"] = greatest([edges[n] for n in DETFF_ARCS.values()]) * 1e12
            except (StudyError, benches.BenchError) as err:
                result.notes.append(f"energy, pin or clock-to-Q run failed: {err}")
            wrong = []
            for job in jobs[result.variant.name]:
                if job.kind == "function":
                    try:
                        wrong.append(figures_of(job.log, ["mismatches"])["mismatches"])
                    except (StudyError, benches.BenchError) as err:
                        result.notes.append(f"function at {job.corner.name} {job.temp:g} C failed: {err}")
                        wrong.append(float("inf"))
            result.figures["mismatches"] = greatest(wrong)
        return {arc: dfrbp[name] * 1e12 for arc, name in DFRBP_ARCS.items()}

    def constraints(self, results):
        """Setup and hold of every variant against each edge; the constraint of an edge is the larger of its two
        data senses. A search whose ends do not bracket the step is noted and gives no figure."""
        searches = []
        for result in results:
            netlist = self.out / result.variant.name / "wi_detff_1.spice"
            for edge in ("rise", "fall"):
                for new in (1, 0):
                    for kind in ("setup", "hold"):
                        searches.append(Search(result, DETFF_LINE, [netlist], edge, new, kind,
                                               self.out / result.variant.name))
        bisect(self.queue, searches)
        for result in results:
            for edge in ("rise", "fall"):
                for kind in ("setup", "hold"):
                    mine = [s for s in searches if s.key is result and s.edge == edge and s.kind == kind]
                    for search in mine:
                        if search.value is None:
                            result.notes.append(f"{kind} {edge} D={search.new}: {search.note}")
                    if all(s.value is not None for s in mine):
                        result.figures[f"{kind}_{edge}_ps"] = greatest([s.value for s in mine]) * 1000

    def run(self, variants):
        results = []
        for variant in variants:
            folder, cdl = self.write_views(variant)
            result = Result(variant)
            self.static(variant, result, cdl)
            results.append(result)
        dfrbp = self.measured(results)
        self.constraints(results)
        for result in results:
            self.signoff(result.variant, result, self.out / result.variant.name)
        return results, dfrbp


ENERGY_FIGURES = ("ratio_a05", "ratio_a15", "ratio_a50", "detff_a05_fj", "detff_a15_fj", "detff_a50_fj",
                  "dfrbp_a05_fj", "dfrbp_a15_fj", "dfrbp_a50_fj")
COLUMNS = (("clk_pin_ff", "CLK fF", "{:.2f}"), ("detff_a05_fj", "fJ/bit 5%", "{:.1f}"),
           ("ratio_a05", "ratio 5%", "{:.2f}"), ("ratio_a15", "ratio 15%", "{:.2f}"),
           ("ratio_a50", "ratio 50%", "{:.2f}"), ("rise_q_rise_ps", "r/Qr ps", "{:.0f}"),
           ("rise_q_fall_ps", "r/Qf ps", "{:.0f}"), ("fall_q_rise_ps", "f/Qr ps", "{:.0f}"),
           ("fall_q_fall_ps", "f/Qf ps", "{:.0f}"), ("setup_rise_ps", "setup r", "{:.0f}"),
           ("setup_fall_ps", "setup f", "{:.0f}"), ("hold_rise_ps", "hold r", "{:.0f}"),
           ("hold_fall_ps", "hold f", "{:.0f}"), ("mismatches", "wrong", "{:.0f}"), ("floating", "float", "{:.0f}"),
           ("transistors", "MOS", "{:.0f}"), ("gate_width_um", "W um", "{:.2f}"))


def table(results):
    head = ["variant"] + [title for _, title, _ in COLUMNS] + ["hold %VDD", "write %", "signoff"]
    lines = ["\t".join(head)]
    for result in results:
        cells = [result.variant.name]
        for key, _, form in COLUMNS:
            value = result.figures.get(key)
            cells.append("-" if value is None else form.format(value))
        for row in ROWS:
            word, value = result.rows.get(row, ("not run", None))
            cells.append("-" if value is None else f"{value:.2f}")
        cells.append(", ".join(f"{row} {result.rows.get(row, ('not run',))[0]}" for row in ROWS))
        lines.append("\t".join(cells))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--only", nargs="*", help="first-round variants to run, by name")
    parser.add_argument("--workers", type=int)
    parser.add_argument("--out", default=str(ROOT / "build" / "study" / "clock_load"))
    args = parser.parse_args()
    study = Study(args.out, args.workers)
    module = lib.load_module("cells/wi_detff.py")
    variants = first_round(module)
    if args.only:
        unknown = set(args.only) - {v.name for v in variants}
        if unknown:
            raise SystemExit(f"no variant {', '.join(sorted(unknown))}")
        variants = [v for v in variants if v.name in args.only or v.name == "present"]
    results, dfrbp = study.run(variants)
    present = next(r for r in results if r.variant.name == "present")
    bound = bound_of(present.figures["clock_to_q_ps"], max(dfrbp.values()))
    if not args.only:
        more, dfrbp = study.run(together(module, results, bound))
        results += more
    print("sg13g2_dfrbp_1 clock to Q at the same point: " + ", ".join(f"{k} {v:.0f} ps" for k, v in dfrbp.items()))
    text = table(results)
    print(text)
    (Path(args.out) / "table.tsv").write_text(text + "\n")
    for result in results:
        print(f"{result.variant.name}: {result.variant.about}; {result.variant.overrides}")
    for result in results:
        for note in result.notes:
            print(f"{result.variant.name}: {note}")
    best = choose(results, present.figures["clock_to_q_ps"], max(dfrbp.values()))
    print("chosen: " + (f"{best.variant.name} ({best.variant.about})" if best else "none"))


if __name__ == "__main__":
    main()
