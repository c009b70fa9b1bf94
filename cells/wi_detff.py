import hdl21 as h

from wistick.schematic import nmos, pmos

DIRECTIONS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# widths in um; keepers are minimum width with a longer gate
DATA_N, DATA_P = 0.50, 0.80
STACK_N, STACK_P = 0.60, 0.96
KEEP_W, KEEP_L = 0.15, 0.30
IN_N, IN_P = 0.42, 0.64
OUT_N, OUT_P = 0.74, 1.12

# width of each clocked head or foot of the data path, and the length of the keepers' clocked feet and heads
# (P3 and P6 stay at the stack width: at half width P3 slowed the CLK-fall arc to 324 ps and P6 lost stored
# edges; the others are at half width, as the clock-load study of 2026-12-20 chose)
CLOCKED = {"P3": STACK_P, "P3b": 0.48, "N4": 0.30, "N4b": 0.30, "N5": 0.30, "N5b": 0.30, "P6": STACK_P, "P6b": 0.48}
KEEP_CLOCK_L = KEEP_L

# buffers whose two stages share one clocked device, as the paper draws them: upper_master (P3), upper_slave (N4),
# lower_master (N5), lower_slave (P6). A shared buffer's keepers act on its nets themselves, not through the shared
# head or foot, and take SHARED_KEEP_W and SHARED_KEEP_L.
PAIRS = ("upper_master", "upper_slave", "lower_master", "lower_slave")
SHARED = ()
SHARED_KEEP_W, SHARED_KEEP_L = KEEP_W, KEEP_L

