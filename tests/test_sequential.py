import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import CASES
from wistick import characterise as ch
from wistick import kit
from wistick import sequential as sq

TYPICAL = ch.Corner("typ_1p20V_25C", "tt", 1.2, 25)
VDD = TYPICAL.vdd
SETUP = sq.Search("setup", "rise", "rise", 0.0186, 0.0186)
KIT_NETLIST = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def flop(edges=("rise",)):
    return sq.FlopSpec("flop", Path("flop.spice"), ["Q", "CLK", "D", "VDD", "VSS"], edges=edges)


SPECS = {"rising": flop(), "falling": flop(("fall",)), "dual": flop(("rise", "fall"))}


# constraint bracket
REFERENCE = (200e-12, True)
LIMIT = REFERENCE[0] * sq.PUSHOUT
FAIL = (REFERENCE[0] * 1.5, True)
PASS = (REFERENCE[0] * 1.02, True)


def test_bracket_finds_the_turn():
    times = [0.08, 0.09, 0.10, 0.11, 0.12]
    results = [REFERENCE, FAIL, (None, False), FAIL, PASS, PASS]
    assert sq.bracket(SETUP, times, results) == (0.10, 0.11)


@pytest.mark.parametrize("delay,turn", [(LIMIT, (0.1, 0.2)), (LIMIT * 1.01, (0.2, 0.3))],
                         ids=["at the pushout", "1 % past it"])
def test_bracket_at_the_pushout(delay, turn):
    results = [REFERENCE, FAIL, (delay, True), PASS]
    assert sq.bracket(SETUP, [0.1, 0.2, 0.3], results) == turn


def test_a_cycle_that_did_not_store_fails():
    results = [REFERENCE, FAIL, (REFERENCE[0], False), PASS]
    assert sq.bracket(SETUP, [0.1, 0.2, 0.3], results) == (0.2, 0.3)


@pytest.mark.parametrize("results", [
    [REFERENCE, FAIL, FAIL, FAIL],
    [REFERENCE, PASS, PASS, PASS],
    [REFERENCE, FAIL, PASS, FAIL],
    [(REFERENCE[0], False), FAIL, PASS, PASS],
    [(None, False), FAIL, PASS, PASS],
    [REFERENCE, FAIL, PASS],
    [REFERENCE, FAIL, PASS, PASS, PASS],
], ids=["never passes", "passes from the start", "fails again at the end", "reference not stored",
        "reference did not move", "a result short", "a result over"])
def test_a_sweep_that_does_not_bracket_fails(results):
    with pytest.raises(ch.CharacteriseError):
        sq.bracket(SETUP, [0.1, 0.2, 0.3], results)


def test_a_sweep_that_passes_fails_and_passes_again_fails():
    with pytest.raises(ch.CharacteriseError):
        sq.bracket(SETUP, [0.1, 0.2, 0.3, 0.4, 0.5], [REFERENCE, FAIL, PASS, FAIL, PASS, PASS])


# cycle results
def test_cycle_results_are_read():
    log = "CYCLE 0 1.94114E-10 1.2\nCYCLE 1 2.58433E-10 1.2\nCYCLE 2 1.1866E-07 5.4298E-08\n"
    assert sq.cycle_results(log, 3, VDD, "rise") == [(1.94114e-10, True), (2.58433e-10, True),
                                                     (1.1866e-07, False)]
    log = "CYCLE 0 1.8E-10 0.011\nCYCLE 1 1.9E-10 0.013\n"
    assert sq.cycle_results(log, 2, VDD, "fall") == [(1.8e-10, True), (1.9e-10, False)]


@pytest.mark.parametrize("log,count", [
    ("CYCLE 0 1.9E-10 1.2\nCYCLE 1 2.0E-10 lots\n", 2),
    ("CYCLE 0 1.9E-10 1.2\nCYCLE one 2.0E-10 1.2\n", 2),
    ("CYCLE 0 1.9E-10 1.2\nCYCLE 1 2.0E-10 1.2 1.2\n", 2),
    ("CYCLE 0 1.9E-10 1.2\nCYCLE 2 2.0E-10 1.2\n", 3),
    ("CYCLE 0 1.9E-10 1.2\nCYCLE 1 2.0E-10 1.2\nCYCLE 2 2.0E-10 1.2\n", 2),
    ("", 2),
], ids=["garbled output", "garbled index", "a word over", "missing cycle", "extra cycle", "empty"])
def test_bad_cycle_results_fail(log, count):
    with pytest.raises(ch.CharacteriseError):
        sq.cycle_results(log, count, VDD, "rise")


