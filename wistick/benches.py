import re
from dataclasses import dataclass
from pathlib import Path

from .characterise import NUMBER, CharacteriseError, Corner, Job, Queue

# corners at which the keepers of the schematic are sized and held
DESIGN_CORNERS = (
    (Corner("typ_1p20V_25C", "tt", 1.2, 25), (25, 125)),
    (Corner("slow_1p08V_125C", "ss", 1.08, 125), (25, 125)),
    (Corner("sf_1p08V", "sf", 1.08, -40), (-40, 125)),
    (Corner("fs_1p08V", "fs", 1.08, -40), (-40, 125)),
    (Corner("slow_1p08V_m40C", "ss", 1.08, -40), (-40,)),
)


class BenchError(Exception):
    pass


@dataclass
class Run:
    bench: str
    corner: Corner
    temp: float
    figures: dict
    cpu: float
    error: str = ""


def deck_for(bench_text, netlists, corner, temp):
    """A bench deck with the models, netlists, temperature and supply that signoff would add."""
    lines = bench_text.splitlines()
    if not lines or lines[0].startswith((".", "*")) and not lines[0].strip("* "):
        raise BenchError("a bench deck needs a title line")
    head = [lines[0], f".lib cornerMOSlv.lib {corner.section}"]
    head += [f".include {Path(n).resolve()}" for n in netlists]
    head += [f".temp {temp:g}", f".param vdd={corner.vdd:g}", ".option reltol=1e-4"]
    return "\n".join(head + lines[1:]) + "\n"


def figures(log):
    """Every 'name = number' line of a bench log, in the form that signoff reads (measures print so too); an
    ngspice error or a value that is no number fails."""
    bad = [line for line in log.splitlines() if re.search(r"\berror\b|failed|no such variable", line, re.I)]
    if bad:
        raise BenchError(f"ngspice reported: {bad[0].strip()}")
    found = {}
    for line in log.splitlines():
        match = re.fullmatch(r"\s*([a-z]\w*)\s*=\s*(\S+)\s*", line, re.I)
        if not match:
            continue
        if not re.fullmatch(NUMBER, match.group(2)):
            raise BenchError(f"figure {match.group(1)} is not a number: {match.group(2)}")
        found[match.group(1).lower()] = float(match.group(2))
    if not found:
        raise BenchError("the bench printed no figure")
    return found


def nonzero(runs, names):
    """(run, name, value) for each named figure that is not zero, such as a count of wrong results; a run that
    lacks one of the names fails."""
    found = []
    for item in runs:
        for name in names:
            if name not in item.figures:
                raise BenchError(f"{item.bench} at {item.corner.name} {item.temp:g} C printed no {name}")
            if item.figures[name] != 0:
                found.append((item, name, item.figures[name]))
    return found


def bench_jobs(bench, netlists, corners, folder):
    """A job for a bench, or each of a list of benches, at each corner and temperature, named after the bench and
    in a folder of its own under folder/BENCH/."""
    paths = [bench] if isinstance(bench, (str, Path)) else list(bench)
    jobs = []
    for path in paths:
        text = Path(path).read_text()
        name = Path(path).stem
        for corner, temps in corners:
            for temp in temps:
                jobs.append(Job(None, corner, name, deck_for(text, netlists, corner, temp), 1,
                                folder=Path(folder) / name / f"{corner.name}_{temp:g}C", temp=temp))
    return jobs


def run(bench, netlists, corners, folder, workers=None, strict=True):
    """Runs a bench, or a list of benches, at each corner and temperature, one ngspice session each, all through
    one queue of the characteriser's. Where strict is false, a run whose log fails keeps the reason in error and
    has no figures."""
    jobs = bench_jobs(bench, netlists, corners, folder)
    try:
        Queue(workers).run(jobs)
    except CharacteriseError as err:
        raise BenchError(str(err)) from err
    found = []
    for job in jobs:
        try:
            found.append(Run(job.kind, job.corner, job.temp, figures(job.log), job.cpu))
        except BenchError as err:
            if strict:
                raise
            found.append(Run(job.kind, job.corner, job.temp, {}, job.cpu, str(err)))
    return found


def settle_sequence(circuit, events, inputs=("CLK", "D")):
    """Switch-level values after each event; an event is (time, level of each input)."""
    from . import floating

    first = dict(zip(inputs, events[0][1:]))
    values, _ = floating.settle(circuit, {**floating.RAILS, **first}, {n: 0 for n in circuit.nets()})
    history = [dict(values)]
    for _, *levels in events[1:]:
        values, _ = floating.settle(circuit, {**floating.RAILS, **dict(zip(inputs, levels))}, values)
        history.append(dict(values))
    return history


def pwl_source(events, index, edge_ns, supply="vdd"):
    """A pwl source of input index (1 for the first input) that ramps in edge_ns at each change."""
    level = events[0][index]
    points = [f"0 '{level}*{supply}'"]
    for time_ns, *levels in events[1:]:
        new = levels[index - 1]
        if new != level:
            points.append(f"{time_ns:.4f}n '{level}*{supply}' {time_ns + edge_ns:.4f}n '{new}*{supply}'")
            level = new
    return "pwl(" + " ".join(points) + ")"
