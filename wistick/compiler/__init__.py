import math

import klayout.db as db

from .. import kit
from ..template import NWELL_BOTTOM, NWELL_OVERHANG, NWELL_TOP_OVERHANG, PSD_OVERHANG, rule, template
from .devices import draw_copy_bars, draw_poly
from .diffusion import draw_columns
from .drawing import Built, CompileError, Conflict, Drawing
from .pads import draw_gate_pads
from .pins import draw_pin_landings, pin_places
from .placement import device_runs, place, span
from .straps import draw_straps
from .verify import verify

LAYER_NAMES = {
    "Activ": "Activ.drawing", "GatPoly": "GatPoly.drawing", "Cont": "Cont.drawing", "Metal1": "Metal1.drawing",
    "Via1": "Via1.drawing", "Metal2": "Metal2.drawing", "pSD": "pSD.drawing", "NWell": "NWell.drawing",
    "Metal1.pin": "Metal1.pin", "Metal1.text": "Metal1.text", "boundary": "prBoundary.boundary",
}


def draw_frame(drawing, width):
    """Rails, tie strips, implants, n-well and boundary of a cell of this width."""
    tmpl = drawing.tmpl
    height = tmpl.height
    half = tmpl.rail_half
    origin = (0, 0)
    drawing.add("Metal1", db.Box(0, -half, width, half), "VSS", origin)
    drawing.add("Metal1", db.Box(0, height - half, width, height + half), "VDD", origin)
    tie = tmpl.tie_half
    drawing.add("Activ", db.Box(0, -tie, width, tie), "VSS", origin)
    drawing.add("Activ", db.Box(0, height - tie, width, height + tie), "VDD", origin)
    psd = rule("pSD.c1")
    drawing.add("pSD", db.Box(-PSD_OVERHANG, -tie - psd, width + PSD_OVERHANG, tie + psd), "VSS", origin)
    drawing.add("pSD", db.Box(-PSD_OVERHANG, NWELL_BOTTOM + 10, width + PSD_OVERHANG, height - tie - rule("pSD.d1")),
                None, origin)
    drawing.add("NWell", db.Box(-NWELL_OVERHANG, NWELL_BOTTOM, width + NWELL_OVERHANG, height + NWELL_TOP_OVERHANG),
                "VDD", origin)
    half_contact = drawing.contact // 2
    x = tmpl.site_width // 2
    while x + half_contact + drawing.activ_cont <= width:
        for y, net in ((0, "VSS"), (height, "VDD")):
            drawing.add("Cont", db.Box(x - half_contact, y - half_contact, x + half_contact, y + half_contact), net,
                        origin)
        x += tmpl.site_width
    drawing.add("boundary", db.Box(0, 0, width, height), None, origin)


def build_once(stick, shift, width=None):
    """Every step at one shift of the columns.

    Without a width only the span is wanted, so the frame, the pins, the track grid of the Metal2 straps and the
    final rule checks are left to the trial shifts.
    """
    drawing = Drawing(stick)
    drawing.width = width
    place(drawing, shift)
    if drawing.conflicts:
        return drawing, []
    devices = device_runs(drawing)
    draw_poly(drawing)
    draw_columns(drawing)
    draw_gate_pads(drawing)
    draw_straps(drawing)
    draw_copy_bars(drawing)
    if width is None:
        return drawing, devices
    draw_frame(drawing, width)
    if not drawing.conflicts:
        draw_pin_landings(drawing)
    if not drawing.conflicts:
        verify(drawing)
    return drawing, devices


def fewest_places(drawing):
    found = pin_places(drawing.shapes, [p.net for p in drawing.stick.pins], drawing.width, drawing.tmpl.height)
    return min((len(places) for places, _ in found.values()), default=2)