def test_a_repeated_cycle_fails():
    with pytest.raises(ch.CharacteriseError):
        sq.cycle_results("CYCLE 0 1.9E-10 1.2\nCYCLE 1 2.0E-10 1.2\nCYCLE 1 9.0E-10 0\n", 2, VDD, "rise")


# ngspice prints a failed measure's variable as nothing, with the errors on stderr, which the queue puts in the log
FAILED_CYCLE = """CYCLE 0 1.94114E-10 1.2
Error: measure  d1  trig(TARG) : out of interval
Error: &d1: no such variable.
 meas tran d1 trig v(clk) val=0.6 rise=1 td=16.3865n targ v(q) val=0.6 rise=1 td=16.3865n failed!
CYCLE 1  5.4298E-08
"""


def test_the_failed_cycle_is_what_ngspice_prints(tmp_path):
    done = subprocess.run(["ngspice", "-b", str(CASES / "sequential" / "failed_delay.sp")], cwd=tmp_path,
                          env=dict(os.environ, OMP_NUM_THREADS="1"), capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stdout[-2000:]
    log = done.stdout + done.stderr
    assert re.search(r"^CYCLE 0 \S+ 1\.2$", log, re.M), log[-2000:]
    assert re.search(r"^CYCLE 1  0$", log, re.M), log[-2000:]
    assert re.search(r"^Error: &d1: no such variable\.$", log, re.M), log[-2000:]


def test_a_failed_delay_measure_gives_no_delay():
    assert sq.cycle_results(FAILED_CYCLE, 2, VDD, "rise") == [(1.94114e-10, True), (None, False)]


# clock-to-output results
POINT = (1, 1, 0.0966, 0.0234, 1.585)


def clock_job(spec, log):
    return ch.Job(spec, TYPICAL, "clock", "", 1, folder=Path("point_1_1"), points=[POINT], log=log + edge_log(spec))


# supply charge of each edge's half period: 20 fC, and 20 fC more where the output rises and charges the load
EDGE_CHARGE, LEAK = -2e-14, -1e-12


def edge_log(spec):
    """EDGE lines of an ideal flip-flop through the plan of a spec, as clock_deck prints them."""
    lines, stored = [], 0
    for index, (edge, before, _) in enumerate(sq.edge_plan(spec)):
        was = stored
        if edge in spec.edges:
            stored = before
        charge = EDGE_CHARGE * (2 if stored > was else 1)
        lines.append(f"EDGE 1 1 {index} {charge:g} {LEAK:g} {VDD * was:g} {VDD * stored:g}")
    return "\n".join(lines) + "\n"


def test_edge_energy_is_the_supply_energy_less_leakage_and_the_load():
    table, _ = sq.clock_results(clock_job(SPECS["rising"], "POINT 1 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11 0\n"))
    energy = table[(1, 1)]["energy"]
    half = (2 * ch.ramp_ns(POINT[2]) + POINT[4]) * 1e-9
    unchanged = -VDD * (EDGE_CHARGE - LEAK * half)
    assert energy[("rise", "none")] == pytest.approx(unchanged, rel=1e-9)
    assert energy[("fall", "none")] == pytest.approx(unchanged, rel=1e-9)
    assert energy[("rise", "fall")] == pytest.approx(unchanged, rel=1e-9)
    rising = -VDD * (2 * EDGE_CHARGE - LEAK * half) - POINT[3] * 1e-12 * VDD * VDD
    assert energy[("rise", "rise")] == pytest.approx(rising, rel=1e-9)
    assert set(energy) == {("rise", "none"), ("fall", "none"), ("rise", "rise"), ("rise", "fall")}


def test_missing_edge_lines_fail():
    job = clock_job(SPECS["rising"], "POINT 1 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11 0\n")
    job.log = "\n".join(line for line in job.log.splitlines() if not line.startswith("EDGE 1 1 3 "))
    with pytest.raises(ch.CharacteriseError):
        sq.clock_results(job)


def test_every_arc_of_a_point_is_read():
    log = "POINT 1 1 2.80282E-10 1.02462E-10 1.2 2.48813E-10 7.80382E-11 5.63637E-08\n"
    table, unsettled = sq.clock_results(clock_job(SPECS["rising"], log))
    assert unsettled == []
    arcs = {arc: values for arc, values in table[(1, 1)].items() if arc != "energy"}
    assert arcs == {("rise", "rise"): {"delay": 2.80282e-10, "slew": 1.02462e-10},
                    ("rise", "fall"): {"delay": 2.48813e-10, "slew": 7.80382e-11}}


def test_every_arc_of_a_dual_edge_point_is_read():
    # arcs come in edge_plan order: rise-rise, fall-fall, fall-rise, rise-fall
    log = "POINT 1 1 1E-10 1.1E-11 1.2 2E-10 2.1E-11 0 3E-10 3.1E-11 1.2 4E-10 4.1E-11 0\n"
    table, unsettled = sq.clock_results(clock_job(SPECS["dual"], log))
    assert unsettled == []
    assert {arc: values["delay"] for arc, values in table[(1, 1)].items() if arc != "energy"} == {
        ("rise", "rise"): 1e-10, ("fall", "fall"): 2e-10, ("fall", "rise"): 3e-10, ("rise", "fall"): 4e-10}
    assert table[(1, 1)][("fall", "rise")]["slew"] == 3.1e-11


@pytest.mark.parametrize("rise_final,fall_final,settled", [
    (VDD * 0.98, 0.0, False), (VDD, VDD * 0.02, False), (VDD * 0.995, VDD * 0.005, True)],
    ids=["rise 2 % short", "fall 2 % short", "both 0.5 % short"])
def test_an_output_off_its_rail_is_unsettled(rise_final, fall_final, settled):
    log = f"POINT 1 1 2.8E-10 1.0E-10 {rise_final:g} 2.5E-10 7.8E-11 {fall_final:g}\n"
    table, unsettled = sq.clock_results(clock_job(SPECS["rising"], log))
    if settled:
        assert list(table) == [(1, 1)] and unsettled == []
    else:
        assert table == {} and [point for point, _ in unsettled] == [(1, 1)]


@pytest.mark.parametrize("log", [
    "POINT 1 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11\n",
    "POINT 1 1 2.8E-10 1.0E-10 1.2 $&drf 7.8E-11 0\n",
    "POINT 1 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11 0 0\n",
    "",
    "other output\n",
    "POINT 2 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11 0\n",
    " meas tran drf trig v(clk) val=0.6 rise=1 failed!\nPOINT 1 1 2.8E-10 1.0E-10 1.2 2.5E-10 7.8E-11 0\n",
    "POINT 1 1 0 1.0E-10 1.2 2.5E-10 7.8E-11 0\n",
    "POINT 1 1 2.8E-10 1.0E-10 1.2 -2.5E-10 7.8E-11 0\n",
], ids=["a value short", "garbled", "a value over", "empty", "no point", "a point not asked for", "failed measure",
        "zero delay", "negative delay"])
def test_a_bad_point_fails(log):
    with pytest.raises(ch.CharacteriseError):
        sq.clock_results(clock_job(SPECS["rising"], log))


# worst of the two clock edges
@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("rising,falling", [(0.12, 0.15), (0.15, 0.12), (-0.05, -0.02), (-0.02, -0.05)])
def test_the_larger_constraint_of_the_two_edges_is_picked(kind, rising, falling):
    def search(edge, sense="rise", slew=0.0186):
        return sq.Search(kind, edge, sense, slew, 0.0186)

    others = {search("rise", "fall"): 9.0, search("fall", slew=2.5074): 9.0}
    expected = (rising, "rise") if rising > falling else (falling, "fall")
    for order in (("rise", "fall"), ("fall", "rise")):
        values = {"rise": rising, "fall": falling}
        found = {**others, **{search(edge): values[edge] for edge in order}}
        assert sq.worst_edge(found, kind, "rise", 0.0186, 0.0186) == expected


def test_a_tie_keeps_the_rising_edge_and_one_edge_is_its_own_worst():
    found = {sq.Search("setup", edge, "rise", 0.0186, 0.0186): 0.1 for edge in ("fall", "rise")}
    assert sq.worst_edge(found, "setup", "rise", 0.0186, 0.0186) == (0.1, "rise")
    found = {sq.Search("setup", "fall", "rise", 0.0186, 0.0186): 0.1}
    assert sq.worst_edge(found, "setup", "rise", 0.0186, 0.0186) == (0.1, "fall")


def test_no_figure_to_pick_from_fails():
    found = {sq.Search("hold", "rise", "rise", 0.0186, 0.0186): 0.1}
    with pytest.raises(ch.CharacteriseError):
        sq.worst_edge(found, "setup", "rise", 0.0186, 0.0186)


# edge plan
@pytest.mark.parametrize("name", list(SPECS))
def test_edge_plan_measures_every_arc_once(name):
    spec = SPECS[name]
    plan = sq.edge_plan(spec)
    measured = [arc for _, _, arc in plan if arc is not None]
    assert sorted(measured) == sorted(spec.arcs()) and len(measured) == len(spec.arcs())
    assert [before for _, before, _ in plan[:2]] == [0, 0]
    assert [edge for edge, _, _ in plan] == [("rise", "fall")[k % 2] for k in range(len(plan))]

    # an ideal flip-flop moves its output on exactly the measured edges, in the measured sense
    stored = 0
    for edge, before, arc in plan:
        moved = edge in spec.edges and before != stored
        if edge in spec.edges:
            stored = before
        assert moved == (arc is not None), (edge, before, arc)
        if moved:
            assert arc == (edge, "rise" if stored else "fall")


# sweep waves
def crossings(wave, level):
    found = []
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if min(v0, v1) < level < max(v0, v1):
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0), "rise" if v1 > v0 else "fall"))
    return found


