import klayout.db as db

from .drawing import RAILS, row_bands
from ..template import NWELL_BOTTOM


def contact_slots(drawing, low, high, anchor_low):
    pitch = drawing.contact + drawing.contact_space
    slots = []
    if anchor_low:
        y = low + drawing.activ_cont
        while y + drawing.contact <= high - drawing.activ_cont:
            slots.append(y)
            y += pitch
    else:
        y = high - drawing.activ_cont - drawing.contact
        while y >= low + drawing.activ_cont:
            slots.append(y)
            y -= pitch
    return slots


def draw_columns(drawing):
    """Contacts of every contacted diffusion and the Metal1 that joins them to their rail and straps."""
    tmpl = drawing.tmpl
    for item in drawing.places:
        if item.kind != "diff":
            continue
        column = item.column
        reach = {}
        for row in ("p", "n"):
            entry = column.entry(row)
            if not entry.contacted:
                continue
            if row not in item.widths:
                drawing.conflict(entry.line, entry.column, "connectivity", "a contact on a device diffusion",
                                 "no device beside it")
                continue
            low, high = row_bands(tmpl, item.contact_width(row), row)
            rail = entry.net == RAILS[row]
            slots = contact_slots(drawing, low, high, (row == "n") == rail)
            if not slots:
                drawing.conflict(entry.line, entry.column, "widths",
                                 f"{(drawing.contact + 2 * drawing.activ_cont) / 1000:.3f}",
                                 f"{item.widths[row] / 1000:.3f}")
                continue
            reach[row] = (entry, slots, rail, contact_slots(drawing, low, high, (row == "n") != rail))
        targets = {}
        for row, (entry, _, _, _) in reach.items():
            targets.setdefault(entry.net, []).append(row)
        for net, rows in targets.items():
            spans = {row: [] for row in rows}
            for row in rows:
                if reach[row][2]:
                    rail_y = 0 if row == "n" else tmpl.height
                    spans[row].append((rail_y, rail_y))
            if item.copy == 0:
                half = drawing.m1_width // 2
                for strap in drawing.straps_at(column.index, net) + drawing.straps_at(column.index, net, "m2"):
                    y = tmpl.centre_y(strap)
                    side = "n" if y < NWELL_BOTTOM else "p"
                    owner = side if side in spans else rows[0]
                    spans[owner].append((y - half, y + half))
            if len(rows) == 2 and all(spans[row] for row in rows):
                for row in rows:
                    column_metal(drawing, item, net, [row], reach, spans[row])
            else:
                column_metal(drawing, item, net, rows, reach, [s for row in rows for s in spans[row]])


def foreign_tracks(drawing, item, net):
    """y of Metal1 of other nets that crosses the column: straps, and beside a rail column the gate contacts."""
    tmpl = drawing.tmpl
    originals = drawing.originals()
    found = []
    for strap in drawing.stick.straps:
        if strap.layer != "m1" or strap.net == net or strap.start not in originals or strap.end not in originals:
            continue
        if item.copy == 0:
            crossing = min(strap.start, strap.end) <= item.column.index <= max(strap.start, strap.end)
        else:
            low, high = sorted((originals[strap.start].x, originals[strap.end].x))
            crossing = low <= item.x <= high
        if crossing:
            found.append(tmpl.centre_y(strap))
    if net in RAILS.values():
        for index in (item.column.index - 1, item.column.index + 1):
            for gate in drawing.stick.gates:
                if gate.column != index or gate.net == net:
                    continue
                ys = [tmpl.centre_y(gate)] + [tmpl.centre_y(s) for s in drawing.stick.straps
                                                     if s.net == gate.net and index in (s.start, s.end) and s.layer == "m1"]
                found += list(range(min(ys), max(ys) + 1, tmpl.track_y(1)))
                found.append(max(ys))
    return found


def column_metal(drawing, item, net, rows, reach, spans):
    """Contacts of one net in a diffusion column and the Metal1 bar that joins them to their spans.

    A contact at the free end of the bar takes its Metal1 end cover at the sides instead of above or
    below where a crossing strap of another net leaves no room for it.
    """
    contact, end = drawing.contact, drawing.m1_end
    x0, x1 = item.x - contact // 2, item.x + contact // 2
    foreign = foreign_tracks(drawing, item, net)
    half = drawing.m1_width // 2

    def clashes(low, high):
        return any(low - drawing.m1_space < t + half and t - half < high + drawing.m1_space for t in foreign)

    def extent(pieces, contacts, flat):
        low = min([p[0] for p in pieces] + [y - (0 if flat[0] else end) for y in contacts[:1]])
        high = max([p[1] for p in pieces] + [y + contact + (0 if flat[1] else end) for y in contacts[-1:]])
        return low, high

    kept, flats = {}, {}
    for row in rows:
        entry, slots, rail, other_end = reach[row]
        fixed = list(spans)
        for other in rows:
            if other != row:
                nearest = reach[other][1][0]
                fixed.append((nearest - end, nearest + contact + end))

        # contacts stack from their usual end, or from the other end where a crossing strap leaves room only there
        for order in (slots, other_end):
            chosen, flat = [], (False, False)
            for y in order:
                trial = sorted(chosen + [y])
                fits = next((f for f in ((False, False), (False, True), (True, False), (True, True))
                             if not clashes(*extent(fixed, trial, f))), None)
                if fits is None:
                    break
                chosen, flat = trial, fits
            if chosen:
                break
        if not chosen:
            drawing.conflict(entry.line, entry.column, "pitches", f"{drawing.m1_space / 1000:.3f}",
                             f"{net} column crossed by a strap of another net")
            continue
        kept[row] = chosen
        flats[row] = flat
        for y in chosen:
            drawing.add("Cont", db.Box(x0, y, x1, y + contact), net, (entry.line, entry.column))
    if not kept:
        return
    entry = reach[rows[0]][0]
    origin = (entry.line, entry.column)
    pieces = list(spans)
    for row, chosen in kept.items():
        flat = flats[row]
        pieces.append(extent([], chosen, flat))
        for side, y in ((0, chosen[0]), (1, chosen[-1])):
            if flat[side]:
                drawing.add("Metal1", db.Box(x0 - end, y, x1 + end, y + contact), net, origin)
    drawing.add("Metal1", db.Box(x0, min(p[0] for p in pieces), x1, max(p[1] for p in pieces)), net, origin)
