"""The keeper fault at switch level. Its hold figure on the schematic is signoff's (signoff sim --schematic on a
patched copy; the run is in doc/wi_detff.rst), and the project judges no locked row itself."""
import shutil
import subprocess

from conftest import ROOT
from wistick import floating, schematic
from wistick.lib import load_module as load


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


def floating_nets(module):
    cell = module.wi_detff(1)
    circuit = floating.parse(schematic.cdl(cell, module.DIRECTIONS), cell.name)
    found, _ = floating.check(circuit, ["CLK", "D"])
    return {f.net for f in found}


def test_removed_keeper_leaves_mid_floating(tmp_path):
    module = load(patched_copy(tmp_path, "detff_no_keeper.patch") / "cells" / "wi_detff.py")
    assert "MID" in floating_nets(module)


def test_intact_schematic_has_no_floating_net():
    assert floating_nets(load(ROOT / "cells" / "wi_detff.py")) == set()
