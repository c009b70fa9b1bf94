import os
import shutil
import subprocess

import pytest

from conftest import ROOT
from wistick import pcells

db = pcells.db


def test_demo_runs_in_klayout(tmp_path):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"),
               WISTICK_ROOT=str(ROOT), WISTICK_DEMO_GDS=str(tmp_path / "demo.gds"), HOME=str(tmp_path))
    done = subprocess.run([klayout, "-zz", "-r", str(ROOT / "scripts" / "pcell_demo.py")], env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    out = done.stdout
    assert "wi_mosrow nmos nf=3 w=0.74: 1.830 x 1.100 um, 8 contacts" in out
    assert "wi_mosrow pmos nf=2 w=1.12u: 1.680 x 1.720 um, 9 contacts" in out
    assert "technology sg13g2, library wistick" in out
    for name in ("parameter w:", "parameter type:", "parameter nf:", "parameter l:"):
        assert f"refused: {name}" in out
    assert out.count("drawn shapes: 0") == 4
    assert (tmp_path / "demo.gds").stat().st_size > 0


@pytest.mark.parametrize("bad,name", [
    ({"w": "0.145"}, "w"), ({"w": "wide"}, "w"), ({"l": "0.125"}, "l"), ({"type": "nokit_fet"}, "type"),
    ({"nf": "0"}, "nf"), ({"nf": "1.5"}, "nf"), ({"contacts": "some"}, "contacts"), ({"w": "0.503"}, "w"),
])
def test_refusals_name_the_parameter(bad, name):
    params = {"nf": "2", "w": "0.74", "l": "0.13", "type": "nmos"}
    params.update(bad)
    with pytest.raises(ValueError, match=f"^parameter {name}:"):
        pcells.mosrow_parameters(**params)


def test_least_width_and_length_pass():
    assert pcells.mosrow_parameters("1", "0.15", "130n", "pmos") == (1, 150, 130, "pmos", "all")


def mosrow(**params):
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("wi_mosrow", "wistick", params)
    return layout, cell


def count(layout, cell, layer):
    return cell.shapes(layout.layer(*layer)).size()


def test_fingers_share_contacted_diffusions():
    layout, cell = mosrow(nf="3", w="0.50", l="0.13", type="nmos")
    assert count(layout, cell, (5, 0)) == 3
    assert count(layout, cell, (6, 0)) == 4
    assert count(layout, cell, (8, 0)) == 4
    assert count(layout, cell, (14, 0)) == 0
    activ = cell.shapes(layout.layer(1, 0)).each().__next__().box
    assert (activ.width(), activ.height()) == (3 * 510 + 300, 500)


def test_pmos_has_implant_and_bare_row_has_no_contacts():
    layout, cell = mosrow(nf="2", w="1.00", l="0.20", type="pmos", contacts="none")
    assert count(layout, cell, (14, 0)) == 1
    assert count(layout, cell, (6, 0)) == 0
    gates = [s.box for s in cell.shapes(layout.layer(5, 0)).each()]
    assert all(g.width() == 200 for g in gates)
    assert gates[1].left - gates[0].left == 200 + 2 * 110 + 160


def test_bad_parameters_draw_nothing():
    layout, cell = mosrow(nf="1", w="0.1", l="0.13", type="nmos")
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0
    layout, cell = mosrow(nf="1", w="0.15", l="0.13", type="nmos")
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) > 0
