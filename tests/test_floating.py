import pytest

from conftest import CASES
from wistick import floating, lib, schematic

FLOAT = CASES / "floating"


def findings(name, cell, inputs):
    circuit = floating.read(FLOAT / name, cell)
    return floating.check(circuit, inputs)


def test_inverters_pass():
    found, states = findings("inverters.spice", "buf2", ["A"])
    assert found == [] and states >= 2


def test_inner_stack_node_is_exempt():
    found, _ = findings("nand_stack.spice", "nand2", ["A", "B"])
    assert found == []


def test_planted_floating_net_is_found():
    found, _ = findings("dynamic_latch.spice", "dlatch", ["CLK", "D"])
    assert [f.net for f in found] == ["s"]
    assert found[0].inputs["CLK"] == 0


def test_weak_keeper_holds_the_net():
    found, _ = findings("static_latch.spice", "dlatch", ["CLK", "D"])
    assert found == []


def test_strong_writer_beats_a_weak_keeper():
    circuit = floating.read(FLOAT / "static_latch.spice", "dlatch")
    values, _ = floating.settle(circuit, {"VDD": 1, "VSS": 0, "CLK": 1, "D": 0}, {"s": 0, "Q": 1})
    assert values["s"] == 1 and values["Q"] == 0


@pytest.mark.parametrize("name", ["garbled_short.spice", "garbled_resistor.spice", "garbled_width.spice",
                                  "nokit_model.spice"])
def test_garbled_netlists_fail(name):
    with pytest.raises(floating.NetlistError):
        floating.read(FLOAT / name, "bad")


def test_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(floating.NetlistError):
        floating.read(tmp_path / "none.spice", "x")
    with pytest.raises(floating.NetlistError, match="no .subckt"):
        floating.read(FLOAT / "inverters.spice", "other")


def test_unknown_input_fails():
    circuit = floating.read(FLOAT / "inverters.spice", "buf2")
    with pytest.raises(floating.NetlistError):
        floating.check(circuit, ["B"])


def test_library_voter_has_no_floating_net():
    circuit = floating.parse(lib.cell("wi_maj3_1").cdl(), "wi_maj3_1")
    found, _ = floating.check(circuit, ["A", "B", "C"])
    assert found == []


def test_library_flip_flop_has_no_floating_net():
    found, states = lib.cell("wi_detff_1").floating()
    assert found == [] and states >= 8


def test_flip_flop_without_keepers_floats_in_both_halves():
    module = lib.load_module("cells/wi_detff.py")
    bare = module.wi_detff(1, keepers=False)
    circuit = floating.parse(schematic.cdl(bare, module.DIRECTIONS), bare.name)
    found, _ = floating.check(circuit, ["CLK", "D"])
    assert {f.net for f in found} == {"X", "MID", "Y", "Xn", "MIDn", "Yn"}
