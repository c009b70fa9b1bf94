import pytest

from conftest import CASES, ROOT, run_wistick
from wistick import compiler
from wistick.compiler import pins

db = pytest.importorskip("klayout.db")

CHECK = CASES / "check"


def conflicts(name):
    code, out, _ = run_wistick("stick", CHECK / name, "--check")
    assert code in (0, 1), out
    lines = out.strip().splitlines()
    assert (code == 1) == bool(lines)
    return lines


def rules(lines):
    return [line.split(": ", 1)[1].split()[0] for line in lines]


def test_library_cell_is_clean():
    code, out, _ = run_wistick("stick", ROOT / "cells" / "wi_maj3_1.stk", "--check")
    assert (code, out) == (0, "")


def test_base_case_is_clean():
    assert conflicts("inv.stk") == []


@pytest.mark.parametrize("inside,past,rule", [
    ("width_act_inside.stk", "width_act_past.stk", "Act.a"),
    ("split_inside.stk", "split_past.stk", "pitches"),
    ("split_inside.stk", "split_one_contact.stk", "connectivity"),
    ("composites.stk", "composite_misplaced.stk", "composite"),
    ("m1_jog.stk", "m1_jog_loose.stk", "connectivity"),
    ("length_grid_inside.stk", "length_grid_past.stk", "grid"),
    ("length_inside.stk", "length_past.stk", "Gat.a"),
    ("fit_n_inside.stk", "fit_n_past.stk", "fit"),
    ("fit_p_inside.stk", "fit_p_past.stk", "fit"),
    ("fit_track_inside.stk", "fit_track_past.stk", "fit"),
    ("pitch_inside.stk", "pitch_past.stk", "M1.b"),
    ("pin_reached.stk", "pin_unreached.stk", "connectivity"),
    ("inv.stk", "grid_one_place.stk", "grid"),
    ("inv.stk", "net_once.stk", "connectivity"),
    ("inv.stk", "contact_no_device.stk", "connectivity"),
])
def test_rule_just_inside_and_just_past(inside, past, rule):
    assert rule not in rules(conflicts(inside))
    assert rule in rules(conflicts(past))


def test_finger_one_step_past_the_template_names_both_values():
    lines = conflicts("fit_n_past.stk")
    assert any("kit=n finger at most 0.960 stick=0.965" in line for line in lines)


def test_overlapping_straps_in_either_order():
    first, second = conflicts("overlap_first.stk"), conflicts("overlap_second.stk")
    assert rules(first) == ["M1.b"] and rules(second) == ["M1.b"]
    assert "between A and Y" in first[0] and "between Y and A" in second[0]


def test_conflict_line_names_file_place_rule_and_values():
    line = conflicts("pitch_past.stk")[0]
    assert line.startswith(str(CHECK / "pitch_past.stk") + ":9:1: M1.b kit=0.180 stick=0.175")


def test_one_place_is_too_few():
    line = conflicts("grid_one_place.stk")[0]
    assert "grid kit=2 via places on routing-grid crossings stick=1" in line


def drawn(name, shift=None):
    """The compiled shapes of a case at its chosen shift, or at a given shift whatever it conflicts with."""
    from wistick import stick as stick_module
    parsed = stick_module.read(CHECK / name)
    if shift is None:
        built = compiler.build(parsed)
        return built.shapes, built.devices
    drawing, devices = compiler.build_once(parsed, shift, 3840)
    return drawing.shapes, devices


def test_metal2_straps_sit_on_the_track_grid():
    for shift in (100, 255, 330):
        shapes, _ = drawn("m2_off_grid.stk", shift)
        metal2 = [s.box for s in shapes if s.layer == "Metal2"]
        assert len(metal2) == 2
        assert all(box.center().x % 480 == 0 for box in metal2)
        vias = [s.box for s in shapes if s.layer == "Via1"]
        metal1 = db.Region([s.box for s in shapes if s.layer == "Metal1" and s.net == "Y"]).merged()
        assert all(metal1.interacting(db.Region(via)).count() == 1 for via in vias)


