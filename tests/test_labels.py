import re

import pytest

from conftest import ROOT
from wistick import kit, lib

db = pytest.importorskip("klayout.db")

PORTS = ["A", "B", "C", "Y", "VDD", "VSS"]


def labels(layout, name):
    top = layout.cell(name)
    layer = layout.layer(*kit.layer("Metal1.text"))
    return sorted(s.text.string for s in top.shapes(layer).each() if s.is_text())


def test_every_net_with_metal_is_labelled_in_the_top_cell():
    assert labels(lib.cell("wi_maj3_1").layout(), "wi_maj3_1") == sorted(PORTS + ["n2", "nY", "p2"])


def test_inner_labels_stay_out_of_the_lef_pins():
    text = lib.cell("wi_maj3_1").lef()
    assert re.findall(r"^  PIN (\S+)$", text, re.M) == PORTS
    assert "nY" not in text


def test_extracted_ports_are_the_schematics():
    extracted = ROOT / "build" / "extracted" / "wi_maj3_1.spice"
    assert extracted.is_file(), "run make pex first"
    line = re.search(r"^\.subckt wi_maj3_1 (.*)$", extracted.read_text(), re.M | re.I)
    assert line and line.group(1).split() == PORTS