def level_at(wave, time):
    for (t0, v0), (t1, v1) in zip(wave, wave[1:]):
        if t0 <= time <= t1:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
    return wave[-1][1]


SWEEPS = [(name, kind, edge, sense) for name in SPECS for kind in ("setup", "hold") for edge in SPECS[name].edges
          for sense in ("rise", "fall")]


@pytest.mark.parametrize("name,kind,edge,sense", SWEEPS, ids=["-".join(s) for s in SWEEPS])
def test_sweep_waves(name, kind, edge, sense):
    spec = SPECS[name]
    search = sq.Search(kind, edge, sense, 0.0186, 0.0966)
    times = sq.offsets(*sq.COARSE_NS, sq.COARSE_STEP_NS)
    clock, data, measured = sq.sweep_waves(spec, search, times, VDD)
    assert len(measured) == len(times) + 1
    clock_ramp = ch.ramp_ns(search.clock_slew)
    old, new = ("fall", "rise") if sense == "rise" else ("rise", "fall")
    edges = crossings(clock, VDD / 2)
    data_edges = crossings(data, VDD / 2)
    begin = 0.0
    for (start, end), time_ns in zip(measured, [sq.REFERENCE_NS] + times):
        middle = start + clock_ramp / 2
        here = [direction for t, direction in edges if abs(t - middle) < 1e-9]
        assert here == [edge], (start, here)

        # one data change to the new value and one back in each cycle
        mine = [(t, direction) for t, direction in data_edges if begin <= t < end]
        assert [direction for _, direction in mine] == [new, old], (start, mine)
        if kind == "setup":
            assert middle - mine[0][0] == pytest.approx(time_ns, abs=1e-9)
        else:
            assert mine[1][0] - middle == pytest.approx(time_ns, abs=1e-9)

        # the last storing edge before the measured one stores the old value, held 0.5 ns either side
        storing = [t for t, direction in edges if begin <= t < middle - 1e-9 and direction in spec.edges]
        assert storing, start
        assert not [t for t, _ in data_edges if abs(t - storing[-1]) < 0.5], (start, storing[-1])
        assert level_at(data, storing[-1]) == (VDD if sense == "fall" else 0)
        begin = end


