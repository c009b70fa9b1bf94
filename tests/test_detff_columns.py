import importlib.util

import pytest

from conftest import CASES, ROOT

spec = importlib.util.spec_from_file_location("detff_columns", ROOT / "benches" / "detff_columns.py")
plan = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plan)

CDL = CASES / "columns"
# two inverters, the second a keeper-sized one, with m carried across a column of another net
ROWS = ("VDD A m | Y m VDD", "VSS A m | Y m VSS")


def test_two_inverters_match_their_netlist_and_find_the_keeper():
    wanted, keepers = plan.schematic_devices((CDL / "inverters.cdl").read_text())
    cols = plan.columns(*ROWS)
    assert plan.devices(cols) == wanted
    assert plan.keeper_columns(cols, keepers) == [4]


def test_a_missing_device_is_refused():
    schematic = plan.schematic_devices((CDL / "inverters.cdl").read_text())
    with pytest.raises(plan.PlanError, match="devices differ"):
        plan.report("short", "VDD A m", "VSS A m", schematic)


def test_garbled_or_empty_netlist_fails():
    with pytest.raises(plan.PlanError, match="garbled"):
        plan.schematic_devices((CDL / "garbled.cdl").read_text())
    with pytest.raises(plan.PlanError, match="no transistor"):
        plan.schematic_devices(".SUBCKT x A\n.ENDS\n")


@pytest.mark.parametrize("p_text,n_text,message", [
    ("VDD A m", "VSS A", "entries"),
    ("VDD A m | Y m VDD", "VSS A m Y Y m VSS", "both rows"),
    ("VDD A m B", "VSS A m B", "end with a diffusion"),
    ("VDD A | m", "VSS A | m", "follow a diffusion"),
])
def test_garbled_rows_fail(p_text, n_text, message):
    with pytest.raises(plan.PlanError, match=message):
        plan.columns(p_text, n_text)


def test_a_net_passes_every_column_between_its_ends_but_its_own():
    rows = plan.count(plan.columns("m A VDD B m", "VSS A VSS B VSS"))
    assert [passing for _, passing, _ in rows] == [[], ["m"], ["m"], ["m"], []]


def test_a_column_of_one_net_in_both_rows_leaves_fewer_lines():
    rows = plan.count(plan.columns("VDD A m | Y m VDD | Z B Z", "VSS A m | Y m VSS | Z B Z"))
    fits = {col[2]: fit for col, _, fit in rows if col[1] == "diff"}
    assert (fits["Y"], fits["Z"], fits["VDD"]) == (0, plan.LINES_SPLIT, plan.LINES)


def test_the_worst_column_is_the_one_most_short_in_either_order():
    short = ((0.0, "diff", "Y", "Y"), ["a", "b", "c", "d", "e"], 4)
    wide = ((0.5, "gate", "A", "A"), ["a", "b", "c", "d", "e", "f"], 6)
    assert plan.worst([short, wide]) is short
    assert plan.worst([wide, short]) is short


def test_clock_span_and_no_clock():
    cols = plan.columns("VDD CLK h A Y | Z CLK VDD", "VSS CLK f A Y | Z CLK VSS")
    assert plan.clock_span(cols) == pytest.approx(4 * plan.STEP + plan.BREAK)
    with pytest.raises(plan.PlanError):
        plan.clock_span(plan.columns(*ROWS))


def test_every_order_holds_the_schematics_devices(capsys):
    from wistick import lib
    schematic = plan.schematic_devices(lib.cell("wi_detff_1").cdl())
    assert sum(schematic[0].values()) == 46
    for name, (p_text, n_text) in plan.ORDERS.items():
        plan.report(name, p_text, n_text, schematic)
    assert "regions: CLK strap" in capsys.readouterr().out
