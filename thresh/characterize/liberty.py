# Liberty writer

import textwrap

from thresh.characterize import constraints, scan, search, tasks

GENERATOR = "thresh.characterize"

HEADER = """/* {library}: thresh-capture cells at {process}, {vdd:g} V, {temp:g} C.
   Written by {generator} from ngspice runs on the netlists that signoff extract
   writes, with the kit's models (cornerMOSlv.lib, section mos_{process}).
   Delays are taken at 50 % of VDD and slews from 20 to 80 %, with straight input
   ramps whose 20 to 80 % time is the index value and a time step of at most 10 ps.
{grid}
   Internal power is the energy drawn from VDD over the event, less the static
   power of the operating points and the charge put on the output loads. A clear
   or preset arc is timed in the side state named by its when, the first within
   {tie_ps:g} ps of the slowest at slew {probe_slew} ns and load {probe_load} pF.
{constraints} */
"""

LIBRARY = """library ({library}) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_output_pin_cap : 0;
  default_max_transition : {max_slew};
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : {temp:g};
  nom_voltage : {vdd:g};
  operating_conditions ({library}) {{
    process : 1;
    temperature : {temp:g};
    voltage : {vdd:g};
  }}
  default_operating_conditions : {library};
  lu_table_template ({delay_template}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
  lu_table_template (constraint_2x2) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{constraint_slews}");
    index_2 ("{constraint_slews}");
  }}
  lu_table_template (width_2) {{
    variable_1 : constrained_pin_transition;
    index_1 ("{constraint_slews}");
  }}
  power_lut_template ({energy_template}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{slews}");
    index_2 ("{loads}");
  }}
"""

TABLE_ORDER = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
POWER_ORDER = ("rise_power", "fall_power")


def number(value):
    return f"{value:.6g}"


def index(values):
    return ", ".join(number(value) for value in values)


def table(name, template, values, indent):
    pad = " " * indent
    lines = [f"{pad}{name} ({template}) {{",
             f'{pad}  index_1 ("{index(tasks.SLEWS)}");',
             f'{pad}  index_2 ("{index(tasks.LOADS)}");',
             f"{pad}  values ( \\"]
    rows = [f'{pad}    "{index(row)}"' for row in values]
    lines.append(", \\\n".join(rows) + " \\")
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def check_table(cell, arc, name, values):
    if any(value is None for row in values for value in row):
        raise ValueError(f"{cell}: {arc.related} to {arc.output} {name} has unmeasured points")


def template(kind):
    return f"{kind}_{len(tasks.SLEWS)}x{len(tasks.LOADS)}"


def grid_note():
    """The header's paragraph on the table grid and its interpolation error."""
    text = (f"The tables hold {len(tasks.SLEWS)} x {len(tasks.LOADS)} of the kit's 7 x 7 index points over the "
            f"same range. Interpolated between them, the delays and slews of the 7 x 7 library of this method "
            f"were off by {tasks.GRID_ERROR}.")
    return textwrap.fill(text, width=84, initial_indent="   ", subsequent_indent="   ")


def constraint_note():
    """The header's paragraph on constraints, wrapped as the rest of the header."""
    text = (f"Setup, hold, recovery, removal and pulse widths are the least values at which "
            f"{constraints.CRITERION}, at a load of {number(constraints.LOAD)} pF. Each search takes at most "
            f"{search.MAX_SIMULATIONS} transients and ends with a bracket at most {number(search.WIDEST_NS * 1e3)} "
            f"ps wide, whose passing end is given. Recovery and removal are the greatest over every state of the data "
            f"pins that loads a 1.")
    return textwrap.fill(text, width=84, initial_indent="   ", subsequent_indent="   ")


def constraint_groups(result, pin):
    """Timing groups of the constraints that a pin carries, in a fixed order."""
    lines = []
    kinds = ("setup_rising", "hold_rising", "recovery_rising", "removal_rising", "min_pulse_width")
    keys = sorted((key for key in result.constraints if key[0] == pin),
                  key=lambda key: (kinds.index(key[2]), key[1], key[3] != "rise_constraint"))
    groups = []
    for key in keys:
        if (key[1], key[2]) not in groups:
            groups.append((key[1], key[2]))
    for related, timing_type in groups:
        lines += ["      timing () {", f'        related_pin : "{related}";', f"        timing_type : {timing_type};"]
        for name in ("rise_constraint", "fall_constraint"):
            values = result.constraints.get((pin, related, timing_type, name))
            if values is None:
                continue
            slews = index(constraints.SLEWS)
            if timing_type == "min_pulse_width":
                lines += [f"        {name} (width_2) {{", f'          index_1 ("{slews}");',
                          f'          values ("{index(values)}");', "        }"]
            else:
                lines += [f"        {name} (constraint_2x2) {{", f'          index_1 ("{slews}");',
                          f'          index_2 ("{slews}");', "          values ( \\"]
                lines.append(", \\\n".join(f'            "{index(row)}"' for row in values) + " \\")
                lines += ["          );", "        }"]
        lines.append("      }")
    return lines


