import re

from . import figures, logic

GENERATOR = "python3 -m andorcheck.characterise"
LIBRARY = "andorcheck"

# the Verilog delays are the typical tables' entries at this transition (ns) and load (fF)
SPECIFY_CORNER = "tt_3p30V_25C"
SPECIFY_POINT = (1.0, 20.0)

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")

# templates of the power-clocked cells, whose clock transitions have an index of their own
CLOCK_DELAY = "clock_delay"
CLOCK_ENERGY = "clock_energy"
CONSTRAINT = "constraint"

# the Verilog delays of power-clocked cells are taken at this PC transition (ns) and load (fF)
CLOCK_SPECIFY_POINT = (8.0, 20.0)


class LibertyError(ValueError):
    pass


def number(value):
    text = f"{value:.6g}"
    return "0" if text == "-0" else text


def library_name(corner):
    return f"{LIBRARY}_{corner}"


def _index(values, scale=1.0):
    return ", ".join(number(value * scale) for value in values)


def _values(table, scale=1.0):
    rows = [", ".join(number(value * scale) for value in row) for row in table]
    return ", \\\n".join(f'          "{row}"' for row in rows)


def _table(kind, template, table, transitions, loads, scale=1.0):
    return [
        f"        {kind} ({template}) {{",
        f'          index_1 ("{_index(transitions)}");',
        f'          index_2 ("{_index(loads, 1e-3)}");',
        "          values ( \\",
        _values(table, scale) + " \\",
        "          );",
        "        }",
    ]


def _check_grid(result):
    transitions, loads = result["transitions_ns"], result["loads_ff"]
    figures.check_indices(transitions, loads)
    for arc in result["arcs"]:
        for name in TABLES + ("rise_energy", "fall_energy"):
            table = arc.get(name)
            if table is None:
                raise LibertyError(f"{result['cell']}: arc {arc['pin']} has no {name} table")
            if len(table) != len(transitions) or any(len(row) != len(loads) for row in table):
                raise LibertyError(f"{result['cell']}: {name} of {arc['pin']} does not fit "
                                   f"{len(transitions)} by {len(loads)}")
    return transitions, loads


def _check_function(result, output, function):
    tree = logic.parse(function)
    unknown = logic.pins(tree) - set(result["inputs"])
    if unknown:
        raise LibertyError(f"{result['cell']}: {output} = {function} reads {sorted(unknown)}, "
                           "which are not inputs")
    return tree


def _when(state):
    return "&".join(name if value else f"!{name}" for name, value in state.items())


def cell_text(result):
    if "clocked" in result:
        return clocked_cell_text(result)
    name = result["cell"]
    transitions, loads = _check_grid(result)
    template = f"delay_{len(transitions)}x{len(loads)}"
    energy = f"energy_{len(transitions)}x{len(loads)}"
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{name} has no leakage state")
    mean = sum(entry["watt"] for entry in leakage) / len(leakage)
    lines = [f"  cell ({name}) {{", f"    area : {number(result['area_um2'])};",
             f"    cell_leakage_power : {number(mean * 1e12)};"]
    if not result["functions"]:
        lines += ["    dont_touch : true;", "    dont_use : true;", "  }"]
        return "\n".join(lines)
    for entry in leakage:
        lines += ["    leakage_power () {", f"      value : {number(entry['watt'] * 1e12)};",
                  f'      when : "{_when(entry["state"])}";', "    }"]
    for pin in result["inputs"]:
        capacitance = result["capacitance_ff"].get(pin)
        if capacitance is None:
            raise LibertyError(f"{name}: input {pin} has no capacitance")
        mean = (capacitance["rise"] + capacitance["fall"]) / 2
        lines += [f"    pin ({pin}) {{", "      direction : input;",
                  f"      capacitance : {number(mean * 1e-3)};",
                  f"      rise_capacitance : {number(capacitance['rise'] * 1e-3)};",
                  f"      fall_capacitance : {number(capacitance['fall'] * 1e-3)};",
                  f"      max_transition : {number(transitions[-1])};", "    }"]
    for output, function in result["functions"].items():
        _check_function(result, output, function)
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{function}";',
                  f"      max_capacitance : {number(loads[-1] * 1e-3)};"]
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        if not arcs:
            raise LibertyError(f"{name}: output {output} has no arc")
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc["pin"]}";',
                      f"        timing_sense : {arc['sense']};",
                      "        timing_type : combinational;"]
            for table in TABLES:
                lines += _table(table, template, arc[table], transitions, loads)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc["pin"]}";']
            lines += _table("rise_power", energy, arc["rise_energy"], transitions, loads, 1e-3)
            lines += _table("fall_power", energy, arc["fall_energy"], transitions, loads, 1e-3)
            lines.append("      }")
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines)


