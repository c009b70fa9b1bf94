import hdl21 as h

from wistick.schematic import nmos, pmos

DIRECTIONS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# widths in um; keepers are minimum width with a longer gate
DATA_N, DATA_P = 0.50, 0.80
STACK_N, STACK_P = 0.60, 0.96
KEEP_W, KEEP_L = 0.15, 0.30
IN_N, IN_P = 0.42, 0.64
OUT_N, OUT_P = 0.74, 1.12

NETS = ("Db", "X", "MID", "MIDb", "Y", "Xn", "MIDn", "MIDnb", "Yn", "QT", "hx", "hm", "kf", "fy", "fq", "fxn",
        "fmn", "k5", "hyn", "hqn")


def wi_detff(drive=1, keepers=True):
    m = h.Module(name=f"wi_detff_{drive}")
    m.add(h.Input(name="CLK"))
    m.add(h.Input(name="D"))
    m.add(h.Output(name="Q"))
    m.add(h.Inout(name="VDD"))
    m.add(h.Inout(name="VSS"))
    for net in NETS:
        m.add(h.Signal(name=net))
    n = {name: m.get(name) for name in ("CLK", "D", "Q", "VDD", "VSS") + NETS}
    vdd, vss, clk = n["VDD"], n["VSS"], n["CLK"]

    def nfet(name, d, g, s, w, l=0.13):
        m.add(nmos(w, l)(d=n[d], g=n[g], s=n[s], b=vss), name=name)

    def pfet(name, d, g, s, w, l=0.13):
        m.add(pmos(w, l)(d=n[d], g=n[g], s=n[s], b=vdd), name=name)

    # input inverter
    pfet("PI", "Db", "D", "VDD", IN_P)
    nfet("NI", "Db", "D", "VSS", IN_N)

    # upper master, transparent while CLK is low; each stage has its own clocked head
    pfet("P3", "hx", "CLK", "VDD", STACK_P)
    pfet("P1", "X", "Db", "hx", STACK_P)
    nfet("N1", "X", "Db", "VSS", DATA_N)
    pfet("P3b", "hm", "CLK", "VDD", STACK_P)
    pfet("P2", "MID", "X", "hm", STACK_P)
    nfet("N2", "MID", "X", "VSS", DATA_N)

    # upper slave, transparent while CLK is high
    nfet("N4", "fy", "CLK", "VSS", STACK_N)
    pfet("P7", "Y", "MID", "VDD", DATA_P)
    nfet("N7", "Y", "MID", "fy", STACK_N)
    nfet("N4b", "fq", "CLK", "VSS", STACK_N)
    pfet("P8", "QT", "Y", "VDD", DATA_P)
    nfet("N8", "QT", "Y", "fq", STACK_N)

    # lower master, transparent while CLK is high
    nfet("N5", "fxn", "CLK", "VSS", STACK_N)
    nfet("N9", "Xn", "Db", "fxn", STACK_N)
    pfet("P9", "Xn", "Db", "VDD", DATA_P)
    nfet("N5b", "fmn", "CLK", "VSS", STACK_N)
    nfet("N10", "MIDn", "Xn", "fmn", STACK_N)
    pfet("P10", "MIDn", "Xn", "VDD", DATA_P)

    # lower slave, transparent while CLK is low
    pfet("P6", "hyn", "CLK", "VDD", STACK_P)
    pfet("P11", "Yn", "MIDn", "hyn", STACK_P)
    nfet("N11", "Yn", "MIDn", "VSS", DATA_N)
    pfet("P6b", "hqn", "CLK", "VDD", STACK_P)
    pfet("P12", "QT", "Yn", "hqn", STACK_P)
    nfet("N12", "QT", "Yn", "VSS", DATA_N)

    if keepers:
        # upper master: X and MID held while CLK is high; MIDb follows MID at once, where Y may still hold the
        # old value just after the rising edge
        pfet("PMB", "MIDb", "MID", "VDD", KEEP_W)
        nfet("NMB", "MIDb", "MID", "VSS", KEEP_W)
        nfet("N3", "kf", "CLK", "VSS", KEEP_W, KEEP_L)
        nfet("N14", "X", "MID", "kf", KEEP_W, KEEP_L)
        nfet("N15", "MID", "MIDb", "kf", KEEP_W, KEEP_L)
        pfet("PKX", "hx", "MID", "VDD", KEEP_W, KEEP_L)
        pfet("PKM", "hm", "MIDb", "VDD", KEEP_W, KEEP_L)
        # upper slave: Y held while CLK is low
        nfet("NKY", "fy", "QT", "VSS", KEEP_W, KEEP_L)
        pfet("PKY", "Y", "QT", "VDD", KEEP_W, KEEP_L)
        # lower master: Xn and MIDn held while CLK is low
        pfet("PMNB", "MIDnb", "MIDn", "VDD", KEEP_W)
        nfet("NMNB", "MIDnb", "MIDn", "VSS", KEEP_W)
        pfet("P5", "k5", "CLK", "VDD", KEEP_W, KEEP_L)
        pfet("P16", "Xn", "MIDn", "k5", KEEP_W, KEEP_L)
        pfet("P17", "MIDn", "MIDnb", "k5", KEEP_W, KEEP_L)
        nfet("NKX", "fxn", "MIDn", "VSS", KEEP_W, KEEP_L)
        nfet("NKM", "fmn", "MIDnb", "VSS", KEEP_W, KEEP_L)
        # lower slave: Yn held while CLK is high
        pfet("PKYN", "hyn", "QT", "VDD", KEEP_W, KEEP_L)
        nfet("NKYN", "Yn", "QT", "VSS", KEEP_W, KEEP_L)

    # output inverter, drive sets the fingers
    m.add(nmos(OUT_N * drive, ng=drive)(d=n["Q"], g=n["QT"], s=vss, b=vss), name="NO")
    m.add(pmos(OUT_P * drive, ng=drive)(d=n["Q"], g=n["QT"], s=vdd, b=vdd), name="PO")
    return m
