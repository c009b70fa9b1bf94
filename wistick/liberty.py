import math
import re

from . import characterise as ch

DELAY_TEMPLATE = "delay_5x5"
ENERGY_TEMPLATE = "energy_5x5"
MAX_TRANSITION_NS = ch.KIT_SLEWS_NS[-1]
MAX_CAPACITANCE_PF = ch.KIT_LOADS_PF[-1]


class LibertyError(Exception):
    pass


def number(value, scale=1.0):
    scaled = value * scale
    if not math.isfinite(scaled):
        raise LibertyError(f"value {value!r} is not finite")
    return f"{scaled:.6g}"


def row_text(values):
    return '"' + ", ".join(values) + '"'


def table(name, template, grid, scale, indent):
    pad = " " * indent
    rows = [row_text([number(grid[(i, j)], scale) for j in range(len(ch.LOADS_PF))]) for i in range(len(ch.SLEWS_NS))]
    lines = [f"{pad}{name} ({template}) {{",
             f"{pad}  index_1 ({row_text([f'{s:g}' for s in ch.SLEWS_NS])});",
             f"{pad}  index_2 ({row_text([f'{c:g}' for c in ch.LOADS_PF])});",
             f"{pad}  values ( \\"]
    ends = [", \\"] * (len(rows) - 1) + [" \\"]
    lines += [f"{pad}    {row}{end}" for row, end in zip(rows, ends)]
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def when(state):
    return "&".join(pin if bit else f"!{pin}" for pin, bit in state.items())


def cell_lines(result):
    spec = result.cell
    leakage = [(state, power) for state, _, power, _ in result.leakage]
    if not leakage:
        raise LibertyError(f"{spec.name}: no leakage states")
    lines = [f"  cell ({spec.name}) {{", f"    area : {spec.area:.4f};",
             f"    cell_leakage_power : {number(sum(p for _, p in leakage) / len(leakage), 1e12)};"]
    for state, power in leakage:
        lines += ["    leakage_power () {", f"      value : {number(power, 1e12)};", f'      when : "{when(state)}";',
                  "    }"]
    lines += [f"    pin ({spec.output}) {{", '      direction : "output";', f'      function : "{spec.function}";',
              f"      max_capacitance : {MAX_CAPACITANCE_PF:g};"]
    for pin in spec.inputs:
        if pin not in result.arcs:
            raise LibertyError(f"{spec.name}: no arc from {pin}")
        arc = result.arcs[pin]
        grid = arc["table"]
        expected = {(i, j) for i in range(len(ch.SLEWS_NS)) for j in range(len(ch.LOADS_PF))}
        if set(grid) != expected:
            raise LibertyError(f"{spec.name}: arc from {pin} misses table points {sorted(expected - set(grid))}")

        def pick(edge, key):
            return {point: grid[point][edge][key] for point in grid}

        lines += ["      timing () {", f'        related_pin : "{pin}";', f"        timing_sense : {arc['sense']};",
                  "        timing_type : combinational;"]
        lines += table("cell_rise", DELAY_TEMPLATE, pick("rise", "delay"), 1e9, 8)
        lines += table("rise_transition", DELAY_TEMPLATE, pick("rise", "slew"), 1e9, 8)
        lines += table("cell_fall", DELAY_TEMPLATE, pick("fall", "delay"), 1e9, 8)
        lines += table("fall_transition", DELAY_TEMPLATE, pick("fall", "slew"), 1e9, 8)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{pin}";']
        lines += table("rise_power", ENERGY_TEMPLATE, pick("rise", "energy"), 1e12, 8)
        lines += table("fall_power", ENERGY_TEMPLATE, pick("fall", "energy"), 1e12, 8)
        lines += ["      }"]
    lines.append("    }")
    for pin in spec.inputs:
        if pin not in result.capacitance:
            raise LibertyError(f"{spec.name}: no capacitance for {pin}")
        cap = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", '      direction : "input";',
                  f"      capacitance : {number((cap['rise'] + cap['fall']) / 2, 1e12)};",
                  f"      rise_capacitance : {number(cap['rise'], 1e12)};",
                  f"      fall_capacitance : {number(cap['fall'], 1e12)};",
                  f"      max_transition : {number(spec.max_transition.get(pin, MAX_TRANSITION_NS))};", "    }"]
    lines.append("  }")
    return lines


def library(name, corner, results, generator):
    """Liberty text of one corner, with the kit's units and thresholds."""
    lines = [f"library ({name}) {{", f'  comment : "written by {generator} from the netlists of signoff extract";',
             "  delay_model : table_lookup;", "  capacitive_load_unit (1,pf);", '  current_unit : "1uA";',
             '  leakage_power_unit : "1pW";', '  pulling_resistance_unit : "1kohm";', '  time_unit : "1ns";',
             '  voltage_unit : "1V";', f"  nom_process : 1;", f"  nom_temperature : {corner.temp:g};",
             f"  nom_voltage : {corner.vdd:g};"]
    for edge in ("rise", "fall"):
        lines += [f"  input_threshold_pct_{edge} : {ch.DELAY_PCT};", f"  output_threshold_pct_{edge} : {ch.DELAY_PCT};",
                  f"  slew_lower_threshold_pct_{edge} : {ch.SLEW_LOW_PCT};",
                  f"  slew_upper_threshold_pct_{edge} : {ch.SLEW_HIGH_PCT};"]
    lines += ["  slew_derate_from_library : 1;", f"  operating_conditions ({corner.name}) {{", "    process : 1;",
              f"    temperature : {corner.temp:g};", f"    voltage : {corner.vdd:g};", "  }",
              f"  default_operating_conditions : {corner.name};",
              f"  lu_table_template ({DELAY_TEMPLATE}) {{", "    variable_1 : input_net_transition;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({row_text([f'{s:g}' for s in ch.SLEWS_NS])});",
              f"    index_2 ({row_text([f'{c:g}' for c in ch.LOADS_PF])});", "  }",
              f"  power_lut_template ({ENERGY_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
              "    variable_2 : total_output_net_capacitance;",
              f"    index_1 ({row_text([f'{s:g}' for s in ch.SLEWS_NS])});",
              f"    index_2 ({row_text([f'{c:g}' for c in ch.LOADS_PF])});", "  }"]
    flops = [result for result in results if hasattr(result, "constraints")]
    if flops:
        from . import flop_views
        lines += flop_views.templates()
    for result in results:
        if result.corner != corner:
            raise LibertyError(f"{result.cell.name} was characterised at {result.corner.name}, not {corner.name}")
        if result in flops:
            lines += flop_views.cell_lines(result)
        else:
            lines += cell_lines(result)
    lines.append("}")
    return "\n".join(lines) + "\n"


