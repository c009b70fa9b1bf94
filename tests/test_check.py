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


def test_horizontal_metal2_is_refused():
    assert rules(conflicts("m2_along_track.stk")) == ["direction"]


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
    assert count(metal2=[(0, 1000, 170, 2400)]) == (2, 0)
    assert count(metal2=[(0, 1000, 175, 2400)]) == (1, 1)
    assert count(vias=[(0, 1585, 165, 1775)]) == (2, 0)
    assert count(vias=[(0, 1585, 170, 1775)]) == (1, 1)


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
    for number, name in enumerate(("dogbone.stk", "split_inside.stk", "composites.stk")):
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
