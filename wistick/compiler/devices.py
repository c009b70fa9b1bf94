import klayout.db as db

from .drawing import row_bands


def draw_poly(drawing):
    """Gate poly of every column, stretched to reach the contacts asked for on it."""
    tmpl = drawing.tmpl
    pads = {}
    for gate in drawing.stick.gates:
        pads.setdefault(gate.column, []).append(gate)
    for item in drawing.places:
        if item.kind != "gate":
            continue
        net = item.column.p.net or item.column.n.net
        origin = (item.column.n.line, item.column.n.column)
        bands = [row_bands(tmpl, item.widths[row], row) for row in item.widths]
        if not bands:
            continue
        bottom = min(b[0] for b in bands) - drawing.endcap
        top = max(b[1] for b in bands) + drawing.endcap
        for gate in pads.get(item.column.index, []):
            y = tmpl.track_y(gate.track)
            bottom = min(bottom, y - drawing.contact // 2 - drawing.poly_cont)
            top = max(top, y + drawing.contact // 2 + drawing.poly_cont)
        half = item.length // 2
        drawing.add("GatPoly", db.Box(item.x - half, bottom, item.x + item.length - half, top), net, origin)


def draw_copy_bars(drawing):
    """Poly bars that join the folded copies of a gate column at its contact track."""
    tmpl = drawing.tmpl
    by_column = {}
    for item in drawing.places:
        if item.kind == "gate":
            by_column.setdefault(item.column.index, []).append(item)
    for index, group in by_column.items():
        if len(group) < 2:
            continue
        tracks = sorted(t for (c, t) in drawing.pads if c == index)
        column = group[0].column
        if not tracks:
            drawing.conflict(column.n.line, column.n.column, "connectivity", "a contact on a folded gate", "none")
            continue
        y = tmpl.track_y(tracks[0])
        half = group[0].length // 2
        xs = [p.x for p in group]
        net = column.p.net or column.n.net
        drawing.add("GatPoly", db.Box(min(xs) - half, y - half, max(xs) + half, y + half), net,
                    (column.n.line, column.n.column))
