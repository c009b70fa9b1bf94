import klayout.db as db

from . import composites
from .drawing import RAILS, CompileError, Conflict, Place, row_bands
from ..template import nm, rule


def expand(stick):
    """Physical columns, with the folded copies that nf asks for."""
    places = []
    for group in stick.groups:
        nf = group.nf["p"]
        pattern = list(group.columns)
        lead = []
        if pattern[0].kind == "gate":
            lead = [places[-1].column]
        places.extend(Place(c, 0) for c in pattern)
        if nf == 1:
            continue
        full = lead + pattern
        for copy in range(1, nf):
            order = full[::-1] if copy % 2 else full
            for column in order[1:]:
                if column.kind == "diff":
                    for row in ("p", "n"):
                        entry = column.entry(row)
                        if entry.contacted and entry.net != RAILS[row]:
                            raise CompileError([Conflict(group.line[row], 1, "fingers",
                                                         "copies of a contacted column on a rail net",
                                                         f"nf={nf} copies {entry.net}")])
                places.append(Place(column, copy))
    if places[-1].kind != "diff":
        raise CompileError([Conflict(stick.groups[-1].line["n"], 1, "fingers", "ends on a diffusion", "ends on a gate")])
    return places


def group_length(stick, group_index):
    group = stick.groups[group_index]
    lengths = {row: group.l[row] for row in ("p", "n")}
    value = lengths["p"] if lengths["p"] is not None else lengths["n"]
    return nm(value) if value is not None else rule("Gat.a")


