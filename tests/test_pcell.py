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
    assert "wi_tgate w_n=0.50 w_p=0.96: 1.170 x 3.300 um, 8 contacts" in out
    assert "wi_c2inv w_n=0.50 w_p=0.96: 1.680 x 3.300 um, 9 contacts" in out
    assert "wi_keeper w_n=0.15 w_p=0.15: 1.230 x 3.300 um, 5 contacts" in out
    for name in ("parameter w:", "parameter type:", "parameter nf:", "parameter l:", "parameter w_n:",
                 "parameter contacts:", "parameter w_p:"):
        assert f"refused: {name}" in out
    assert out.count("drawn shapes: 0") == 7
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


COMPOSITES = ("wi_tgate", "wi_c2inv", "wi_keeper")


def composite(name, **params):
    pcells.register()
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name, "wistick", params)
    return layout, cell


def boxes(layout, cell, layer):
    return sorted((s.box.left, s.box.bottom, s.box.right, s.box.top) for s in cell.shapes(layout.layer(*layer)).each())


def test_rows_sit_where_the_template_puts_them():
    from wistick.template import template

    rows = template()
    assert pcells.row_placement() == (rows.n_bottom, rows.p_top) == (480, 3300)


def test_bare_c2inv_geometry():
    layout, cell = composite("wi_c2inv", w_n="0.50", w_p="0.96", l="0.13", contacts="none")
    assert boxes(layout, cell, (1, 0)) == [(-150, 480, 4 * 255 + 150, 980), (-150, 2340, 1170, 3300)]
    assert boxes(layout, cell, (5, 0)) == [(190, 300, 320, 980 + 180), (190, 2340 - 180, 320, 3480),
                                           (700, 300, 830, 3480)]
    assert boxes(layout, cell, (14, 0)) == [(-150 - 180, 2340 - 300, 1170 + 180, 3300 + 300)]
    assert count(layout, cell, (6, 0)) == count(layout, cell, (8, 0)) == 0


def test_bare_tgate_cuts_its_gate():
    layout, cell = composite("wi_tgate", w_n="0.50", w_p="0.96", l="0.13", contacts="none")
    assert boxes(layout, cell, (1, 0)) == [(-150, 480, 660, 980), (-150, 2340, 660, 3300)]
    assert boxes(layout, cell, (5, 0)) == [(190, 300, 320, 1160), (190, 2160, 320, 3480)]
    assert count(layout, cell, (6, 0)) == 0


def test_bare_keeper_shares_its_gate():
    layout, cell = composite("wi_keeper", w_n="0.74", w_p="1.12", l="0.20", contacts="none")
    assert boxes(layout, cell, (1, 0)) == [(-150, 480, 580 + 150, 1220), (-150, 2180, 730, 3300)]
    assert boxes(layout, cell, (5, 0)) == [(190, 300, 390, 3480)]
    assert count(layout, cell, (6, 0)) == 0


@pytest.mark.parametrize("pcell", COMPOSITES)
@pytest.mark.parametrize("bad,name", [
    ({"w_n": "0.145"}, "w_n"), ({"w_p": "0.145"}, "w_p"), ({"l": "0.125"}, "l"), ({"w_n": "wide"}, "w_n"),
    ({"w_p": "0.9u6"}, "w_p"), ({"l": "long"}, "l"), ({"w_n": "0.503"}, "w_n"), ({"w_p": "0.962"}, "w_p"),
    ({"l": "0.132"}, "l"), ({"contacts": "some"}, "contacts"),
])
def test_composite_refusals_name_the_parameter(pcell, bad, name):
    params = {"w_n": "0.50", "w_p": "0.96", "l": "0.13", "contacts": "none"}
    params.update(bad)
    with pytest.raises(ValueError, match=f"^parameter {name}:"):
        pcells.composite_parameters(pcell, **params)


@pytest.mark.parametrize("pcell", COMPOSITES)
def test_composite_least_values_pass(pcell):
    assert pcells.composite_parameters(pcell, "0.15", "150n", "0.13u") == (150, 150, 130, "all")


@pytest.mark.parametrize("pcell", ("wi_tgate", "wi_c2inv"))
def test_split_gate_keeps_gat_b_between_its_pieces(pcell):
    assert pcells.composite_parameters(pcell, "1.20", "1.08", "0.13", "none")
    with pytest.raises(ValueError, match="^parameter w_n:.* 0.160 um apart"):
        pcells.composite_parameters(pcell, "1.20", "1.10", "0.13", "none")


def test_widest_latch_rows_still_cut():
    layout, cell = composite("wi_tgate", w_n="0.96", w_p="1.24", l="0.13", contacts="none")
    lower, upper = boxes(layout, cell, (5, 0))
    assert upper[1] - lower[3] == 260


def test_keeper_gate_is_never_cut():
    assert pcells.composite_parameters("wi_keeper", "1.20", "1.10", "0.13", "none")


def test_c2inv_middle_diffusion_has_no_contacts():
    layout, cell = composite("wi_c2inv", w_n="0.50", w_p="0.96", l="0.13")
    centres = {(box[0] + box[2]) // 2 for box in boxes(layout, cell, (6, 0))}
    assert centres == {0, 255, 765, 1020}


def test_gate_contacts_sit_on_their_tracks():
    layout, cell = composite("wi_c2inv", w_n="0.50", w_p="0.96", l="0.13")
    gates = sorted(((box[0] + box[2]) // 2, (box[1] + box[3]) // 2) for box in boxes(layout, cell, (6, 0))
                   if (box[0] + box[2]) // 2 in (255, 765))
    assert gates == [(255, 1260), (255, 2100), (765, 1680)]


def test_narrow_rows_get_dogbones_and_longer_steps():
    layout, cell = composite("wi_keeper", w_n="0.15", w_p="0.15", l="0.13")
    activ = boxes(layout, cell, (1, 0))
    assert len(activ) == 6
    assert (420, 480, 720, 780) in activ and (420, 3000, 720, 3300) in activ
    gate = [box for box in boxes(layout, cell, (5, 0)) if box[2] - box[0] == 130][0]
    assert (gate[0] - 150, 420 - gate[2]) == (70, 70)
    assert count(layout, cell, (6, 0)) == 5


@pytest.mark.parametrize("pcell", COMPOSITES)
def test_bad_composite_draws_nothing(pcell):
    layout, cell = composite(pcell, w_n="0.1", w_p="0.96", l="0.13")
    assert sum(cell.shapes(index).size() for index in layout.layer_indexes()) == 0
