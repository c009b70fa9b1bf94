import subprocess
import sys

import pytest
from conftest import CASES, ROOT
from wistick.lib import load_module

clock_pin = load_module("benches/clock_pin.py")

STAND_INS = CASES / "clock_pin"
DFRBP = ["--netlist", STAND_INS / "dfrbp_5ff.spice", "--cell", "sg13g2_dfrbp_1"]
DETFF = ["--netlist", STAND_INS / "detff_10ff.spice", "--cell", "wi_detff_1"]


def run(capsys, folder, *args):
    code = clock_pin.main([str(a) for a in args] + ["--dir", str(folder)])
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return code, figures


@pytest.mark.parametrize("first,second", [(DFRBP, DETFF), (DETFF, DFRBP)], ids=["dfrbp first", "detff first"])
def test_capacitor_stand_ins_and_their_ratio_in_either_order(capsys, tmp_path, first, second):
    code, figures = run(capsys, tmp_path, *first, *second)
    assert code == 0
    assert figures["sg13g2_dfrbp_1.clk_pin_ff"] == pytest.approx(5.0, rel=0.05)
    assert figures["wi_detff_1.clk_pin_ff"] == pytest.approx(2 * figures["sg13g2_dfrbp_1.clk_pin_ff"], rel=0.05)
    assert figures["clk_pin_ratio"] == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("values", [{"wi_detff_1": 6.9, "sg13g2_dfrbp_1": 3.3},
                                    {"sg13g2_dfrbp_1": 3.3, "wi_detff_1": 6.9}], ids=["detff first", "dfrbp first"])
def test_the_ratio_is_detff_over_dfrbp(values):
    assert clock_pin.ratio(values) == pytest.approx(6.9 / 3.3)


def test_no_ratio_without_both_cells():
    assert clock_pin.ratio({"wi_detff_1": 6.9, "other_1": 3.3}) is None


@pytest.mark.parametrize("netlist,cell", [
    ("missing.spice", "wi_detff_1"),
    ("dfrbp_5ff.spice", "wi_detff_1"),
    ("truncated.spice", "wi_detff_1"),
    ("no_d.spice", "wi_detff_1"),
    ("no_model.spice", "wi_detff_1"),
], ids=["missing netlist", "other subckt", "truncated subckt", "missing port", "ngspice error"])
def test_a_run_that_cannot_measure_fails(capsys, tmp_path, netlist, cell):
    code, figures = run(capsys, tmp_path, *DFRBP, "--netlist", STAND_INS / netlist, "--cell", cell)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("log", ["", "pin_ff = $&pin\n", "pin_ff = nan\n", "pin_ff = 0\n", "pin_ff = -5.1\n",
                                 "other = 1\n", "Error: no such vector q\npin_ff = 5\n"],
                         ids=["empty", "garbled", "nan", "zero", "negative", "missing", "error"])
def test_a_log_without_a_positive_figure_fails(log):
    with pytest.raises(clock_pin.PinError):
        clock_pin.capacitance("wi_detff_1", log)


def test_a_cell_without_its_netlist_fails(tmp_path):
    with pytest.raises(SystemExit):
        clock_pin.main([*map(str, DFRBP), "--cell", "wi_detff_1", "--dir", str(tmp_path)])


def test_the_exit_status_of_a_failed_run(tmp_path):
    done = subprocess.run([sys.executable, "benches/clock_pin.py", "--netlist", str(STAND_INS / "missing.spice"),
                           "--cell", "wi_detff_1", "--dir", str(tmp_path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "no netlist" in done.stderr
    assert done.stdout == ""
