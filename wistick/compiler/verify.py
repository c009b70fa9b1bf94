import klayout.db as db

from ..template import rule

CHECKS = (("Metal1", "M1.a", "M1.b"), ("Metal2", "Mn.a", "Mn.b"), ("GatPoly", "Gat.a", "Gat.b"))
# space beside a wide line over a long parallel run, as the kit's deck measures it
WIDE = (("Metal1", "M1.e"), ("Metal2", "Mn.e"))


def origin_near(drawing, layer, box):
    for shape in drawing.shapes:
        if shape.layer == layer and shape.box.touches(box) and shape.origin[0]:
            return shape.origin
    return (1, 1)


def verify(drawing):
    """Shorts, widths, spaces and notches on the routing layers, via size and space, and the least Metal1 area."""
    for layer, width_rule, space_rule in CHECKS:
        shapes = [s for s in drawing.shapes if s.layer == layer and s.net is not None]
        by_net = {}
        for shape in shapes:
            by_net.setdefault(shape.net, db.Region()).insert(shape.box)
        nets = sorted(by_net)
        for index, first in enumerate(nets):
            for second in nets[index + 1:]:
                touching = by_net[first].merged().interacting(by_net[second].merged())
                if not touching.is_empty():
                    line, column = origin_near(drawing, layer, touching.bbox())
                    drawing.conflict(line, column, space_rule, "a space", f"{first} touches {second}")
        merged = db.Region([s.box for s in shapes]).merged()
        for name, found in ((space_rule, merged.space_check(rule(space_rule))),
                            (width_rule, merged.width_check(rule(width_rule)))):
            for pair in found.each():
                box = pair.bbox()
                line, column = origin_near(drawing, layer, box)
                nets_near = sorted({s.net for s in shapes if s.box.touches(box)})
                drawing.conflict(line, column, name, f"{rule(name) / 1000:.3f}",
                                 f"{pair.distance() / 1000:.3f} at {box.center().x / 1000:.3f},"
                                 f"{box.center().y / 1000:.3f} ({' '.join(nets_near)})")
    for layer, name in WIDE:
        metal = db.Region([s.box for s in drawing.shapes if s.layer == layer and s.net is not None]).merged()
        half = rule(name + "_w") // 2
        wide = metal.sized(-half).sized(half)
        found = metal.separation_check(wide, rule(name), False, db.Metrics.Euclidian, None,
                                       rule(name + "_cr") + 1, None)
        for pair in found.each():
            box = pair.bbox()
            line, column = origin_near(drawing, layer, box)
            drawing.conflict(line, column, name, f"{rule(name) / 1000:.3f}",
                             f"{pair.distance() / 1000:.3f} at {box.center().x / 1000:.3f},"
                             f"{box.center().y / 1000:.3f} beside a line over {rule(name + '_w') / 1000:.2f} wide")
    vias = db.Region([s.box for s in drawing.shapes if s.layer == "Via1"]).merged()
    size = rule("V1.a")
    for polygon in vias.each():
        box = polygon.bbox()
        if not polygon.is_box() or box.width() != size or box.height() != size:
            line, column = origin_near(drawing, "Via1", box)
            drawing.conflict(line, column, "V1.a", f"{size / 1000:.3f} square",
                             f"{box.width() / 1000:.3f} x {box.height() / 1000:.3f} at {box.center().x / 1000:.3f},"
                             f"{box.center().y / 1000:.3f}")
    for pair in vias.space_check(rule("V1.b")).each():
        box = pair.bbox()
        line, column = origin_near(drawing, "Via1", box)
        drawing.conflict(line, column, "V1.b", f"{rule('V1.b') / 1000:.3f}",
                         f"{pair.distance() / 1000:.3f} at {box.center().x / 1000:.3f},{box.center().y / 1000:.3f}")
    area = rule("M1.d") * 1000
    region = db.Region([s.box for s in drawing.shapes if s.layer == "Metal1" and s.net is not None]).merged()
    for polygon in region.each():
        if polygon.area() < area:
            line, column = origin_near(drawing, "Metal1", polygon.bbox())
            drawing.conflict(line, column, "M1.d", f"{area / 1e6:.3f} um2", f"{polygon.area() / 1e6:.3f} um2")
