"""Liberty views of the library, one file for each corner."""

from . import logic, template
from .characterise import CORNERS, LOADS, SLEWS

PROCESS = 1
MAX_CAPACITANCE = LOADS[-1]     # pF, the tables' last load
MAX_TRANSITION = SLEWS[-1]      # ns, the tables' last slew

DELAY_TEMPLATE = f"ling_delay_{len(SLEWS)}x{len(LOADS)}"
POWER_TEMPLATE = f"ling_power_{len(SLEWS)}x{len(LOADS)}"


def _number(value, digits=6):
    return f"{value:.{digits}g}"


def _index(values):
    return ", ".join(_number(value) for value in values)


def _header(corner_name):
    corner = CORNERS[corner_name]
    return f"""library (ling_{corner_name}) {{
  comment : "Written by ling.generate from ngspice runs on the extracted cells. Do not edit.";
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
  default_leakage_power_density : 0;
  default_max_capacitance : {_number(MAX_CAPACITANCE)};
  default_max_fanout : 8;
  default_max_transition : {_number(MAX_TRANSITION)};
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : {PROCESS};
  nom_temperature : {_number(corner.temp)};
  nom_voltage : {_number(corner.vdd)};
  operating_conditions (ling_{corner_name}) {{
    process : {PROCESS};
    temperature : {_number(corner.temp)};
    voltage : {_number(corner.vdd)};
  }}
  default_operating_conditions : ling_{corner_name};
  lu_table_template ({DELAY_TEMPLATE}) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_index(SLEWS)}");
    index_2 ("{_index(LOADS)}");
  }}
  power_lut_template ({POWER_TEMPLATE}) {{
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("{_index(SLEWS)}");
    index_2 ("{_index(LOADS)}");
  }}
"""


def _table(kind, template_name, rows, scale, indent):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template_name}) {{",
             f'{pad}  index_1 ("{_index(SLEWS)}");',
             f'{pad}  index_2 ("{_index(LOADS)}");',
             f"{pad}  values ( \\"]
    for number, row in enumerate(rows):
        end = ", \\" if number < len(rows) - 1 else " \\"
        lines.append(f'{pad}    "{", ".join(_number(value * scale) for value in row)}"{end}')
    lines += [f"{pad}  );", f"{pad}}}"]
    return lines


def _timing(entry):
    arc = entry.arc
    lines = ["      timing () {", f'        related_pin : "{arc.pin}";', f"        timing_sense : {arc.sense};",
             "        timing_type : combinational;"]
    if arc.when:
        lines += [f'        when : "{arc.when}";', f'        sdf_cond : "{arc.when}";']
    for edge in ("rise", "fall"):
        lines += _table(f"cell_{edge}", DELAY_TEMPLATE, entry.delay[edge], 1e9, 8)
        lines += _table(f"{edge}_transition", DELAY_TEMPLATE, entry.transition[edge], 1e9, 8)
    lines.append("      }")
    return lines


def _power(entry):
    arc = entry.arc
    lines = ["      internal_power () {", f'        related_pin : "{arc.pin}";']
    if arc.when:
        lines.append(f'        when : "{arc.when}";')
    for edge in ("rise", "fall"):
        lines += _table(f"{edge}_power", POWER_TEMPLATE, entry.energy[edge], 1e12, 8)
    lines.append("      }")
    return lines


def cell_liberty(cell, area, figures):
    """figures: the cell's CellFigures at this corner."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(area)};",
             f"    cell_leakage_power : {_number(figures.cell_leakage * 1e12)};"]
    for when, watts in figures.leakage:
        lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {_number(watts * 1e12)};", "    }"]
    for name in cell.inputs:
        # The largest over the side states, since the driver has to charge it
        (rise_low, rise), (fall_low, fall) = figures.capacitance[name]
        lines += [
            f"    pin ({name}) {{",
            '      direction : "input";',
            f"      max_transition : {_number(MAX_TRANSITION)};",
            f"      capacitance : {_number((rise + fall) / 2 * 1e12)};",
            f"      rise_capacitance : {_number(rise * 1e12)};",
            f"      rise_capacitance_range ({_number(rise_low * 1e12)}, {_number(rise * 1e12)});",
            f"      fall_capacitance : {_number(fall * 1e12)};",
            f"      fall_capacitance_range ({_number(fall_low * 1e12)}, {_number(fall * 1e12)});",
            "    }",
        ]
    for name, tree in cell.trees.items():
        lines += [
            f"    pin ({name}) {{",
            '      direction : "output";',
            f'      function : "{logic.to_liberty(tree)}";',
            f"      max_capacitance : {_number(MAX_CAPACITANCE)};",
        ]
        entries = [entry for entry in figures.arcs if entry.arc.output == name]
        for entry in entries:
            lines += _timing(entry)
        for entry in entries:
            lines += _power(entry)
        lines.append("    }")
    lines.append("  }")
    return "\n".join(lines) + "\n"


def liberty(corner, entries):
    """entries: (cell, area, figures) for each cell."""
    body = "".join(cell_liberty(*entry) for entry in entries)
    return _header(corner) + body + "}\n"


def area(width):
    return round(width * template.HEIGHT, 4)