def flat(name):
    from wistick import stick as stick_module
    layout, top = compiler.write_layout(compiler.build(stick_module.read(CHECK / name)))
    return {ln: db.Region(top.begin_shapes_rec(layout.layer(*ln))).merged() for ln in ((1, 0), (5, 0), (6, 0))}


def test_narrow_contacted_diffusion_gets_a_dogbone():
    layers = flat("dogbone.stk")
    activ, poly, contacts = layers[(1, 0)], layers[(5, 0)], layers[(6, 0)]
    on_devices = [c.bbox() for c in (contacts - contacts.interacting(poly)).each() if 480 < c.bbox().center().y < 3300]
    assert len(on_devices) == 4
    enclosure = compiler.rule("Cnt.c")
    assert all((db.Region(c.enlarged(enclosure, enclosure)) - activ).is_empty() for c in on_devices)
    channel = poly & activ
    assert [p.bbox().height() for p in channel.each()] == [150, 150]


def test_contacted_width_needs_no_dogbone():
    shapes, _ = drawn("dogbone_inside.stk")
    assert [s for s in shapes if s.layer == "Activ" and 300 < s.box.center().y < 3500] == []
    shapes, _ = drawn("dogbone.stk")
    bones = [s.box for s in shapes if s.layer == "Activ" and 300 < s.box.center().y < 3500 and s.box.height() == 300]
    assert len(bones) == 4


def test_metal1_jog_draws_what_a_gate_riser_draws():
    metal = []
    for name in ("inv.stk", "m1_jog.stk"):
        shapes, _ = drawn(name)
        metal.append(db.Region([s.box for s in shapes if s.layer == "Metal1" and s.net == "A"]).merged())
    assert (metal[0] ^ metal[1]).is_empty()


def test_split_gate_has_a_poly_piece_in_each_row():
    shapes, _ = drawn("split_inside.stk")
    pieces = {net: db.Region([s.box for s in shapes if s.layer == "GatPoly" and s.net == net]).merged().bbox()
              for net in ("A", "B")}
    assert pieces["B"].top + compiler.rule("Gat.b") <= pieces["A"].bottom
    assert pieces["B"].bottom < 480 and pieces["A"].top > 3300


def test_composites_are_their_pcells_with_the_plain_geometry():
    from wistick import stick as stick_module
    text = (CHECK / "composites.stk").read_text()
    plain = "\n".join(line for line in text.splitlines() if not line.startswith("use"))
    regions, names = [], []
    for source in (text, plain):
        layout, top = compiler.write_layout(compiler.build(stick_module.parse(source)))
        regions.append({ln: db.Region(top.begin_shapes_rec(layout.layer(*ln))).merged() for ln in ((1, 0), (5, 0), (14, 0))})
        names.append(sorted({layout.cell(i.cell_index).basic_name() for i in top.each_inst()}))
    assert names == [["wi_c2inv", "wi_keeper"], ["wi_mosrow"]]
    assert all((regions[0][ln] ^ regions[1][ln]).is_empty() for ln in regions[0])


def test_mirrored_composite_matches_too():
    from wistick import stick as stick_module
    text = """cell wi_c2inv_m
p     Y*  A  mp  CKB  VDD*   w=0.96
n     Y*  A  mn  CK   VSS*   w=0.50
gate  A 1 track 4
gate  CK 3 track 3
gate  CKB 3 track 5
strap m1 track 4 A 1 3
strap m1 track 3 CK 3 4
strap m1 track 5 CKB 3 4
widen 4 0.60
use   wi_c2inv 1
pin   Y
"""
    plain = text.replace("use   wi_c2inv 1\n", "")
    regions = []
    for source in (text, plain):
        layout, top = compiler.write_layout(compiler.build(stick_module.parse(source)))
        regions.append([db.Region(top.begin_shapes_rec(layout.layer(*ln))).merged() for ln in ((1, 0), (5, 0), (14, 0))])
    assert all((a ^ b).is_empty() for a, b in zip(*regions))


def test_metal2_strap_over_a_pins_places():
    assert conflicts("m2_clear_of_pin.stk") == []
    line = conflicts("m2_over_pin.stk")[0]
    assert ": grid kit=2 via places" in line and "under Metal2 or a via" in line


