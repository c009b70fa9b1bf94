import re
import shutil
import subprocess

import pytest

from wistick import characterise as ch
from wistick import flop_views
from wistick import liberty
from wistick import sequential as sq

CORNER = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def flop(edges, skip_point=None, skip_search=None):
    spec = sq.FlopSpec("wi_test_ff_1" if len(edges) == 1 else "wi_test_det_1", "unused.spice",
                       ["CLK", "D", "Q", "VDD", "VSS"], edges=edges)
    table = {}
    for i in range(len(ch.SLEWS_NS)):
        for j in range(len(ch.LOADS_PF)):
            if (i, j) == skip_point:
                continue
            base = (i + 1) * 1e-10 + (j + 1) * 1e-11
            point = {(edge, sense): {"delay": base * (2 if edge == "fall" else 1) * (1.5 if sense == "fall" else 1),
                                     "slew": base / 2} for edge in edges for sense in ("rise", "fall")}
            point["energy"] = {(edge, change): (i + 1) * 1e-15 * (3 if change == "none" else 5)
                               for edge in ("rise", "fall") for change in ("rise", "fall", "none")}
            table[(i, j)] = point
    constraints = {search: 0.1 + 0.01 * index for index, search in enumerate(sq.searches(spec))
                   if search != skip_search}
    pulses = {pulse: 0.2 for pulse in sq.pulses()}
    capacitance = {"clock": {"rise": 3.3e-15, "fall": 3.2e-15}, "data": {"rise": 2.0e-15, "fall": 2.1e-15}}
    return flop_views.FlopResult(spec, 20.0, CORNER, table, constraints, pulses, capacitance)


def test_the_two_ff_form_of_a_dual_edge_cell():
    text = liberty.library("wistick_typ_1p20V_25C", CORNER, [flop(("rise", "fall"))], "a test")
    assert 'clocked_on : "CLK";' in text and 'clocked_on : "!CLK";' in text
    assert 'function : "(CLK&IQ1)|(!CLK&IQ2)";' in text
    for kind in ("rising_edge", "falling_edge", "setup_rising", "setup_falling", "hold_rising", "hold_falling",
                 "min_pulse_width"):
        assert f"timing_type : {kind};" in text
    single = liberty.library("wistick_typ_1p20V_25C", CORNER, [flop(("rise",))], "a test")
    assert 'function : "IQ1";' in single and "falling_edge" not in single and "setup_falling" not in single


@pytest.mark.parametrize("edges", [("rise",), ("rise", "fall")])
def test_opensta_and_yosys_read_it_without_warning(tmp_path, edges):
    sta, yosys = shutil.which("sta"), shutil.which("yosys")
    assert sta and yosys, "sta and yosys must be on PATH"
    path = tmp_path / "test.lib"
    path.write_text(liberty.library("wistick_typ_1p20V_25C", CORNER, [flop(edges)], "a test"))
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    done = subprocess.run([sta, "-no_init", "-no_splash", str(script)], capture_output=True, text=True, timeout=120)
    out = done.stdout + done.stderr
    assert "cells 1" in out and "Warning" not in out and "Error" not in out, out
    done = subprocess.run([yosys, "-q", "-p", f"read_liberty -lib {path}"], capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0 and "Warning" not in done.stdout + done.stderr, done.stdout + done.stderr


def test_a_table_or_search_missing_fails():
    with pytest.raises(liberty.LibertyError, match="misses points"):
        liberty.library("x", CORNER, [flop(("rise",), skip_point=(2, 3))], "a test")
    with pytest.raises(liberty.LibertyError, match="no setup_fall_rise"):
        liberty.library("x", CORNER, [flop(("rise", "fall"), skip_search=sq.Search("setup", "fall", "rise", 0.0186,
                                                                                    2.5074))], "a test")


TESTBENCH = """`timescale 1ns/1ps
module tb;
  reg clk = 0, d = 0;
  wire q;
  integer k, wrong = 0;
  reg expected;
  wi_test_det_1 dut (.CLK(clk), .D(d), .Q(q));
  initial begin
    for (k = 0; k < 40; k = k + 1) begin
      d = (k * 7 + k / 3) % 2;
      #5 clk = ~clk;
      expected = d;
      #5 if (q !== expected) wrong = wrong + 1;
    end
    $display("edges %0d wrong %0d", k, wrong);
    $finish;
  end
endmodule
"""


def test_the_dual_edge_model_stores_on_both_edges(tmp_path):
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    assert iverilog and vvp, "Icarus Verilog is not on PATH"
    model = flop_views.verilog(flop(("rise", "fall")))
    assert "always @(posedge CLK or negedge CLK) state <= D;" in model and "assign Q = state;" in model
    (tmp_path / "cell.v").write_text(model)
    (tmp_path / "tb.v").write_text(TESTBENCH)
    done = subprocess.run([iverilog, "-o", str(tmp_path / "sim"), str(tmp_path / "tb.v"), str(tmp_path / "cell.v")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    run = subprocess.run([vvp, str(tmp_path / "sim")], capture_output=True, text=True, timeout=60)
    found = re.search(r"edges (\d+) wrong (\d+)", run.stdout)
    assert found and found.groups() == ("40", "0"), run.stdout


def test_specify_values_come_from_the_tables():
    result = flop(("rise", "fall"))
    model = flop_views.verilog(result, point=(1, 1))
    rise = result.table[(1, 1)][("fall", "rise")]["delay"] * 1e9
    assert f"(negedge CLK => (Q : D)) = ({rise:.4f}," in model
    setup = max(result.constraints[sq.Search("setup", "rise", sense, 0.0186, 0.0186)] for sense in ("rise", "fall"))
    assert f"$setuphold(posedge CLK, D, {setup:.4f}," in model
