"""Writes benches/energy.sp: energy per data bit of wi_detff_1 at 100 MHz against sg13g2_dfrbp_1 at 200 MHz, both
taking the same 200 Mb/s of data from one fixed-seed sequence at each activity."""
import random
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from wistick import benches  # noqa: E402

BIT_NS = 5.0
BITS = 100
SEED = 11
ACTIVITIES = (5, 15, 50)
EDGE_NS = 0.05
LOAD_FF = 5.0
LEAD_BITS = 2
# the supplies' charge is integrated, so a longer step than the characteriser's 5 ps serves
STEP_PS = 20


def clock_pin_source(edge_ns):
    """CLK rising at edge_ns after a rise at edge_ns - 5 ns and a fall at edge_ns - 2.5 ns, each edge 0.1 ns."""
    points = ["0 0"]
    for at, low, high in ((edge_ns - 5, "0", "'{vdd}'"), (edge_ns - 2.5, "'{vdd}'", "0"), (edge_ns, "0", "'{vdd}'")):
        points.append(f"{at:g}n {low} {at + 0.1:g}n {high}")
    return "pwl(" + " ".join(points) + ")"


def sequence(activity, chooser):
    """Bits whose chance of differing from the one before is the activity."""
    bits = [chooser.randint(0, 1)]
    for _ in range(BITS - 1):
        bits.append(bits[-1] ^ (chooser.random() < activity / 100))
    return bits


def data_events(bits):
    """D changes half a bit before each sampling edge."""
    events = [(0.0, bits[0])]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != bits[index - 1]:
            events.append(((LEAD_BITS + index - 0.5) * BIT_NS, bit))
    return events


def clock_events(period_ns, stop_ns):
    events, level, time_ns = [(0.0, 0)], 0, period_ns / 2
    while time_ns < stop_ns:
        level = 1 - level
        events.append((time_ns, level))
        time_ns += period_ns / 2
    return events


def source(name, node, events):
    as_pairs = [(t, level) for t, level in events]
    return f"{name} {node} 0 {benches.pwl_source(as_pairs, 1, EDGE_NS)}"


def stage(tag, cell, clock_period_ns, bits, stop_ns):
    """Ideal sources into kit buffers that drive the cell's pins, each buffer with a twin that drives nothing, so
    that the drivers' share is the energy of each buffer's supply less its twin's."""
    lines = [source(f"vc{tag}", f"c{tag}", clock_events(clock_period_ns, stop_ns)),
             source(f"vd{tag}", f"d{tag}", data_events(bits)), f"vs{tag} vs{tag} 0 {{vdd}}"]
    for pin in ("c", "d"):
        lines += [f"vb{pin}{tag} vb{pin}{tag} 0 {{vdd}}", f"vr{pin}{tag} vr{pin}{tag} 0 {{vdd}}",
                  f"xb{pin}{tag} p{pin}{tag} {pin}{tag} vb{pin}{tag} 0 sg13g2_buf_1",
                  f"xr{pin}{tag} r{pin}{tag} {pin}{tag} vr{pin}{tag} 0 sg13g2_buf_1"]
    lines.append(f"cq{tag} q{tag} 0 {LOAD_FF}f")
    if cell == "wi_detff_1":
        lines.append(f"x{tag} pc{tag} pd{tag} q{tag} vs{tag} 0 wi_detff_1")
    else:
        lines.append(f"x{tag} q{tag} qn{tag} pc{tag} pd{tag} vs{tag} vs{tag} 0 sg13g2_dfrbp_1")
    return lines


def main():
    chooser = random.Random(SEED)
    stop_ns = (BITS + LEAD_BITS + 1) * BIT_NS
    start_ns = LEAD_BITS * BIT_NS
    lines = ["energy bench for wi_detff_1 against sg13g2_dfrbp_1",
             "* energy: supply energy of each flip-flop and of its drivers beyond their unloaded twins, per bit",
             "* written by benches/make_energy.py; do not edit"]
    tags = []
    for activity in ACTIVITIES:
        bits = sequence(activity, chooser)
        for cell, period in (("wi_detff_1", 2 * BIT_NS), ("sg13g2_dfrbp_1", BIT_NS)):
            tag = f"{'det' if cell == 'wi_detff_1' else 'dff'}{activity:02d}"
            lines += [f"* {cell}, {activity} % activity"] + stage(tag, cell, period, bits, stop_ns)
            tags.append(tag)
    # clock pins alone: the charge of one rising ramp from an ideal source, over the swing. A rising, a falling
    # and the measured rising edge, all with D low, so that both cells hold 0 and no stored value changes there
    ramp = clock_pin_source(start_ns)
    lines += ["* clock pin charge of each cell, D held low, Q at 0 before the measured edge",
              f"vcp cp 0 {ramp}", "vpdet cp pdet 0", "vpdff cp pdff 0", "vsp vsp 0 {vdd}",
              "xpdet pdet 0 qpdet vsp 0 wi_detff_1", "xpdff qpdff qnpdff pdff 0 vsp vsp 0 sg13g2_dfrbp_1"]
    lines += [".control", "set num_threads=1", f"tran 1p {stop_ns}n 0 {STEP_PS}p",
              f"meas tran vsup find v(vs{tags[0]}) at={stop_ns - 1}n"]
    for tag in tags:
        lines.append(f"meas tran qs{tag} integ i(vs{tag}) from={start_ns}n to={stop_ns}n")
        for pin in ("c", "d"):
            lines += [f"meas tran qb{pin}{tag} integ i(vb{pin}{tag}) from={start_ns}n to={stop_ns}n",
                      f"meas tran qr{pin}{tag} integ i(vr{pin}{tag}) from={start_ns}n to={stop_ns}n"]
        lines += [f"let k{tag} = vsup * (qrc{tag} - qbc{tag}) / {BITS}",
                  f"let e{tag} = (vsup * (qrd{tag} - qbd{tag} - qs{tag})) / {BITS} + k{tag}"]
    lines += [f"meas tran cpdet integ i(vpdet) from={start_ns - 0.5}n to={start_ns + 2}n",
              f"meas tran cpdff integ i(vpdff) from={start_ns - 0.5}n to={start_ns + 2}n",
              "let a = cpdet / vsup * 1e15", "let b = cpdff / vsup * 1e15",
              'echo "detff_clock_pin_ff = $&a"', 'echo "dfrbp_clock_pin_ff = $&b"']
    for activity in ACTIVITIES:
        det, dff = f"det{activity:02d}", f"dff{activity:02d}"
        lines += [f"let r = e{det} / e{dff}", f"let a = e{det} * 1e15", f"let b = e{dff} * 1e15",
                  f"let c = k{det} * 1e15", f"let d = k{dff} * 1e15",
                  f'echo "ratio_a{activity:02d} = $&r"',
                  f'echo "detff_a{activity:02d}_fj = $&a"', f'echo "dfrbp_a{activity:02d}_fj = $&b"',
                  f'echo "detff_clock_a{activity:02d}_fj = $&c"',
                  f'echo "dfrbp_clock_a{activity:02d}_fj = $&d"']
    lines += [".endc", ".end"]
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "benches" / "energy.sp"
    out.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
