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
    ("width_contact_inside.stk", "width_contact_past.stk", "Cnt.c"),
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


def test_metal2_strap_off_the_track_grid():
    assert not [line for line in conflicts("m2_on_grid.stk") if "m2 strap on the 0.48 um tracks" in line]
    past = [line for line in conflicts("m2_off_grid.stk") if "m2 strap on the 0.48 um tracks" in line]
    assert past and all(" grid " in line for line in past)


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