def build(stick):
    """Places the columns at the shift nearest the centre that gives every pin two access places.

    A cell whose Metal2 straps find no shift on the 0.48 um tracks is tried once more one site wider.
    """
    tmpl = template()
    first, _ = build_once(stick, 0)
    if first.conflicts:
        raise CompileError(first.conflicts)
    length = span(first)
    margin = rule("Act.b") // 2 + 5
    least = math.ceil((length + 2 * margin) / tmpl.site_width) * tmpl.site_width
    pins = [p.net for p in stick.pins]
    best, failed = None, None
    for width in (least, least + tmpl.site_width):
        middle = (width - length) // 2
        for shift in range(margin, width - length - margin + 1, 5):
            drawing, devices = build_once(stick, shift, width)
            if drawing.conflicts:
                if failed is None or abs(shift - middle) < failed[0]:
                    failed = (abs(shift - middle), drawing)
                continue
            key = (min(fewest_places(drawing), 2), -abs(shift - middle))
            if best is None or key > best[0]:
                best = (key, drawing, devices)
        if best is not None or not stick.risers:
            break
    if best is None:
        raise CompileError(failed[1].conflicts if failed else [Conflict(1, 1, "fit", "a legal placement", "none found")])
    drawing, devices = best[1], best[2]
    return Built(stick.name, drawing.width, tmpl.height, drawing.shapes, pins, devices, drawing.places)


def label_point(boxes):
    return max(boxes, key=lambda b: b.area()).center()


def write_layout(built, layout=None):
    """The cell in a klayout Layout: wistick PCells for the device rows, plain shapes for the rest.

    Every net with Metal1 is labelled in the top cell under its schematic name, so that a bench can probe it
    in a patched copy that no longer matches the schematic; only the pins and rails get pin shapes.
    """
    from .. import pcells

    if layout is None:
        layout = db.Layout()
        layout.dbu = 0.001
    pcells.register()
    top = layout.create_cell(built.name)
    index = {key: layout.layer(*kit.layer(name)) for key, name in LAYER_NAMES.items()}
    for device in built.devices:
        if "pcell" in device:
            cell = layout.create_cell(device["pcell"], "wistick", {
                "w_n": f"{device['width_n'] / 1000:.3f}", "w_p": f"{device['width_p'] / 1000:.3f}",
                "l": f"{device['length'] / 1000:.3f}", "contacts": "none"})
            trans = db.Trans(db.Trans.M90, device["x"], 0) if device["mirror"] else db.Trans(device["x"], 0)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
            continue
        cell = layout.create_cell("wi_mosrow", "wistick", {
            "nf": str(device["nf"]), "w": f"{device['width'] / 1000:.3f}", "l": f"{device['length'] / 1000:.3f}",
            "type": "nmos" if device["row"] == "n" else "pmos", "contacts": "none"})
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(device["x"], device["bottom"])))
    for shape in built.shapes:
        top.shapes(index[shape.layer]).insert(shape.box)
    pin_layer, text_layer = index["Metal1.pin"], index["Metal1.text"]
    ports = built.pins + ["VDD", "VSS"]
    for net in ports:
        boxes = [s.box for s in built.shapes if s.layer == "Metal1" and s.net == net]
        if net in ("VDD", "VSS"):
            boxes = [s.box for s in built.shapes if s.layer == "Metal1" and s.net == net and s.origin == (0, 0)]
        for polygon in db.Region(boxes).merged().each():
            top.shapes(pin_layer).insert(polygon)
        if boxes:
            top.shapes(text_layer).insert(db.Text(net, db.Trans(label_point(boxes))))
    for net in inner_nets(built):
        boxes = [s.box for s in built.shapes if s.layer == "Metal1" and s.net == net]
        top.shapes(text_layer).insert(db.Text(net, db.Trans(label_point(boxes))))
    return layout, top


def inner_nets(built):
    """Nets with Metal1 that are neither pins nor rails."""
    ports = set(built.pins) | {"VDD", "VSS"}
    return sorted({s.net for s in built.shapes if s.layer == "Metal1" and s.net and s.net not in ports})
