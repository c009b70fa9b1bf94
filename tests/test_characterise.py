import os
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from wistick import characterise as ch
from wistick import kit

EXTRACTED = ROOT / "build" / "extracted" / "wi_maj3_1.spice"
TYPICAL = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)


def maj3(netlist=EXTRACTED):
    spec = ch.CellSpec("wi_maj3_1", ["A", "B", "C"], "Y", "(A&B)|(B&C)|(A&C)", 14.5152, netlist)
    spec.ports = ["A", "B", "C", "Y", "VDD", "VSS"]
    return spec


def test_arcs_and_side_states_follow_the_function():
    arcs = maj3().arcs()
    assert [a[0] for a in arcs] == ["A", "B", "C"]
    assert arcs[0][1] == [{"B": 0, "C": 1}, {"B": 1, "C": 0}]
    assert all(a[2] == "positive_unate" for a in arcs)
    nand = ch.CellSpec("x", ["A", "B"], "Y", "!(A&B)", 1.0, EXTRACTED)
    assert nand.arcs() == [("A", [{"B": 1}], "negative_unate"), ("B", [{"A": 1}], "negative_unate")]


@pytest.mark.parametrize("function", ["A^B", "A+", "__import__('os')", "A&(B"])
def test_bad_functions_fail(function):
    with pytest.raises(ch.CharacteriseError):
        ch.CellSpec("x", ["A", "B"], "Y", function, 1.0, EXTRACTED).arcs()


def test_corners_come_from_the_locked_limits():
    found = ch.corners(ROOT / "signoff" / "wistick.limits.toml")
    assert [(c.name, c.section, c.vdd, c.temp) for c in found] == [
        ("typ_1p20V_25C", "mos_tt", 1.2, 25.0), ("slow_1p08V_125C", "mos_ss", 1.08, 125.0)]


def test_missing_corner_file_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError):
        ch.corners(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text('kind = "cells"\n')
    with pytest.raises(ch.CharacteriseError):
        ch.corners(tmp_path / "empty.toml")


GOOD = "POINT 0 0 1e-10 2e-10 3e-11 4e-11 -1e-14 -2e-15 -1e-10 -1e-10 1.2 0\n"


def test_result_rows_parse():
    rows = ch.parse_rows(GOOD, "POINT", 12, (1, 10))
    assert rows[(0, 0)][:2] == [1e-10, 2e-10]


@pytest.mark.parametrize("text", [
    GOOD + "Error: measure  s1  trig(TARG) : out of interval\n",
    GOOD + " meas tran s1 trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1 failed!\n",
    "POINT 0 0 1e-10 2e-10 3e-11 -1e-14 -2e-15 -1e-10 -1e-10 1.2 0\n",
    "POINT 0 0 1e-10 2e-10 3e-11 4e-11 -1e-14 -2e-15 -1e-10 -1e-10 1.2 $&y2\n",
    "",
    GOOD + GOOD.replace("POINT 0 0", "POINT 0 1"),
], ids=["error", "failed", "short", "garbled", "missing", "extra"])
def test_bad_results_fail(text):
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows(text, "POINT", 12, (1, 10))


def test_unsettled_output_fails(tmp_path):
    job = ch.delay_job(maj3(), TYPICAL, "A", {"B": 1, "C": 0}, tmp_path, slews=(0.1,), loads=(0.01,))
    job.log = "POINT 0 0 1e-10 2e-10 3e-11 4e-11 -1e-14 -2e-15 -1e-10 -1e-10 0.9 0\n"
    with pytest.raises(ch.CharacteriseError, match="did not settle"):
        ch.delay_results(job)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_side_state_is_the_slowest_in_either_order(order):
    options = [{"delay": 1.0e-10, "slew": 9.0e-11, "name": "fast"}, {"delay": 1.5e-10, "slew": 3.0e-11, "name": "slow"}]
    picked = ch.worst([options[i] for i in order])
    assert picked["name"] == "slow" and picked["slew"] == 3.0e-11


def test_worst_of_nothing_fails():
    with pytest.raises(ch.CharacteriseError):
        ch.worst([])


def run_hand_deck(folder):
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(EXTRACTED, folder / "wi_maj3_1.spice")
    shutil.copy(CASES / "maj3_a_1ps.sp", folder / "deck.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=600)
    assert done.returncode == 0, done.stdout[-2000:]
    found = dict(re.findall(r"^(tplh|tphl|trise|tfall)\s*=\s*(\S+)", done.stdout, re.M))
    assert set(found) == {"tplh", "tphl", "trise", "tfall"}, done.stdout[-2000:]
    return {k: float(v) for k, v in found.items()}


def test_one_table_point_against_a_second_deck_at_1ps(tmp_path):
    assert EXTRACTED.is_file(), "run make pex first"
    job = ch.delay_job(maj3(), TYPICAL, "A", {"B": 1, "C": 0}, tmp_path / "char", slews=(1.263,), loads=(0.0648,))
    ch.Queue(workers=1).run([job])
    point = ch.delay_results(job)[(0, 0)]
    hand_folder = tmp_path / "hand"
    hand_folder.mkdir()
    hand = run_hand_deck(hand_folder)
    pairs = [(point["rise"]["delay"], hand["tplh"]), (point["fall"]["delay"], hand["tphl"]),
             (point["rise"]["slew"], hand["trise"]), (point["fall"]["slew"], hand["tfall"])]
    for ours, theirs in pairs:
        assert abs(ours - theirs) <= 0.02 * theirs, (ours, theirs)
    # the point is chosen where a swapped edge would be seen
    assert abs(hand["tplh"] - hand["tphl"]) > 0.06 * hand["tplh"]
    assert abs(hand["trise"] - hand["tfall"]) > 0.06 * hand["trise"]
