import re
import subprocess
import sys

import pytest

from conftest import CASES, ROOT
from wistick import pinaccess

PIN_ACCESS = CASES / "pin_access"
FLIPS = ("R0", "MY", "MX", "R180")

# made by make pex, which make test runs first
VIEWS = ROOT / "build" / "views" / "lef"


def run_module(*args):
    done = subprocess.run([sys.executable, "-m", "wistick.pinaccess", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=900)
    return done.returncode, done.stdout + done.stderr


def failing(results, cell):
    return {result.tracks: sorted({pin.name for pin in result.failures() if pin.master == cell})
            for result in results}


def test_r12_layout_leaves_a_and_c_without_access(tmp_path, capsys):
    code = pinaccess.main(["--lef", str(PIN_ACCESS / "wi_maj3_1_r12.lef"), "--cells", "wi_maj3_1",
                          "--out", str(tmp_path)])
    out = capsys.readouterr().out
    assert code == 1, out
    for tracks in pinaccess.TRACK_SETS:
        for flip in FLIPS:
            named = re.findall(rf"^{tracks} tracks: wi_maj3_1_{flip} \(wi_maj3_1\) pin (\S+): no access point"
                               r" \(DRT-0073\)$", out, re.M)
            assert sorted(named) == ["A", "C"], out
    assert "kit tracks: 12 instances, 36 pins checked, 8 without access" in out
    assert out.rstrip().endswith("pinaccess: FAIL")


@pytest.fixture(scope="module")
def pads(tmp_path_factory):
    lefs = [PIN_ACCESS / "wi_pads_1.lef", PIN_ACCESS / "wi_pads_short_1.lef"]
    return pinaccess.check(lefs, ["wi_pads_1", "wi_pads_short_1"], tmp_path_factory.mktemp("pads"))


def test_pads_clear_of_the_strap_pass_in_every_flip(pads):
    assert [result.tracks for result in pads] == list(pinaccess.TRACK_SETS)
    for result in pads:
        checked = {(pin.instance, pin.name) for pin in result.pins if pin.master == "wi_pads_1"}
        assert checked == {(f"wi_pads_1_{flip}", name) for flip in FLIPS for name in ("A", "Y")}
    assert failing(pads, "wi_pads_1") == {"platform": [], "kit": []}


def test_pad_five_nm_short_of_the_track_fails(pads):
    assert failing(pads, "wi_pads_short_1") == {"platform": ["A"], "kit": ["A"]}
    for result in pads:
        short = [pin for pin in result.failures() if pin.master == "wi_pads_short_1"]
        assert sorted(pin.instance for pin in short) == sorted(f"wi_pads_short_1_{flip}" for flip in FLIPS)
        assert all(pin.error == "DRT-0073" for pin in short)


def test_neighbours_keep_their_access(pads):
    for result in pads:
        neighbours = [pin for pin in result.pins if pin.master in (pinaccess.LEFT, pinaccess.RIGHT)]
        assert len(neighbours) == 2 * len(FLIPS) * (2 + 3) and all(pin.passed for pin in neighbours)


@pytest.mark.parametrize("lef,cell", [
    (PIN_ACCESS / "no_such_cell.lef", "wi_pads_1"),
    (PIN_ACCESS / "garbled_rect.lef", "wi_garbled_1"),
    (PIN_ACCESS / "garbled_layer.lef", "wi_garbled_1"),
    (PIN_ACCESS / "garbled_truncated.lef", "wi_garbled_1"),
    (PIN_ACCESS / "wi_pads_1.lef", "wi_nocell_1"),
])
def test_unreadable_input_cannot_pass(tmp_path, lef, cell):
    code, out = run_module("--lef", lef, "--cells", cell, "--out", tmp_path)
    assert code == 2, out
    assert "pinaccess: cannot run:" in out and "PASS" not in out


@pytest.mark.parametrize("variable,value", [("PDK_ROOT", "/nonexistent/nokit"),
                                            ("FLOW_HOME", "/nonexistent/flow"),
                                            ("PATH", "/nonexistent")])
def test_missing_kit_flow_or_tool_cannot_pass(tmp_path, monkeypatch, variable, value):
    monkeypatch.setenv(variable, value)
    with pytest.raises(pinaccess.PinAccessError):
        pinaccess.check([PIN_ACCESS / "wi_pads_1.lef"], ["wi_pads_1"], tmp_path)


def test_openroad_failure_cannot_pass(tmp_path, monkeypatch):
    tool = tmp_path / "bin" / "openroad"
    tool.parent.mkdir()
    tool.write_text("#!/bin/sh\necho '[INFO DRT-0165] Start pin access.'\nexit 0\n")
    tool.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tool.parent}:/usr/bin:/bin")
    with pytest.raises(pinaccess.PinAccessError, match="incomplete"):
        pinaccess.check([PIN_ACCESS / "wi_pads_1.lef"], ["wi_pads_1"], tmp_path / "run")
    tool.write_text("#!/bin/sh\nsleep 30\n")
    with pytest.raises(pinaccess.PinAccessError, match="in time"):
        pinaccess.check([PIN_ACCESS / "wi_pads_1.lef"], ["wi_pads_1"], tmp_path / "run", timeout=1)


def test_report_lines_are_all_accounted_for():
    placements = [pinaccess.Placement("u1", "wi_pads_1", 0, 0, "N")]
    good = "pinaccess-summary 0\npinaccess-pin u1 wi_pads_1 A 2\npinaccess-done\n"
    assert pinaccess.parse(good, placements, "here")[0].passed
    for bad in (good.replace(" 2\n", " two\n"),
                good.replace("pinaccess-done\n", ""),
                good.replace("summary 0", "summary 1"),
                good.replace("summary 0", "summary none"),
                good + "[WARNING ODB-0176] error: undefined layer (Metal9) referenced\n",
                good + "[ERROR DRT-0073] No access point for u1/A (wi_pads_1).\n",
                good.replace("u1", "u2")):
        with pytest.raises(pinaccess.PinAccessError):
            pinaccess.parse(bad, placements, "here")


@pytest.mark.views
def test_signed_off_cells_have_pin_access(tmp_path):
    makefile = (ROOT / "Makefile").read_text()
    cells = [cell for name in ("CELLS", "LAYOUT_ONLY")
             for cell in re.search(rf"^{name}\s*:=\s*(.*)$", makefile, re.M).group(1).split()]
    assert cells, "no drawn cells in the Makefile"
    lefs = [VIEWS / f"{cell}.lef" for cell in cells]
    missing = [str(path) for path in lefs if not path.is_file()]
    assert not missing, f"missing {', '.join(missing)}: run make pex"
    results = pinaccess.check(lefs, cells, tmp_path)
    failures = [f"{result.tracks} tracks: {pin.instance} pin {pin.name}"
                for result in results for pin in result.failures()]
    assert not failures, "no access point for " + "; ".join(failures)