def _constraint_table(kind, table, clock, data):
    if len(table) != len(clock) or any(len(row) != len(data) for row in table):
        raise LibertyError(f"a {kind} table does not fit {len(clock)} by {len(data)}")
    return [f"        {kind} ({CONSTRAINT}) {{", f'          index_1 ("{_index(clock)}");',
            f'          index_2 ("{_index(data)}");', "          values ( \\",
            _values(table) + " \\", "          );", "        }"]


def _pin_capacitance(name, capacitance):
    if capacitance is None:
        raise LibertyError(f"pin {name} has no capacitance")
    mean = (capacitance["rise"] + capacitance["fall"]) / 2
    return [f"      capacitance : {number(mean * 1e-3)};",
            f"      rise_capacitance : {number(capacitance['rise'] * 1e-3)};",
            f"      fall_capacitance : {number(capacitance['fall'] * 1e-3)};"]


def clocked_cell_text(result):
    """A power-clocked stage is written as a latch enabled by its gate clock while its input
    pair is complementary, as the kit writes its clock-gating cells. Its outputs are clock & IQ
    and clock & IQN, with arcs from the clock and setup and hold of the pair against the
    clock's rise."""
    name = result["cell"]
    stage = result["clocked"]
    clock, gate = stage["clock"], stage["gate"]
    true, false = stage["data"]
    outputs = stage["outputs"]
    transitions, loads = _check_grid(result)
    leakage = result["leakage"]
    if not leakage:
        raise LibertyError(f"{name} has no leakage state")
    capacitance = result.get("capacitance_ff") or {}
    constraints = result.get("constraints") or {}
    for key in ("setup_rise", "setup_fall", "hold_rise", "hold_fall"):
        if key not in constraints:
            raise LibertyError(f"{name} has no {key} table")
    clock_index, data_index = result["constraint_clock_ns"], result["constraint_data_ns"]
    # the setup tables carry no load index and hold up to the load at which they were found
    max_load = result.get("max_capacitance_ff")
    if (isinstance(max_load, bool) or not isinstance(max_load, (int, float))
            or not loads[0] <= max_load <= loads[-1]):
        raise LibertyError(f"{name}: max_capacitance_ff {max_load!r} is not a load from "
                           f"{number(loads[0])} to {number(loads[-1])} fF")
    mean = sum(entry["watt"] for entry in leakage) / len(leakage)
    lines = [f"  cell ({name}) {{", f"    area : {number(result['area_um2'])};",
             f"    cell_leakage_power : {number(mean * 1e12)};"]
    for entry in leakage:
        if entry["clock"]:
            held = outputs[0] if entry["item"] else outputs[1]
            when = f"{clock}&!{gate}&{held}"
        else:
            when = f"!{clock}&{gate}&" + (f"{true}&!{false}" if entry["item"]
                                          else f"!{true}&{false}")
        lines += ["    leakage_power () {", f"      value : {number(entry['watt'] * 1e12)};",
                  f'      when : "{when}";', "    }"]
    # a pair at 0 V on both rails loads nothing, so the stage repeats its last item
    lines += ["    latch (IQ, IQN) {", f'      enable : "{gate} & ({true} ^ {false})";',
              f'      data_in : "{true}";',
              "    }"]
    for pin in (clock, gate):
        lines += [f"    pin ({pin}) {{", "      direction : input;", "      clock : true;"]
        lines += _pin_capacitance(pin, capacitance.get(pin))
        lines += [f"      max_transition : {number(transitions[-1])};", "    }"]
    # A rising is a new 1 and A_N rising a new 0, so A_N takes A's other table
    senses = {true: ("rise", "fall"), false: ("fall", "rise")}
    for pin in (true, false):
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        lines += _pin_capacitance(pin, capacitance.get(pin))
        lines.append(f"      max_transition : {number(data_index[-1])};")
        rise, fall = senses[pin]
        for kind in ("setup", "hold"):
            lines += ["      timing () {", f'        related_pin : "{clock}";',
                      f"        timing_type : {kind}_rising;"]
            lines += _constraint_table("rise_constraint", constraints[f"{kind}_{rise}"],
                                       clock_index, data_index)
            lines += _constraint_table("fall_constraint", constraints[f"{kind}_{fall}"],
                                       clock_index, data_index)
            lines.append("      }")
        lines.append("    }")
    for output, state in zip(outputs, ("IQ", "IQN")):
        arcs = [arc for arc in result["arcs"] if arc["output"] == output]
        if len(arcs) != 1 or arcs[0]["pin"] != clock:
            raise LibertyError(f"{name}: output {output} needs one arc from {clock}")
        arc = arcs[0]
        lines += [f"    pin ({output}) {{", "      direction : output;",
                  f'      function : "{clock} & {state}";',
                  f"      max_capacitance : {number(max_load * 1e-3)};",
                  "      timing () {", f'        related_pin : "{clock}";',
                  f"        timing_sense : {arc['sense']};",
                  "        timing_type : combinational;"]
        for table in TABLES:
            lines += _table(table, CLOCK_DELAY, arc[table], transitions, loads)
        lines += ["      }", "      internal_power () {", f'        related_pin : "{clock}";']
        lines += _table("rise_power", CLOCK_ENERGY, arc["rise_energy"], transitions, loads,
                        1e-3)
        lines += _table("fall_power", CLOCK_ENERGY, arc["fall_energy"], transitions, loads,
                        1e-3)
        lines += ["      }", "    }"]
    lines.append("  }")
    return "\n".join(lines)


