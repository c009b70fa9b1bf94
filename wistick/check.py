from collections import Counter

from . import compiler
from .compiler import Conflict, CompileError
from .stick import gate_nets
from .template import nm, rule, template


def fmt(value_nm):
    return f"{value_nm / 1000:.3f}"


def widths(stick, found):
    tmpl = template()
    least = rule("Act.a")
    most = {"n": tmpl.n_top_max - tmpl.n_bottom, "p": tmpl.p_top - tmpl.p_bottom_min}
    for group in stick.groups:
        for row in ("p", "n"):
            width = nm(group.w[row])
            line = group.line[row]
            if width < least:
                found.append(Conflict(line, 1, "Act.a", fmt(least), fmt(width)))
            if width > most[row]:
                found.append(Conflict(line, 1, "fit", f"{row} finger at most {fmt(most[row])}", fmt(width)))


def lengths(stick, found):
    least = rule("Gat.a")
    for group in stick.groups:
        values = {row: group.l[row] for row in ("p", "n") if group.l[row] is not None}
        for row, value in values.items():
            if nm(value) < least:
                found.append(Conflict(group.line[row], 1, "Gat.a", fmt(least), fmt(nm(value))))
        if len(values) == 2 and values["p"] != values["n"]:
            found.append(Conflict(group.line["n"], 1, "lengths", f"p and n gate lengths equal",
                                  f"{values['p']} and {values['n']}"))


def tracks(stick, found):
    """Gates and straps on a usable track, inner straps inside the band that clears both rails, and no pin
    off the routing tracks."""
    tmpl = template()
    usable = tmpl.usable_tracks()
    first, last = tmpl.usable_band()
    pins = {p.net for p in stick.pins}
    for item in list(stick.gates) + list(stick.straps):
        if getattr(item, "y", None) is None:
            if item.track not in usable:
                found.append(Conflict(item.line, item.col, "fit", f"tracks {usable[0]} to {usable[-1]}",
                                      str(item.track)))
            continue
        if not first <= item.y <= last:
            found.append(Conflict(item.line, item.col, "fit", f"y {fmt(first)} to {fmt(last)}", fmt(item.y)))
        if getattr(item, "layer", None) == "m1" and item.net in pins:
            found.append(Conflict(item.line, item.col, "grid", "a pin on the routing tracks",
                                  f"{item.net} strap at y={fmt(item.y)}"))


