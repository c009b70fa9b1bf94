import re

import pytest

from conftest import ROOT, run_wistick
from wistick import lib

db = pytest.importorskip("klayout.db")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    out = tmp_path_factory.mktemp("build")
    results = {}
    for cell, drive in (("wi_maj3_1", None), ("wi_maj3_1", 2)):
        args = ["build", cell, "--out", out] + (["--drive", drive] if drive else [])
        code, text, err = run_wistick(*args)
        assert code == 0, text + err
        results[drive or 1] = out
    return out


@pytest.mark.parametrize("name,width", [("wi_maj3_1", 4.32), ("wi_maj3_2", 4.80)])
def test_both_drives_write_a_gds_on_the_template(built, name, width):
    layout = db.Layout()
    layout.read(str(built / "gds" / f"{name}.gds"))
    top = layout.cell(name)
    assert top is not None
    boundary = db.Region(top.begin_shapes_rec(layout.layer(189, 4))).bbox()
    assert (boundary.width() / 1000, boundary.height() / 1000) == (width, 3.78)
    assert round(boundary.width()) % 480 == 0


def test_drive_two_doubles_the_output_fingers(built):
    cdl = (built / "views" / "cdl" / "wi_maj3_2.cdl").read_text()
    assert re.search(r"^MN_ny Y nY VSS VSS sg13_lv_nmos m=1 w=1\.480u l=130\.00n ng=2$", cdl, re.M)
    assert re.search(r"^MP_py Y nY VDD VDD sg13_lv_pmos m=1 w=2\.240u l=130\.00n ng=2$", cdl, re.M)
    assert len(re.findall(r"^M", cdl, re.M)) == 12


def test_lef_covers_every_metal_shape(built):
    lef = (built / "views" / "lef" / "wi_maj3_1.lef").read_text()
    assert "SIZE 4.320 BY 3.780 ;" in lef and "SITE CoreSite ;" in lef
    for pin in ("A", "B", "C", "Y", "VDD", "VSS"):
        assert f"  PIN {pin}\n" in lef
    assert "Metal2" not in lef
    layout = db.Layout()
    layout.read(str(built / "gds" / "wi_maj3_1.gds"))
    top = layout.cell("wi_maj3_1")
    drawn = db.Region(top.begin_shapes_rec(layout.layer(8, 0))).merged()
    abstract = db.Region()
    for x0, y0, x1, y1 in re.findall(r"RECT ([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+) ;", lef.split("LAYER Metal2")[0]):
        abstract.insert(db.Box(*(round(float(v) * 1000) for v in (x0, y0, x1, y1))))
    assert (drawn - abstract).is_empty()


def test_api_gives_netlist_layout_and_lef():
    cell = lib.cell("wi_maj3_1")
    assert ".SUBCKT wi_maj3_1" in cell.netlist()
    assert cell.layout().cell("wi_maj3_1") is not None
    assert cell.lef().startswith("MACRO wi_maj3_1")


def test_unknown_cell_lists_the_known():
    with pytest.raises(KeyError, match="wi_maj3_1"):
        lib.cell("wi_nocell_1")
    code, out, _ = run_wistick("build", "wi_nocell_1", "--out", ROOT / "build" / "unused")
    assert code == 2 and "known cells: wi_detff_1, wi_detff_2, wi_dlyflt_1, wi_maj3_1, wi_maj3_2" in out


def test_a_cell_not_drawn_yet_builds_its_schematic_alone(tmp_path):
    code, out, err = run_wistick("build", "wi_detff_1", "--schematic", "--out", tmp_path)
    assert code == 0, out + err
    cdl = (tmp_path / "views" / "cdl" / "wi_detff_1.cdl").read_text()
    assert cdl.startswith(".SUBCKT wi_detff_1 CLK D Q VDD VSS")
    assert (tmp_path / "netlist" / "wi_detff_1.spice").is_file()
    assert not (tmp_path / "gds").exists() and not (tmp_path / "views" / "lef").exists()


def test_a_cell_not_drawn_yet_has_no_layout_to_build(tmp_path):
    code, out, _ = run_wistick("build", "wi_tmrdet_1", "--out", tmp_path)
    assert code == 1 and "no stick diagram yet" in out