def _templates(results):
    grids = {}
    for result in results:
        if "clocked" in result:
            continue
        grids[(len(result["transitions_ns"]), len(result["loads_ff"]))] = result
    lines = []
    for (rows, columns), result in sorted(grids.items()):
        transitions, loads = result["transitions_ns"], result["loads_ff"]
        for kind, template, first in (("lu_table_template", "delay", "input_net_transition"),
                                      ("power_lut_template", "energy", "input_transition_time")):
            lines += [f"  {kind} ({template}_{rows}x{columns}) {{",
                      f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{_index(transitions)}");',
                      f'    index_2 ("{_index(loads, 1e-3)}");', "  }"]
    clocked = [result for result in results if "clocked" in result]
    for result in clocked[:1]:
        transitions, loads = result["transitions_ns"], result["loads_ff"]
        for other in clocked[1:]:
            if (other["transitions_ns"], other["loads_ff"], other["constraint_clock_ns"],
                    other["constraint_data_ns"]) != (transitions, loads,
                                                     result["constraint_clock_ns"],
                                                     result["constraint_data_ns"]):
                raise LibertyError(f"{other['cell']} and {result['cell']} are power-clocked "
                                   "cells on different indices")
        for kind, template, first in (("lu_table_template", CLOCK_DELAY,
                                       "input_net_transition"),
                                      ("power_lut_template", CLOCK_ENERGY,
                                       "input_transition_time")):
            lines += [f"  {kind} ({template}) {{", f"    variable_1 : {first};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{_index(transitions)}");',
                      f'    index_2 ("{_index(loads, 1e-3)}");', "  }"]
        lines += [f"  lu_table_template ({CONSTRAINT}) {{",
                  "    variable_1 : related_pin_transition;",
                  "    variable_2 : constrained_pin_transition;",
                  f'    index_1 ("{_index(result["constraint_clock_ns"])}");',
                  f'    index_2 ("{_index(result["constraint_data_ns"])}");', "  }"]
    return lines


def library_text(corner, results, source):
    if not results:
        raise LibertyError("no cell to write")
    for result in results:
        if result["corner"] != corner.name:
            raise LibertyError(f"{result['cell']} was characterised at {result['corner']}, "
                               f"not {corner.name}")
    name = library_name(corner.name)
    ramp = 100 / (figures.SLEW_UPPER - figures.SLEW_LOWER)
    lines = [
        f"/* generated by {GENERATOR} from {source} */",
        f"library ({name}) {{",
        f'  comment : "{corner.name}: mos_{corner.process}, {number(corner.vdd)} V, '
        f"{number(corner.temp)} C; input driven by a straight ramp from rail to rail in "
        f'{number(ramp)} times the input transition";',
        "  delay_model : table_lookup;",
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1uA";',
        '  pulling_resistance_unit : "1kohm";',
        '  leakage_power_unit : "1pW";',
        "  capacitive_load_unit (1,pf);",
        "  nom_process : 1;",
        f"  nom_temperature : {number(corner.temp)};",
        f"  nom_voltage : {number(corner.vdd)};",
        f"  operating_conditions ({corner.name}) {{",
        "    process : 1;",
        f"    temperature : {number(corner.temp)};",
        f"    voltage : {number(corner.vdd)};",
        "  }",
        f"  default_operating_conditions : {corner.name};",
        f"  input_threshold_pct_rise : {figures.INPUT_THRESHOLD};",
        f"  input_threshold_pct_fall : {figures.INPUT_THRESHOLD};",
        f"  output_threshold_pct_rise : {figures.OUTPUT_THRESHOLD};",
        f"  output_threshold_pct_fall : {figures.OUTPUT_THRESHOLD};",
        f"  slew_lower_threshold_pct_rise : {figures.SLEW_LOWER};",
        f"  slew_lower_threshold_pct_fall : {figures.SLEW_LOWER};",
        f"  slew_upper_threshold_pct_rise : {figures.SLEW_UPPER};",
        f"  slew_upper_threshold_pct_fall : {figures.SLEW_UPPER};",
        "  slew_derate_from_library : 1;",
        "  default_cell_leakage_power : 0;",
        "  default_fanout_load : 1;",
        "  default_input_pin_cap : 0;",
        "  default_output_pin_cap : 0;",
        "  default_inout_pin_cap : 0;",
        "  default_leakage_power_density : 0;",
    ]
    lines += _templates(results)
    for result in sorted(results, key=lambda entry: entry["cell"]):
        lines.append(cell_text(result))
    lines += ["}", ""]
    return "\n".join(lines)