# cross-check against a second deck at 1 ps
def run_hand_deck(folder, netlist, setup_ns):
    text = (CASES / "sequential" / "dfrbp_1ps.sp").read_text()
    text = text.replace("@NETLIST@", str(netlist)).replace("@SETUP_NS@", f"{setup_ns:.4f}")
    assert "@" not in text
    folder.mkdir()
    shutil.copy(kit.kit_dir() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env, capture_output=True, text=True,
                          timeout=300)
    assert done.returncode == 0, done.stdout[-2000:]
    found = re.findall(rf"^(\w+)\s*=\s*({ch.NUMBER})\s", done.stdout, re.M)
    return {name: float(value) for name, value in found}, done.stdout


@pytest.mark.slow
def test_kit_flop_against_a_second_deck_at_1ps(tmp_path):
    netlist = kit.kit_dir() / KIT_NETLIST
    assert netlist.is_file(), netlist
    spec = sq.FlopSpec("sg13g2_dfrbp_1", netlist, ch.subckt_ports(netlist, "sg13g2_dfrbp_1"),
                       held={"RESET_B": 1})
    clock = sq.clock_jobs(spec, TYPICAL, tmp_path / "clock", points=[(1, 1, 0.0966, 0.0234, ch.settle_ns(0.0234))])
    with ThreadPoolExecutor(max_workers=1) as pool:
        running = pool.submit(ch.Queue(workers=1).run, clock)
        found, sweeps = sq.constraint_searches(ch.Queue(workers=1), spec, TYPICAL, tmp_path / "sweeps", [SETUP])
        running.result()
    table, unsettled = sq.clock_results(clock[0])
    assert unsettled == []
    hand, log = run_hand_deck(tmp_path / "hand", netlist, found[SETUP])
    wanted = ["rise_delay", "fall_delay", "rise_slew", "fall_slew", "falling_edge_low", "falling_edge_high",
              "reference_delay", "setup_delay", "reference_final", "setup_final", "shorter_final"]
    assert not [name for name in wanted if name not in hand], log[-3000:]

    # clock to Q at 0.0966 ns and 23.4 fF
    for sense in ("rise", "fall"):
        ours = table[(1, 1)][("rise", sense)]
        assert ours["delay"] == pytest.approx(hand[f"{sense}_delay"], rel=0.01), sense
        assert ours["slew"] == pytest.approx(hand[f"{sense}_slew"], rel=0.01), sense
    # Q stays high through the falling clock edge, and the two senses are 10 % apart, so a swapped edge or sense
    # would be seen
    assert hand["falling_edge_high"] - hand["falling_edge_low"] < ch.SETTLE_PCT / 100 * VDD
    assert hand["falling_edge_low"] > VDD * (1 - ch.SETTLE_PCT / 100)
    assert abs(hand["rise_delay"] - hand["fall_delay"]) > 0.05 * hand["rise_delay"]

    # setup pushout at the found time and 10 ps less
    fine = sweeps[-1]
    ours = sq.cycle_results(fine.log, len(fine.times) + 1, VDD, "rise")[0][0]
    assert ours == pytest.approx(hand["reference_delay"], rel=0.01)

    def stored(name):
        return abs(hand[f"{name}_final"] - VDD) <= ch.SETTLE_PCT / 100 * VDD

    limit = hand["reference_delay"] * sq.PUSHOUT
    assert stored("reference")
    assert stored("setup") and hand["setup_delay"] <= limit, (found[SETUP], hand["setup_delay"], limit)
    if "shorter_delay" not in hand:
        assert not stored("shorter"), "Q took D 10 ps short of the setup time, but its delay was not measured"
    else:
        assert not (stored("shorter") and hand["shorter_delay"] <= limit), (hand["shorter_delay"], limit)