# reading back
def indexed(group):
    """A table group as {(index_1 value, index_2 value): value}."""
    first = [float(v) for v in group.get_array("index_1")[0]]
    second = [float(v) for v in group.get_array("index_2")[0]]
    values = group.get_array("values")
    return {(a, b): float(values[i][j]) for i, a in enumerate(first) for j, b in enumerate(second)}


def read(text, only=None):
    """Cells of a Liberty text (those named in only, where given) as {cell: {"area", "pins": {pin: {...}},
    "arcs": {(pin, related): {table: grid}}, "points": {(pin, related): {table: indexed}}}}. "points" holds
    the delay and transition tables and, where an internal_power group names its related pin, rise_power and
    fall_power."""
    from liberty.parser import parse_liberty

    try:
        parsed = parse_liberty(text)
    except Exception as err:
        raise LibertyError(f"cannot parse Liberty: {err}") from err
    cells = {}
    for cell in parsed.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        if only is not None and name not in only:
            continue
        entry = {"area": float(cell["area"]), "pins": {}, "arcs": {}, "points": {}}
        for pin in cell.get_groups("pin"):
            pin_name = str(pin.args[0]).strip('"')
            entry["pins"][pin_name] = {"direction": str(pin["direction"]).strip('"'),
                                       "capacitance": float(pin["capacitance"]) if pin["capacitance"] is not None
                                       else None,
                                       "function": str(pin["function"]).strip('"') if pin["function"] is not None
                                       else None}
            for timing in pin.get_groups("timing"):
                related = str(timing["related_pin"]).strip('"')
                tables = {}
                points = entry["points"].setdefault((pin_name, related), {})
                for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    group = timing.get_group(kind)
                    if group is None:
                        raise LibertyError(f"{name}/{pin_name}: timing from {related} has no {kind}")
                    tables[kind] = [[float(v) for v in row] for row in group.get_array("values")]
                    points[kind] = indexed(group)
                tables["sense"] = str(timing["timing_sense"])
                entry["arcs"][(pin_name, related)] = tables
            for power in pin.get_groups("internal_power"):
                if "related_pin" not in power:
                    continue
                points = entry["points"].setdefault((pin_name, str(power["related_pin"]).strip('"')), {})
                for kind in ("rise_power", "fall_power"):
                    for group in power.get_groups(kind):
                        points.setdefault(kind, {}).update(indexed(group))
        cells[name] = entry
    return cells


def verilog(name, lib_cell, inputs, output, point=(1, 1), window=None):
    """Verilog model of a combinational cell, its specify delays from one point of the Liberty tables. A filter's
    window, {"high": ns, "low": ns}, makes the model drive its output through an inertial delay of those thresholds,
    which removes shorter pulses with or without specify timing."""
    function = lib_cell["pins"][output]["function"]
    if not function:
        raise LibertyError(f"{name}: output {output} has no function")
    expression = re.sub(r"!", "~", function)
    ports = [output] + list(inputs)
    lines = ["// written by wistick lib from the typical Liberty", "`timescale 1ns/1ps", "`celldefine",
             f"module {name} ({', '.join(ports)});", f"  output {output};", f"  input {', '.join(inputs)};", ""]
    if window is None:
        lines.append(f"  assign {output} = {expression};")
    else:
        if list(inputs) != [expression]:
            raise LibertyError(f"{name}: a window needs the function {output} = input, not {function}")
        if set(window) != {"high", "low"} or not all(0 < window[key] < 10 for key in window):
            raise LibertyError(f"{name}: window {window} is not high and low thresholds in ns")
        lines += [f"  // pulses on {expression} shorter than HIGH_NS (from 0) or LOW_NS (from 1) never reach {output}",
                  f"  parameter real HIGH_NS = {window['high']:.3f};",
                  f"  parameter real LOW_NS = {window['low']:.3f};", "",
                  f"  assign #(HIGH_NS, LOW_NS) {output} = {expression};"]
    lines += ["", "  specify"]
    i, j = point
    for pin in inputs:
        arc = lib_cell["arcs"].get((output, pin))
        if arc is None:
            raise LibertyError(f"{name}: no arc from {pin} to {output}")
        rise, fall = arc["cell_rise"][i][j], arc["cell_fall"][i][j]
        polarity = "+" if arc["sense"] == "positive_unate" else "-" if arc["sense"] == "negative_unate" else ""
        lines.append(f"    ({pin} {polarity}=> {output}) = ({rise:.4f}, {fall:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
