import shutil
import subprocess

from conftest import ROOT
from wistick import benches, floating, schematic
from wistick.characterise import Corner
from wistick.lib import load_module as load

TYPICAL_HOT = [(Corner("typ_1p20V_25C", "tt", 1.2, 25), (125,))]


def patched_copy(tmp_path, patch):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "cells", copy / "cells")
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=copy,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return copy


def test_keeper_patch_starts_by_saying_it_is_a_test_bug():
    first = (ROOT / "tests" / "faults" / "detff_no_keeper.patch").read_text().splitlines()[0]
    assert first.lower().startswith("deliberate test bug")


def test_removed_keeper_floats_and_fails_hold(tmp_path):
    module = load(patched_copy(tmp_path, "detff_no_keeper.patch") / "cells" / "wi_detff.py")
    cell = module.wi_detff(1)
    netlist = tmp_path / "wi_detff_1.spice"
    netlist.write_text(schematic.spice(cell))

    circuit = floating.parse(schematic.cdl(cell, module.DIRECTIONS), cell.name)
    found, _ = floating.check(circuit, ["CLK", "D"])
    assert "MID" in {f.net for f in found}

    runs = benches.run(ROOT / "benches" / "hold.sp", [netlist], TYPICAL_HOT, tmp_path / "runs", workers=1)
    assert runs[0].figures["hold.worst_rail_distance_pct"] > 10


def test_intact_schematic_holds(tmp_path):
    module = load(ROOT / "cells" / "wi_detff.py")
    netlist = tmp_path / "wi_detff_1.spice"
    netlist.write_text(schematic.spice(module.wi_detff(1)))
    runs = benches.run(ROOT / "benches" / "hold.sp", [netlist], TYPICAL_HOT, tmp_path / "runs", workers=1)
    assert runs[0].figures["hold.worst_rail_distance_pct"] <= 10