# minimum pulse width
def crossing_width(points, level):
    found = crossings([(t, v) for t, v in points], level)
    assert len(found) == 2, found
    return found[1][0] - found[0][0]


@pytest.mark.parametrize("width,ramp", [(0.5, 0.2), (0.2, 0.5), (0.05, 0.031), (0.031, 0.05)])
def test_a_pulse_is_as_wide_as_asked_at_the_middle(width, ramp):
    for base, top in ((0.0, VDD), (VDD, 0.0)):
        points = sq.pulse_points(10.0, width, ramp, base, top)
        assert crossing_width(points, VDD / 2) == pytest.approx(width, abs=1e-9)
        assert points[0] == (10.0, base) and points[-1][1] == base


def pulse_log(levels):
    return "".join(f"PULSE {index} {level:g}\n" for index, level in enumerate(levels))


def test_a_width_stores_only_when_both_cycles_store():
    widths = [0.1, 0.2, 0.3]
    # the rising cycle fails at the first width, the falling one at the second
    levels = [0.5, 0.0, VDD, 0.6, VDD, 0.0]
    assert sq.pulse_results(pulse_log(levels), widths, VDD) == [False, False, True]
    levels = [VDD, 0.0, VDD * 0.995, VDD * 0.005, VDD * 0.98, 0.0]
    assert sq.pulse_results(pulse_log(levels), widths, VDD) == [True, True, False]


@pytest.mark.parametrize("log", ["", pulse_log([VDD, 0.0, VDD]), pulse_log([VDD, 0.0, VDD, 0.0, VDD, 0.0, 1.0]),
                                 "PULSE 0 1.2\nPULSE 1 x\nPULSE 2 1.2\nPULSE 3 0\nPULSE 4 1.2\nPULSE 5 0\n"])
def test_missing_or_garbled_pulse_results_fail(log):
    with pytest.raises(ch.CharacteriseError):
        sq.pulse_results(log, [0.1, 0.2, 0.3], VDD)


