from . import characterise as ch
from . import sequential as sq
from .liberty import LibertyError, number, row_text, table

CONSTRAINT_TEMPLATE = "constraint_2x2"
PULSE_TEMPLATE = "pulse_2"
CLOCK_POWER_TEMPLATE = "clock_power_5"
EDGE_TYPES = {"rise": "rising_edge", "fall": "falling_edge"}
CONSTRAINT_TYPES = {("setup", "rise"): "setup_rising", ("setup", "fall"): "setup_falling",
                    ("hold", "rise"): "hold_rising", ("hold", "fall"): "hold_falling"}


FlopResult = sq.FlopResult


def templates():
    """The lookup templates that flip-flop cells use beside the library's delay and energy templates."""
    slews = row_text([f"{s:g}" for s in sq.CONSTRAINT_SLEWS_NS])
    return [f"  lu_table_template ({CONSTRAINT_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
            "    variable_2 : related_pin_transition;", f"    index_1 ({slews});", f"    index_2 ({slews});", "  }",
            f"  lu_table_template ({PULSE_TEMPLATE}) {{", "    variable_1 : constrained_pin_transition;",
            f"    index_1 ({slews});", "  }",
            f"  power_lut_template ({CLOCK_POWER_TEMPLATE}) {{", "    variable_1 : input_transition_time;",
            f"    index_1 ({row_text([f'{s:g}' for s in ch.SLEWS_NS])});", "  }"]


def function(spec):
    """Q from the two-ff state: IQ1 stored on CLK rising, IQ2 on CLK falling, shown while the clock sits at the
    level its edge leaves."""
    if spec.edges == ("rise",):
        return "IQ1"
    if spec.edges == ("fall",):
        return "IQ2"
    if sorted(spec.edges) == ["fall", "rise"]:
        return f"({spec.clock}&IQ1)|(!{spec.clock}&IQ2)"
    raise LibertyError(f"{spec.name}: storing edges {spec.edges} are not rise, fall or both")


def constraint_table(name, values, indent):
    """A 2 by 2 constraint table, {(data slew, clock slew): ns}."""
    pad = " " * indent
    slews = sq.CONSTRAINT_SLEWS_NS
    rows = [row_text([number(values[(data, clock)]) for clock in slews]) for data in slews]
    return [f"{pad}{name} ({CONSTRAINT_TEMPLATE}) {{", f"{pad}  values ( \\",
            f"{pad}    {rows[0]}, \\", f"{pad}    {rows[1]} \\", f"{pad}  );", f"{pad}}}"]


def one_row(name, template, values, indent, scale=1.0):
    pad = " " * indent
    return [f"{pad}{name} ({template}) {{", f"{pad}  values ({row_text([number(v, scale) for v in values])});",
            f"{pad}}}"]


def full_table(result):
    expected = {(i, j) for i in range(len(ch.SLEWS_NS)) for j in range(len(ch.LOADS_PF))}
    if set(result.table) != expected:
        raise LibertyError(f"{result.cell.name}: clock table misses points {sorted(expected - set(result.table))}")


