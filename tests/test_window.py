import os
import re
import subprocess
import threading
from types import SimpleNamespace

import pytest
from conftest import CASES, ROOT, run_wistick
from wistick import kit
from wistick.lib import load_module

window = load_module("benches/window.py")

VDD = 1.2
SPAN = window.LONG_PS - window.SHORT_PS


# the judgement's bounds sit 0.12 V from each rail
@pytest.mark.parametrize("polarity,lowest,highest,verdict", [
    ("high", 0.0, 0.119, "blocked"), ("high", 0.0, 0.121, "neither"),
    ("high", -0.119, 0.0, "blocked"), ("high", -0.121, 0.0, "neither"),
    ("high", 0.0, 1.079, "neither"), ("high", 0.0, 1.081, "passed"),
    ("low", 1.081, 1.2, "blocked"), ("low", 1.079, 1.2, "neither"),
    ("low", 1.2, 1.319, "blocked"), ("low", 1.2, 1.321, "neither"),
    ("low", 0.121, 1.2, "neither"), ("low", 0.119, 1.2, "passed"),
])
def test_judgement_at_the_rail_bounds(polarity, lowest, highest, verdict):
    assert window.judge(polarity, lowest, highest, VDD) == verdict


@pytest.mark.parametrize("high,low", [(423.6, 432.1), (432.1, 423.6)])
def test_the_smaller_threshold_is_taken_in_either_order(high, low):
    assert window.smaller(high, low) == 423.6


@pytest.mark.parametrize("step_ps", [238.0, 411.3, 486.25, 734.9])
def test_bisection_finds_a_step_within_its_resolution(step_ps):
    calls = []

    def passes(width):
        calls.append(width)
        return width >= step_ps

    found = window.threshold(passes, window.SHORT_PS, window.LONG_PS, False, True)
    assert 0 <= found - step_ps <= SPAN / 2 ** window.STEPS
    assert len(calls) <= window.STEPS


@pytest.mark.parametrize("step_ps,short_passed,long_passed", [(120.0, True, True), (1200.0, False, False)],
                         ids=["below the band", "above the band"])
def test_threshold_outside_the_band_is_still_found(step_ps, short_passed, long_passed):
    calls = []

    def passes(width):
        calls.append(width)
        return width >= step_ps

    found = window.threshold(passes, window.SHORT_PS, window.LONG_PS, short_passed, long_passed)
    span = (window.SHORT_PS - window.FLOOR_PS) if short_passed else (window.CEILING_PS - window.LONG_PS)
    assert 0 <= found - step_ps <= span / 2 ** window.STEPS
    assert len(calls) <= window.STEPS + 1


@pytest.mark.parametrize("short_passed,long_passed,end", [(True, True, 40.0), (False, False, 2000.0)],
                         ids=["floor passes", "ceiling blocked"])
def test_bisection_without_a_bracket_fails(short_passed, long_passed, end):
    calls = []

    def passes(width):
        calls.append(width)
        return short_passed

    with pytest.raises(window.WindowError, match="does not bracket"):
        window.threshold(passes, window.SHORT_PS, window.LONG_PS, short_passed, long_passed)
    assert calls == [end]


def test_a_good_log_is_read():
    found = window.extremes((CASES / "window" / "passed.out").read_text())
    assert (found.lowest, found.highest) == (-0.0318511, 1.24541)


@pytest.mark.parametrize("case,reason", [
    ("missing", "printed 0 'window_y' lines"),
    ("garbled", "unreadable result line"),
    ("error", "ngspice reported: Error on line 8"),
    ("measure_failed", "ngspice reported: Error: measure"),
])
def test_a_bad_log_fails(case, reason):
    with pytest.raises(window.WindowError, match=re.escape(reason)):
        window.extremes((CASES / "window" / f"{case}.out").read_text())


