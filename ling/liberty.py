"""Liberty views of the library, one file for each corner."""

from . import logic, template

CORNERS = {
    "typ_1p20V_25C": {"process": 1, "voltage": 1.2, "temperature": 25},
    "slow_1p08V_125C": {"process": 1, "voltage": 1.08, "temperature": 125},
}

MAX_CAPACITANCE = 0.3       # pF, the kit's table range
MAX_TRANSITION = 2.5074     # ns, the kit's


def _number(value, digits=6):
    return f"{value:.{digits}g}"


def _header(corner):
    conditions = CORNERS[corner]
    return f"""library (ling_{corner}) {{
  comment : "Written by ling.generate. Do not edit.";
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
  default_max_capacitance : {MAX_CAPACITANCE};
  default_max_fanout : 8;
  default_max_transition : {MAX_TRANSITION};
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
  nom_process : {conditions['process']};
  nom_temperature : {conditions['temperature']};
  nom_voltage : {conditions['voltage']};
  operating_conditions (ling_{corner}) {{
    process : {conditions['process']};
    temperature : {conditions['temperature']};
    voltage : {conditions['voltage']};
  }}
  default_operating_conditions : ling_{corner};
"""


def cell_liberty(cell, area, capacitances):
    """capacitances: pin -> (rise, fall) in pF."""
    lines = [f"  cell ({cell.name}) {{", f"    area : {_number(area)};"]
    for name in cell.inputs:
        rise, fall = capacitances[name]
        lines += [
            f"    pin ({name}) {{",
            '      direction : "input";',
            f"      max_transition : {MAX_TRANSITION};",
            f"      capacitance : {_number((rise + fall) / 2)};",
            f"      rise_capacitance : {_number(rise)};",
            f"      fall_capacitance : {_number(fall)};",
            "    }",
        ]
    for name, tree in cell.trees.items():
        lines += [
            f"    pin ({name}) {{",
            '      direction : "output";',
            f'      function : "{logic.to_liberty(tree)}";',
            f"      max_capacitance : {MAX_CAPACITANCE};",
            "    }",
        ]
    lines.append("  }")
    return "\n".join(lines) + "\n"


def liberty(corner, entries):
    """entries: (cell, area, capacitances) for each cell."""
    body = "".join(cell_liberty(*entry) for entry in entries)
    return _header(corner) + body + "}\n"


def area(width):
    return round(width * template.HEIGHT, 4)
