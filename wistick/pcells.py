import functools
import json
import math
import os
import re

import klayout.db as db

LIBRARY = "wistick"
TYPES = ("nmos", "pmos")
CONTACTS = ("all", "none")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0)}
TRACK_PITCH = 420
GATE_TRACKS = {"shared": 4, "n": 3, "p": 5}

# gates and contacted diffusions of each composite, left to right
COMPOSITES = {
    "wi_tgate": (("split",), (True, True)),
    "wi_c2inv": (("split", "shared"), (True, False, True)),
    "wi_keeper": (("shared",), (True, True)),
}


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ValueError("PDK_ROOT is not set")
    return os.path.join(root, "ihp-sg13g2", *parts)


def kit_file(*parts):
    return kit_path("libs.tech", "klayout", *parts)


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


@functools.lru_cache(maxsize=None)
def row_placement():
    """Bottom of the n row and top of the p row in the core row, in nm from its bottom edge."""
    with open(kit_path("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")) as handle:
        site = re.search(r"SITE\s+CoreSite\b(.*?)END\s+CoreSite", handle.read(), re.S)
    size = site and re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", site.group(1))
    if not size:
        raise ValueError("no CoreSite size in the kit's cell LEF")
    height = int(round(float(size.group(2)) * 1000))
    tie_half = kit_rule("Cnt.a") // 2 + kit_rule("Cnt.c")
    endcap = kit_rule("Gat.c") + kit_rule("Gat.d")
    n_bottom = max(tie_half + endcap, tie_half + kit_rule("pSD.c1") + kit_rule("pSD.j"))
    p_top = height - max(tie_half + endcap, tie_half + kit_rule("pSD.d1") + kit_rule("pSD.i"))
    return n_bottom, p_top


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
        for column in range(nf + 1):
            contact_stack(cell, layers, 2 * step * column, 0, width)