def read(name):
    from wistick import stick as stick_module
    return stick_module.read(CHECK / name)


def metal(shapes, layer, net=None, line=None):
    return [s.box for s in shapes if s.layer == layer and (net is None or s.net == net)
            and (line is None or s.origin[0] == line)]


def gap(first, second):
    """Least distance between two groups of boxes, corners measured as distances, in nm."""
    least = None
    for a in first:
        for b in second:
            dx = max(b.left - a.right, a.left - b.right, 0)
            dy = max(b.bottom - a.top, a.bottom - b.top, 0)
            distance = (dx * dx + dy * dy) ** 0.5
            least = distance if least is None else min(least, distance)
    return least


def twins(inside, past):
    """The inside case as compiled, and the past case drawn at the same shift and width."""
    from wistick.template import template
    built = compiler.build(read(inside))
    first = built.places[0]
    shift = first.x - template().end_diffusion - first.widened // 2
    drawing, _ = compiler.build_once(read(past), shift, built.width)
    return built.shapes, drawing


@pytest.mark.parametrize("inside,past,rule", [
    ("landing_space_inside.stk", "landing_space_past.stk", "M1.b"),
    ("wide_space_inside.stk", "wide_space_past.stk", "M1.e"),
    ("m2_space_inside.stk", "m2_space_past.stk", "Mn.b"),
    ("band_low_inside.stk", "band_low_past.stk", "fit"),
    ("band_high_inside.stk", "band_high_past.stk", "fit"),
    ("inner_strap_not_pin.stk", "inner_strap_pin.stk", "grid"),
    ("m2_vias.stk", "m2_one_via.stk", "connectivity"),
    ("m2_dogbone_inside.stk", "m2_dogbone_past.stk", "M1.d"),
])
def test_strap_case_is_clean_inside_and_names_only_its_rule_past(inside, past, rule):
    assert conflicts(inside) == []
    assert rules(conflicts(past)) == [rule]


def test_via_landing_on_a_dogbone_grows_along_the_column():
    from wistick.template import template
    tmpl = template()
    sizes = pins.access()
    built = compiler.build(read(CHECK / "m2_dogbone_inside.stk"))
    # the landing on the dogbone grows; the one on the column joined in both rows keeps its plain shape
    landings = sorted(metal(built.shapes, "Metal1", "k", line=9), key=lambda box: box.left)
    assert len(landings) == 2
    grown, plain = landings
    assert (plain.width(), plain.height()) == (2 * sizes.m1_long, 2 * sizes.m1_short)
    assert grown.width() == 2 * sizes.m1_short
    assert grown.width() * grown.height() >= compiler.rule("M1.d") * 1000
    # held clear of the rail, and still covering the end of the via at y=0.545 by V1.c1
    assert grown.bottom == tmpl.rail_half + compiler.rule("M1.b")
    assert grown.bottom <= 545 - sizes.via // 2 - compiler.rule("V1.c1")


def test_inner_strap_beside_a_via_landing():
    space = compiler.rule("M1.b")
    sizes = pins.access()
    inside, past = twins("landing_space_inside.stk", "landing_space_past.stk")
    for shapes, expected in ((inside, space + 5), (past.shapes, space - 5)):
        landing = metal(shapes, "Metal1", "X", line=8)
        assert [(b.width(), b.height()) for b in landing] == [(2 * sizes.m1_long, 2 * sizes.m1_short)]
        strap = metal(shapes, "Metal1", "B", line=9)
        assert gap(strap, landing) == expected
        others = [b for b in metal(shapes, "Metal1") if b not in landing and b not in metal(shapes, "Metal1", "B")]
        assert gap(metal(shapes, "Metal1", "B"), others) >= space
    assert [(c.rule, c.stick_value.split()[0]) for c in past.conflicts] == [("M1.b", f"{(space - 5) / 1000:.3f}")]


