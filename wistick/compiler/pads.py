import klayout.db as db

from .drawing import row_bands, spaced
from .straps import provisional
from ..template import rule


def candidates(drawing, gate, item, via):
    """Contact positions on a gate, nearest the gate's centre first, each as (x, poly box, metal box)."""
    y = drawing.tmpl.centre_y(gate)
    half = drawing.contact // 2
    poly_half = half + drawing.poly_cont
    if via:
        # a pad under a Metal2 via may be a Metal1 island of its own, so it is grown to the least Metal1 area
        long = drawing.via // 2 + drawing.via_m1_end
        short = max(drawing.via // 2 + drawing.via_m1, -(-rule("M1.d") * 1000 // (4 * long * 5)) * 5)
        shapes = [(long, short), (short, long)]
    else:
        shapes = [(half + drawing.m1_end, half), (half, half + drawing.m1_end)]
    # a contact moves sideways while its pad overhangs the gate, or, on a gate wider than the pad, while it stays
    # inside the gate
    limit = abs(poly_half - item.length // 2)
    found = []
    for step in range(0, limit + 1, 5):
        for offset in ((0,) if step == 0 else (-step, step)):
            cx = item.x + offset
            poly = db.Box(cx - poly_half, y - poly_half, cx + poly_half, y + poly_half)
            for half_x, half_y in shapes:
                metal = db.Box(cx - half_x, y - half_y, cx + half_x, y + half_y)
                found.append((cx, poly, metal))
    return found


def via_ends(drawing, gate):
    """True where a Metal2 strap takes a via on this gate contact."""
    horizontal = any(drawing.tmpl.centre_y(s) == drawing.tmpl.centre_y(gate)
                     for s in drawing.straps_at(gate.column, gate.net, "m2"))
    vertical = any(r.layer == "m2" and r.column == gate.column and r.net == gate.net and gate.y is None
                   and gate.track in (r.start, r.end) for r in drawing.stick.risers)
    return horizontal or vertical


def draw_gate_pads(drawing, budget=200000):
    """Poly contacts with their Metal1 pads, each moved sideways by up to the poly enclosure where the room asks."""
    tmpl = drawing.tmpl
    originals = drawing.originals()
    drawing.pads = {}
    jobs = []
    for gate in sorted(drawing.stick.gates, key=lambda g: (g.column, tmpl.centre_y(g))):
        item = originals.get(gate.column)
        if item is None or item.kind != "gate":
            drawing.conflict(gate.line, gate.col, "connectivity", "a gate column", f"column {gate.column}")
            continue
        nets = {item.column.p.net, item.column.n.net} - {None}
        if gate.net not in nets:
            drawing.conflict(gate.line, gate.col, "connectivity", f"gate net {'/'.join(sorted(nets))}", gate.net)
            continue
        first, last = tmpl.usable_band()
        if gate.y is None and gate.track not in tmpl.usable_tracks():
            drawing.conflict(gate.line, gate.col, "fit",
                             f"tracks {tmpl.usable_tracks()[0]} to {tmpl.usable_tracks()[-1]}", gate.track)
            continue
        if gate.y is not None and not first <= gate.y <= last:
            drawing.conflict(gate.line, gate.col, "fit", f"y {first / 1000:.3f} to {last / 1000:.3f}",
                             f"{gate.y / 1000:.3f}")
            continue
        y = tmpl.centre_y(gate)
        half = drawing.contact // 2
        bad = False
        for row, width in item.widths.items():
            low, high = row_bands(tmpl, width, row)
            gap = (y - half - high) if row == "n" else (low - y - half)
            if gap < rule("Cnt.e"):
                drawing.conflict(gate.line, gate.col, "Cnt.e", f"{rule('Cnt.e') / 1000:.3f}", f"{gap / 1000:.3f}")
                bad = True
        if bad:
            continue
        via = via_ends(drawing, gate)
        jobs.append((gate, item, via, candidates(drawing, gate, item, via)))
    poly_fixed = [(s.box, s.net) for s in drawing.shapes if s.layer == "GatPoly"]
    metal_fixed = [(s.box, s.net) for s in drawing.shapes if s.layer == "Metal1"]
    metal_fixed += provisional(drawing)
    chosen = [None] * len(jobs)
    count = [0]

    activ = [(box, None) for box in drawing.activ]
    activ_poly, activ_contact = rule("Gat.d"), rule("Cnt.e")

    def fits_fixed(gate, candidate):
        cx, poly, metal = candidate
        if not spaced(poly, gate.net, activ, activ_poly):
            return False
        y = tmpl.centre_y(gate)
        half = drawing.contact // 2
        if not spaced(db.Box(cx - half, y - half, cx + half, y + half), gate.net, activ, activ_contact):
            return False
        if not spaced(poly, gate.net, poly_fixed, drawing.poly_space):
            return False
        return spaced(metal, gate.net, metal_fixed, drawing.m1_space)

    # candidates that clear the drawn shapes, so that the search below weighs the pads only against each other
    jobs = [(gate, item, via, [c for c in found if fits_fixed(gate, c)]) for gate, item, via, found in jobs]
    blocked = next((job for job in jobs if not job[3]), None)

    def fits(index, candidate):
        gate = jobs[index][0]
        _, poly, metal = candidate
        for other in range(index):
            other_gate = jobs[other][0]
            _, other_poly, other_metal = chosen[other]
            if other_gate.net == gate.net:
                # pads of one net either join or keep the space, to avoid a notch
                if not (poly.touches(other_poly) or spaced(poly, None, [(other_poly, "")], drawing.poly_space)):
                    return False
                if not (metal.touches(other_metal) or spaced(metal, None, [(other_metal, "")], drawing.m1_space)):
                    return False
                continue
            if not spaced(poly, gate.net, [(other_poly, other_gate.net)], drawing.poly_space):
                return False
            if not spaced(metal, gate.net, [(other_metal, other_gate.net)], drawing.m1_space):
                return False
        return True

    def search(index):
        if index == len(jobs):
            return True
        for candidate in jobs[index][3]:
            count[0] += 1
            if count[0] > budget:
                return False
            if fits(index, candidate):
                chosen[index] = candidate
                if search(index + 1):
                    return True
        return False

    if blocked is not None or not search(0):
        gate = blocked[0] if blocked else (jobs[0][0] if jobs else None)
        line, col = (gate.line, gate.col) if gate else (1, 1)
        drawing.conflict(line, col, "pitches", f"{drawing.poly_space / 1000:.3f}",
                         "no legal set of gate contact positions" + (" within the search count" if count[0] > budget else ""))
        return
    for (gate, item, via, _), (cx, poly, metal) in zip(jobs, chosen):
        origin = (gate.line, gate.col)
        y = tmpl.centre_y(gate)
        half = drawing.contact // 2
        drawing.add("GatPoly", poly, gate.net, origin)
        drawing.add("Cont", db.Box(cx - half, y - half, cx + half, y + half), gate.net, origin)
        drawing.add("Metal1", metal, gate.net, origin)
        drawing.pads[(gate.column, y)] = (cx, metal, via, gate.net)
