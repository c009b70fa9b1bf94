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


# d1 d2 s1 s2 q1 q2 i1 i2 y0 y1 y2 of one point: the output rises with the pin and settles at both rails
GOOD = "POINT 0 0 1e-10 2e-10 3e-11 4e-11 -2e-14 -2e-15 -1e-10 -1e-10 0 1.2 0\n"
SIDE = {"B": 1, "C": 0}
LEAKAGE = {ch.state_key({"A": a, "B": 1, "C": 0}): -1e-10 for a in (0, 1)}


def test_result_rows_parse():
    rows = ch.parse_rows(GOOD, "POINT", 13, (1, 11))
    assert rows[(0, 0)][:2] == [1e-10, 2e-10]


@pytest.mark.parametrize("text", [
    GOOD + "Error: measure  s1  trig(TARG) : out of interval\n",
    GOOD + " meas tran s1 trig v(y) val=0.24 rise=1 targ v(y) val=0.96 rise=1 failed!\n",
    "POINT 0 0 1e-10 2e-10 3e-11 -2e-14 -2e-15 -1e-10 -1e-10 0 1.2 0\n",
    "POINT 0 0 1e-10 2e-10 3e-11 4e-11 -2e-14 -2e-15 -1e-10 -1e-10 0 1.2 $&y2\n",
    "",
    GOOD + GOOD.replace("POINT 0 0", "POINT 0 1"),
], ids=["error", "failed", "short", "garbled", "missing", "extra"])
def test_bad_results_fail(text):
    with pytest.raises(ch.CharacteriseError):
        ch.parse_rows(text, "POINT", 13, (1, 11))


def one_point_job(tmp_path, log, tries=1):
    job = ch.delay_job(maj3(), TYPICAL, "A", SIDE, tmp_path, slews=(0.1,), loads=(0.01,), tries=tries)
    job.log = log
    return job


@pytest.mark.parametrize("y1,settled", [(1.2 * 0.99 + 1e-4, True), (1.2 * 0.99 - 1e-4, False)])
def test_output_just_inside_and_past_one_percent_of_vdd(tmp_path, y1, settled):
    job = one_point_job(tmp_path, GOOD.replace(" 0 1.2 0\n", f" 0 {y1} 0\n"))
    table, unsettled = ch.delay_results(job, LEAKAGE)
    assert (table != {}) is settled and (unsettled == []) is settled


def test_settle_margin_by_hand():
    # 0.1 fJ over 1.4167 ns at 1.2 V: 58.8 nA
    window = (0.1 * 100 / 60 + ch.settle_ns(0.01)) * 1e-9
    assert ch.settle_margin(1.2, window) == pytest.approx(0.1e-15 / (1.2 * 1.41667e-9), rel=1e-4)
    assert ch.settle_margin(1.2, window) == pytest.approx(58.8e-9, rel=1e-3)


@pytest.mark.parametrize("step,settled", [(-0.99, True), (-1.01, False), (0.99, True), (1.01, False)])
def test_supply_current_just_inside_and_past_its_margin_over_leakage(tmp_path, step, settled):
    margin = ch.settle_margin(1.2, (0.1 * 100 / 60 + ch.settle_ns(0.01)) * 1e-9)
    i2 = -1e-10 + step * margin
    job = one_point_job(tmp_path, GOOD.replace("-1e-10 -1e-10 0 1.2 0", f"-1e-10 {i2:.6e} 0 1.2 0"))
    table, unsettled = ch.delay_results(job, LEAKAGE)
    assert (table != {}) is settled
    assert settled or "supply current" in unsettled[0][1]


def test_missing_leakage_state_fails(tmp_path):
    with pytest.raises(ch.CharacteriseError, match="no leakage"):
        ch.delay_results(one_point_job(tmp_path, GOOD), {})