def test_strap_beside_a_wide_line():
    space, wide, run = compiler.rule("M1.e"), compiler.rule("M1.e_w"), compiler.rule("M1.e_cr")
    inside, past = twins("wide_space_inside.stk", "wide_space_past.stk")
    for shapes, expected in ((inside, space + 5), (past.shapes, space - 5)):
        lines = db.Region(metal(shapes, "Metal1", "A", line=7) + metal(shapes, "Metal1", "A", line=8)).merged()
        assert lines.count() == 1
        line = lines.bbox()
        assert line.height() > wide
        strap = metal(shapes, "Metal1", "B", line=9)
        assert len(strap) == 1
        assert min(strap[0].right, line.right) - max(strap[0].left, line.left) > run
        assert gap(strap, [line]) == expected
        assert gap(metal(shapes, "Metal1", "B"), metal(shapes, "Metal1", "A")) == expected >= compiler.rule("M1.b")
    assert [(c.rule, c.stick_value.split()[0]) for c in past.conflicts] == [("M1.e", f"{(space - 5) / 1000:.3f}")]


@pytest.mark.parametrize("layer,prefix", [("Metal1", "M1"), ("Metal2", "Mn")])
@pytest.mark.parametrize("width_step,run_step,space_step,found", [
    (5, 5, -5, True),
    (5, 5, 5, False),
    (5, -5, -5, False),
    (-5, 5, -5, False),
])
def test_wide_line_rule_limits(layer, prefix, width_step, run_step, space_step, found):
    name = prefix + ".e"
    width = compiler.rule(name + "_w") + width_step
    run = compiler.rule(name + "_cr") + run_step
    space = compiler.rule(name) + space_step
    narrow = compiler.rule(prefix + ".a")
    drawing = compiler.Drawing(read("inv.stk"))
    drawing.add(layer, db.Box(0, 0, 2000, width), "A", (1, 1))
    drawing.add(layer, db.Box(500, width + space, 500 + run, width + space + narrow), "B", (2, 1))
    compiler.verify(drawing)
    assert [c.rule for c in drawing.conflicts] == ([name] if found else [])


def test_metal2_straps_of_two_nets():
    space = compiler.rule("Mn.b")
    inside, past = twins("m2_space_inside.stk", "m2_space_past.stk")
    for shapes, expected in ((inside, space + 5), (past.shapes, space - 5)):
        strap = {net: metal(shapes, "Metal2", net) for net in ("X", "Z")}
        assert [b.height() for b in strap["X"] + strap["Z"]] == [compiler.rule("Mn.a")] * 2
        assert gap(strap["X"], strap["Z"]) == expected
    # the straps' vias sit one above the other on the same columns, so they come V1.b close as well
    found = sorted({(c.rule, c.stick_value.split()[0]) for c in past.conflicts})
    assert found == [("Mn.b", f"{(space - 5) / 1000:.3f}"), ("V1.b", f"{(space - 5 + 10) / 1000:.3f}")]


def test_metal2_strap_space_names_the_space():
    line = conflicts("m2_space_past.stk")[0]
    assert f"stick={(compiler.rule('Mn.b') - 5) / 1000:.3f} " in line


def test_horizontal_metal2_strap_draws_a_via_at_each_contact_of_its_net():
    shapes = compiler.build(read("m2_vias.stk")).shapes
    strap = metal(shapes, "Metal2", "X")
    assert len(strap) == 1 and strap[0].height() == compiler.rule("Mn.a")
    vias = metal(shapes, "Via1", "X")
    assert len(vias) == 3
    assert all(strap[0].contains(v.p1) and strap[0].contains(v.p2) for v in vias)

    # a via on each gate contact, in a pad that holds the via's enclosures and M1.d on its own
    sizes = pins.access()
    contacts = metal(shapes, "Cont", "X", line=6) + metal(shapes, "Cont", "X", line=7)
    assert len(contacts) == 2
    for contact in contacts:
        via = [v for v in vias if v.center() == contact.center()]
        assert len(via) == 1
        centre = contact.center()
        pad = [b for b in metal(shapes, "Metal1", "X") if b.contains(centre) and b.height() > 2 * sizes.m1_short]
        assert len(pad) == 1
        assert pad[0].area() >= compiler.rule("M1.d") * 1000
        assert any((db.Region(box) - db.Region(pad[0])).is_empty() for box in pins.landings(sizes, centre.x, centre.y))

    # one landing, on the bar of the contacted diffusion
    landing = metal(shapes, "Metal1", "X", line=9)
    assert [(b.width(), b.height()) for b in landing] == [(2 * sizes.m1_long, 2 * sizes.m1_short)]
    assert len([v for v in vias if landing[0].contains(v.center())]) == 1
    bar = [b for b in metal(shapes, "Metal1", "X") if b.width() == compiler.rule("Cnt.a") and b.overlaps(landing[0])]
    assert len(bar) == 1


