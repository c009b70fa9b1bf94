import re
import shutil
import subprocess

import pytest

from wistick import characterise as ch
from wistick import liberty

CORNER = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def result(skip_point=None, bad=None):
    spec = ch.CellSpec("wi_test_1", ["A", "B"], "Y", "!(A&B)", 5.4432, "unused.spice")
    table = {}
    for i in range(len(ch.SLEWS_NS)):
        for j in range(len(ch.LOADS_PF)):
            if (i, j) == skip_point:
                continue
            base = (i + 1) * 1e-10 + (j + 1) * 1e-11
            table[(i, j)] = {"rise": {"delay": base, "slew": base / 2, "energy": base * 1e-5},
                             "fall": {"delay": base * 1.5, "slew": base / 3, "energy": base * 2e-5}}
    if bad:
        table[(0, 0)]["rise"]["delay"] = bad
    arcs = {pin: {"sense": "negative_unate", "table": table} for pin in ("A", "B")}
    capacitance = {"A": {"rise": 2.0e-15, "fall": 2.2e-15}, "B": {"rise": 2.4e-15, "fall": 2.6e-15}}
    leakage = [({"A": a, "B": b}, not (a and b), (10 + a + 2 * b) * 1e-12, -(10 + a + 2 * b) * 1e-12 / 1.2)
               for a in (0, 1) for b in (0, 1)]
    return ch.Result(spec, CORNER, arcs, capacitance, leakage, 50, 1.0)


def test_tables_round_trip_through_the_reader():
    text = liberty.library("wistick_typ_1p20V_25C", CORNER, [result()], "a test")
    cell = liberty.read(text)["wi_test_1"]
    assert cell["area"] == pytest.approx(5.4432)
    assert cell["pins"]["Y"]["function"] == "!(A&B)"
    assert cell["pins"]["A"]["capacitance"] == pytest.approx(0.0021)
    arc = cell["arcs"][("Y", "B")]
    assert arc["cell_rise"][2][3] == pytest.approx((3e-10 + 4e-11) * 1e9)
    assert arc["cell_fall"][4][0] == pytest.approx((5e-10 + 1e-11) * 1.5e9)
    assert arc["rise_transition"][0][4] == pytest.approx((1e-10 + 5e-11) / 2 * 1e9)
    assert arc["sense"] == "negative_unate"


def test_opensta_reads_it_without_warning(tmp_path):
    sta = shutil.which("sta")
    assert sta, "sta is not on PATH"
    path = tmp_path / "test.lib"
    path.write_text(liberty.library("wistick_typ_1p20V_25C", CORNER, [result()], "a test"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", str(script)], capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    assert "cells 1" in out
    assert "Warning" not in out and "Error" not in out


def test_missing_table_point_fails():
    with pytest.raises(liberty.LibertyError, match="misses table points"):
        liberty.library("x", CORNER, [result(skip_point=(3, 1))], "a test")


def test_value_that_is_not_finite_fails():
    with pytest.raises(liberty.LibertyError):
        liberty.library("x", CORNER, [result(bad=float("nan"))], "a test")


def test_garbled_liberty_fails_to_read():
    with pytest.raises(liberty.LibertyError):
        liberty.read("library (x) { cell (y) { area : ; ")


def test_verilog_takes_its_delays_from_the_tables():
    cell = liberty.read(liberty.library("x", CORNER, [result()], "a test"))["wi_test_1"]
    text = liberty.verilog("wi_test_1", cell, ["A", "B"], "Y", point=(1, 1))
    assert "assign Y = ~(A&B);" in text
    assert "(A -=> Y) = (0.2200, 0.3300);" in text


def test_a_pin_with_its_own_max_transition_keeps_it_and_the_others_take_the_kit_end():
    cell = result()
    cell.cell.max_transition = {"B": 0.3}
    text = liberty.library("x", CORNER, [cell], "a test")
    pins = dict(re.findall(r"pin \((\w)\) \{[^}]*?max_transition : ([\d.]+);", text))
    assert pins == {"A": f"{ch.KIT_SLEWS_NS[-1]:g}", "B": "0.3"}


def buffer_cell():
    spec = ch.CellSpec("wi_test_2", ["A"], "Y", "A", 5.4432, "unused.spice")
    base = result()
    arcs = {"A": {"sense": "positive_unate", "table": base.arcs["A"]["table"]}}
    leakage = [({"A": a}, bool(a), 10e-12, -10e-12 / 1.2) for a in (0, 1)]
    return liberty.read(liberty.library("x", CORNER, [ch.Result(spec, CORNER, arcs, {"A": base.capacitance["A"]},
                                                                leakage, 50, 1.0)], "a test"))["wi_test_2"]


def test_a_window_puts_an_inertial_delay_of_its_thresholds_before_the_path():
    text = liberty.verilog("wi_test_2", buffer_cell(), ["A"], "Y", window={"high": 0.4031, "low": 0.4104})
    assert "parameter real HIGH_NS = 0.403;" in text and "parameter real LOW_NS = 0.410;" in text
    assert "assign #(HIGH_NS, LOW_NS) Y = A;" in text
    assert re.search(r"\(A \+=> Y\) = \([\d.]+, [\d.]+\);", text)


@pytest.mark.parametrize("window,reason", [
    ({"high": 0.4}, "is not high and low thresholds"),
    ({"high": 0.4, "low": -0.1}, "is not high and low thresholds"),
    ({"high": 400.0, "low": 410.0}, "is not high and low thresholds"),
])
def test_a_garbled_window_fails(window, reason):
    with pytest.raises(liberty.LibertyError, match=reason):
        liberty.verilog("wi_test_2", buffer_cell(), ["A"], "Y", window=window)


def test_a_window_on_a_cell_that_is_no_buffer_fails():
    cell = liberty.read(liberty.library("x", CORNER, [result()], "a test"))["wi_test_1"]
    with pytest.raises(liberty.LibertyError, match="needs the function"):
        liberty.verilog("wi_test_1", cell, ["A", "B"], "Y", window={"high": 0.4, "low": 0.4})
