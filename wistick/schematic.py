import io

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21.pdk_data import IhpMosParams
from ihp_hdl21.primitives.primitives import LV_NMOS, LV_PMOS

MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}


def nmos(w, l=0.13, ng=1):
    return LV_NMOS(IhpMosParams(w=w * µ, l=l * µ, ng=ng))


def pmos(w, l=0.13, ng=1):
    return LV_PMOS(IhpMosParams(w=w * µ, l=l * µ, ng=ng))


def port_order(module):
    return list(module.ports.keys())


def spice(module):
    """The schematic netlist as SPICE, through Hdl21's own netlister."""
    out = io.StringIO()
    h.netlist(module, out, fmt="spice")
    return out.getvalue()


def microns(value):
    return float(value) * 1e6 if abs(float(value)) < 1e-3 else float(value)


def submodules(module):
    """Instances of other modules, as (name, module, nets in the module's port order)."""
    found = []
    for name, instance in module.instances.items():
        if isinstance(instance.of, h.Module):
            conns = {port: sig.name for port, sig in instance.conns.items()}
            found.append((name, instance.of, [conns[port] for port in port_order(instance.of)]))
    return found


def port_directions(module):
    """I, O or B for each port, from the port's own direction."""
    names = {h.PortDir.INPUT: "I", h.PortDir.OUTPUT: "O", h.PortDir.INOUT: "B"}
    return {name: names[port.direction] for name, port in module.ports.items()}


def devices(module):
    """(name, model, drain, gate, source, bulk, w_um, l_um, ng) of each transistor."""
    found = []
    for name, instance in module.instances.items():
        if isinstance(instance.of, h.Module):
            continue
        of = instance.of
        model = getattr(getattr(of, "module", None), "name", None)
        if model not in MODELS:
            raise ValueError(f"instance {name} of {model} is not a kit transistor")
        params = of.params
        conns = {port: sig.name for port, sig in instance.conns.items()}
        found.append((name, model, conns["d"], conns["g"], conns["s"], conns["b"],
                      microns(params.w), microns(params.l), int(params.ng)))
    return found


def cdl(module, directions):
    """The schematic as CDL in the kit's style, one M card for each transistor.

    A module that instantiates other modules gets their subcircuits first, each once, and an X card for each
    instance under the instance's own name, so that a bench reaches a copy's nets as xdut.x1.MID.
    """
    written, parts = set(), []

    def write(item, item_directions):
        for _, sub, _ in submodules(item):
            if sub.name not in written:
                write(sub, port_directions(sub))
        written.add(item.name)
        ports = port_order(item)
        lines = [f".SUBCKT {item.name} {' '.join(ports)}",
                 "*.PININFO " + " ".join(f"{p}:{item_directions[p]}" for p in ports)]
        for name, model, d, g, s, b, w, l, ng in devices(item):
            prefix = "MN" if MODELS[model] == "n" else "MP"
            lines.append(f"{prefix}_{name} {d} {g} {s} {b} {model} m=1 w={w:.3f}u l={l * 1000:.2f}n ng={ng}")
        for name, sub, nets in submodules(item):
            if not name.lower().startswith("x"):
                raise ValueError(f"instance {name} of {sub.name} must be named x..., as a SPICE subcircuit call")
            lines.append(f"{name} {' '.join(nets)} {sub.name}")
        lines.append(".ENDS")
        parts.append("\n".join(lines) + "\n")

    write(module, directions)
    return "\n".join(parts)
