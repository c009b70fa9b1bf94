"""The strike bench's net list, decks and judgement. Its seu figures are signoff's (the seu rows); these cases run
ngspice only on stand-in decks without transistors."""
import math
import subprocess

import pytest
from conftest import CASES
from wistick import lib
from wistick.lib import load_module

seu = load_module("benches/seu.py")

VDD = 1.2
PERIOD = seu.PERIOD_NS * 1000


def tmrdet_cdl():
    return lib.cell("wi_tmrdet_1").cdl()


# the net list
def test_net_list_holds_every_net_inside_each_copy_and_each_output():
    nets = seu.net_list()
    inside = seu.copy_nets()
    assert len(inside) == 20 and "MID" in inside and "kf" in inside
    assert len(nets) == 3 * (len(inside) + 1) == 63
    for copy, output in (("x1", "q1"), ("x2", "q2"), ("x3", "q3")):
        assert f"{copy}.MID" in nets and output in nets
    assert not {"CLK", "D", "VDD", "VSS", "Q"} & {net.rpartition(".")[2] for net in nets}
    assert seu.shared_nets() == ["CLK", "D", "VDD", "VSS"]


def test_four_strikes_are_planned_for_each_net():
    plan = seu.planned(["x1.MID", "q1"])
    assert len(plan) == 8
    assert {(s.value, s.phase) for s in plan if s.net == "q1"} == {(0, "high"), (0, "low"), (1, "high"),
                                                                   (1, "low")}


def test_each_copy_keeps_its_net_names_in_the_schematic():
    text = tmrdet_cdl()
    top = seu.subckts(text)["wi_tmrdet_1"]
    calls = {words[0]: words for words in top[1:]}
    assert calls["x1"][-1] == "wi_detff_1" and calls["x1"][3] == "q1"
    assert calls["xv"][1:4] == ["q1", "q2", "q3"] and calls["xv"][-1] == "wi_maj3_1"
    paths = seu.probes(seu.net_list(), text)
    assert paths["x2.MID"] == "xdut.x2.mid" and paths["q3"] == "xdut.q3"


def test_a_flat_netlist_is_probed_by_the_copy_prefix():
    text = (CASES / "seu" / "flat_tmrdet.sp").read_text()
    assert seu.probes(["x1.MID", "q1"], text) == {"x1.MID": "xdut.x1_mid", "q1": "xdut.q1"}


@pytest.mark.parametrize("net", ["x1.NOPE", "q4", "x9.MID"])
def test_a_listed_net_missing_from_the_netlist_fails(net):
    with pytest.raises(seu.SeuError, match="not in the netlist"):
        seu.probes(["x1.MID", net], tmrdet_cdl())


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(seu.SeuError, match="no .subckt wi_tmrdet_1"):
        seu.probes(["q1"], ".subckt other a b\n.ends\n")


# the strike
def test_the_double_exponential_carries_the_strike_charge():
    peak = seu.peak_ma(seu.STRIKE_FC) * 1e-3
    rise, fall = seu.TAU_RISE_PS * 1e-12, seu.TAU_FALL_PS * 1e-12
    # the integral of peak * (exp(-t/fall) - exp(-t/rise)) by the trapezium rule over 20 fall times
    step = 0.01e-12
    total = sum(peak * (math.exp(-t * step / fall) - math.exp(-t * step / rise)) * step for t in range(100000))
    assert total * 1e15 == pytest.approx(seu.STRIKE_FC, rel=1e-3)


@pytest.mark.parametrize("sense,ends", [("down", "xdut.x1.mid 0"), ("up", "0 xdut.x1.mid")])
def test_the_source_takes_charge_off_or_puts_it_on(sense, ends):
    line = seu.source_line("i0", "xdut.x1.mid", sense, 500.0, 500.0)
    assert line.startswith(f"i0 {ends} exp(0 11.1111m 500.0000p 5p 500.0000p 50p)")


def test_a_strike_without_sense_fails():
    with pytest.raises(seu.SeuError, match="no sense"):
        seu.source_line("i0", "n", "", 0.0, 500.0)


@pytest.mark.parametrize("level,sense", [(0.601, "down"), (0.599, "up"), (1.2, "down"), (0.0, "up")])
def test_the_sense_disturbs_the_net(level, sense):
    assert seu.sense_of(level, VDD) == sense


@pytest.mark.parametrize("level", [None, float("nan")])
def test_a_net_without_a_level_fails(level):
    with pytest.raises(seu.SeuError, match="no level"):
        seu.sense_of(level, VDD)


