import klayout.db as db

from . import kit

POWER = {"VDD": "POWER", "VSS": "GROUND"}


def layer_region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()


def label_points(layout, cell):
    """Text and place of every Metal1 label under the cell."""
    found = []
    texts = cell.begin_shapes_rec(layout.layer(*kit.layer("Metal1.text")))
    while not texts.at_end():
        shape = texts.shape()
        if shape.is_text():
            found.append((shape.text.string, texts.trans() * shape.text.trans * db.Point(0, 0)))
        texts.next()
    return found


def nets(layout, cell):
    """Metal1 and Metal2 pieces with the net of the Metal1 label they connect to, or None."""
    m1 = list(layer_region(layout, cell, "Metal1.drawing").each())
    m2 = list(layer_region(layout, cell, "Metal2.drawing").each())
    vias = list(layer_region(layout, cell, "Via1.drawing").each())
    pieces = [("Metal1", p) for p in m1] + [("Metal2", p) for p in m2]
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for via in vias:
        touched = [i for i, (_, p) in enumerate(pieces) if db.Region(p).interacting(db.Region(via)).count()]
        for i in touched[1:]:
            parent[find(i)] = find(touched[0])
    labels = {}
    for text, point in label_points(layout, cell):
        for i, (name, polygon) in enumerate(pieces):
            if name == "Metal1" and polygon.inside(point):
                root = find(i)
                if labels.get(root, text) != text:
                    raise ValueError(f"labels {labels[root]} and {text} on one net")
                labels[root] = text
    return [(name, polygon, labels.get(find(i))) for i, (name, polygon) in enumerate(pieces)]


def rects(polygon, dbu):
    out = []
    for part in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        box = part.bbox()
        out.append(f"{box.left * dbu:.3f} {box.bottom * dbu:.3f} {box.right * dbu:.3f} {box.top * dbu:.3f}")
    return out


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def measure(layout, cell):
    """Gate and diffusion area in um2 of every labelled net, from the drawn layers of the flattened cell."""
    activ = layer_region(layout, cell, "Activ.drawing")
    poly = layer_region(layout, cell, "GatPoly.drawing")
    diffusion = activ - poly
    extractor = db.LayoutToNetlist(cell.name, layout.dbu)
    conductors = {"diffusion": diffusion, "poly": poly}
    for name in ("Cont", "Metal1", "Via1", "Metal2"):
        conductors[name] = layer_region(layout, cell, f"{name}.drawing")
    for name, region in conductors.items():
        extractor.register(region, name)
        extractor.connect(region)
    for lower, cut, upper in (("diffusion", "Cont", "Metal1"), ("poly", "Cont", "Metal1"),
                              ("Metal1", "Via1", "Metal2")):
        extractor.connect(conductors[lower], conductors[cut])
        extractor.connect(conductors[cut], conductors[upper])
    extractor.extract_netlist()

    # name nets by label
    named = {}
    labels = {}
    for label, point in label_points(layout, cell):
        net = extractor.probe_net(conductors["Metal1"], point)
        if net is not None:
            if labels.get(net.cluster_id, label) != label:
                raise ValueError(f"{cell.name}: labels {labels[net.cluster_id]} and {label} on one net")
            labels[net.cluster_id] = label
            named.setdefault(label, {})[net.cluster_id] = net

    # channel and source/drain per net
    scale = layout.dbu ** 2
    areas = {}
    for label, found in named.items():
        gate = sum((extractor.shapes_of_net(net, poly) & activ).area() for net in found.values())
        drain = sum(extractor.shapes_of_net(net, diffusion).area() for net in found.values())
        areas[label] = (gate * scale, drain * scale)
    return areas


def antenna(layout, cell, directions):
    """Antenna lines of every input and output pin, to follow its USE line as in the kit's LEF."""
    areas = measure(layout, cell)
    lines = {}
    for pin, direction in directions.items():
        if direction not in ("INPUT", "OUTPUT") or pin in POWER:
            continue
        if pin not in areas:
            raise ValueError(f"{cell.name}: pin {pin} has no Metal1 label")
        gate, diffusion = areas[pin]
        if direction == "INPUT":
            if gate <= 0:
                raise ValueError(f"{cell.name}: input pin {pin} reaches no gate")
            lines[pin] = ["    ANTENNAMODEL OXIDE1 ;", f"      ANTENNAGATEAREA {number(gate)} LAYER Metal1 ;"]
        else:
            if diffusion <= 0:
                raise ValueError(f"{cell.name}: output pin {pin} reaches no diffusion")
            lines[pin] = [f"    ANTENNADIFFAREA {number(diffusion)} LAYER Metal1 ;"]
    return lines


def write(layout, cell, directions):
    """LEF abstract of a row cell: Metal1 pins by label, the rest of Metal1 and all of Metal2 as obstruction."""
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("prBoundary.boundary")))).bbox()
    if boundary.empty():
        raise ValueError(f"{cell.name} has no boundary")
    pieces = nets(layout, cell)
    missing = [p for p in directions if p not in {n for _, _, n in pieces}]
    if missing:
        raise ValueError(f"{cell.name}: no Metal1 label for {', '.join(missing)}")
    antennas = antenna(layout, cell, directions)
    width, height = boundary.width() * dbu, boundary.height() * dbu
    lines = [f"MACRO {cell.name}", "  CLASS CORE ;", "  ORIGIN 0 0 ;", f"  FOREIGN {cell.name} 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;", "  SYMMETRY X Y ;", "  SITE CoreSite ;"]
    for pin, direction in directions.items():
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {POWER.get(pin, 'SIGNAL')} ;"]
        if pin in POWER:
            lines.append("    SHAPE ABUTMENT ;")
        lines += antennas.get(pin, [])
        lines += ["    PORT", "      LAYER Metal1 ;"]
        for name, polygon, net in pieces:
            if name == "Metal1" and net == pin:
                lines += [f"        RECT {r} ;" for r in rects(polygon, dbu)]
        lines += ["    END", f"  END {pin}"]
    obstruction = {"Metal1": [], "Metal2": []}
    for name, polygon, net in pieces:
        if name == "Metal2" or net not in directions:
            obstruction[name] += rects(polygon, dbu)
    if any(obstruction.values()):
        lines.append("  OBS")
        for name, found in obstruction.items():
            if found:
                lines.append(f"    LAYER {name} ;")
                lines += [f"      RECT {r} ;" for r in found]
        lines.append("  END")
    lines.append(f"END {cell.name}")
    return "\n".join(lines) + "\n"


def library(macros):
    head = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', ""]
    return "\n".join(head) + "\n".join(macros) + "\nEND LIBRARY\n"