def test_metal2_strap_over_one_contact_is_unconnected():
    lines = conflicts("m2_along_track.stk")
    assert rules(lines) == ["connectivity"] and "stick=1 vias" in lines[0]


def test_overlapping_vias_are_a_conflict():
    # a riser's via and a strap's via on one column: at a shift where they overlap in part the drawing is refused,
    # and the cell is built at a shift where they coincide or keep V1.b
    from wistick.compiler import build_once
    parsed = read("m2_via_overlap.stk")
    built = compiler.build(parsed)
    partial = 0
    for shift in range(100, 1200, 5):
        drawing, _ = build_once(parsed, shift, built.width)
        vias = [s.box for s in drawing.shapes if s.layer == "Via1"]
        if any(a != b and a.overlaps(b) for a in vias for b in vias):
            partial += 1
            assert any(c.rule.startswith("V1.") for c in drawing.conflicts)
    assert partial
    assert conflicts("m2_via_overlap.stk") == []


def test_vias_of_one_net_keep_their_space():
    assert "V1.b" in rules(conflicts("via_space_past.stk"))
    assert "V1.b" not in rules(conflicts("via_space_inside.stk"))


@pytest.mark.parametrize("name,past,edge", [
    ("band_low_inside.stk", "band_low_past.stk", 0),
    ("band_high_inside.stk", "band_high_past.stk", 1),
])
def test_inner_strap_band_edges(name, past, edge):
    from wistick.template import template
    band = template().usable_band()
    assert read(name).straps[-1].y == band[edge]
    assert read(past).straps[-1].y == band[edge] + (5 if edge else -5)
    shapes = compiler.build(read(name)).shapes
    rail = "VDD" if edge else "VSS"
    strap = metal(shapes, "Metal1", rail, line=8)
    assert len(strap) == 1
    assert gap(strap, [s.box for s in shapes if s.layer == "Metal1" and s.origin == (0, 0)]) == compiler.rule("M1.b")


# via places, in nm: a pad that holds exactly two landings of 290 by 210 on track 4
PAD = (335, 1575, 1105, 1785)


def count(pad=PAD, others=(), metal2=(), vias=()):
    box = lambda edges: db.Box(*edges)
    free, covered = pins.places([box(pad)], [box(o) for o in others], [box(m) for m in metal2],
                                [box(v) for v in vias], 3840, 3780)
    return len(free), len(covered)


def test_places_one_and_two():
    assert count() == (2, 0)
    assert count((335, 1575, 1100, 1785)) == (1, 0)


def test_places_keep_the_metal1_space_to_another_net():
    assert count(others=[(335, 1965, 625, 2125)]) == (2, 0)
    assert count(others=[(335, 1960, 625, 2125)]) == (1, 0)


def test_places_under_metal2_or_beside_a_via_are_lost():
    assert count(metal2=[(0, 1000, 125, 2400)]) == (2, 0)
    assert count(metal2=[(0, 1000, 130, 2400)]) == (1, 1)
    assert count(vias=[(0, 1585, 165, 1775)]) == (2, 0)
    assert count(vias=[(0, 1585, 170, 1775)]) == (1, 1)


def strap_beside(side, step):
    """A Metal2 strap beside the places of PAD that the nearer turn of their via's Metal2 clears by Mn.b + step."""
    sizes = pins.access()
    clear = compiler.rule("Mn.b") + step
    width = compiler.rule("Mn.a")
    (left, y), (right, _) = pins.crossings(db.Box(*PAD), 3840, 3780)
    if side == "above":
        edge = y + sizes.m2_long + clear
        return (0, edge, 3840, edge + width)
    if side == "below":
        edge = y - sizes.m2_long - clear
        return (0, edge - width, 3840, edge)
    if side == "right":
        edge = right + sizes.m2_long + clear
        return (edge, 1000, edge + width, 2400)
    edge = left - sizes.m2_long - clear
    return (edge - width, 1000, edge, 2400)


