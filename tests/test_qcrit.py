"""The critical-charge search on stand-in results: the bracket, the least pick, pruning and the failures. Its
figure on the cell is signoff's (the qcrit row)."""
import pytest
from wistick.lib import load_module

qcrit = load_module("benches/qcrit.py")


class StandIn:
    """Flips Q in a case when the charge reaches that case's threshold (None: never)."""

    def __init__(self, thresholds):
        self.thresholds = thresholds
        self.strikes = 0

    def flips(self, tried, paths):
        self.strikes += len(tried)
        found = []
        for case, charge in tried:
            threshold = self.thresholds[case.net]
            found.append(threshold is not None and charge >= threshold)
        return found


def search(thresholds, prune=True):
    cases = [qcrit.Case(net, 0, "high") for net in thresholds]
    bench = StandIn(thresholds)
    return qcrit.search(bench, cases, {}, prune), cases, bench


@pytest.mark.parametrize("threshold", [1.5, 37.0, 999.0])
def test_the_bisection_finds_a_threshold_within_its_resolution(threshold):
    found, _, _ = search({"a": threshold})
    # ten halvings of the log range 1 fC to 1000 fC: a factor of 1000 ** (1 / 1024)
    assert threshold <= found.high <= threshold * 1000 ** (1 / 1024)


def test_a_flip_at_the_highest_charge_only_is_bracketed():
    found, _, _ = search({"a": 1000.0})
    assert found.high == pytest.approx(1000.0) and found.low > 990


def test_a_flip_at_the_lowest_charge_fails():
    with pytest.raises(qcrit.SeuError, match="1 fC on a .* flips Q"):
        search({"a": 1.0, "b": 50.0})


def test_no_flip_at_the_highest_charge_fails():
    with pytest.raises(qcrit.SeuError, match="no net flips Q at 1000 fC"):
        search({"a": None, "b": None})


def test_a_case_that_never_flips_is_recorded_above_the_range():
    found, cases, _ = search({"a": None, "b": 200.0})
    assert found.net == "b"
    assert next(c for c in cases if c.net == "a").high is None


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_the_least_is_picked_from_unequal_nets_in_either_order(order):
    values = {"a": 20.0, "b": 300.0}
    found, _, _ = search({net: values[net] for net in order})
    assert found.net == "a"


def test_pruning_drops_cases_that_cannot_give_less_and_finds_the_same_least():
    thresholds = {"a": 20.0, "b": 300.0, "c": 600.0, "d": None}
    pruned, _, cheap = search(thresholds)
    full, _, dear = search(thresholds, prune=False)
    assert pruned.net == full.net == "a" and pruned.high == full.high
    assert cheap.strikes < dear.strikes


def test_a_result_against_the_bracket_fails():
    case = qcrit.Case("a", 0, "high")
    qcrit.record(case, 100.0, True)
    with pytest.raises(qcrit.SeuError, match="did not flip Q"):
        qcrit.record(case, 200.0, False)


class Queue:
    """A queue whose ngspice logs are given, for the bench's result reading."""

    def __init__(self, logs):
        self.logs = logs

    def run(self, jobs):
        for job, log in zip(jobs, self.logs):
            job.log = log
        return jobs


def bench(tmp_path, logs):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt wi_detff_1 CLK D Q VDD VSS\nC0 MID VSS 1f\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    return qcrit.Bench(netlist, header, 1.2, tmp_path, Queue(logs))


def test_a_strike_without_a_result_fails(tmp_path):
    case = qcrit.Case("MID", 0, "high", "down")
    with pytest.raises(qcrit.SeuError, match="round 1: 1 strikes gave no result"):
        bench(tmp_path, ["seu_strike 0 0 0 0 0\n"]).flips([(case, 1.0), (case, 1000.0)], {"MID": "xdut.mid"})


def test_a_garbled_result_fails(tmp_path):
    case = qcrit.Case("MID", 0, "high", "down")
    with pytest.raises(qcrit.SeuError, match="unreadable"):
        bench(tmp_path, ["seu_strike 0 0 0 0\n"]).flips([(case, 1.0)], {"MID": "xdut.mid"})


def test_results_come_back_in_the_order_tried(tmp_path):
    case = qcrit.Case("MID", 0, "high", "down")
    log = "seu_strike 0 0 0.01 0 0.01\nseu_strike 1 0 1.1 0 1.1\n"
    assert bench(tmp_path, [log]).flips([(case, 1.0), (case, 1000.0)], {"MID": "xdut.mid"}) == [False, True]