def cell_group(result):
    cell = result.cell
    scan_lines = scan.liberty_lines(cell)
    lines = [f"  cell ({cell.name}) {{", f"    area : {number(cell.area)};"]

    # Leakage in each state and its mean
    states = result.leakage
    if not states:
        raise ValueError(f"{cell.name}: no leakage states")
    lines.append(f"    cell_leakage_power : {number(sum(states.values()) / len(states))};")
    for condition, value in states.items():
        lines += ["    leakage_power () {", f"      value : {number(value)};", f'      when : "{condition}";', "    }"]

    # Inputs, with charge over swing as capacitance
    for pin in cell.inputs:
        rise, fall = result.capacitance[pin]
        lines += [f"    pin ({pin}) {{", "      direction : input;"]
        if cell.sequential and pin == cell.clock:
            lines.append("      clock : true;")
        lines += scan_lines.pins.get(pin, [])
        lines += [f"      capacitance : {number((rise + fall) / 2)};",
                  f"      rise_capacitance : {number(rise)};",
                  f"      fall_capacitance : {number(fall)};",
                  f"      max_transition : {number(tasks.SLEWS[-1])};"]
        lines += constraint_groups(result, pin)
        lines.append("    }")

    # Outputs, with their arcs and energies
    for output, function in cell.outputs.items():
        lines += [f"    pin ({output}) {{", "      direction : output;", f'      function : "{function}";',
                  f"      max_capacitance : {number(tasks.LOADS[-1])};"]
        arcs = [arc for arc in result.arcs if arc.output == output]
        if not arcs:
            raise ValueError(f"{cell.name}: output {output} has no arcs")
        for arc in arcs:
            lines += ["      timing () {", f'        related_pin : "{arc.related}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            lines += [f"        timing_sense : {arc.sense};", f"        timing_type : {arc.timing_type};"]
            for name in TABLE_ORDER:
                if name in arc.tables:
                    check_table(cell.name, arc, name, arc.tables[name])
                    lines += table(name, template("delay"), arc.tables[name], 8)
            lines.append("      }")
        for arc in arcs:
            lines += ["      internal_power () {", f'        related_pin : "{arc.related}";']
            if arc.when:
                lines.append(f'        when : "{arc.when}";')
            for name in POWER_ORDER:
                if name in arc.power:
                    check_table(cell.name, arc, name, arc.power[name])
                    lines += table(name, template("energy"), arc.power[name], 8)
            lines.append("      }")
        lines.append("    }")

    # Storage, as the Verilog model has it
    if cell.sequential:
        lines.append("    ff (IQ, IQN) {")
        lines.append(f'      clocked_on : "{cell.clock}";')
        lines.append(f'      next_state : "{cell.next_state}";')
        if cell.clear:
            active = f"!{cell.clear}" if cell.clear_level == 0 else cell.clear
            lines.append(f'      clear : "{active}";')
        lines.append("    }")
    lines += scan_lines.test_cell
    lines.append("  }")
    return lines


def write(library, corner, results):
    """Text of one whole library."""
    probe_slew, probe_load = tasks.PROBE
    text = HEADER.format(library=library, process=corner.process, vdd=corner.vdd, temp=corner.temp,
                         generator=GENERATOR, probe_slew=probe_slew, probe_load=probe_load,
                         tie_ps=tasks.SIDE_TIE_NS * 1e3, grid=grid_note(), constraints=constraint_note())
    text += LIBRARY.format(library=library, vdd=corner.vdd, temp=corner.temp, max_slew=number(tasks.SLEWS[-1]),
                           slews=index(tasks.SLEWS), loads=index(tasks.LOADS),
                           delay_template=template("delay"), energy_template=template("energy"),
                           constraint_slews=index(constraints.SLEWS))
    for result in results:
        text += "\n".join(cell_group(result)) + "\n"
    return text + "}\n"
