import klayout.db as db

from .pins import access, landings
from ..template import GRID_X, rule


def provisional(drawing):
    """Metal1 of the horizontal straps and of the Metal2 straps' landings as they will lie, for the contact search."""
    tmpl = drawing.tmpl
    originals = drawing.originals()
    found = []
    half = drawing.m1_width // 2
    for strap in drawing.stick.straps:
        if strap.start not in originals or strap.end not in originals:
            continue
        low, high = sorted((strap.start, strap.end))
        y = tmpl.centre_y(strap)
        if strap.layer == "m1":
            found.append((db.Box(originals[low].x - half, y - half, originals[high].x + half, y + half), strap.net))
            continue
        for index in range(low, high + 1):
            if index in originals and contacted_at(originals[index], strap.net):
                found.append((landings(access(), originals[index].x, y)[0], strap.net))
    for riser in drawing.stick.risers:
        if riser.layer == "m1" and riser.column in originals:
            low, high = sorted(tmpl.track_y(t) for t in (riser.start, riser.end))
            x = originals[riser.column].x
            found.append((db.Box(x - half, low - half, x + half, high + half), riser.net))
    return found


def contacted_at(item, net):
    return item.kind == "diff" and any(item.column.entry(r).contacted and item.column.entry(r).net == net
                                       for r in ("p", "n"))


def pad_at(drawing, index, net, y):
    """The gate contact of net on a column at y, or None."""
    for (column, height), pad in drawing.pads.items():
        if column == index and pad[3] == net and height == y:
            return pad
    return None


def strap_end(drawing, index, net, y):
    """x extent that a strap of net must reach at a column."""
    item = drawing.originals()[index]
    if item.kind == "gate":
        pad = pad_at(drawing, index, net, y)
        if pad:
            return pad[1].left, pad[1].right
        own = [v for (c, t), v in drawing.pads.items() if c == index and v[3] == net]
        if own:
            cx = own[0][0]
            return cx - drawing.m1_width // 2, cx + drawing.m1_width // 2
    return item.x - drawing.contact // 2, item.x + drawing.contact // 2


