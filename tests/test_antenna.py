import pytest

from wistick import kit, lef, lib

db = pytest.importorskip("klayout.db")

INVERTER = {"A": "INPUT", "Y": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"}
LABELS = {"A": (300, 2100), "Y": (880, 1500), "VDD": (1000, 3780), "VSS": (1000, 0)}
WITHOUT_A = {name: point for name, point in LABELS.items() if name != "A"}


def draw(layout, top, name, *boxes):
    for box in boxes:
        top.shapes(layout.layer(*kit.layer(name))).insert(db.Box(*box))


def inverter(labels=LABELS, crossed=False):
    """Inverter in nm, n W=0.50 and p W=1.00 with L=0.13, drains 0.435 um long."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("inv")
    draw(layout, top, "prBoundary.boundary", (0, 0, 2200, 3780))

    # rails and ties
    draw(layout, top, "Activ.drawing", (0, -150, 2200, 150), (0, 3630, 2200, 3930))
    draw(layout, top, "Cont.drawing", (900, -80, 1060, 80), (900, 3700, 1060, 3860))
    draw(layout, top, "Metal1.drawing", (0, -220, 2200, 220), (0, 3560, 2200, 4000))

    # devices
    draw(layout, top, "Activ.drawing", (200, 480, 1100, 980), (200, 2300, 1100, 3300))
    draw(layout, top, "GatPoly.drawing", (535, 300, 665, 3480), (450, 1950, 750, 2250))

    # gate contact
    draw(layout, top, "Cont.drawing", (520, 2020, 680, 2180))
    draw(layout, top, "Metal1.drawing", (250, 1990, 700, 2210))

    # sources and drains
    draw(layout, top, "Cont.drawing", (290, 640, 450, 800), (290, 2740, 450, 2900))
    draw(layout, top, "Metal1.drawing", (250, 0, 490, 900), (250, 2700, 490, 3800))
    draw(layout, top, "Cont.drawing", (800, 640, 960, 800), (800, 2740, 960, 2900))
    draw(layout, top, "Metal1.drawing", (760, 600, 1000, 2940))

    # Y on a gate and A on a diffusion, over Metal2
    if crossed:
        draw(layout, top, "Activ.drawing", (1400, 480, 2100, 980))
        draw(layout, top, "GatPoly.drawing", (1600, 300, 1730, 1650), (1550, 1400, 1800, 1650))
        draw(layout, top, "Cont.drawing", (1595, 1445, 1755, 1605), (1900, 640, 2060, 800))
        draw(layout, top, "Metal1.drawing", (760, 1420, 1780, 1630), (1870, 600, 2100, 2210))
        draw(layout, top, "Via1.drawing", (300, 2010, 490, 2190), (1890, 2010, 2080, 2190))
        draw(layout, top, "Metal2.drawing", (250, 1990, 2100, 2210))

    texts = top.shapes(layout.layer(*kit.layer("Metal1.text")))
    for name, (x, y) in labels.items():
        texts.insert(db.Text(name, db.Trans(x, y)))
    return layout, top


def test_inverter_areas_by_hand():
    layout, top = inverter()
    areas = lef.measure(layout, top)
    assert areas["A"] == pytest.approx((0.13 * 0.50 + 0.13 * 1.00, 0), abs=1e-6)
    assert areas["Y"] == pytest.approx((0, 0.435 * 0.50 + 0.435 * 1.00), abs=1e-6)


def test_gate_and_diffusion_are_kept_apart():
    layout, top = inverter(crossed=True)
    areas = lef.measure(layout, top)
    assert areas["A"] == pytest.approx((0.13 * 0.50 + 0.13 * 1.00, 0.37 * 0.50), abs=1e-6)
    assert areas["Y"] == pytest.approx((0.13 * 0.50, 0.435 * 0.50 + 0.435 * 1.00), abs=1e-6)
    text = lef.write(layout, top, INVERTER)
    assert ("    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n      ANTENNAGATEAREA 0.195 LAYER Metal1 ;\n"
            "    PORT\n") in text.split("  PIN A\n")[1]
    assert "    USE SIGNAL ;\n    ANTENNADIFFAREA 0.6525 LAYER Metal1 ;\n    PORT\n" in text.split("  PIN Y\n")[1]
    assert text.count("ANTENNA") == 3


def test_input_without_gate_is_refused():
    layout, top = inverter(labels=dict(LABELS, B=(1300, 2500)))
    draw(layout, top, "Metal1.drawing", (1200, 2400, 1400, 2600))
    with pytest.raises(ValueError, match="pin B"):
        lef.write(layout, top, dict(INVERTER, B="INPUT"))


def test_output_without_diffusion_is_refused():
    layout, top = inverter()
    with pytest.raises(ValueError, match="pin A"):
        lef.antenna(layout, top, dict(INVERTER, A="OUTPUT"))


@pytest.mark.parametrize("labels,message", [
    (WITHOUT_A, "for A|pin A"),
    (dict(WITHOUT_A, A=(1300, 2500)), "for A|pin A"),
    (dict(WITHOUT_A, a=LABELS["A"]), "for A|pin A"),
    (dict(LABELS, IN=(600, 2100)), "labels"),
])
def test_bad_labels_raise(labels, message):
    layout, top = inverter(labels)
    for call in (lef.write, lef.antenna):
        with pytest.raises(ValueError, match=message):
            call(layout, top, INVERTER)


@pytest.fixture(scope="module")
def maj3():
    item = lib.cell("wi_maj3_1")
    layout = item.layout()
    directions = {pin: lib.LEF_DIRECTIONS[d] for pin, d in item.directions().items()}
    return layout, layout.cell("wi_maj3_1"), directions


def test_maj3_gate_areas(maj3):
    layout, top, _ = maj3
    areas = lef.measure(layout, top)
    assert areas["C"][0] == pytest.approx(0.56 * 0.13 + 0.96 * 0.13, abs=1e-6)
    assert areas["A"][0] == pytest.approx(2 * areas["C"][0], abs=1e-4)
    assert areas["B"][0] == pytest.approx(2 * areas["C"][0], abs=1e-4)


def test_maj3_output_diffusion_is_the_drawn_drains(maj3):
    layout, top, _ = maj3

    def drawn(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name)))).merged()

    labels = {}
    texts = top.begin_shapes_rec(layout.layer(*kit.layer("Metal1.text")))
    while not texts.at_end():
        if texts.shape().is_text():
            labels[texts.shape().text.string] = texts.trans() * texts.shape().text.trans * db.Point(0, 0)
        texts.next()
    metal = [p for p in drawn("Metal1.drawing").each() if p.inside(labels["Y"])]
    contacts = drawn("Cont.drawing") & db.Region(metal)
    activ, poly = drawn("Activ.drawing"), drawn("GatPoly.drawing")
    drains = (activ - poly).interacting(contacts)
    ties = activ.not_interacting(poly)
    assert drains.count() == 2 and drains.interacting(ties).is_empty()
    assert all(drain.is_box() for drain in drains.each())
    hand = sum(drain.bbox().width() * drain.bbox().height() for drain in drains.each()) * layout.dbu ** 2
    assert lef.measure(layout, top)["Y"][1] == pytest.approx(hand, abs=1e-6)


def test_maj3_lef_has_antenna_lines_in_the_kit_form(maj3):
    text = lef.write(*maj3)
    for pin in ("A", "B", "C"):
        block = text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
        assert block.startswith("    DIRECTION INPUT ;\n    USE SIGNAL ;\n    ANTENNAMODEL OXIDE1 ;\n"
                                "      ANTENNAGATEAREA ")
        assert block.split("ANTENNAGATEAREA ")[1].split("\n")[0].endswith(" LAYER Metal1 ;")
    assert "    USE SIGNAL ;\n    ANTENNAGATEAREA" not in text
    block = text.split("  PIN Y\n")[1].split("  END Y\n")[0]
    assert block.startswith("    DIRECTION OUTPUT ;\n    USE SIGNAL ;\n    ANTENNADIFFAREA ")
    for pin in ("VDD", "VSS"):
        assert "ANTENNA" not in text.split(f"  PIN {pin}\n")[1].split(f"  END {pin}\n")[0]
