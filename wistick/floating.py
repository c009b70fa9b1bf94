import itertools
import re
from dataclasses import dataclass
from pathlib import Path

NMOS = ("sg13_lv_nmos", "sg13_hv_nmos")
PMOS = ("sg13_lv_pmos", "sg13_hv_pmos")
RAILS = {"VDD": 1, "VSS": 0}
UNKNOWN = None


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    strength: float


@dataclass
class Circuit:
    name: str
    ports: list
    devices: list

    def nets(self):
        found = set(RAILS)
        for device in self.devices:
            found |= {device.drain, device.gate, device.source}
        return found

    def gate_nets(self):
        return {d.gate for d in self.devices}


def value_of(text, line_number):
    match = re.fullmatch(r"'?([0-9.]+(?:[eE][-+]?\d+)?)([unpfm]?)'?", text)
    if not match:
        raise NetlistError(f"line {line_number}: cannot read '{text}' as a size")
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    return float(match.group(1)) * scale


def parse(text, name):
    """The transistors of one subcircuit of a SPICE or CDL netlist, continuation lines joined."""
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    inside, ports, devices, found = False, [], [], False
    for number, line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"line {number}: .subckt without a name")
            inside = words[1] == name
            if inside:
                found = True
                ports = [w for w in words[2:] if "=" not in w]
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside:
            continue
        if keyword.startswith("*"):
            continue
        if keyword[0] not in "mx":
            raise NetlistError(f"line {number}: '{words[0]}' is not a transistor")
        positional = [w for w in words[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        if len(positional) != 5:
            raise NetlistError(f"line {number}: a transistor needs drain, gate, source, bulk and model")
        drain, gate, source, _, model = positional
        if model in NMOS:
            kind = "n"
        elif model in PMOS:
            kind = "p"
        else:
            raise NetlistError(f"line {number}: unknown device model '{model}'")
        if "w" not in params or "l" not in params:
            raise NetlistError(f"line {number}: transistor without w or l")
        strength = value_of(params["w"], number) / value_of(params["l"], number)
        devices.append(Device(words[0], kind, drain, gate, source, strength))
    if not found:
        raise NetlistError(f"no .subckt {name}")
    if not devices:
        raise NetlistError(f".subckt {name} has no transistors")
    return Circuit(name, ports, devices)


def read(path, name):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise NetlistError(f"cannot read {path}: {err}") from err
    return parse(text, name)


def conducts(device, values):
    gate = values.get(device.gate, UNKNOWN)
    if gate is UNKNOWN:
        return UNKNOWN
    return gate == 1 if device.kind == "n" else gate == 0


def reach_of(circuit, drivers, values):
    """For each net, the strongest conducting path (the weakest device on it) to each driven level."""
    reach = {}
    for root, level in drivers.items():
        best = {root: float("inf")}
        frontier = [root]
        while frontier:
            net = frontier.pop()
            for device in circuit.devices:
                if conducts(device, values) is not True:
                    continue
                for here, there in ((device.drain, device.source), (device.source, device.drain)):
                    if here != net or there in drivers:
                        continue
                    strength = min(best[net], device.strength)
                    if strength > best.get(there, 0):
                        best[there] = strength
                        frontier.append(there)
        for net, strength in best.items():
            levels = reach.setdefault(net, {})
            levels[level] = max(levels.get(level, 0), strength)
    return reach


def settle(circuit, drivers, previous, limit=None):
    """Switch-level values: a net takes the level of its strongest conducting path, and a net with no path keeps
    its previous value. One net changes at a time, so that feedback loops settle. Returns the values and the nets
    that no driver reaches."""
    values = dict(previous)
    values.update(drivers)
    nets = sorted(circuit.nets() - set(drivers))
    limit = limit or 20 * (len(nets) + 1)
    for _ in range(limit):
        reach = reach_of(circuit, drivers, values)
        changed = None
        for net in nets:
            levels = reach.get(net)
            if not levels:
                continue
            high, low = levels.get(1, 0), levels.get(0, 0)
            target = 1 if high > low else 0 if low > high else UNKNOWN
            if target != values.get(net):
                changed = (net, target)
                break
        if changed is None:
            return values, {n for n in nets if n not in reach}
        values[changed[0]] = changed[1]
    raise NetlistError(f"{circuit.name}: values did not settle within {limit} changes")


@dataclass
class Finding:
    net: str
    inputs: dict
    state: dict

    def __str__(self):
        inputs = " ".join(f"{k}={v}" for k, v in self.inputs.items())
        return f"{self.net} floats with {inputs}"


def check(circuit, inputs, limit=4096):
    """Walks every input vector from every reachable stored state and lists the gate-driving nets that no rail or
    input reaches. States are found by changing one input at a time from a settled start."""
    for pin in inputs:
        if pin not in circuit.ports:
            raise NetlistError(f"{circuit.name}: input {pin} is not a port")
    gates = circuit.gate_nets() - set(RAILS) - set(inputs)
    internal = sorted(circuit.nets() - set(RAILS) - set(inputs))
    findings = {}
    seen = set()
    queue = []
    for bits in itertools.product((0, 1), repeat=len(inputs)):
        vector = dict(zip(inputs, bits))
        for start in (0, 1):
            values, _ = settle(circuit, {**RAILS, **vector}, {n: start for n in internal})
            queue.append((tuple(bits), tuple(values.get(n) for n in internal)))
    while queue:
        key = queue.pop()
        if key in seen:
            continue
        seen.add(key)
        if len(seen) > limit:
            raise NetlistError(f"{circuit.name}: more than {limit} states; the walk was not finished")
        bits, state = key
        previous = dict(zip(internal, state))
        vector = dict(zip(inputs, bits))
        values, floating = settle(circuit, {**RAILS, **vector}, previous)
        for net in sorted(floating & gates):
            findings.setdefault(net, Finding(net, vector, previous))
        for index in range(len(inputs)):
            flipped = list(bits)
            flipped[index] ^= 1
            nxt, _ = settle(circuit, {**RAILS, **dict(zip(inputs, flipped))}, values)
            queue.append((tuple(flipped), tuple(nxt.get(n) for n in internal)))
    return sorted(findings.values(), key=lambda f: f.net), len(seen)