def contact_stack(cell, layers, x, bottom, top):
    """Contacts up a diffusion column from its bottom at the kit's pitch, under one Metal1 bar."""
    contact = kit_rule("Cnt.a")
    enclosure = kit_rule("Cnt.c")
    rows = []
    y = bottom + enclosure
    while y + contact <= top - enclosure:
        cell.shapes(layers["Cont"]).insert(db.Box(x - contact // 2, y, x + contact // 2, y + contact))
        rows.append(y)
        y += contact + kit_rule("Cnt.b")
    if rows:
        m1_end = kit_rule("M1.c1")
        cell.shapes(layers["Metal1"]).insert(
            db.Box(x - contact // 2, rows[0] - m1_end, x + contact // 2, rows[-1] + contact + m1_end))


def composite_parameters(pcell, w_n, w_p, l, contacts="all"):
    """Checked values of a composite's string parameters, in nm."""
    width_n = int(round(parse_length("w_n", w_n) * 1000))
    width_p = int(round(parse_length("w_p", w_p) * 1000))
    length = int(round(parse_length("l", l) * 1000))
    for name, width in (("w_n", width_n), ("w_p", width_p)):
        if width < kit_rule("Act.a"):
            raise ValueError(f"parameter {name}: {width / 1000:.3f} um is under the kit's minimum of "
                             f"{kit_rule('Act.a') / 1000:.3f} um")
    if length < kit_rule("Gat.a"):
        raise ValueError(f"parameter l: {length / 1000:.3f} um is under the kit's minimum of "
                         f"{kit_rule('Gat.a') / 1000:.3f} um")
    for name, value in (("w_n", width_n), ("w_p", width_p), ("l", length)):
        if value % 5:
            raise ValueError(f"parameter {name}: not on the kit's 5 nm grid")
    if str(contacts) not in CONTACTS:
        raise ValueError(f"parameter contacts: '{contacts}' is not all or none")
    if "split" in COMPOSITES[pcell][0]:
        n_piece, p_piece = split_gate(width_n, width_p, str(contacts))
        gap = p_piece[0] - n_piece[1]
        if gap < kit_rule("Gat.b"):
            raise ValueError(f"parameter w_n: with w_p {width_p / 1000:.3f} um the split gate's poly pieces are "
                             f"{gap / 1000:.3f} um apart, under the kit's {kit_rule('Gat.b') / 1000:.3f} um")
    return width_n, width_p, length, str(contacts)


def split_gate(width_n, width_p, contacts):
    """Bottom and top of the n and p poly pieces of a cut gate, each reaching its own contact pad."""
    n_bottom, p_top = row_placement()
    endcap = kit_rule("Gat.c")
    n_piece = [n_bottom - endcap, n_bottom + width_n + endcap]
    p_piece = [p_top - width_p - endcap, p_top + endcap]
    if contacts == "all":
        pad = kit_rule("Cnt.a") // 2 + kit_rule("Cnt.d")
        n_piece[1] = max(n_piece[1], GATE_TRACKS["n"] * TRACK_PITCH + pad)
        p_piece[0] = min(p_piece[0], GATE_TRACKS["p"] * TRACK_PITCH - pad)
    return tuple(n_piece), tuple(p_piece)


def gate_contact(cell, layers, x, y):
    half = kit_rule("Cnt.a") // 2
    pad = half + kit_rule("Cnt.d")
    m1_end = kit_rule("M1.c1")
    cell.shapes(layers["GatPoly"]).insert(db.Box(x - pad, y - pad, x + pad, y + pad))
    cell.shapes(layers["Cont"]).insert(db.Box(x - half, y - half, x + half, y + half))
    # the pad runs along x, because a pad along the gate comes within M1.b of the p row's contact bars
    cell.shapes(layers["Metal1"]).insert(db.Box(x - half - m1_end, y - half, x + half + m1_end, y + half))


def draw_composite(layout, cell, pcell, width_n, width_p, length, contacts):
    """Both rows of a composite, origin at the centre of the first diffusion and the bottom of the core row."""
    gates, contacted = COMPOSITES[pcell]
    contact = kit_rule("Cnt.a")
    enclosure = kit_rule("Cnt.c")
    gate_space = kit_rule("Cnt.f")
    endcap = kit_rule("Gat.c")
    layers = {name: layout.layer(*ln) for name, ln in kit_layers().items()}
    n_bottom, p_top = row_placement()
    step = contact // 2 + gate_space + length // 2
    end = contact // 2 + enclosure
    wide = contact + 2 * enclosure

    # dogbones
    narrow = {"n": contacts == "all" and width_n < wide, "p": contacts == "all" and width_p < wide}
    dogbone = [used and (narrow["n"] or narrow["p"]) for used in contacted]
    clearance = max(0, kit_rule("Gat.d") - (contact // 2 + gate_space - end))
    extra = math.ceil(2 * clearance / 10) * 10 // 2

    # columns
    diffusions = [0]
    gate_xs = []
    for index in range(len(gates)):
        gate_xs.append(diffusions[-1] + step + (extra if dogbone[index] else 0))
        diffusions.append(gate_xs[-1] + step + (extra if dogbone[index + 1] else 0))
    right = diffusions[-1]

    # active
    n_top = n_bottom + width_n
    p_bottom = p_top - width_p
    cell.shapes(layers["Activ"]).insert(db.Box(-end, n_bottom, right + end, n_top))
    cell.shapes(layers["Activ"]).insert(db.Box(-end, p_bottom, right + end, p_top))
    for x, widened in zip(diffusions, dogbone):
        if widened and narrow["n"]:
            cell.shapes(layers["Activ"]).insert(db.Box(x - end, n_bottom, x + end, n_bottom + wide))
        if widened and narrow["p"]:
            cell.shapes(layers["Activ"]).insert(db.Box(x - end, p_top - wide, x + end, p_top))
    if narrow["n"]:
        n_top = n_bottom + wide
    if narrow["p"]:
        p_bottom = p_top - wide

    # gates
    for x, kind in zip(gate_xs, gates):
        left, right_edge = x - length // 2, x + length - length // 2
        if kind == "shared":
            cell.shapes(layers["GatPoly"]).insert(db.Box(left, n_bottom - endcap, right_edge, p_top + endcap))
        else:
            for bottom, top in split_gate(width_n, width_p, contacts):
                cell.shapes(layers["GatPoly"]).insert(db.Box(left, bottom, right_edge, top))

    # implant
    grow = kit_rule("pSD.c")
    along = max(grow, kit_rule("pSD.i"))
    cell.shapes(layers["pSD"]).insert(db.Box(-end - grow, p_bottom - along, right + end + grow, p_top + along))

    if contacts != "all":
        return

    # contacts
    for x, used in zip(diffusions, contacted):
        if used:
            contact_stack(cell, layers, x, n_bottom, n_top)
            contact_stack(cell, layers, x, p_bottom, p_top)
    for x, kind in zip(gate_xs, gates):
        for track in (("shared",) if kind == "shared" else ("n", "p")):
            gate_contact(cell, layers, x, GATE_TRACKS[track] * TRACK_PITCH)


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


class Composite(db.PCellDeclarationHelper):
    def __init__(self, pcell, w_n, w_p):
        super().__init__()
        self.composite = pcell
        self.param("w_n", self.TypeString, "nmos width (um)", default=w_n)
        self.param("w_p", self.TypeString, "pmos width (um)", default=w_p)
        self.param("l", self.TypeString, "gate length (um)", default="0.13")
        self.param("contacts", self.TypeString, "all or none", default="all")

    def display_text_impl(self):
        return f"{self.composite}(w_n={self.w_n} w_p={self.w_p} l={self.l})"

    def produce_impl(self):
        width_n, width_p, length, contacts = composite_parameters(self.composite, self.w_n, self.w_p, self.l,
                                                                  self.contacts)
        draw_composite(self.layout, self.cell, self.composite, width_n, width_p, length, contacts)


class Library(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "wistick cells for the SG13G2 core row"
        self.layout().register_pcell("wi_mosrow", MosRow())
        self.layout().register_pcell("wi_tgate", Composite("wi_tgate", "0.50", "0.96"))
        self.layout().register_pcell("wi_c2inv", Composite("wi_c2inv", "0.50", "0.96"))
        self.layout().register_pcell("wi_keeper", Composite("wi_keeper", "0.15", "0.15"))
        self.register(LIBRARY)


_library = None


def register():
    global _library
    if _library is None and db.Library.library_by_name(LIBRARY) is None:
        _library = Library()
    return db.Library.library_by_name(LIBRARY)
