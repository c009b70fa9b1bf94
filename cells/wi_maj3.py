import hdl21 as h

from wistick.schematic import nmos, pmos

CORE_N, CORE_P = 0.56, 0.96
OUT_N, OUT_P = 0.74, 1.12
DIRECTIONS = {"A": "I", "B": "I", "C": "I", "Y": "O", "VDD": "B", "VSS": "B"}
FUNCTION = {"Y": "(A&B)|(B&C)|(A&C)"}


def wi_maj3(drive=1):
    m = h.Module(name=f"wi_maj3_{drive}")
    for port in ("A", "B", "C"):
        m.add(h.Input(name=port))
    m.add(h.Output(name="Y"))
    m.add(h.Inout(name="VDD"))
    m.add(h.Inout(name="VSS"))
    for net in ("nY", "n1", "n2", "p1", "p2"):
        m.add(h.Signal(name=net))
    a, b, c, y, vdd, vss = (m.get(n) for n in ("A", "B", "C", "Y", "VDD", "VSS"))
    ny, n1, n2, p1, p2 = (m.get(n) for n in ("nY", "n1", "n2", "p1", "p2"))

    # pull-down: A-B in series, C over A||B
    m.add(nmos(CORE_N)(d=n1, g=a, s=vss, b=vss), name="na1")
    m.add(nmos(CORE_N)(d=ny, g=b, s=n1, b=vss), name="nb1")
    m.add(nmos(CORE_N)(d=n2, g=a, s=vss, b=vss), name="na2")
    m.add(nmos(CORE_N)(d=n2, g=b, s=vss, b=vss), name="nb2")
    m.add(nmos(CORE_N)(d=ny, g=c, s=n2, b=vss), name="nc")

    # pull-up, the same network
    m.add(pmos(CORE_P)(d=p1, g=a, s=vdd, b=vdd), name="pa1")
    m.add(pmos(CORE_P)(d=ny, g=b, s=p1, b=vdd), name="pb1")
    m.add(pmos(CORE_P)(d=p2, g=a, s=vdd, b=vdd), name="pa2")
    m.add(pmos(CORE_P)(d=p2, g=b, s=vdd, b=vdd), name="pb2")
    m.add(pmos(CORE_P)(d=ny, g=c, s=p2, b=vdd), name="pc")

    # output inverter, drive sets the fingers
    m.add(nmos(OUT_N * drive, ng=drive)(d=y, g=ny, s=vss, b=vss), name="ny")
    m.add(pmos(OUT_P * drive, ng=drive)(d=y, g=ny, s=vdd, b=vdd), name="py")
    return m
