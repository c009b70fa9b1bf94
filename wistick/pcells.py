import json
import os
import re

import klayout.db as db

LIBRARY = "wistick"
TYPES = ("nmos", "pmos")
CONTACTS = ("all", "none")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0)}


def kit_file(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", *parts)


_rules = {}


def kit_rule(key):
    if not _rules:
        with open(kit_file("python", "sg13g2_pycell_lib", "sg13g2_tech_mod.json")) as handle:
            table = json.load(handle)["drc_rules"]
        _rules.update({k.replace("_", ".", 1): v for k, v in table.items()})
    return int(round(_rules[key] * 1000))


def kit_layers():
    """Kit layer numbers by name, from the kit's layer properties."""
    try:
        with open(kit_file("tech", "sg13g2.lyp")) as handle:
            text = handle.read()
    except OSError:
        return LAYERS
    found = {}
    for name in LAYERS:
        match = re.search(r"<name>%s\.drawing</name>\s*<source>(\d+)/(\d+)" % re.escape(name), text)
        if match:
            found[name] = (int(match.group(1)), int(match.group(2)))
    return found if len(found) == len(LAYERS) else LAYERS


def parse_length(name, text):
    """A length in um from a PCell string such as '0.74', '0.74u' or '740n'."""
    match = re.fullmatch(r"\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*([un]?)m?\s*", str(text))
    if not match:
        raise ValueError(f"parameter {name}: cannot parse '{text}' as a length")
    value = float(match.group(1))
    if match.group(2) == "n":
        value /= 1000.0
    return value


def mosrow_parameters(nf, w, l, type, contacts="all"):
    """Checked values of wi_mosrow's string parameters, in nm."""
    if not re.fullmatch(r"\s*[0-9]+\s*", str(nf)) or int(nf) < 1:
        raise ValueError(f"parameter nf: '{nf}' is not a whole number of fingers")
    width = int(round(parse_length("w", w) * 1000))
    length = int(round(parse_length("l", l) * 1000))
    if width < kit_rule("Act.a"):
        raise ValueError(f"parameter w: {width / 1000:.3f} um is under the kit's minimum of {kit_rule('Act.a') / 1000:.3f} um")
    if length < kit_rule("Gat.a"):
        raise ValueError(f"parameter l: {length / 1000:.3f} um is under the kit's minimum of {kit_rule('Gat.a') / 1000:.3f} um")
    if width % 5 or length % 5:
        raise ValueError(f"parameter {'w' if width % 5 else 'l'}: not on the kit's 5 nm grid")
    if str(type) not in TYPES:
        raise ValueError(f"parameter type: '{type}' is not nmos or pmos")
    if str(contacts) not in CONTACTS:
        raise ValueError(f"parameter contacts: '{contacts}' is not all or none")
    return int(nf), width, length, str(type), str(contacts)


def draw_mosrow(layout, cell, nf, width, length, kind, contacts):
    """Fingers at the contacted pitch, origin at the centre of the first diffusion and the bottom of Activ."""
    contact = kit_rule("Cnt.a")
    space = kit_rule("Cnt.b")
    enclosure = kit_rule("Cnt.c")
    gate_space = kit_rule("Cnt.f")
    endcap = kit_rule("Gat.c")
    layers = {name: layout.layer(*ln) for name, ln in kit_layers().items()}
    step = contact // 2 + gate_space + length // 2
    end = contact // 2 + enclosure
    right = 2 * step * nf
    cell.shapes(layers["Activ"]).insert(db.Box(-end, 0, right + end, width))
    for finger in range(nf):
        x = step * (2 * finger + 1)
        cell.shapes(layers["GatPoly"]).insert(db.Box(x - length // 2, -endcap, x + length - length // 2, width + endcap))
    if kind == "pmos":
        grow = kit_rule("pSD.c")
        along = max(grow, kit_rule("pSD.i"))
        cell.shapes(layers["pSD"]).insert(db.Box(-end - grow, -along, right + end + grow, width + along))
    if contacts == "all":
        m1_end = kit_rule("M1.c1")
        for column in range(nf + 1):
            x = 2 * step * column
            y = enclosure
            tops = []
            while y + contact <= width - enclosure:
                cell.shapes(layers["Cont"]).insert(db.Box(x - contact // 2, y, x + contact // 2, y + contact))
                tops.append(y)
                y += contact + space
            if tops:
                cell.shapes(layers["Metal1"]).insert(
                    db.Box(x - contact // 2, tops[0] - m1_end, x + contact // 2, tops[-1] + contact + m1_end))


class MosRow(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("nf", self.TypeString, "fingers", default="1")
        self.param("w", self.TypeString, "finger width (um)", default="0.74")
        self.param("l", self.TypeString, "gate length (um)", default="0.13")
        self.param("type", self.TypeString, "nmos or pmos", default="nmos")
        self.param("contacts", self.TypeString, "all or none", default="all")

    def display_text_impl(self):
        return f"wi_mosrow({self.type} nf={self.nf} w={self.w} l={self.l})"

    def produce_impl(self):
        nf, width, length, kind, contacts = mosrow_parameters(self.nf, self.w, self.l, self.type, self.contacts)
        draw_mosrow(self.layout, self.cell, nf, width, length, kind, contacts)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "wistick cells for the SG13G2 core row"
        self.layout().register_pcell("wi_mosrow", MosRow())
        self.register(LIBRARY)


_library = None


def register():
    global _library
    if _library is None and db.Library.library_by_name(LIBRARY) is None:
        _library = Library()
    return db.Library.library_by_name(LIBRARY)