@pytest.mark.parametrize("charge,fails", [(0.19e-15 / 1.2, False), (0.21e-15 / 1.2, True)])
def test_negative_internal_energy_beyond_the_floor_fails(charge, fails):
    # no leakage and a falling output: the energy is -VDD x charge
    args = (1.2, charge, 0.0, 1e-9, 1e-14, -1.2, False, ch.ENERGY_FLOOR_J, "point 0,0")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="point 0,0: internal energy -0.210 fJ"):
            ch.internal_energy(*args)
    else:
        assert ch.internal_energy(*args) < 0


@pytest.mark.parametrize("energy_fj,fails", [(-1.63, False), (-1.65, True)])
def test_the_floor_takes_the_charge_that_the_pin_can_give_back(energy_fj, fails):
    # 1 fF at 1.2 V can return 1.44 fJ, and 0.2 fJ more is allowed for the accounting: 1.64 fJ in all
    floor = ch.energy_floor(1.2, 1e-15)
    assert floor == pytest.approx(1.64e-15)
    args = (1.2, -energy_fj * 1e-15 / 1.2, 0.0, 1e-9, 1e-14, -1.2, False, floor, "point 1,0")
    if fails:
        with pytest.raises(ch.CharacteriseError, match="point 1,0"):
            ch.internal_energy(*args)
    else:
        assert ch.internal_energy(*args) == pytest.approx(energy_fj * 1e-15)


def test_accounting_by_hand():
    # 30 fC from the supply over a 2 ns window, 1 nA of leakage, a 10 fF load swinging 1.1 V
    floor = ch.ENERGY_FLOOR_J
    energy = ch.internal_energy(1.2, -30e-15, -1e-9, 2e-9, 10e-15, 1.1, True, floor, "point")
    assert energy == pytest.approx(1.2 * (30e-15 - 2e-18) - 10e-15 * 1.2 * 1.1, rel=1e-12)
    # a falling output takes nothing from the supply for its load
    assert ch.internal_energy(1.2, -3e-15, 0.0, 2e-9, 10e-15, -1.2, False, floor, "point") == pytest.approx(3.6e-15)


class FakeQueue:
    """Writes a log for each job: settled where the try has reached the given one."""

    def __init__(self, settles_at):
        self.settles_at = settles_at
        self.runs = []

    def run(self, jobs):
        for job in jobs:
            self.runs.append(job)
            rows = []
            for i, j, _, load, _ in job.points:
                y1 = 1.2 if job.tries >= self.settles_at else 1.0
                q1 = -(load * 1e-12 * 1.2 + 2e-14)
                rows.append(f"POINT {i} {j} 1e-10 2e-10 3e-11 4e-11 {q1} -2e-15 -1e-10 -1e-10 0 {y1} 0")
            job.log = "\n".join(rows) + "\n"


def test_an_unsettled_point_is_run_again_in_a_longer_window(tmp_path):
    job = ch.delay_job(maj3(), TYPICAL, "A", SIDE, tmp_path / "t", slews=(0.1,), loads=(0.01, 0.3))
    queue = FakeQueue(settles_at=2)
    queue.run([job])
    key = (maj3().name, TYPICAL.name)
    tables, ran = ch.delay_tables(queue, [job], {key: LEAKAGE})
    assert sorted(tables[id(job)]) == [(0, 0), (0, 1)]
    retry = ran[1]
    assert retry.tries == 2 and [p[:2] for p in retry.points] == [(0, 0), (0, 1)]
    assert retry.points[1][4] == pytest.approx(ch.settle_ns(0.3) * ch.SETTLE_GROWTH)