def column_landing(drawing, x, y, net):
    """Metal1 under a Metal2 via on a diffusion column.

    Where the landing joins no more than a contact's small cover, as on a keeper's dogbone, it is drawn long along
    the column with the least Metal1 area on its own, moved along the column as far as it must to keep M1.b from
    the rails.
    """
    sizes = access()
    box = landings(sizes, x, y)[0]
    joined = db.Region([box] + [s.box for s in drawing.shapes if s.layer == "Metal1" and s.net == net
                                and s.box.touches(box)]).merged()
    if joined.area() >= rule("M1.d") * 1000:
        return box
    length = max(2 * sizes.m1_long, -(-rule("M1.d") * 1000 // (2 * sizes.m1_short * 10)) * 10)
    low = drawing.tmpl.rail_half + rule("M1.b")
    high = drawing.tmpl.height - drawing.tmpl.rail_half - rule("M1.b")
    bottom = min(max(y - length // 2, low), high - length)
    if bottom > y - sizes.m1_long or bottom + length < y + sizes.m1_long:
        # no room along the column for the via's end cover: the plain landing, which the area check then judges
        return box
    return db.Box(x - sizes.m1_short, bottom, x + sizes.m1_short, bottom + length)


def in_band(drawing, strap, origin):
    """A strap's centre must leave its Metal1 clear of both rails: on a usable track, or inside their band."""
    tmpl = drawing.tmpl
    if strap.on_track:
        if strap.track in tmpl.usable_tracks():
            return True
        drawing.conflict(*origin, "fit", f"tracks {tmpl.usable_tracks()[0]} to {tmpl.usable_tracks()[-1]}",
                         strap.track)
        return False
    first, last = tmpl.usable_band()
    if first <= strap.y <= last:
        return True
    drawing.conflict(*origin, "fit", f"y {first / 1000:.3f} to {last / 1000:.3f}", f"{strap.y / 1000:.3f}")
    return False


def draw_straps(drawing):
    tmpl = drawing.tmpl
    originals = drawing.originals()
    for strap in drawing.stick.straps:
        origin = (strap.line, strap.col)
        bad = [c for c in (strap.start, strap.end) if c not in originals]
        if bad:
            drawing.conflict(strap.line, strap.col, "connectivity", f"columns 0 to {len(originals) - 1}", bad[0])
            continue
        if not in_band(drawing, strap, origin):
            continue
        low, high = sorted((strap.start, strap.end))
        y = tmpl.centre_y(strap)
        if strap.layer == "m1":
            left = strap_end(drawing, low, strap.net, y)[0]
            right = strap_end(drawing, high, strap.net, y)[1]
            drawing.add("Metal1", db.Box(left, y - drawing.m1_width // 2, right, y + drawing.m1_width // 2),
                        strap.net, origin)
            for index in (low, high):
                gate_riser(drawing, index, strap.net, y, origin)
            continue
        draw_metal2(drawing, strap, low, high, y, origin)
    draw_joints(drawing)
    draw_risers(drawing)


def draw_metal2(drawing, strap, low, high, y, origin):
    """A horizontal Metal2 strap with a Via1 wherever it meets a contact of its net: a gate contact at its
    height, or a contacted diffusion, which gets a Metal1 landing on the column's bar."""
    originals = drawing.originals()
    vias = []
    for index in range(low, high + 1):
        item = originals.get(index)
        if item is None:
            continue
        pad = pad_at(drawing, index, strap.net, y) if item.kind == "gate" else None
        if pad:
            vias.append((pad[0], False))
        elif contacted_at(item, strap.net):
            vias.append((item.x, True))
    if len(vias) < 2:
        drawing.conflict(strap.line, strap.col, "connectivity", "a via at two contacts of the net at least",
                         f"{len(vias)} vias")
        return
    half_via = drawing.via // 2
    m2_half_y = max(drawing.m2_width // 2, half_via + drawing.via_m2)
    end = half_via + drawing.via_m2_end
    xs = [vx for vx, _ in vias]
    drawing.add("Metal2", db.Box(min(xs) - end, y - m2_half_y, max(xs) + end, y + m2_half_y), strap.net, origin)
    for vx, landing in vias:
        drawing.add("Via1", db.Box(vx - half_via, y - half_via, vx + half_via, y + half_via), strap.net, origin)
        if landing:
            drawing.add("Metal1", column_landing(drawing, vx, y, strap.net), strap.net, origin)


def gate_riser(drawing, index, net, y, origin):
    """Joins a strap end on a gate column to the column's contact on another track."""
    item = drawing.originals()[index]
    if item.kind != "gate" or net not in (item.column.p.net, item.column.n.net):
        return
    pads = [(t, v) for (c, t), v in drawing.pads.items() if c == index and v[3] == net]
    if not pads or any(height == y for height, _ in pads):
        return
    cx = pads[0][1][0]
    ys = [height for height, _ in pads] + [y]
    half = drawing.m1_width // 2
    drawing.add("Metal1", db.Box(cx - half, min(ys) - half, cx + half, max(ys) + half), net, origin)


def draw_joints(drawing):
    """Joins straps of one net that end on an uncontacted diffusion column at different heights."""
    tmpl = drawing.tmpl
    half = drawing.m1_width // 2
    for index, item in drawing.originals().items():
        if item.kind != "diff":
            continue
        ends = {}
        for strap in drawing.stick.straps:
            if strap.layer == "m1" and index in (strap.start, strap.end):
                ends.setdefault(strap.net, []).append(strap)
        for net, straps in ends.items():
            ys = sorted({tmpl.centre_y(s) for s in straps})
            if len(ys) < 2 or contacted_at(item, net):
                continue
            drawing.add("Metal1", db.Box(item.x - half, ys[0] - half, item.x + half, ys[-1] + half), net,
                        (straps[0].line, straps[0].col))


def draw_jog(drawing, riser, item, origin):
    """A vertical Metal1 strap over a column, on the column or on its gate contact of the same net."""
    tmpl = drawing.tmpl
    usable = tmpl.usable_tracks()
    bad = [t for t in (riser.start, riser.end) if t not in usable]
    if bad:
        drawing.conflict(riser.line, riser.col, "fit", f"tracks {usable[0]} to {usable[-1]}", bad[0])
        return
    pads = [v for (c, t), v in drawing.pads.items() if c == riser.column and v[3] == riser.net]
    x = pads[0][0] if pads and item.kind == "gate" else item.x
    low, high = sorted(tmpl.track_y(t) for t in (riser.start, riser.end))
    half = drawing.m1_width // 2
    box = db.Box(x - half, low - half, x + half, high + half)
    own = [s.box for s in drawing.shapes if s.layer == "Metal1" and s.net == riser.net]
    if not any(box.overlaps(other) or box.touches(other) for other in own):
        drawing.conflict(riser.line, riser.col, "connectivity", f"Metal1 of {riser.net} along the strap",
                         f"none between tracks {riser.start} and {riser.end}")
        return
    drawing.add("Metal1", box, riser.net, origin)


def draw_risers(drawing):
    """Vertical Metal2 straps on the 0.48 um track nearest their column, with a via onto Metal1 of their net at each end.

    Where the track is off the column, a Metal1 bridge on the end's track joins the via's landing to the column.
    """
    tmpl = drawing.tmpl
    originals = drawing.originals()
    half_via = drawing.via // 2
    half = drawing.m1_width // 2
    for riser in drawing.stick.risers:
        origin = (riser.line, riser.col)
        item = originals.get(riser.column)
        if riser.layer == "m1" and item is not None:
            draw_jog(drawing, riser, item, origin)
            continue
        if item is None:
            drawing.conflict(riser.line, riser.col, "connectivity", f"columns 0 to {len(originals) - 1}", riser.column)
            continue
        usable = tmpl.usable_tracks()
        bad = [t for t in (riser.start, riser.end) if t not in usable]
        if bad:
            drawing.conflict(riser.line, riser.col, "fit", f"tracks {usable[0]} to {usable[-1]}", bad[0])
            continue
        keys = [(riser.column, tmpl.track_y(t)) for t in (riser.start, riser.end)]
        pads = [drawing.pads[key] for key in keys if key in drawing.pads and drawing.pads[key][3] == riser.net]
        column_x = pads[0][0] if pads and item.kind == "gate" else item.x
        x = round(column_x / GRID_X) * GRID_X
        low, high = sorted(tmpl.track_y(t) for t in (riser.start, riser.end))
        own = [s.box for s in drawing.shapes if s.layer == "Metal1" and s.net == riser.net]
        ends = []
        for y in (low, high):
            landing = landings(access(), x, y)[1]
            bridge = db.Box(min(x, column_x) - half, y - half, max(x, column_x) + half, y + half)
            reach = [landing, bridge] if x != column_x else [landing]
            if not any(piece.overlaps(box) for piece in reach for box in own):
                drawing.conflict(riser.line, riser.col, "connectivity", f"Metal1 of {riser.net} under each via",
                                 f"none at track {y // tmpl.track_y(1)}")
                break
            ends.append(reach)
        else:
            # landings closer than the metal space are drawn as one, to avoid a notch between them
            landing_boxes = [reach[0] for reach in ends]
            if landing_boxes[1].bottom - landing_boxes[0].top < drawing.m1_space:
                landing_boxes = [landing_boxes[0] + landing_boxes[1]]
            for box in landing_boxes + [reach[1] for reach in ends if len(reach) > 1]:
                drawing.add("Metal1", box, riser.net, origin)
            for y in (low, high):
                drawing.add("Via1", db.Box(x - half_via, y - half_via, x + half_via, y + half_via), riser.net, origin)
            half_x = max(drawing.m2_width // 2, half_via + drawing.via_m2)
            end = half_via + drawing.via_m2_end
            drawing.add("Metal2", db.Box(x - half_x, low - end, x + half_x, high + end), riser.net, origin)