def clearance_widening(drawing):
    """Lengthening of a diffusion, on the 10 nm grid, that keeps a narrow gate Gat.d from wider Activ beside it."""
    short = max(0, rule("Gat.d") - (drawing.contact // 2 + drawing.cont_gate - drawing.tmpl.end_diffusion))
    return -(-2 * short // 10) * 10


def mismatch(drawing, places):
    """Widening of each diffusion shared by two gates of unequal width in a row.

    The wider device's Activ reaches past the shared contact towards the narrower gate, whose poly must
    keep Gat.d from it, so the diffusion is lengthened on both sides by what the plain pitch lacks.
    """
    widening = clearance_widening(drawing)
    found = {}
    if not widening:
        return found
    for index, item in enumerate(places[1:-1], start=1):
        before, after = places[index - 1], places[index + 1]
        if item.kind != "diff" or before.kind != "gate" or after.kind != "gate":
            continue
        if any(row in before.widths and row in after.widths and before.widths[row] != after.widths[row]
               for row in ("p", "n")):
            found[item.column.index] = widening
    return found


def diffusion_widths(places):
    """Width of each diffusion column in each row: that of the narrower gate beside it."""
    for index, item in enumerate(places):
        if item.kind != "diff":
            continue
        for row in ("p", "n"):
            near = [places[j] for j in (index - 1, index + 1)
                    if 0 <= j < len(places) and places[j].kind == "gate" and row in places[j].widths]
            if near:
                item.widths[row] = min(p.widths[row] for p in near)


def contacted_width(drawing):
    return drawing.contact + 2 * drawing.activ_cont


def dogbones(drawing, places):
    """Widening of each contacted diffusion narrower than a contact needs.

    The Activ under the contact is drawn at the contacted width, as a dogbone, and the gates beside it must keep
    Gat.d from it, so the column is lengthened as for two gates of unequal width.
    """
    found = {}
    for item in places:
        if item.kind != "diff":
            continue
        for row, width in item.widths.items():
            if item.column.entry(row).contacted and width < contacted_width(drawing):
                item.bones[row] = contacted_width(drawing)
                found[item.column.index] = clearance_widening(drawing)
    return found


def widening(drawing, places):
    """Extra diffusion length of each widened column, in nm; a gate or unknown column is a conflict."""
    found = {}
    kinds = {p.column.index: p.kind for p in places}
    for index, (amount, line, col) in drawing.stick.widen.items():
        if kinds.get(index) != "diff":
            drawing.conflict(line, col, "connectivity", "a diffusion column", f"column {index}")
            continue
        value = nm(amount)
        if value % 10:
            drawing.conflict(line, col, "grid", "a multiple of 0.010", f"{amount:.3f}")
            continue
        found[index] = value
    return found


def place(drawing, shift=0):
    """x of every column: half the contacted gate pitch per step, more beside a widened diffusion."""
    stick = drawing.stick
    tmpl = drawing.tmpl
    places = expand(stick)
    extra = widening(drawing, places)
    for group in stick.groups:
        length = group_length(stick, group.index)
        if length % 10:
            drawing.conflict(group.line["n"], 1, "grid", "a length of whole 0.010 um, so that columns stay on the "
                             "0.005 um grid", f"{length / 1000:.3f}")
    for item in places:
        if item.kind == "gate":
            item.length = group_length(stick, item.column.group)
            group = stick.groups[item.column.group]
            item.widths = {row: nm(group.w[row]) for row in ("p", "n") if not item.column.entry(row).empty}
    diffusion_widths(places)
    for index, value in mismatch(drawing, places).items():
        extra[index] = max(extra.get(index, 0), value)
    for index, value in dogbones(drawing, places).items():
        extra[index] = max(extra.get(index, 0), value)
    for item in places:
        item.widened = extra.get(item.column.index, 0) if item.kind == "diff" else 0
    x = tmpl.end_diffusion + shift + places[0].widened // 2
    places[0].x = x
    for before, after in zip(places, places[1:]):
        if "break" in (before.kind, after.kind):
            step = tmpl.end_diffusion + rule("Act.b") // 2
            step += (rule("Act.b") % 2) if after.kind == "diff" else 0
            step += (before.widened + after.widened) // 2
        else:
            gate = before if before.kind == "gate" else after
            step = drawing.gate_step(gate.length) + (before.widened + after.widened) // 2
        x += step
        after.x = x
    drawing.places = places
    return places


def span(drawing):
    """Right edge of the last diffusion."""
    last = drawing.places[-1]
    return last.x + drawing.tmpl.end_diffusion + last.widened // 2


def device_runs(drawing):
    """Runs of equal fingers at the plain pitch in each row, each one wi_mosrow, the composites that use lines
    name, each one instance of its PCell, and Activ filling widened columns."""
    runs = []
    places = drawing.places
    composite = composites.find(drawing)
    for row in ("p", "n"):
        run = None
        for index, item in enumerate(places):
            if item.kind != "gate" or row not in item.widths or item.column.index in composite:
                run = None
                continue
            key = (item.widths[row], item.length)
            before = places[index - 1]
            joined = run is not None and run["key"] == key and run["last"] == index - 2 \
                and row in before.widths and before.kind == "diff" and not before.widened
            if joined:
                run["nf"] += 1
                run["last"] = index
                continue
            bottom, _ = row_bands(drawing.tmpl, item.widths[row], row)
            run = {"key": key, "last": index, "nf": 1, "row": row, "x": item.x - drawing.gate_step(item.length),
                   "bottom": bottom, "width": item.widths[row], "length": item.length}
            runs.append(run)
    end = drawing.tmpl.end_diffusion
    drawing.activ = []
    for record in {id(r): r for r in composite.values()}.values():
        gates = [p for p in places if p.kind == "gate" and p.copy == 0 and p.column.index in record["gates"]]
        step = drawing.gate_step(gates[0].length)
        x = gates[-1].x + step if record["mirror"] else gates[0].x - step
        span = 2 * step * len(gates)
        widths = gates[0].widths
        runs.append({"pcell": record["pcell"], "x": x, "mirror": record["mirror"], "width_n": widths["n"],
                     "width_p": widths["p"], "length": gates[0].length})
        for row in ("p", "n"):
            bottom, top = row_bands(drawing.tmpl, widths[row], row)
            left = x - span if record["mirror"] else x
            drawing.activ.append(db.Box(left - end, bottom, left + span + end, top))
    for run in runs:
        if "pcell" in run:
            continue
        right = run["x"] + 2 * drawing.gate_step(run["length"]) * run["nf"]
        drawing.activ.append(db.Box(run["x"] - end, run["bottom"], right + end, run["bottom"] + run["width"]))
    for item in places:
        if item.kind != "diff" or not item.widened:
            continue
        for row, width in item.widths.items():
            low, high = row_bands(drawing.tmpl, width, row)
            reach = item.widened // 2 + end
            box = db.Box(item.x - reach, low, item.x + reach, high)
            drawing.add("Activ", box, None, (0, 0))
            drawing.activ.append(box)
            if row in item.bones:
                low, high = row_bands(drawing.tmpl, item.bones[row], row)
                box = db.Box(item.x - end, low, item.x + end, high)
                drawing.add("Activ", box, None, (0, 0))
                drawing.activ.append(box)
    return runs