def test_no_transient_past_the_count(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt wi_dlyflt_1 A Y VDD VSS\n.ends\n")
    bench = window.Bench(netlist, tmp_path / "header.spice", VDD, tmp_path, dict(os.environ))
    bench.transients = window.MOST_TRANSIENTS
    with pytest.raises(window.WindowError, match=f"more than {window.MOST_TRANSIENTS}"):
        bench.run("ideal", "high", 400.0)
    assert not list(tmp_path.glob("*.sp"))


@pytest.mark.parametrize("first,second", [(412.5, 431.0), (431.0, 412.5)])
def test_the_greater_threshold_is_taken_in_either_order(first, second):
    assert window.greater(first, second) == 431.0


# waveforms at A: straight ramps whose crossings are known exactly
def trapezoid(polarity, lead_ps, top_ps, trail_ps, start_ps=2000.0, step_ps=1.0, stop_ps=4000.0, peak=1.0):
    """A pulse from its rest rail to peak times the other rail, as (times in s, values in V)."""
    rest, other = (0.0, VDD) if polarity == "high" else (VDD, 0.0)
    top = rest + peak * (other - rest)
    corners = [(0.0, rest), (start_ps, rest), (start_ps + lead_ps, top), (start_ps + lead_ps + top_ps, top),
               (start_ps + lead_ps + top_ps + trail_ps, rest), (stop_ps, rest)]
    times, values = [], []
    time = 0.0
    while time <= stop_ps:
        for (t0, v0), (t1, v1) in zip(corners, corners[1:]):
            if t0 <= time <= t1:
                values.append(v0 + (v1 - v0) * (time - t0) / (t1 - t0))
                break
        times.append(time * 1e-12)
        time += step_ps
    return times, values


@pytest.mark.parametrize("polarity", window.POLARITIES)
def test_a_straight_pulse_is_read_at_half_and_at_20_and_80_percent(polarity):
    times, values = trapezoid(polarity, 200.0, 400.0, 100.0)
    pulse = window.pulse_at_a(times, values, polarity, 2e-9, VDD)
    # the leading edge is 200 ps from rail to rail and the trailing one 100 ps
    assert pulse.width == pytest.approx(100.0 + 400.0 + 50.0, abs=1e-6)
    lead, trail = 0.6 * 200.0, 0.6 * 100.0
    assert (pulse.rise, pulse.fall) == pytest.approx((lead, trail) if polarity == "high" else (trail, lead),
                                                     abs=1e-6)


def test_a_pulse_that_stops_short_of_80_percent_has_no_edge_time():
    times, values = trapezoid("high", 200.0, 0.0, 200.0, peak=0.79)
    pulse = window.pulse_at_a(times, values, "high", 2e-9, VDD)
    assert pulse.width > 0 and pulse.rise is None and pulse.fall is None


@pytest.mark.parametrize("peak,crossed", [(0.49, False), (0.51, True)])
def test_a_pulse_counts_from_the_half_crossing(peak, crossed):
    times, values = trapezoid("low", 100.0, 0.0, 100.0, peak=peak)
    assert (window.pulse_at_a(times, values, "low", 2e-9, VDD).width > 0) is crossed


def test_a_pulse_that_never_returns_fails():
    times, values = trapezoid("high", 100.0, 5000.0, 100.0, stop_ps=3000.0)
    with pytest.raises(window.WindowError, match="never returns"):
        window.pulse_at_a(times, values, "high", 2e-9, VDD)


def test_a_crossing_before_the_pulse_starts_is_not_counted():
    times, values = trapezoid("high", 100.0, 200.0, 100.0, start_ps=500.0)
    assert window.pulse_at_a(times, values, "high", 2e-9, VDD).width == 0.0


def test_a_wrdata_file_is_read():
    times, values = window.waveform(CASES / "window" / "wave_good.a")
    assert times == [0.0, 1e-12, 2e-12] and values == [0.0, 0.6, 1.2]


@pytest.mark.parametrize("case,reason", [
    ("wave_garbled.a", "line 2: unreadable waveform row"),
    ("wave_still.a", "time does not increase"),
    ("wave_missing.a", "no waveform of A"),
])
def test_a_bad_waveform_fails(case, reason):
    with pytest.raises(window.WindowError, match=reason):
        window.waveform(CASES / "window" / case)


# the source width found for a wanted width at A
class Mapping:
    """A stand-in run: the pulse at A is mapped from the source width, and every source is kept."""

    def __init__(self, mapping):
        self.mapping, self.sources = mapping, []

    def __call__(self, source):
        self.sources.append(source)
        return window.Run("blocked", window.Pulse(self.mapping(source), None, None))


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("shift", [0.0, 31.7, -12.2])
def test_a_shifted_source_is_found(side, shift):
    run = Mapping(lambda source: source + shift)
    source, result = window.fitted(run, 500.0, side)
    assert 0 <= side * (result.pulse.width - 500.0) <= window.WIDTH_TOLERANCE_PS
    assert len(run.sources) <= 2


def test_a_source_that_narrows_faster_than_it_shrinks_is_found():
    run = Mapping(lambda source: 237.5 + 1.45 * (source - 320.0) - 0.004 * (source - 320.0) ** 2)
    _, result = window.fitted(run, 237.5, +1, offset=-60.0)
    assert 237.5 <= result.pulse.width <= 237.5 + window.WIDTH_TOLERANCE_PS


# the width at A is one-sided: a short pulse never narrower and a long one never wider than its bound
@pytest.mark.parametrize("side,width,accepted", [
    (+1, 237.49, False), (+1, 237.5, True), (+1, 238.5, True), (+1, 238.51, False),
    (-1, 735.01, False), (-1, 735.0, True), (-1, 734.0, True), (-1, 733.99, False),
])
def test_the_width_at_a_is_held_on_one_side_of_its_bound(side, width, accepted):
    wanted = 237.5 if side > 0 else 735.0
    run = Mapping(lambda source: width)
    if accepted:
        assert window.fitted(run, wanted, side, corrections=0)[1].pulse.width == width
    else:
        with pytest.raises(window.WindowError, match="after 0 corrections"):
            window.fitted(run, wanted, side, corrections=0)


def test_a_width_that_cannot_be_reached_fails_after_the_corrections():
    run = Mapping(lambda source: 200.0)
    with pytest.raises(window.WindowError, match=f"after {window.CORRECTIONS} corrections"):
        window.fitted(run, 237.5, +1)
    assert len(run.sources) == 1 + window.CORRECTIONS


# the figures over every drive
class StandIn:
    """A bench whose cell passes every pulse at least threshold ps wide at A, for each drive and polarity, whose
    drives widen the pulse at A by a fixed shift, and whose rising edge at A takes 20 ps and 4 ps for each fF of
    wire."""

    workers = 2

    def __init__(self, thresholds, shifts):
        self.thresholds, self.shifts, self.transients = thresholds, shifts, 0
        self.lock = threading.Lock()
        self.loads = {drive: wire for drive, wire in window.DRIVES.items() if wire != window.MAX}

    def run(self, drive, polarity, source, wire_ff=None):
        self.transients += 1
        wire = self.loads[drive] if wire_ff is None else wire_ff
        width = source + self.shifts[drive]
        verdict = "passed" if width >= self.thresholds[(drive, polarity)] else "blocked"
        return window.Run(verdict, window.Pulse(width, 20.0 + 4.0 * (wire or 0.0), 30.0))


def stand_in(thresholds):
    return StandIn({(drive, polarity): thresholds[drive][index] for drive in window.DRIVES
                    for index, polarity in enumerate(window.POLARITIES)},
                   {drive: 7.5 * index for index, drive in enumerate(window.DRIVES)})


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_the_least_and_greatest_thresholds_over_every_drive(order):
    values = [(400.0 + 20 * index, 410.0 + 20 * index) for index in range(len(window.DRIVES))][::order]
    thresholds = dict(zip(window.DRIVES, values))
    figures = {}
    window.measure(stand_in(thresholds), figures)
    flat = [value for pair in values for value in pair]
    resolution = SPAN / 2 ** window.STEPS + 0.01
    assert figures["dlyflt1_threshold_ps"] == pytest.approx(min(flat), abs=resolution)
    assert figures["dlyflt1_threshold_greatest_ps"] == pytest.approx(max(flat), abs=resolution)
    assert figures["dlyflt1_blocked_237ps"] == 1 and figures["dlyflt1_passed_735ps"] == 1
    for drive in window.DRIVES:
        assert f"dlyflt1_threshold_high{window.suffix(drive)}_ps" in figures
    assert figures["dlyflt1_a_rise_buf1_30f_ps"] == 140.0
    # the wire of buf1_max gives a rising edge of the max_transition, at most 2 % slower
    slew = window.max_transition_ps()
    assert slew <= figures["dlyflt1_a_rise_buf1_max_ps"] <= slew * 1.02
    assert figures["dlyflt1_wire_buf1_max_ff"] == pytest.approx((figures["dlyflt1_a_rise_buf1_max_ps"] - 20) / 4)


@pytest.mark.parametrize("last", [True, False], ids=["last drive", "first drive"])
def test_one_drive_that_passes_past_735_ps_clears_the_passed_figure(last):
    drives = list(window.DRIVES)
    slow = drives[-1] if last else drives[0]
    thresholds = {drive: (800.0, 410.0) if drive == slow else (410.0, 410.0) for drive in drives}
    figures = {}
    window.measure(stand_in(thresholds), figures)
    assert figures["dlyflt1_passed_735ps"] == 0
    assert figures["dlyflt1_threshold_greatest_ps"] >= 800.0


# hand comparison on the schematic at typ
def chain_deck(folder, netlist):
    half = VDD / 2
    dut = window.instance(window.subckt_ports(netlist, window.CELL))
    return "\n".join([
        "* wi_dlyflt_1 chain delay", f'.include "{folder / "header.spice"}"', f'.include "{netlist}"',
        ".option reltol=1e-4", f"vsupply vdd 0 {VDD:g}", "vground vss 0 0",
        f"va a 0 pwl(0 0 2n 0 2.02n {VDD:g} 5n {VDD:g} 5.02n 0)", "cy y 0 5f", dut,
        ".control", "set num_threads=1", "tran 1p 8n 0 2p",
        f"meas tran rising trig v(xdut.as) val={half:g} rise=1 targ v(xdut.ad) val={half:g} rise=1",
        f"meas tran falling trig v(xdut.as) val={half:g} fall=1 targ v(xdut.ad) val={half:g} fall=1",
        f"meas tran pulling trig v(xdut.ad) val={half:g} rise=1 targ v(xdut.yb) val={half:g} fall=1",
        f"meas tran pushing trig v(xdut.ad) val={half:g} fall=1 targ v(xdut.yb) val={half:g} rise=1",
        'echo "chain $&rising $&falling $&pulling $&pushing"', ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Thresholds of the bench from the ideal source, and the chain's own delays, in ps."""
    folder = tmp_path_factory.mktemp("window")
    code, _, error = run_wistick("build", "wi_dlyflt_1", "--schematic", "--out", folder / "build")
    assert code == 0, error
    netlist = folder / "build" / "netlist" / "wi_dlyflt_1.spice"

    bench = window.by_hand(SimpleNamespace(netlist=netlist, corner="tt", vdd=VDD, temp=25, dir=folder / "bench"))
    found = {polarity: window.search(bench, "ideal", polarity) for polarity in window.POLARITIES}
    assert bench.transients <= len(window.POLARITIES) * window.TRANSIENTS_PER_POLARITY

    (folder / "bench" / "chain.sp").write_text(chain_deck(folder / "bench", netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()),
                       SPICE_USERINIT_DIR=str(folder / "bench"), OMP_NUM_THREADS="1")
    chain = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder / "bench", capture_output=True, text=True,
                           env=environment)
    assert chain.returncode == 0 and not window.ERROR.search(chain.stdout), chain.stdout
    rising, falling, pulling, pushing = re.search(r"^chain (\S+) (\S+) (\S+) (\S+)$", chain.stdout, re.M).groups()
    return ({polarity: found[polarity][2] for polarity in window.POLARITIES},
            {"high": float(rising) * 1e12, "low": float(falling) * 1e12},
            {"high": float(pulling) * 1e12, "low": float(pushing) * 1e12})


# a listed miss: the threshold also holds the C-element's switching time, about 100 ps on the schematic at typ
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="the threshold is the chain delay plus the C-element's switching time")
@pytest.mark.parametrize("polarity", window.POLARITIES)
def test_threshold_is_within_20_percent_of_the_chain_delay(typical, polarity):
    thresholds, delays, _ = typical
    assert thresholds[polarity] == pytest.approx(delays[polarity], rel=0.20)


@pytest.mark.slow
@pytest.mark.parametrize("polarity", window.POLARITIES)
def test_threshold_is_the_chain_and_c_element_delay_within_20_percent(typical, polarity):
    thresholds, delays, responses = typical
    assert thresholds[polarity] == pytest.approx(delays[polarity] + responses[polarity], rel=0.20)


# a listed miss: the sharpener narrows high pulses and widens low ones by a few picoseconds, which reverses the
# order on the schematic at typ
@pytest.mark.slow
@pytest.mark.xfail(strict=True, reason="the sharpener's skew evens out the two polarities' thresholds")
def test_the_slower_chain_edge_has_the_larger_threshold(typical):
    thresholds, delays, _ = typical
    slower = max(window.POLARITIES, key=delays.get)
    faster = min(window.POLARITIES, key=delays.get)
    assert delays[slower] > delays[faster]
    assert thresholds[slower] > thresholds[faster]


# the slower edge and the wire that gives it
@pytest.mark.parametrize("rise,fall", [(212.5, 170.0), (170.0, 212.5)])
def test_the_slower_edge_is_taken_in_either_order(rise, fall):
    assert window.slower(window.Pulse(600.0, rise, fall)) == 212.5


@pytest.mark.parametrize("rise,fall", [(None, 170.0), (212.5, None)])
def test_an_edge_that_stops_short_has_no_slower_edge(rise, fall):
    with pytest.raises(window.WindowError, match="stops short"):
        window.slower(window.Pulse(600.0, rise, fall))


class Edges:
    """A stand-in long pulse whose slower edge is slew(wire), and every wire kept."""

    def __init__(self, slew):
        self.slew, self.loads = slew, []

    def __call__(self, wire):
        self.loads.append(wire)
        return window.Pulse(735.0, self.slew(wire), 0.8 * self.slew(wire))


@pytest.mark.parametrize("slew", [lambda wire: 28.0 + 4.06 * wire, lambda wire: 15.0 + 3.5 * wire + 0.01 * wire ** 2],
                         ids=["straight", "bent"])
def test_the_wire_for_the_slowest_edge_is_found(slew):
    run = Edges(slew)
    load, found = window.edge_load(run, 300.0)
    assert 300.0 <= found <= 306.0 and found == slew(load)
    assert len(run.loads) <= window.LOAD_TRANSIENTS


# one step off the line: the edge there is held to 300 ps up to 2 % slower, and nothing past either end
@pytest.mark.parametrize("there,accepted", [(299.99, False), (300.0, True), (306.0, True), (306.01, False)])
def test_the_slowest_edge_is_held_to_its_band(there, accepted):
    run = Edges(lambda wire: 28.0 + 4.0 * wire if wire in window.FIRST_LOADS_FF else there)
    if accepted:
        assert window.edge_load(run, 300.0, corrections=0)[1] == there
    else:
        with pytest.raises(window.WindowError, match="no wire found"):
            window.edge_load(run, 300.0, corrections=0)


@pytest.mark.parametrize("slew,reason", [(lambda wire: 120.0, "alike"), (lambda wire: 400.0 + wire, "would need")],
                         ids=["flat", "past the least wire"])
def test_a_wire_that_cannot_give_the_edge_fails(slew, reason):
    with pytest.raises(window.WindowError, match=reason):
        window.edge_load(Edges(slew), 300.0)


def test_a_cell_without_a_max_transition_on_a_fails(monkeypatch):
    monkeypatch.setattr(window.lib, "cell", lambda name: SimpleNamespace(source=SimpleNamespace()))
    with pytest.raises(window.WindowError, match="sets no max_transition on A"):
        window.max_transition_ps()


def test_the_slowest_edge_is_the_max_transition_of_the_cell():
    assert window.max_transition_ps() == pytest.approx(
        1000 * load_module("cells/wi_dlyflt.py").MAX_TRANSITION_NS["A"])


# a second reading of the pulse at A: ngspice's own measures of the same run through the kit buffer
@pytest.mark.slow
@pytest.mark.parametrize("polarity", window.POLARITIES)
def test_the_pulse_at_a_agrees_with_ngspice_measures(tmp_path, polarity):
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt wi_dlyflt_1 A Y VDD VSS\nca A VSS 2f\nry Y VSS 1k\n.ends\n")
    bench = window.by_hand(SimpleNamespace(netlist=netlist, corner="tt", vdd=VDD, temp=25, dir=tmp_path))
    ports = window.subckt_ports(netlist, window.CELL)
    driver = window.subckt_ports(window.kit_cells(), window.KIT_DRIVER)
    deck = window.pulse_deck(polarity, 500.0, VDD, tmp_path / "header.spice", netlist, ports, 30.0, driver)
    lead, trail = ("rise", "fall") if polarity == "high" else ("fall", "rise")
    low, half, high = 0.2 * VDD, 0.5 * VDD, 0.8 * VDD
    measures = [f"meas tran width trig v(a) val={half:g} {lead}=1 targ v(a) val={half:g} {trail}=1",
                f"meas tran rising trig v(a) val={low:g} rise=1 targ v(a) val={high:g} rise=1",
                f"meas tran falling trig v(a) val={high:g} fall=1 targ v(a) val={low:g} fall=1",
                'echo "second $&width $&rising $&falling"']
    (tmp_path / "pulse.sp").write_text(deck.replace(".endc", "\n".join(measures) + "\n.endc"))
    done = subprocess.run(["ngspice", "-b", "pulse.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=bench.environment)
    assert done.returncode == 0 and not window.ERROR.search(done.stdout), done.stdout
    width, rising, falling = (float(value) * 1e12 for value in
                              re.search(r"^second (\S+) (\S+) (\S+)$", done.stdout, re.M).groups())

    times, values = window.waveform(tmp_path / "a.txt")
    pulse = window.pulse_at_a(times, values, polarity, window.SETTLE_NS * 1e-9, VDD)
    assert pulse.width == pytest.approx(width, abs=0.1)
    assert (pulse.rise, pulse.fall) == pytest.approx((rising, falling), abs=0.1)
    # the kit buffer's rising edge into 30 fF is the slower one
    assert 100.0 < falling < rising < 200.0


@pytest.mark.parametrize("corner", ["typ_1p20V_25C", "slow_1p08V_125C"])
def test_the_shipped_liberty_sets_the_bench_max_transition_on_a(corner):
    text = (ROOT / "lib" / f"wistick_{corner}.lib").read_text()
    cell = text[text.index("cell (wi_dlyflt_1)"):]
    found = re.search(r"pin \(A\) \{[^}]*?max_transition : ([\d.]+);", cell)
    assert found and float(found.group(1)) * 1000 == pytest.approx(window.max_transition_ps())
