import re

import pytest

from conftest import CASES, run_wistick
from wistick import stick

GARBLED = sorted((CASES / "garbled").glob("*.stk"))
ONE_ERROR = re.compile(r"^\S+:(\d+):(\d+): error: .+$")


def test_enough_garbled_cases():
    assert len(GARBLED) >= 10


@pytest.mark.parametrize("path", GARBLED + [CASES / "empty.stk", CASES / "comments_only.stk",
                                            CASES / "no_such_file.stk"], ids=lambda p: p.name)
def test_unreadable_input_is_one_line_with_place(path):
    code, out, err = run_wistick("stick", path, "--check")
    assert code == 2
    lines = out.strip().splitlines()
    assert len(lines) == 1, out
    match = ONE_ERROR.match(lines[0])
    assert match and int(match.group(1)) >= 1 and int(match.group(2)) >= 1
    assert "Traceback" not in out + err


def test_place_of_a_garbled_entry():
    code, out, _ = run_wistick("stick", CASES / "garbled" / "double_mark.stk", "--check")
    assert code == 2
    assert ":2:10: error:" in out


def test_nokit_is_refused():
    code, out, _ = run_wistick("stick", CASES / "check" / "inv.stk", "--check", "--kit", "nokit")
    assert code == 2
    assert "unknown kit 'nokit'" in out


def test_drive_sets_fingers():
    text = (CASES / "check" / "inv.stk").read_text().replace("w=0.56", "w=0.56 nf=drive").replace(
        "w=0.96", "w=0.96 nf=drive")
    assert stick.parse(text, drive=2).groups[0].nf == {"p": 2, "n": 2}
    assert stick.parse(text, drive=1).groups[0].nf == {"p": 1, "n": 1}


@pytest.mark.parametrize("expr,value", [("drive", 3), ("2*drive", 6), ("drive+1", 4), ("(drive-1)*2", 4)])
def test_finger_expressions(expr, value):
    assert stick.finger_count(expr, 3, 1, 1) == value


@pytest.mark.parametrize("expr", ["drive/2", "drive**2", "open", "drive-3", ""])
def test_bad_finger_expressions(expr):
    with pytest.raises(stick.StickError):
        stick.finger_count(expr, 3, 1, 1)


def test_columns_alternate():
    diagram = stick.read(CASES / "check" / "pin_reached.stk")
    assert [c.kind for c in diagram.columns] == ["diff", "gate", "diff", "gate", "diff"]
    assert diagram.columns[2].n.net == "m" and not diagram.columns[2].n.contacted


@pytest.mark.parametrize("name,word", [("strap_y_word.stk", "'abc'"), ("strap_y_off_grid.stk", "'1.553'")])
def test_garbled_strap_y_names_its_line_and_word(name, word):
    with pytest.raises(stick.StickError) as found:
        stick.read(CASES / "garbled" / name)
    assert (found.value.line, found.value.column) == (4, 12)
    assert word in found.value.message


INV = (CASES / "check" / "inv.stk").read_text()


@pytest.mark.parametrize("layer,word,y", [("m1", "1.555", 1555), ("m1", "0.48", 480), ("m2", "3.3", 3300)])
def test_inner_strap_y_in_nm(layer, word, y):
    strap = stick.parse(INV + f"strap {layer} y={word} A 0 1\n").straps[-1]
    assert (strap.layer, strap.y, strap.track, strap.on_track) == (layer, y, None, False)


@pytest.mark.parametrize("word", ["", "nan", "inf", "1.5551", "1.553", "0x10"])
def test_inner_strap_y_must_be_a_number_on_the_grid(word):
    with pytest.raises(stick.StickError):
        stick.parse(INV + f"strap m1 y={word} A 0 1\n")