def strap_pitches(stick, found):
    """Straps of different nets on one layer whose lines come closer than the metal space must keep it
    along the row.

    A strap that ends on a contact of its own gate may gain the sideways room that the contact can move. The
    finished cell is measured against every shape of each layer after compiling.
    """
    drawing = compiler.Drawing(stick)
    try:
        places = compiler.place(drawing)
    except CompileError as err:
        found.extend(err.conflicts)
        return
    originals = {p.column.index: p for p in places if p.copy == 0}
    half = rule("M1.a") // 2
    poly_half = rule("Cnt.a") // 2 + rule("Cnt.d")
    tmpl = template()
    spaces = {"m1": rule("M1.b"), "m2": rule("Mn.b")}
    widths = {"m1": rule("M1.a"), "m2": rule("Mn.a")}
    contacts = {(g.column, tmpl.centre_y(g), g.net) for g in stick.gates}

    def room(strap, index):
        item = originals[index]
        if item.kind == "gate" and (index, tmpl.centre_y(strap), strap.net) in contacts:
            return max(poly_half - item.length // 2, 0)
        return 0

    straps = [s for s in stick.straps if s.start in originals and s.end in originals]
    for i, first in enumerate(straps):
        for second in straps[i + 1:]:
            if first.layer != second.layer or first.net == second.net:
                continue
            apart = abs(tmpl.centre_y(first) - tmpl.centre_y(second)) - widths[first.layer]
            if apart >= spaces[first.layer]:
                continue
            a0, a1 = sorted((first.start, first.end), key=lambda c: originals[c].x)
            b0, b1 = sorted((second.start, second.end), key=lambda c: originals[c].x)
            if originals[b0].x >= originals[a1].x:
                gap = originals[b0].x - originals[a1].x - 2 * half + room(first, a1) + room(second, b0)
            else:
                gap = originals[a0].x - originals[b1].x - 2 * half + room(first, a0) + room(second, b1)
            space = spaces[first.layer]
            if gap < space:
                # straps that overlap along the row are as close as their lines
                value = apart if gap < 0 else gap
                later = max(first, second, key=lambda s: s.line)
                where = f"track {later.track}" if later.on_track else f"y={fmt(later.y)}"
                found.append(Conflict(later.line, later.col, "M1.b" if first.layer == "m1" else "Mn.b",
                                      fmt(space), f"{fmt(value)} between {first.net} and {second.net} at {where}"))


def connectivity(stick, found):
    count = Counter({"VDD": 1, "VSS": 1})
    in_rows = set()
    for column in stick.columns:
        for row in ("p", "n"):
            entry = column.entry(row)
            if entry.net:
                count[entry.net] += 1
                in_rows.add(entry.net)
    for index, column in enumerate(stick.columns):
        if column.kind != "diff":
            continue
        for row in ("p", "n"):
            entry = column.entry(row)
            if not entry.contacted:
                continue
            neighbours = [stick.columns[j] for j in (index - 1, index + 1) if 0 <= j < len(stick.columns)]
            if not any(c.kind == "gate" and not c.entry(row).empty for c in neighbours):
                found.append(Conflict(entry.line, entry.column, "connectivity", "a contact beside a device",
                                      f"{entry.text} with no gate beside it"))
    reached = {c.entry(r).net for c in stick.columns for r in ("p", "n") if c.kind == "diff" and c.entry(r).contacted}
    reached |= {s.net for s in stick.straps} | {g.net for g in stick.gates} | {r.net for r in stick.risers}
    for item in list(stick.gates) + list(stick.straps) + list(stick.risers):
        count[item.net] += 1
        if item.net not in in_rows:
            found.append(Conflict(item.line, item.col, "connectivity", "a net of the rows", item.net))
    for column in (c for c in stick.columns if c.kind == "gate"):
        for net in gate_nets(column):
            if not any(g.column == column.index and g.net == net for g in stick.gates):
                found.append(Conflict(column.n.line, column.n.column, "connectivity", "a contact on every gate net",
                                      f"{net} gate at column {column.index} has none"))
    for pin in stick.pins:
        if pin.net not in in_rows:
            found.append(Conflict(pin.line, pin.col, "connectivity", "a net of the rows", pin.net))
        elif pin.net not in reached:
            found.append(Conflict(pin.line, pin.col, "connectivity", "a pin net reached by metal", pin.net))
    stacked = set()
    for index, column in enumerate(stick.columns):
        for row in ("p", "n"):
            entry = column.entry(row)
            sides = [stick.columns[j] for j in (index - 1, index + 1) if 0 <= j < len(stick.columns)]
            if column.kind == "diff" and entry.net and not entry.contacted and len(sides) == 2 and \
                    all(c.kind == "gate" and not c.entry(row).empty for c in sides):
                stacked.add(entry.net)
    for net, number in sorted(count.items()):
        if number == 1 and net not in stacked:
            where = next((c.entry(r) for c in stick.columns for r in ("p", "n") if c.entry(r).net == net), None)
            line, col = (where.line, where.column) if where else (1, 1)
            found.append(Conflict(line, col, "connectivity", "a net that appears twice or more", f"{net} appears once"))


def grid(stick, built, found):
    """Each pin must have two places where a via with its enclosures fits on a routing-grid crossing."""
    places = compiler.pin_places(built.shapes, built.pins, built.width, built.height)
    for pin in stick.pins:
        free, covered = places[pin.net]
        if len(free) < 2:
            lost = f", {len(covered)} more under Metal2 or a via" if covered else ""
            found.append(Conflict(pin.line, pin.col, "grid", "2 via places on routing-grid crossings",
                                  f"{len(free)}{lost}"))


def check(stick):
    """Every rule conflict that the stick diagram shows, sorted by place."""
    found = []
    widths(stick, found)
    lengths(stick, found)
    tracks(stick, found)
    connectivity(stick, found)
    strap_pitches(stick, found)
    if not found:
        try:
            built = compiler.build(stick)
        except CompileError as err:
            found.extend(err.conflicts)
        else:
            grid(stick, built, found)
    unique = {(c.line, c.column, c.rule, c.kit_value, c.stick_value): c for c in found}
    return sorted(unique.values(), key=lambda c: (c.line, c.column, c.rule))
