from dataclasses import dataclass

import klayout.db as db

from .drawing import spaced
from ..template import GRID_X, TRACK_PITCH, rule


@dataclass(frozen=True)
class Access:
    """Sizes of a Via1 with its Metal1 and Metal2 enclosures, and the spaces it keeps, in nm."""
    via: int
    m1_long: int
    m1_short: int
    m2_long: int
    m2_short: int
    m1_space: int
    m2_space: int
    via_space: int


def access():
    half = rule("V1.a") // 2
    return Access(via=rule("V1.a"), m1_long=half + rule("V1.c1"), m1_short=half + rule("V1.c"),
                  m2_long=half + rule("Vn.c1"), m2_short=max(rule("Mn.a") // 2, half + rule("Vn.c")),
                  m1_space=rule("M1.b"), m2_space=rule("Mn.b"), via_space=rule("V1.b"))


def landings(sizes, x, y):
    """Metal1 under a via at (x, y), long along x and long along y."""
    return [db.Box(x - sizes.m1_long, y - sizes.m1_short, x + sizes.m1_long, y + sizes.m1_short),
            db.Box(x - sizes.m1_short, y - sizes.m1_long, x + sizes.m1_short, y + sizes.m1_long)]


def cut(sizes, x, y):
    half = sizes.via // 2
    return db.Box(x - half, y - half, x + half, y + half)


def m2_landings(sizes, x, y):
    """Metal2 over the via, long along y and long along x."""
    return [db.Box(x - sizes.m2_short, y - sizes.m2_long, x + sizes.m2_short, y + sizes.m2_long),
            db.Box(x - sizes.m2_long, y - sizes.m2_short, x + sizes.m2_long, y + sizes.m2_short)]


def crossings(box, width, height):
    """Routing-grid crossings (0.48 um in x, 0.42 um in y) inside box and inside the cell."""
    found = []
    for gx in range(max(1, -(-box.left // GRID_X)), box.right // GRID_X + 1):
        for gy in range(max(1, -(-box.bottom // TRACK_PITCH)), box.top // TRACK_PITCH + 1):
            x, y = gx * GRID_X, gy * TRACK_PITCH
            if x < width and y < height:
                found.append((x, y))
    return found


def clear_above(sizes, x, y, metal2, vias):
    """The via cut and its Metal2, in either orientation, keep their spaces from the cell's own Metal2 and vias.

    A router may turn the via either way, so a place where one orientation comes too close is no place.
    """
    others = [(b, None) for b in metal2]
    if not all(spaced(top, "", others, sizes.m2_space) for top in m2_landings(sizes, x, y)):
        return False
    return spaced(cut(sizes, x, y), "", [(b, None) for b in vias], sizes.via_space)


def places(pin, others, metal2, vias, width, height, sizes=None):
    """Access places of one pin: (x, y) crossings where a via with both enclosures lies on the pin's Metal1.

    pin is the pin's Metal1 as boxes, others every Metal1 box of other nets, metal2 and vias every such
    box of the cell. Returns the places and the crossings lost only to Metal2 or vias above them.
    """
    sizes = sizes or access()
    if not pin:
        raise ValueError("a pin with no Metal1")
    region = db.Region(pin).merged()
    found, covered = [], []
    for x, y in sorted(set(p for box in pin for p in crossings(box, width, height))):
        fitting = [b for b in landings(sizes, x, y) if (db.Region(b) - region).is_empty()
                   and spaced(b, "", [(o, None) for o in others], sizes.m1_space)]
        if not fitting:
            continue
        if clear_above(sizes, x, y, metal2, vias):
            found.append((x, y))
        else:
            covered.append((x, y))
    return found, covered


def draw_pin_landings(drawing, most=3):
    """Metal1 pads of each pin grown at routing-grid crossings where a via fits, up to most a pin."""
    sizes = access()
    width, height = drawing.width, drawing.tmpl.height
    edge = drawing.m1_space // 2
    metal2 = drawing.boxes("Metal2")
    vias = drawing.boxes("Via1")
    options = {}
    for net in dict.fromkeys(p.net for p in drawing.stick.pins):
        own = drawing.boxes("Metal1", net)
        found = []
        for x, y in sorted(set(p for box in own for p in crossings(box.enlarged(sizes.m1_long, sizes.m1_long),
                                                                        width, height))):
            if not clear_above(sizes, x, y, metal2, vias):
                continue
            for box in landings(sizes, x, y):
                if box.left >= edge and box.right <= width - edge and any(box.overlaps(b) for b in own):
                    found.append((x, y, box))
        options[net] = found
    for net in sorted(options, key=lambda n: len(options[n])):
        taken = []
        for x, y, box in options[net]:
            if len(taken) >= most or (x, y) in taken:
                continue
            others = [(s.box, s.net) for s in drawing.shapes if s.layer == "Metal1" and s.net != net]
            own = [s.box for s in drawing.shapes if s.layer == "Metal1" and s.net == net]
            if not spaced(box, net, others, drawing.m1_space):
                continue
            if any(not box.touches(b) and not spaced(box, None, [(b, "")], drawing.m1_space) for b in own):
                continue
            drawing.add("Metal1", box, net, (0, 1))
            taken.append((x, y))


def pin_places(shapes, pins, width, height):
    """Access places of every pin of built shapes, with the crossings lost to Metal2 or vias."""
    metal2 = [s.box for s in shapes if s.layer == "Metal2"]
    vias = [s.box for s in shapes if s.layer == "Via1"]
    result = {}
    for net in pins:
        own = [s.box for s in shapes if s.layer == "Metal1" and s.net == net]
        others = [s.box for s in shapes if s.layer == "Metal1" and s.net != net]
        result[net] = places(own, others, metal2, vias, width, height)
    return result
