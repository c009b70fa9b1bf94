import os
import re
import subprocess
import sys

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
    assert 0 <= found - step_ps <= SPAN / 2 ** 12
    assert len(calls) <= 12


@pytest.mark.parametrize("step_ps,short_passed,long_passed", [(120.0, True, True), (1200.0, False, False)],
                         ids=["below the band", "above the band"])
def test_threshold_outside_the_band_is_still_found(step_ps, short_passed, long_passed):
    calls = []

    def passes(width):
        calls.append(width)
        return width >= step_ps

    found = window.threshold(passes, window.SHORT_PS, window.LONG_PS, short_passed, long_passed)
    span = (window.SHORT_PS - window.FLOOR_PS) if short_passed else (window.CEILING_PS - window.LONG_PS)
    assert 0 <= found - step_ps <= span / 2 ** 12
    assert len(calls) <= 13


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
    bench.transients = 2 + 2 + 2 * (1 + 12)
    with pytest.raises(window.WindowError, match="more than 30"):
        bench.run("high", 400.0)
    assert not list(tmp_path.glob("*.sp"))


# hand comparison on the schematic at typ
def chain_deck(folder, netlist):
    half = VDD / 2
    dut = window.instance(window.subckt_ports(netlist, window.CELL))
    return "\n".join([
        "* wi_dlyflt_1 chain delay", f'.include "{folder / "header.spice"}"', f'.include "{netlist}"',
        ".option reltol=1e-4", f"vsupply vdd 0 {VDD:g}", "vground vss 0 0",
        f"va a 0 pwl(0 0 2n 0 2.02n {VDD:g} 5n {VDD:g} 5.02n 0)", "cy y 0 5f", dut,
        ".control", "set num_threads=1", "tran 1p 8n 0 2p",
        f"meas tran rising trig v(a) val={half:g} rise=1 targ v(xdut.ad) val={half:g} rise=1",
        f"meas tran falling trig v(a) val={half:g} fall=1 targ v(xdut.ad) val={half:g} fall=1",
        f"meas tran pulling trig v(xdut.ad) val={half:g} rise=1 targ v(xdut.yb) val={half:g} fall=1",
        f"meas tran pushing trig v(xdut.ad) val={half:g} fall=1 targ v(xdut.yb) val={half:g} rise=1",
        'echo "chain $&rising $&falling $&pulling $&pushing"', ".endc", ".end"]) + "\n"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """Thresholds from the bench run by hand, and the chain's own delays, in ps."""
    folder = tmp_path_factory.mktemp("window")
    code, _, error = run_wistick("build", "wi_dlyflt_1", "--schematic", "--out", folder / "build")
    assert code == 0, error
    netlist = folder / "build" / "netlist" / "wi_dlyflt_1.spice"

    done = subprocess.run([sys.executable, ROOT / "benches" / "window.py", "--netlist", netlist, "--corner", "tt",
                           "--vdd", str(VDD), "--temp", "25", "--dir", folder / "bench"],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    figures = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert int(figures["transients"]) <= 30

    (folder / "bench" / "chain.sp").write_text(chain_deck(folder / "bench", netlist))
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(kit.pdk_root()),
                       SPICE_USERINIT_DIR=str(folder / "bench"), OMP_NUM_THREADS="1")
    chain = subprocess.run(["ngspice", "-b", "chain.sp"], cwd=folder / "bench", capture_output=True, text=True,
                           env=environment)
    assert chain.returncode == 0 and not window.ERROR.search(chain.stdout), chain.stdout
    rising, falling, pulling, pushing = re.search(r"^chain (\S+) (\S+) (\S+) (\S+)$", chain.stdout, re.M).groups()
    return ({"high": float(figures["dlyflt1_threshold_high_ps"]), "low": float(figures["dlyflt1_threshold_low_ps"])},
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


@pytest.mark.slow
def test_the_slower_chain_edge_has_the_larger_threshold(typical):
    thresholds, delays, _ = typical
    slower = max(window.POLARITIES, key=delays.get)
    faster = min(window.POLARITIES, key=delays.get)
    assert delays[slower] > delays[faster]
    assert thresholds[slower] > thresholds[faster]