def specify_delays(result):
    """(output, pin, rise, fall) in ns"""
    transitions, loads = _check_grid(result)
    transition, load = SPECIFY_POINT
    if transition not in transitions or load not in loads:
        raise LibertyError(f"the Verilog delay point {SPECIFY_POINT} is off the grid")
    row, column = transitions.index(transition), loads.index(load)
    return [(arc["output"], arc["pin"], number(arc["cell_rise"][row][column]),
             number(arc["cell_fall"][row][column])) for arc in result["arcs"]]


def clocked_specify(result):
    """delays at CLOCK_SPECIFY_POINT, and the greatest setup and hold"""
    transitions, loads = _check_grid(result)
    transition, load = CLOCK_SPECIFY_POINT
    if transition not in transitions or load not in loads:
        raise LibertyError(f"the Verilog delay point {CLOCK_SPECIFY_POINT} is off the grid")
    row, column = transitions.index(transition), loads.index(load)
    delays = [(arc["output"], arc["pin"], number(arc["cell_rise"][row][column]),
               number(arc["cell_fall"][row][column])) for arc in result["arcs"]]
    constraints = result["constraints"]
    setup = max(value for sense in ("setup_rise", "setup_fall")
                for row in constraints[sense] for value in row)
    hold = max(value for sense in ("hold_rise", "hold_fall")
               for row in constraints[sense] for value in row)
    return delays, number(setup), number(hold)


def clocked_verilog_text(result, ports, source):
    name = result["cell"]
    stage = result["clocked"]
    clock = stage["clock"]
    true, false = stage["data"]
    outputs = stage["outputs"]
    signals = [port for port in ports if port not in figures.SUPPLIES]
    known = set(stage["data"]) | set(outputs) | {clock, stage["gate"]}
    if set(signals) != known:
        raise LibertyError(f"{name}: ports {signals} are not the stage's {sorted(known)}")
    delays, setup, hold = clocked_specify(result)
    lines = [f"// generated by {GENERATOR} from {source}", "`timescale 1ns/1ps",
             f"module {name} ({', '.join(signals)});"]
    lines += [f"  {'output' if port in outputs else 'input'} {port};" for port in signals]
    lines += [
        "",
        f"  // pair keeps the last complementary value of {true} and {false}. A stage's inputs",
        f"  // return to 0 in the time step in which {clock} rises, so the state is loaded from",
        "  // the pair and not from the inputs of that step",
        "  reg pair;",
        "  reg state;",
        "",
        f"  always @({true} or {false})",
        f"    if ({true} ^ {false})",
        f"      pair = {true};",
        "",
        f"  always @(posedge {clock})",
        "    state <= pair;",
        "",
        f"  assign {outputs[0]} = {clock} & state;",
        f"  assign {outputs[1]} = {clock} & ~state;",
        "",
        "  specify",
    ]
    lines += [f"    ({pin} => {output}) = ({rise}, {fall});" for output, pin, rise, fall in delays]
    lines += [f"    $setuphold(posedge {clock}, {pin}, {setup}, {hold});" for pin in (true, false)]
    lines += ["  endspecify", "endmodule", ""]
    return "\n".join(lines)