@pytest.mark.parametrize("side,lost,turn", [("above", 2, 0), ("below", 2, 0), ("right", 1, 1), ("left", 1, 1)])
def test_places_beside_a_metal2_strap(side, lost, turn):
    from wistick.compiler.drawing import spaced
    assert count(metal2=[strap_beside(side, 5)]) == (2, 0)
    assert count(metal2=[strap_beside(side, -5)]) == (2 - lost, lost)

    # turn 0 is long in y and turn 1 long in x, and only the one named comes too close
    (left, y), (right, _) = pins.crossings(db.Box(*PAD), 3840, 3780)
    strap = [(db.Box(*strap_beside(side, -5)), None)]
    tops = pins.m2_landings(pins.access(), left if side == "left" else right, y)
    assert [spaced(top, "", strap, compiler.rule("Mn.b")) for top in tops] == [turn != 0, turn != 1]


def test_place_one_track_from_a_strap_is_lost():
    from wistick.template import TRACK_PITCH
    width = compiler.rule("Mn.a")
    track = (PAD[1] + PAD[3]) // 2
    y = track + TRACK_PITCH
    assert y - width // 2 - (track + pins.access().m2_long) < compiler.rule("Mn.b")
    assert count(metal2=[(0, y - width // 2, 3840, y + width // 2)]) == (0, 2)


def test_places_of_no_metal_fail():
    with pytest.raises(ValueError):
        pins.places([], [], [], [], 3840, 3780)


def test_new_drawing_cases_are_clean_in_the_kits_drc_deck(tmp_path):
    import os
    import subprocess
    import xml.etree.ElementTree as tree

    from wistick import stick as stick_module
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("wi_cases")
    names = ("dogbone.stk", "split_inside.stk", "composites.stk", "landing_space_inside.stk",
             "wide_space_inside.stk", "m2_space_inside.stk", "m2_vias.stk", "band_low_inside.stk",
             "band_high_inside.stk", "inner_strap_not_pin.stk")
    for number, name in enumerate(names):
        _, cell = compiler.write_layout(compiler.build(stick_module.read(CHECK / name)), layout)
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, number * 10000)))
    gds = tmp_path / "cases.gds"
    layout.write(str(gds))
    deck = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "drc", "run_drc.py")
    done = subprocess.run(["python3", deck, f"--path={gds}", "--topcell=wi_cases", f"--run_dir={tmp_path}",
                           "--mp=2", "--no_density", "--disable_extra_rules"], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    reports = list(tmp_path.glob("*.lyrdb"))
    assert reports, "the deck wrote no report"
    found = [item.findtext("category") for report in reports for item in tree.parse(report).getroot().iter("item")]
    assert found == []


@pytest.mark.parametrize("length,reach", [(130, 85), (300, 0), (600, 150)])
def test_gate_contact_moves_within_its_room(length, reach):
    from wistick import stick as stick_module
    from wistick.compiler import pads, placement
    from wistick.compiler.drawing import Drawing
    text = (CHECK / "inv.stk").read_text().replace("w=0.56", f"w=0.56 l={length / 1000:.2f}")
    text = text.replace("w=0.96", f"w=0.96 l={length / 1000:.2f}")
    parsed = stick_module.parse(text)
    drawing = Drawing(parsed)
    placement.place(drawing)
    item = drawing.originals()[1]
    found = pads.candidates(drawing, parsed.gates[0], item, False)
    offsets = sorted({cx - item.x for cx, _, _ in found})
    assert (offsets[0], offsets[-1]) == (-reach, reach)
    half = compiler.rule("Cnt.a") // 2 + compiler.rule("Cnt.d")
    for cx, poly, _ in found:
        left, right = item.x - length // 2, item.x + length - length // 2
        if length <= 2 * half:
            assert poly.left <= left and poly.right >= right
        else:
            assert left <= poly.left and poly.right <= right
        assert cx - half == poly.left