PULSE = sq.Pulse("high", 0.0186)


def test_pulse_bracket_finds_the_turn():
    widths = [0.1, 0.2, 0.3, 0.4]
    assert sq.pulse_bracket(PULSE, widths, [False, False, True, True]) == (0.2, 0.3)
    assert sq.pulse_bracket(PULSE, widths, [False, True, True, True]) == (0.1, 0.2)


@pytest.mark.parametrize("stored", [[False] * 4, [True] * 4, [False, True, False, True], [False, True, True, False],
                                    [False, True, True]])
def test_pulse_bracket_refuses_a_sweep_that_does_not_turn_once(stored):
    with pytest.raises(ch.CharacteriseError):
        sq.pulse_bracket(PULSE, [0.1, 0.2, 0.3, 0.4], stored)


def test_pulse_sweep_tries_each_width_with_the_output_rising_then_falling():
    for name in SPECS:
        for level in ("high", "low"):
            widths = sq.pulse_widths(sq.Pulse(level, 0.0966))
            clock, data, ends = sq.pulse_waves(SPECS[name], sq.Pulse(level, 0.0966), widths, VDD)
            assert len(ends) == 2 * len(widths)
            changes = crossings(data, VDD / 2)
            assert [direction for _, direction in changes] == ["rise", "fall"] * len(widths)
            assert all(t < end for (t, _), end in zip(changes, ends))


# the whole characterisation through one queue, on stand-in results
class StandInQueue:
    """Writes the log each job's deck would give for an ideal flip-flop whose setup and hold are THRESHOLD_NS
    and whose minimum pulse width is PULSE_NS, and records each batch."""
    THRESHOLD_NS, PULSE_NS = 0.12, 0.1

    def __init__(self):
        self.batches = []

    def run(self, jobs):
        self.batches.append([job.kind for job in jobs])
        for job in jobs:
            job.log = self.log(job)
        return jobs

    def log(self, job):
        spec = job.cell
        if job.kind == "clock":
            i, j = job.points[0][:2]
            arcs = [arc for _, _, arc in sq.edge_plan(spec) if arc is not None]
            values = " ".join(f"2E-10 1E-10 {VDD if arc[1] == 'rise' else 0:g}" for arc in arcs)
            return f"POINT {i} {j} {values}\n" + edge_log(spec).replace("EDGE 1 1", f"EDGE {i} {j}")
        if job.kind == "pins":
            return "PINS 0 -4E-15 4E-15 -2.4E-15 2.4E-15\n"
        if job.kind.startswith("pulse"):
            levels = []
            for width in job.times:
                stored = width >= self.PULSE_NS
                levels += [VDD if stored else 0.0, 0.0 if stored else VDD]
            return pulse_log(levels)
        rail = VDD if job.search.sense == "rise" else 0.0
        lines = ["CYCLE 0 2E-10 " + f"{rail:g}"]
        for index, time_ns in enumerate(job.times, start=1):
            stored = time_ns >= self.THRESHOLD_NS - 1e-9
            lines.append(f"CYCLE {index} {'2E-10' if stored else '5E-10'} {rail if stored else VDD - rail:g}")
        return "\n".join(lines) + "\n"


@pytest.mark.parametrize("name", ["rising", "dual"])
def test_one_queue_runs_first_sweeps_with_the_tables_then_second_sweeps(name, tmp_path):
    spec = SPECS[name]
    queue = StandInQueue()
    results = sq.characterise([spec], [TYPICAL], tmp_path, {spec.name: 12.0}, queue)
    result = results[(spec.name, TYPICAL.name)]
    assert len(queue.batches) == 2
    first, second = (set(kinds) for kinds in queue.batches)
    assert first == {"clock", "pins", "setup_coarse", "hold_coarse", "pulse_coarse"}
    assert second == {"setup_fine", "hold_fine", "pulse_fine"}
    assert len(result.table) == len(ch.SLEWS_NS) * len(ch.LOADS_PF)
    assert set(result.constraints) == set(sq.searches(spec))
    assert all(value == pytest.approx(StandInQueue.THRESHOLD_NS) for value in result.constraints.values())
    assert all(StandInQueue.PULSE_NS <= value < StandInQueue.PULSE_NS + 0.05 for value in result.pulses.values())
    assert result.capacitance["clock"]["rise"] == pytest.approx(4e-15 / VDD)
    assert result.transients == 25 + 1 + 2 * len(sq.searches(spec)) + 2 * len(sq.pulses())
