from dataclasses import dataclass, field

import klayout.db as db

from ..template import nm, rule, template

RAILS = {"n": "VSS", "p": "VDD"}


@dataclass
class Conflict:
    line: int
    column: int
    rule: str
    kit_value: str
    stick_value: str

    def __str__(self):
        return f"{self.line}:{self.column}: {self.rule} kit={self.kit_value} stick={self.stick_value}"


class CompileError(Exception):
    def __init__(self, conflicts):
        super().__init__("; ".join(str(c) for c in conflicts))
        self.conflicts = conflicts


@dataclass
class Place:
    column: object
    copy: int
    x: int = 0
    length: int = 0
    widths: dict = field(default_factory=dict)
    widened: int = 0
    bones: dict = field(default_factory=dict)

    def contact_width(self, row):
        """Height of Activ that the contacts of a diffusion column may use: its width, or its dogbone's."""
        return max(self.widths[row], self.bones.get(row, 0))

    @property
    def kind(self):
        return self.column.kind


@dataclass
class Shape:
    layer: str
    box: db.Box
    net: str
    origin: tuple


@dataclass
class Built:
    name: str
    width: int
    height: int
    shapes: list
    pins: list
    devices: list
    places: list


def row_bands(tmpl, width, row):
    if row == "n":
        return tmpl.n_bottom, tmpl.n_bottom + width
    return tmpl.p_top - width, tmpl.p_top


def spaced(box, net, others, space):
    """True where box keeps space from every other-net box (diagonals measured as distances)."""
    for other, other_net in others:
        if other_net == net and net is not None:
            continue
        dx = max(other.left - box.right, box.left - other.right, 0)
        dy = max(other.bottom - box.top, box.bottom - other.top, 0)
        if dx * dx + dy * dy < space * space:
            return False
    return True


class Drawing:
    """Shapes of one cell as the steps draw them, with the kit values they use."""

    def __init__(self, stick):
        self.stick = stick
        self.tmpl = template()
        self.shapes = []
        self.conflicts = []
        self.places = []
        self.pads = {}
        self.activ = []
        self.width = None
        self.contact = rule("Cnt.a")
        self.contact_space = rule("Cnt.b")
        self.activ_cont = rule("Cnt.c")
        self.poly_cont = rule("Cnt.d")
        self.cont_gate = rule("Cnt.f")
        self.m1_end = rule("M1.c1")
        self.m1_width = rule("M1.a")
        self.m1_space = rule("M1.b")
        self.poly_space = rule("Gat.b")
        self.endcap = rule("Gat.c")
        self.via = rule("V1.a")
        self.via_space = rule("V1.b")
        self.via_m1 = rule("V1.c")
        self.via_m1_end = rule("V1.c1")
        self.m2_width = rule("Mn.a")
        self.m2_space = rule("Mn.b")
        self.via_m2 = rule("Vn.c")
        self.via_m2_end = rule("Vn.c1")

    def conflict(self, line, column, name, kit_value, stick_value):
        self.conflicts.append(Conflict(line, column, name, str(kit_value), str(stick_value)))

    def add(self, layer, box, net, origin):
        self.shapes.append(Shape(layer, box, net, origin))

    def boxes(self, layer, net=None):
        return [s.box for s in self.shapes if s.layer == layer and (net is None or s.net == net)]

    def originals(self):
        return {p.column.index: p for p in self.places if p.copy == 0}

    def straps_at(self, index, net=None, layer="m1"):
        found = []
        for strap in self.stick.straps:
            low, high = sorted((strap.start, strap.end))
            if strap.layer == layer and low <= index <= high and (net is None or strap.net == net):
                found.append(strap)
        return found

    def gate_step(self, length):
        return self.contact // 2 + self.cont_gate + length // 2