# the schedule
def test_strikes_start_in_the_middle_of_their_phase_and_d_changes_once():
    strikes = seu.batches([seu.Strike("a", 1, "low"), seu.Strike("b", 0, "high"), seu.Strike("c", 0, "low")])[0]
    assert [s.value for s in strikes] == [0, 0, 1]
    times, stop, changes = seu.slots(strikes)
    settle, slot = seu.SETTLE_PERIODS * PERIOD, seu.SLOT_PERIODS * PERIOD
    assert times == [settle + PERIOD / 4, settle + slot + 3 * PERIOD / 4, 2 * settle + 2 * slot + 3 * PERIOD / 4]
    assert changes == [(0.0, 0), (settle + 2 * slot, 1)]
    assert stop == 2 * settle + 3 * slot


@pytest.mark.parametrize("moment,offset", [("fall@20", PERIOD / 2 - 20), ("rise@200", PERIOD - 200)])
def test_voter_strikes_start_before_the_edge(moment, offset):
    assert seu.offset_ps(moment) == offset


@pytest.mark.parametrize("moment", ["middle", "rise", "high@20", f"fall@{PERIOD / 2:g}", "rise@x"])
def test_an_unknown_or_impossible_moment_fails(moment):
    with pytest.raises(seu.SeuError):
        seu.offset_ps(moment)


# judgement
@pytest.mark.parametrize("value,least,greatest,flip", [
    (1, 0.601, 1.2, False), (1, 0.599, 1.2, True),
    (0, 0.0, 0.599, False), (0, 0.0, 0.601, True),
])
def test_q_flips_when_it_crosses_half_vdd(value, least, greatest, flip):
    assert seu.flipped(value, least, greatest, VDD) is flip


def window_deck(cross_ps):
    """A stand-in: Q held at 0 and rising through VDD/2 at cross_ps after the strike start at 1 ns."""
    start = 1000.0
    rise = 20.0
    at = start + cross_ps - rise / 2
    lines = ["* window stand-in", f"vq q 0 pwl(0 0 {at:.3f}p 0 {at + rise:.3f}p {VDD})", "rq q 0 1k",
             ".control", f"tran 1p {start + 3 * PERIOD:.0f}p 0 1p"]
    lines += seu.measure_lines(0, start, "q", "q")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("cross_ps,flip", [(2 * PERIOD - 2, True), (2 * PERIOD + 2, False)])
def test_a_flip_counts_only_within_two_periods(tmp_path, cross_ps, flip):
    deck = tmp_path / "window.sp"
    deck.write_text(window_deck(cross_ps))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0
    (least, greatest, _, _), = seu.strike_results(done.stdout, 1).values()
    assert seu.flipped(0, least, greatest, VDD) is flip


# results
def test_results_are_read_by_strike():
    log = "seu_strike 0 0.01 0.02 0.0 1.1\nseu_strike 2 1.19 1.2 1.1 1.2\n"
    assert seu.strike_results(log, 3) == {0: (0.01, 0.02, 0.0, 1.1), 2: (1.19, 1.2, 1.1, 1.2)}


@pytest.mark.parametrize("log,match", [
    ("seu_strike 0 0.01 nan 0 0\n", "unreadable"),
    ("seu_strike 0 0.01 0.02 0.0\n", "unreadable"),
    ("seu_strike 5 0.01 0.02 0.0 1.1\n", "unexpected"),
    ("seu_strike 0 0.01 0.02 0.0 1.1\nseu_strike 0 0.01 0.02 0.0 1.1\n", "unexpected"),
    ("Error: no such vector qn0\n", "ngspice reported"),
    ("meas qn1 failed!\n", "ngspice reported"),
])
def test_a_garbled_result_or_an_ngspice_error_fails(log, match):
    with pytest.raises(seu.SeuError, match=match):
        seu.strike_results(log, 3)


def test_a_missing_strike_is_left_out_and_counted_unstruck():
    assert seu.strike_results("seu_strike 1 0 0 0 0\n", 2) == {1: (0.0, 0.0, 0.0, 0.0)}


@pytest.mark.parametrize("log,match", [
    ("seu_level 0 0 1.2\n", "gave 1 levels of 2"),
    ("seu_level 0 0 x\nseu_level 0 1 0\n", "unreadable"),
    ("Error on line 3\n", "ngspice reported"),
])
def test_a_short_or_garbled_level_run_fails(log, match):
    with pytest.raises(seu.SeuError, match=match):
        seu.parse_levels(log, [(0, "high")], ["a", "b"])


def test_a_supply_that_is_no_number_fails(monkeypatch, tmp_path):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(seu.SeuError, match="no number"):
        seu.environment()


def test_not_run_by_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert seu.main([]) == 1
