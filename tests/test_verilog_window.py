import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from types import SimpleNamespace

import pytest
from conftest import CASES, ROOT
from wistick import liberty
from wistick.lib import load_module

window = load_module("benches/window.py")

VIEW = ROOT / "verilog" / "wi_dlyflt_1.v"
EXTRACTED = ROOT / "build" / "extracted" / "wi_dlyflt_1.spice"
# the testbench steps 1 ps, and the bench bisects to 0.49 ps
TOLERANCE_PS = 2.0


def view_window(line):
    """The least passing width of each polarity from the testbench's line, in ps; a pulse up to 1000 ps that never
    passes, or a missing or garbled line, fails."""
    found = re.search(r"^window high (\d+) low (\d+)$", line, re.M)
    if not found:
        raise ValueError(f"no window line in: {line.strip()[:200]}")
    high, low = int(found.group(1)), int(found.group(2))
    if not high or not low:
        raise ValueError(f"no pulse up to 1000 ps passed: high {high}, low {low}")
    return {"high": high, "low": low}


def run_testbench(folder, testbench, view, *flags):
    """What vvp prints for a testbench of tests/cases/verilog_window against a view."""
    if not shutil.which("iverilog") or not shutil.which("vvp"):
        pytest.fail("iverilog and vvp are needed on PATH")
    binary = folder / f"{testbench}.vvp"
    built = subprocess.run(["iverilog", *flags, "-o", binary, CASES / "verilog_window" / testbench, view],
                           capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True, cwd=folder)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


def simulate(folder, view, *flags):
    return view_window(run_testbench(folder, "tb.v", view, *flags))


@pytest.mark.parametrize("text,reason", [
    ("", "no window line"),
    ("window high 40x low 410\n", "no window line"),
    ("window high 0 low 410\n", "no pulse up to 1000 ps passed"),
])
def test_a_missing_or_garbled_window_line_fails(text, reason):
    with pytest.raises(ValueError, match=reason):
        view_window(text)


def test_a_plain_path_removes_every_pulse_that_its_delay_outlasts(tmp_path):
    stand_in = tmp_path / "stand_in.v"
    stand_in.write_text("`timescale 1ns/1ps\nmodule wi_dlyflt_1 (Y, A);\n  output Y;\n  input A;\n"
                        "  assign #(0.350, 0.450) Y = A;\nendmodule\n")
    assert simulate(tmp_path, stand_in) == {"high": 350, "low": 450}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    """The cell's own thresholds at typ_1p20V_25C from the ideal source, by the window bench on the extracted
    netlist."""
    if not EXTRACTED.is_file():
        pytest.fail(f"{EXTRACTED} is missing; make pex writes it")
    folder = tmp_path_factory.mktemp("cell_window")
    bench = window.by_hand(SimpleNamespace(netlist=EXTRACTED, corner="tt", vdd=1.2, temp=25, dir=folder))
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = {polarity: pool.submit(window.search, bench, "ideal", polarity) for polarity in window.POLARITIES}
    return {polarity: future.result()[2] for polarity, future in found.items()}


@pytest.mark.slow
@pytest.mark.parametrize("flags", [["-gspecify"], []], ids=["specify", "plain"])
def test_the_view_window_is_the_cell_window_at_typ(tmp_path, cell, flags):
    found = simulate(tmp_path, VIEW, *flags)
    for polarity in window.POLARITIES:
        assert found[polarity] == pytest.approx(cell[polarity], abs=TOLERANCE_PS)


def test_a_pulse_past_the_window_keeps_the_liberty_delays(tmp_path):
    printed = run_testbench(tmp_path, "delay_tb.v", VIEW, "-gspecify")
    found = re.search(r"^delay rise (\d+) fall (\d+)$", printed, re.M)
    assert found, printed
    typical = liberty.read((ROOT / "lib" / "wistick_typ_1p20V_25C.lib").read_text())["wi_dlyflt_1"]
    arc = typical["arcs"][("Y", "A")]
    assert int(found.group(1)) == round(arc["cell_rise"][1][1] * 1000)
    assert int(found.group(2)) == round(arc["cell_fall"][1][1] * 1000)
