from .drawing import RAILS
from ..stick import gate_nets

# gate columns of each composite, counted from the use line's column
GATES = {"wi_tgate": 1, "wi_c2inv": 2, "wi_keeper": 1}


def rails_at(column):
    return column.kind == "diff" and column.p.net == RAILS["p"] and column.n.net == RAILS["n"]


def one_net(column):
    return column.kind == "diff" and column.p.net is not None and column.p.net == column.n.net


def pattern_fault(pcell, columns):
    """What keeps these columns from being drawn as the PCell, and whether it is drawn mirrored."""
    gates = columns[1::2]
    if any(c.kind != "gate" or c.p.empty or c.n.empty for c in gates):
        return "a device in both rows of every gate column", None
    if any(c.kind != "diff" for c in columns[::2]):
        return "diffusions between the gates", None
    left, right = columns[0], columns[-1]
    if pcell == "wi_tgate":
        if not (one_net(left) and one_net(right)):
            return "one net in both rows at each side", None
        return None, False
    mirror = rails_at(right) and not rails_at(left)
    rail, output = (right, left) if mirror else (left, right)
    if not (rails_at(rail) and one_net(output)):
        return "VDD and VSS at one side and one net in both rows at the other", None
    if pcell == "wi_keeper":
        if len(gate_nets(gates[0])) != 1:
            return "one gate net", None
        return None, mirror
    middle = columns[2]
    if middle.p.contacted or middle.n.contacted:
        return "an uncontacted middle diffusion", None
    data = gates[0] if mirror else gates[1]
    if len(gate_nets(data)) != 1:
        return "one data gate net beside the output", None
    return None, mirror


def find(drawing):
    """Composite of each gate column that a use line names, checked against its PCell's pattern."""
    stick = drawing.stick
    found = {}
    for use in stick.uses:
        count = GATES[use.pcell]
        indices = list(range(use.column - 1, use.column + 2 * count))
        if indices[0] < 0 or indices[-1] >= len(stick.columns):
            drawing.conflict(use.line, use.col, "connectivity", f"columns 0 to {len(stick.columns) - 1}",
                             f"{use.pcell} at {use.column}")
            continue
        columns = [stick.columns[i] for i in indices]
        fault, mirror = pattern_fault(use.pcell, columns)
        groups = {c.group for c in columns[1:-1]}
        if fault is None and len(groups) != 1:
            fault = "columns of one group"
        if fault is None and stick.groups[groups.pop()].nf["p"] != 1:
            fault = "one finger"
        if fault is None and any(i in stick.widen for i in indices[2:-2]):
            fault = "no widened inner diffusion"
        if fault is None and any(i in found for i in indices[1::2]):
            fault = "columns of no other composite"
        if fault:
            drawing.conflict(use.line, use.col, "composite", f"{use.pcell} with {fault}", f"columns {indices[0]} to "
                             f"{indices[-1]}")
            continue
        record = {"pcell": use.pcell, "gates": indices[1::2], "mirror": mirror}
        for index in indices[1::2]:
            found[index] = record
    return found