def cell_lines(result):
    spec = result.cell
    full_table(result)
    lines = [f"  cell ({spec.name}) {{", f"    area : {result.area:.4f};"]
    for edge in spec.edges:
        index = 1 if edge == "rise" else 2
        clocked = spec.clock if edge == "rise" else f"!{spec.clock}"
        lines += [f"    ff (IQ{index}, IQN{index}) {{", f'      clocked_on : "{clocked}";',
                  f'      next_state : "{spec.data}";', "    }"]

    # output
    lines += [f"    pin ({spec.output}) {{", '      direction : "output";', f'      function : "{function(spec)}";',
              f"      max_capacitance : {ch.KIT_LOADS_PF[-1]:g};"]
    for edge in spec.edges:
        def pick(sense, key):
            return {point: values[(edge, sense)][key] for point, values in result.table.items()}

        lines += ["      timing () {", f'        related_pin : "{spec.clock}";', "        timing_sense : non_unate;",
                  f"        timing_type : {EDGE_TYPES[edge]};"]
        lines += table("cell_rise", "delay_5x5", pick("rise", "delay"), 1e9, 8)
        lines += table("rise_transition", "delay_5x5", pick("rise", "slew"), 1e9, 8)
        lines += table("cell_fall", "delay_5x5", pick("fall", "delay"), 1e9, 8)
        lines += table("fall_transition", "delay_5x5", pick("fall", "slew"), 1e9, 8)
        lines.append("      }")
    # the output's energy is the clock edge's with the output moving, the larger of the storing edges
    lines += ["      internal_power () {", f'        related_pin : "{spec.clock}";']
    for sense in ("rise", "fall"):
        grid = {point: max(values["energy"][(edge, sense)] for edge in spec.edges)
                for point, values in result.table.items()}
        lines += table(f"{sense}_power", "energy_5x5", grid, 1e12, 8)
    lines += ["      }", "    }"]

    # clock
    clock = result.capacitance["clock"]
    lines += [f"    pin ({spec.clock}) {{", '      direction : "input";', "      clock : true;",
              f"      capacitance : {number((clock['rise'] + clock['fall']) / 2, 1e12)};",
              f"      rise_capacitance : {number(clock['rise'], 1e12)};",
              f"      fall_capacitance : {number(clock['fall'], 1e12)};",
              f"      max_transition : {ch.KIT_SLEWS_NS[-1]:g};",
              "      timing () {", f'        related_pin : "{spec.clock}";', "        timing_type : min_pulse_width;"]
    for level, name in (("high", "rise_constraint"), ("low", "fall_constraint")):
        try:
            values = [result.pulses[sq.Pulse(level, slew)] for slew in sq.CONSTRAINT_SLEWS_NS]
        except KeyError as err:
            raise LibertyError(f"{spec.name}: no minimum pulse width {err.args[0].label}") from None
        lines += one_row(name, PULSE_TEMPLATE, values, 8)
    lines += ["      }", "      internal_power () {"]
    for edge in ("rise", "fall"):
        values = [result.table[(i, 0)]["energy"][(edge, "none")] for i in range(len(ch.SLEWS_NS))]
        lines += one_row(f"{edge}_power", CLOCK_POWER_TEMPLATE, values, 8, 1e12)
    lines += ["      }", "    }"]

    # data
    data = result.capacitance["data"]
    lines += [f"    pin ({spec.data}) {{", '      direction : "input";',
              f"      capacitance : {number((data['rise'] + data['fall']) / 2, 1e12)};",
              f"      rise_capacitance : {number(data['rise'], 1e12)};",
              f"      fall_capacitance : {number(data['fall'], 1e12)};",
              f"      max_transition : {ch.KIT_SLEWS_NS[-1]:g};"]
    for kind in ("setup", "hold"):
        for edge in spec.edges:
            lines += ["      timing () {", f'        related_pin : "{spec.clock}";',
                      f"        timing_type : {CONSTRAINT_TYPES[(kind, edge)]};"]
            for sense in ("rise", "fall"):
                values = {}
                for data_slew in sq.CONSTRAINT_SLEWS_NS:
                    for clock_slew in sq.CONSTRAINT_SLEWS_NS:
                        search = sq.Search(kind, edge, sense, data_slew, clock_slew)
                        if search not in result.constraints:
                            raise LibertyError(f"{spec.name}: no {search.label}")
                        values[(data_slew, clock_slew)] = result.constraints[search]
                lines += constraint_table(f"{sense}_constraint", values, 8)
            lines.append("      }")
    lines += ["    }", "  }"]
    return lines


def verilog(result, point=(1, 1)):
    """Verilog model of a flip-flop: one state register loaded on every storing edge, with Q driven from it alone
    so that a dual-edge register does not race in zero-delay simulation, and specify delays and checks from one
    point of the tables."""
    spec = result.cell
    i, j = point
    events = " or ".join(("posedge " if edge == "rise" else "negedge ") + spec.clock for edge in spec.edges)
    lines = ["`timescale 1ns/1ps", "`celldefine", f"module {spec.name} ({spec.clock}, {spec.data}, {spec.output});",
             f"  input {spec.clock}, {spec.data};", f"  output {spec.output};", "  reg state;", "",
             f"  always @({events}) state <= {spec.data};", f"  assign {spec.output} = state;", "", "  specify"]
    slew = sq.CONSTRAINT_SLEWS_NS[0]
    for edge in spec.edges:
        keyword = "posedge" if edge == "rise" else "negedge"
        arcs = result.table[(i, j)]
        rise, fall = arcs[(edge, "rise")]["delay"] * 1e9, arcs[(edge, "fall")]["delay"] * 1e9
        lines.append(f"    ({keyword} {spec.clock} => ({spec.output} : {spec.data})) = ({rise:.4f}, {fall:.4f});")
        # $setuphold, because a hold time may be negative
        setup = max(result.constraints[sq.Search("setup", edge, sense, slew, slew)] for sense in sq.SENSES)
        hold = max(result.constraints[sq.Search("hold", edge, sense, slew, slew)] for sense in sq.SENSES)
        lines.append(f"    $setuphold({keyword} {spec.clock}, {spec.data}, {setup:.4f}, {hold:.4f});")
    for level in ("high", "low"):
        keyword = "posedge" if level == "high" else "negedge"
        lines.append(f"    $width({keyword} {spec.clock}, {result.pulses[sq.Pulse(level, slew)]:.4f});")
    lines += ["  endspecify", "endmodule", "`endcelldefine"]
    return "\n".join(lines) + "\n"