def verilog_text(result, ports, source):
    if "clocked" in result:
        return clocked_verilog_text(result, ports, source)
    name = result["cell"]
    signals = [port for port in ports if port not in figures.SUPPLIES]
    lines = [f"// generated by {GENERATOR} from {source}", "`timescale 1ns/1ps",
             f"module {name} ({', '.join(signals)});"]
    for port in signals:
        if port in result["inputs"]:
            lines.append(f"  input {port};")
        elif port in result["functions"]:
            lines.append(f"  output {port};")
        else:
            raise LibertyError(f"{name}: port {port} is neither an input nor an output")
    if result["functions"]:
        lines.append("")
    for output, function in result["functions"].items():
        tree = _check_function(result, output, function)
        lines.append(f"  assign {output} = {logic.verilog(tree)};")
    delays = specify_delays(result)
    if delays:
        lines += ["", "  specify"]
        lines += [f"    ({pin} => {output}) = ({rise}, {fall});"
                  for output, pin, rise, fall in delays]
        lines.append("  endspecify")
    lines += ["endmodule", ""]
    return "\n".join(lines)


# reading

LEXEME = re.compile(r'\s+|/\*.*?\*/|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


class Group:

    def __init__(self, kind, args):
        self.kind = kind
        self.args = args
        self.attributes = {}
        self.complex = {}
        self.groups = []

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]

    def one(self, kind, name=None):
        found = self.find(kind, name)
        if len(found) != 1:
            what = f"{kind} ({name})" if name else kind
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has {len(found)} {what} "
                               "groups, not one")
        return found[0]

    def number(self, attribute):
        if attribute not in self.attributes:
            raise LibertyError(f"{self.kind} ({', '.join(self.args)}) has no {attribute}")
        try:
            return float(self.attributes[attribute])
        except ValueError as error:
            raise LibertyError(f"{attribute} is not a number: {self.attributes[attribute]}") \
                from error


def _lexemes(text):
    position = 0
    tokens = []
    while position < len(text):
        match = LEXEME.match(text, position)
        if not match:
            raise LibertyError(f"unreadable Liberty at character {position}")
        token = match.group(0)
        position = match.end()
        if token.isspace() or token.startswith("/*") or token == "\\\n":
            continue
        tokens.append(token[1:-1] if token.startswith('"') else token)
    return tokens


def parse(text):
    """library group of a Liberty file"""
    tokens = _lexemes(text)
    position = 0

    def expect(token):
        nonlocal position
        if position >= len(tokens) or tokens[position] != token:
            found = tokens[position] if position < len(tokens) else "the end"
            raise LibertyError(f"expected {token!r}, found {found!r}")
        position += 1

    def body(group):
        nonlocal position
        while position < len(tokens) and tokens[position] != "}":
            name = tokens[position]
            position += 1
            if position < len(tokens) and tokens[position] == ":":
                position += 1
                if position >= len(tokens):
                    raise LibertyError(f"attribute {name} has no value")
                group.attributes[name] = tokens[position]
                position += 1
                expect(";")
                continue
            expect("(")
            args = []
            while position < len(tokens) and tokens[position] != ")":
                if tokens[position] != ",":
                    args.append(tokens[position])
                position += 1
            expect(")")
            if position < len(tokens) and tokens[position] == "{":
                position += 1
                child = Group(name, args)
                body(child)
                expect("}")
                group.groups.append(child)
            else:
                expect(";")
                group.complex[name] = args

    root = Group("", [])
    body(root)
    if position != len(tokens):
        raise LibertyError("unbalanced braces")
    libraries = root.find("library")
    if len(libraries) != 1:
        raise LibertyError(f"{len(libraries)} library groups, not one")
    return libraries[0]


def table(group):
    """(index_1, index_2, values) of a table group"""
    try:
        first = [float(value) for value in group.complex["index_1"][0].split(",")]
        second = [float(value) for value in group.complex["index_2"][0].split(",")]
        rows = [[float(value) for value in row.split(",")] for row in group.complex["values"]]
    except (KeyError, IndexError, ValueError) as error:
        raise LibertyError(f"{group.kind} is not a two-index table: {error}") from error
    if len(rows) != len(first) or any(len(row) != len(second) for row in rows):
        raise LibertyError(f"{group.kind}: values do not fit the indices")
    return first, second, rows


def interpolate(entry, x, y):
    """bilinear, inside the table only"""
    first, second, rows = entry
    if not (first[0] <= x <= first[-1] and second[0] <= y <= second[-1]):
        raise LibertyError(f"({x}, {y}) lies outside the table")

    def bracket(index, value):
        for position in range(len(index) - 1):
            if index[position] <= value <= index[position + 1]:
                return position, (value - index[position]) / (index[position + 1] - index[position])
        raise LibertyError(f"{value} is not inside {index}")

    i, u = bracket(first, x)
    j, v = bracket(second, y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])
