import hdl21 as h

from wistick.schematic import nmos, pmos

DIRECTIONS = {"A": "I", "Y": "O", "VDD": "B", "VSS": "B"}
FUNCTION = {"Y": "A"}

# delay chain: an even number of inverters with long gates, sized so that the threshold at typ_1p20V_25C lies
# in the middle of the typical band for both pulse polarities and every drive of A
STAGES = 4
CHAIN_N, CHAIN_P, CHAIN_L = 0.15, 0.30, 0.22
C_N, C_P = 0.44, 0.86
# the first inverter's weak pmos keeps the width of a pulse at As the same for slow and sharp edges at A, and the
# pair narrows high pulses and widens low ones by a few picoseconds, which evens out the two polarities' thresholds
SHARP_N, SHARP_P = 0.42, 0.44
BUFFER_N, BUFFER_P = 0.56, 0.46
KEEP_W, KEEP_L = 0.15, 0.60
OUT_N, OUT_P = 0.74, 1.12
# the slowest edge at A for which the window rows hold, written into the Liberty
MAX_TRANSITION_NS = {"A": 0.3}
# the extracted cell's thresholds at typ_1p20V_25C from an ideal source, which the Verilog view filters at
WINDOW_NS = {"high": 0.403, "low": 0.410}


def wi_dlyflt(drive=1):
    m = h.Module(name=f"wi_dlyflt_{drive}")
    m.add(h.Input(name="A"))
    m.add(h.Output(name="Y"))
    m.add(h.Inout(name="VDD"))
    m.add(h.Inout(name="VSS"))
    chain = [f"c{index}" for index in range(1, STAGES)] + ["Ad"]
    for net in chain + ["An", "As", "Yb", "mp", "mn"]:
        m.add(h.Signal(name=net))
    n = {name: m.get(name) for name in ["A", "An", "As", "Y", "VDD", "VSS", "Yb", "mp", "mn"] + chain}
    vdd, vss = n["VDD"], n["VSS"]

    # sharpened copy As of A for the chain and the C-element
    m.add(nmos(SHARP_N)(d=n["An"], g=n["A"], s=vss, b=vss), name="NS")
    m.add(pmos(SHARP_P)(d=n["An"], g=n["A"], s=vdd, b=vdd), name="PS")
    m.add(nmos(BUFFER_N)(d=n["As"], g=n["An"], s=vss, b=vss), name="NT")
    m.add(pmos(BUFFER_P)(d=n["As"], g=n["An"], s=vdd, b=vdd), name="PT")

    # delay chain As to Ad
    previous = "As"
    for index, net in enumerate(chain, start=1):
        m.add(nmos(CHAIN_N, CHAIN_L)(d=n[net], g=n[previous], s=vss, b=vss), name=f"NC{index}")
        m.add(pmos(CHAIN_P, CHAIN_L)(d=n[net], g=n[previous], s=vdd, b=vdd), name=f"PC{index}")
        previous = net

    # C-element of As and Ad, inverting, held by a weak feedback inverter from Y
    m.add(pmos(C_P)(d=n["mp"], g=n["As"], s=vdd, b=vdd), name="PA")
    m.add(pmos(C_P)(d=n["Yb"], g=n["Ad"], s=n["mp"], b=vdd), name="PB")
    m.add(nmos(C_N)(d=n["Yb"], g=n["Ad"], s=n["mn"], b=vss), name="NB")
    m.add(nmos(C_N)(d=n["mn"], g=n["As"], s=vss, b=vss), name="NA")
    m.add(pmos(KEEP_W, KEEP_L)(d=n["Yb"], g=n["Y"], s=vdd, b=vdd), name="PK")
    m.add(nmos(KEEP_W, KEEP_L)(d=n["Yb"], g=n["Y"], s=vss, b=vss), name="NK")

    # output inverter, drive sets the fingers
    m.add(nmos(OUT_N * drive, ng=drive)(d=n["Y"], g=n["Yb"], s=vss, b=vss), name="NO")
    m.add(pmos(OUT_P * drive, ng=drive)(d=n["Y"], g=n["Yb"], s=vdd, b=vdd), name="PO")
    return m
