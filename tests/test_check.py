import pytest

from conftest import CASES, ROOT, run_wistick
from wistick import compiler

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
    ("inv.stk", "grid_past.stk", "grid"),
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
    assert line.startswith(str(CHECK / "pitch_past.stk") + ":8:1: M1.b kit=0.180 stick=0.175")


def test_pin_crossings_count_grid_points():
    db = compiler.db
    assert compiler.pin_crossings([db.Box(880, 1600, 1040, 2000)]) == 1
    assert compiler.pin_crossings([db.Box(970, 1600, 1130, 2540)]) == 0
    assert compiler.pin_crossings([db.Box(880, 1600, 1040, 2200)]) == 2
    assert compiler.pin_crossings([db.Box(0, 1600, 500, 1760)]) == 2
    assert compiler.pin_crossings([]) == 0
