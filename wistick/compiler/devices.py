import klayout.db as db

from .drawing import row_bands
from ..stick import gate_nets


def draw_poly(drawing):
    """Gate poly of every column, stretched to reach the contacts asked for on it.

    A split column gets one piece in each row, each reaching only the contacts of its own net.
    """
    tmpl = drawing.tmpl
    pads = {}
    for gate in drawing.stick.gates:
        pads.setdefault(gate.column, []).append(gate)
    for item in drawing.places:
        if item.kind != "gate":
            continue
        origin = (item.column.n.line, item.column.n.column)
        split = len(gate_nets(item.column)) == 2
        pieces = [((row,), item.column.entry(row).net) for row in item.widths] if split else \
            [(tuple(item.widths), gate_nets(item.column)[0] if gate_nets(item.column) else None)]
        for rows, net in pieces:
            bands = [row_bands(tmpl, item.widths[row], row) for row in rows]
            if not bands:
                continue
            bottom = min(b[0] for b in bands) - drawing.endcap
            top = max(b[1] for b in bands) + drawing.endcap
            for gate in pads.get(item.column.index, []):
                if gate.net != net:
                    continue
                y = tmpl.centre_y(gate)
                bottom = min(bottom, y - drawing.contact // 2 - drawing.poly_cont)
                top = max(top, y + drawing.contact // 2 + drawing.poly_cont)
            half = item.length // 2
            drawing.add("GatPoly", db.Box(item.x - half, bottom, item.x + item.length - half, top), net, origin)


def draw_copy_bars(drawing):
    """Poly bars that join the folded copies of a gate column at its lowest contact."""
    by_column = {}
    for item in drawing.places:
        if item.kind == "gate":
            by_column.setdefault(item.column.index, []).append(item)
    for index, group in by_column.items():
        if len(group) < 2:
            continue
        heights = sorted(y for (c, y) in drawing.pads if c == index)
        column = group[0].column
        if len(gate_nets(column)) == 2:
            drawing.conflict(column.n.line, column.n.column, "fingers", "one gate net on a folded gate", "a split gate")
            continue
        if not heights:
            drawing.conflict(column.n.line, column.n.column, "connectivity", "a contact on a folded gate", "none")
            continue
        y = heights[0]
        half = group[0].length // 2
        xs = [p.x for p in group]
        net = column.p.net or column.n.net
        drawing.add("GatPoly", db.Box(min(xs) - half, y - half, max(xs) + half, y + half), net,
                    (column.n.line, column.n.column))