# the keepers of each buffer, split and then shared, as (name, type, drain, gate, source). Split, a keeper that
# acts on a clocked head or foot reaches its net through the stage's own data device, so it is off whenever the
# data asks for the other level; shared, each keeper acts on its net itself.
KEEPERS = {
    "upper_master": (
        (("PKX", "p", "hx", "MID", "VDD"),
         ("PKM", "p", "hm", "MIDb", "VDD")),
        (("PKX", "p", "X", "MID", "VDD"),
         ("PKM", "p", "MID", "MIDb", "VDD"))),
    "upper_slave": (
        (("NKY", "n", "fy", "QT", "VSS"),
         ("PKY", "p", "Y", "QT", "VDD")),
        (("NKY", "n", "Y", "QT", "VSS"),
         ("PKY", "p", "Y", "QT", "VDD"))),
    "lower_master": (
        (("NKX", "n", "fxn", "MIDn", "VSS"),
         ("NKM", "n", "fmn", "MIDnb", "VSS")),
        (("NKX", "n", "Xn", "MIDn", "VSS"),
         ("NKM", "n", "MIDn", "MIDnb", "VSS"))),
    "lower_slave": (
        (("PKYN", "p", "hyn", "QT", "VDD"),
         ("NKYN", "n", "Yn", "QT", "VSS")),
        (("PKYN", "p", "Yn", "QT", "VDD"),
         ("NKYN", "n", "Yn", "QT", "VSS"))),
}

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

    def keep(pair):
        """The keepers of a buffer in its split or its shared form."""
        width, length = (SHARED_KEEP_W, SHARED_KEEP_L) if pair in shared else (KEEP_W, KEEP_L)
        for name, kind, d, g, s in KEEPERS[pair][pair in shared]:
            (pfet if kind == "p" else nfet)(name, d, g, s, width, length)

    # input inverter
    pfet("PI", "Db", "D", "VDD", IN_P)
    nfet("NI", "Db", "D", "VSS", IN_N)

    unknown = set(SHARED) - set(PAIRS)
    if unknown:
        raise ValueError(f"SHARED names no buffer {', '.join(sorted(unknown))}; buffers: {', '.join(PAIRS)}")
    shared = set(SHARED)
    # the node each second stage hangs from: its own clocked device's, or the first stage's where they share one
    hm = "hx" if "upper_master" in shared else "hm"
    fq = "fy" if "upper_slave" in shared else "fq"
    fmn = "fxn" if "lower_master" in shared else "fmn"
    hqn = "hyn" if "lower_slave" in shared else "hqn"

    # upper master, transparent while CLK is low
    pfet("P3", "hx", "CLK", "VDD", CLOCKED["P3"])
    pfet("P1", "X", "Db", "hx", STACK_P)
    nfet("N1", "X", "Db", "VSS", DATA_N)
    if hm == "hm":
        pfet("P3b", "hm", "CLK", "VDD", CLOCKED["P3b"])
    pfet("P2", "MID", "X", hm, STACK_P)
    nfet("N2", "MID", "X", "VSS", DATA_N)

    # upper slave, transparent while CLK is high
    nfet("N4", "fy", "CLK", "VSS", CLOCKED["N4"])
    pfet("P7", "Y", "MID", "VDD", DATA_P)
    nfet("N7", "Y", "MID", "fy", STACK_N)
    if fq == "fq":
        nfet("N4b", "fq", "CLK", "VSS", CLOCKED["N4b"])
    pfet("P8", "QT", "Y", "VDD", DATA_P)
    nfet("N8", "QT", "Y", fq, STACK_N)

    # lower master, transparent while CLK is high
    nfet("N5", "fxn", "CLK", "VSS", CLOCKED["N5"])
    nfet("N9", "Xn", "Db", "fxn", STACK_N)
    pfet("P9", "Xn", "Db", "VDD", DATA_P)
    if fmn == "fmn":
        nfet("N5b", "fmn", "CLK", "VSS", CLOCKED["N5b"])
    nfet("N10", "MIDn", "Xn", fmn, STACK_N)
    pfet("P10", "MIDn", "Xn", "VDD", DATA_P)

    # lower slave, transparent while CLK is low
    pfet("P6", "hyn", "CLK", "VDD", CLOCKED["P6"])
    pfet("P11", "Yn", "MIDn", "hyn", STACK_P)
    nfet("N11", "Yn", "MIDn", "VSS", DATA_N)
    if hqn == "hqn":
        pfet("P6b", "hqn", "CLK", "VDD", CLOCKED["P6b"])
    pfet("P12", "QT", "Yn", hqn, STACK_P)
    nfet("N12", "QT", "Yn", "VSS", DATA_N)

    if keepers:
        # upper master: X and MID held while CLK is high; MIDb follows MID at once, where Y may still hold the
        # old value just after the rising edge
        pfet("PMB", "MIDb", "MID", "VDD", KEEP_W)
        nfet("NMB", "MIDb", "MID", "VSS", KEEP_W)
        nfet("N3", "kf", "CLK", "VSS", KEEP_W, KEEP_CLOCK_L)
        nfet("N14", "X", "MID", "kf", KEEP_W, KEEP_L)
        nfet("N15", "MID", "MIDb", "kf", KEEP_W, KEEP_L)
        keep("upper_master")
        # upper slave: Y held while CLK is low
        keep("upper_slave")
        # lower master: Xn and MIDn held while CLK is low
        pfet("PMNB", "MIDnb", "MIDn", "VDD", KEEP_W)
        nfet("NMNB", "MIDnb", "MIDn", "VSS", KEEP_W)
        pfet("P5", "k5", "CLK", "VDD", KEEP_W, KEEP_CLOCK_L)
        pfet("P16", "Xn", "MIDn", "k5", KEEP_W, KEEP_L)
        pfet("P17", "MIDn", "MIDnb", "k5", KEEP_W, KEEP_L)
        keep("lower_master")
        # lower slave: Yn held while CLK is high
        keep("lower_slave")

    # output inverter, drive sets the fingers
    m.add(nmos(OUT_N * drive, ng=drive)(d=n["Q"], g=n["QT"], s=vss, b=vss), name="NO")
    m.add(pmos(OUT_P * drive, ng=drive)(d=n["Q"], g=n["QT"], s=vdd, b=vdd), name="PO")
    return m
