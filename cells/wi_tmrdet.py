import hdl21 as h

from wistick.lib import load_module

DIRECTIONS = {"CLK": "I", "D": "I", "Q": "O", "VDD": "B", "VSS": "B"}

# the three copies, each into its own voter input, and the net that carries each copy's output to the voter
COPIES = ("x1", "x2", "x3")
VOTER = "xv"
VOTER_INPUTS = {"x1": "A", "x2": "B", "x3": "C"}
OUTPUTS = {"x1": "q1", "x2": "q2", "x3": "q3"}
# nets that every copy shares with the others and with the voter; a strike on them is not a strike on one copy
SHARED = ("CLK", "D", "VDD", "VSS")


def wi_tmrdet(drive=1):
    """Three wi_detff_1 copies sharing CLK and D, voted by wi_maj3 of the given drive into Q."""
    copy = load_module("cells/wi_detff.py").wi_detff(1)
    voter = load_module("cells/wi_maj3.py").wi_maj3(drive)
    m = h.Module(name=f"wi_tmrdet_{drive}")
    m.add(h.Input(name="CLK"))
    m.add(h.Input(name="D"))
    m.add(h.Output(name="Q"))
    m.add(h.Inout(name="VDD"))
    m.add(h.Inout(name="VSS"))
    for net in OUTPUTS.values():
        m.add(h.Signal(name=net))
    n = {name: m.get(name) for name in ("CLK", "D", "Q", "VDD", "VSS") + tuple(OUTPUTS.values())}
    for name in COPIES:
        m.add(copy(CLK=n["CLK"], D=n["D"], Q=n[OUTPUTS[name]], VDD=n["VDD"], VSS=n["VSS"]), name=name)
    votes = {VOTER_INPUTS[name]: n[OUTPUTS[name]] for name in COPIES}
    m.add(voter(Y=n["Q"], VDD=n["VDD"], VSS=n["VSS"], **votes), name=VOTER)
    return m