def test_a_point_that_never_settles_fails(tmp_path):
    job = ch.delay_job(maj3(), TYPICAL, "A", SIDE, tmp_path / "t", slews=(0.1,), loads=(0.01,))
    queue = FakeQueue(settles_at=ch.SETTLE_TRIES + 1)
    queue.run([job])
    with pytest.raises(ch.CharacteriseError, match=f"did not settle in {ch.SETTLE_TRIES} windows"):
        ch.delay_tables(queue, [job], {(maj3().name, TYPICAL.name): LEAKAGE})
    assert len(queue.runs) == ch.SETTLE_TRIES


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
    spec = maj3()
    job = ch.delay_job(spec, TYPICAL, "A", SIDE, tmp_path / "char", slews=(1.263,), loads=(0.0648,))
    leak_job = ch.leakage_job(spec, TYPICAL, tmp_path / "leakage")
    ch.Queue(workers=2).run([job, leak_job])
    currents = ch.leakage_currents(ch.leakage_results(leak_job))
    table, unsettled = ch.delay_results(job, currents)
    assert unsettled == []
    point = table[(0, 0)]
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


def rc_buf():
    spec = ch.CellSpec("rc_buf", ["A"], "Y", "A", 1.0, CASES / "energy" / "rc_buf.spice")
    spec.ports = ["A", "Y", "VDD", "VSS"]
    return spec


def test_energy_of_a_resistor_charging_a_capacitor_in_closed_form(tmp_path):
    results = ch.characterise([rc_buf()], [TYPICAL], tmp_path, workers=2)
    table = results[("rc_buf", TYPICAL.name)].arcs["A"]["table"]
    inner = 10e-15 * 1.2 ** 2
    assert len(table) == len(ch.SLEWS_NS) * len(ch.LOADS_PF)
    for point, edges in table.items():
        assert edges["rise"]["energy"] == pytest.approx(inner, rel=0.02), point
        assert abs(edges["fall"]["energy"]) <= 0.02 * inner, point


SLOW = ch.Corner("slow_1p08V_125C", "ss", 1.08, 125)


def test_heavy_load_energy_of_both_edges_against_a_whole_cycle_at_1ps(tmp_path):
    assert EXTRACTED.is_file(), "run make pex first"
    spec = maj3()
    job = ch.delay_job(spec, SLOW, "A", SIDE, tmp_path / "char", slews=(0.0966,), loads=(0.3,))
    leak_job = ch.leakage_job(spec, SLOW, tmp_path / "leakage")
    queue = ch.Queue(workers=2)
    queue.run([job, leak_job])
    currents = {(spec.name, SLOW.name): ch.leakage_currents(ch.leakage_results(leak_job))}
    tables, _ = ch.delay_tables(queue, [job], currents)
    point = tables[id(job)][(0, 0)]
    ours = point["rise"]["energy"] + point["fall"]["energy"]
    folder = tmp_path / "cycle"
    folder.mkdir()
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(EXTRACTED, folder / "wi_maj3_1.spice")
    shutil.copy(CASES / "energy" / "maj3_cycle_1ps.sp", folder / "deck.sp")
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=900)
    assert done.returncode == 0, done.stdout[-2000:]
    found = re.findall(r"^inner_fj = (\S+)$", done.stdout, re.M)
    assert len(found) == 1 and re.fullmatch(ch.NUMBER, found[0]), done.stdout[-2000:]
    theirs = float(found[0]) * 1e-15
    assert ours > 0 and abs(ours - theirs) <= 0.05 * theirs, (ours, theirs)
    # each edge draws energy of its own, so a swapped or doubled edge would show
    assert point["rise"]["energy"] > 0 and point["fall"]["energy"] > 0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_kit_study_picks_the_least_energy_in_either_order(order):
    from wistick.lib import load_module

    study = load_module("benches/kit_cells_study.py")
    edges = [{"rise": {"energy": 3e-15}, "fall": {"energy": 5e-15}},
             {"rise": {"energy": 4e-15}, "fall": {"energy": -2e-15}}]
    table = {(0, i): edges[k] for i, k in enumerate(order)}
    energy, pin, edge, point = study.least_energy({"A": {"table": table}})
    assert (energy, pin, edge) == (-2e-15, "A", "fall") and point == (ch.SLEWS_NS[0], ch.LOADS_PF[order.index(1)])


def test_kit_study_with_no_table_fails():
    from wistick.lib import load_module

    with pytest.raises(SystemExit):
        load_module("benches/kit_cells_study.py").least_energy({})
