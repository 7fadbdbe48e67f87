library (ling_slow_1p08V_125C) {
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
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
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
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ling_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ling_slow_1p08V_125C;
  cell (ling_h_1) {
    area : 56.2464;
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00525666;
      rise_capacitance : 0.00533163;
      fall_capacitance : 0.00518169;
    }
    pin (B0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0052351;
      rise_capacitance : 0.00531893;
      fall_capacitance : 0.00515127;
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0100239;
      rise_capacitance : 0.0102514;
      fall_capacitance : 0.00979648;
    }
    pin (B1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0114369;
      rise_capacitance : 0.0116869;
      fall_capacitance : 0.0111868;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0098537;
      rise_capacitance : 0.0099588;
      fall_capacitance : 0.00974861;
    }
    pin (B2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.011023;
      rise_capacitance : 0.0110997;
      fall_capacitance : 0.0109463;
    }
    pin (A3) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00461963;
      rise_capacitance : 0.00461938;
      fall_capacitance : 0.00461988;
    }
    pin (B3) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0042948;
      rise_capacitance : 0.00432079;
      fall_capacitance : 0.00426881;
    }
    pin (H_N) {
      direction : "output";
      function : "!(((A3&B3)|(A2&B2))|((A2|B2)&((A1&B1)|(((A1|B1)&A0)&B0))))";
      max_capacitance : 0.3;
    }
  }
  cell (ling_mand_1) {
    area : 36.288;
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00316425;
      rise_capacitance : 0.00316413;
      fall_capacitance : 0.00316437;
    }
    pin (B_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0054334;
      rise_capacitance : 0.00543329;
      fall_capacitance : 0.00543352;
    }
    pin (C_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0054682;
      rise_capacitance : 0.00546799;
      fall_capacitance : 0.00546842;
    }
    pin (D_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00547662;
      rise_capacitance : 0.00547641;
      fall_capacitance : 0.00547684;
    }
    pin (E_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0059079;
      rise_capacitance : 0.00590748;
      fall_capacitance : 0.00590832;
    }
    pin (Y) {
      direction : "output";
      function : "((((A&!B_N)&!C_N)&!D_N)&!E_N)";
      max_capacitance : 0.3;
    }
  }
  cell (ling_pg_1) {
    area : 38.1024;
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0100903;
      rise_capacitance : 0.00990333;
      fall_capacitance : 0.0102772;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0124525;
      rise_capacitance : 0.0125049;
      fall_capacitance : 0.0124002;
    }
    pin (G_N) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.3;
    }
    pin (T_N) {
      direction : "output";
      function : "!(A|B)";
      max_capacitance : 0.3;
    }
    pin (P) {
      direction : "output";
      function : "(A^B)";
      max_capacitance : 0.3;
    }
  }
  cell (ling_sumsel_1) {
    area : 68.9472;
    pin (E) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00567815;
      rise_capacitance : 0.00552854;
      fall_capacitance : 0.00582776;
    }
    pin (G) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00704385;
      rise_capacitance : 0.00709492;
      fall_capacitance : 0.00699278;
    }
    pin (T_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00841825;
      rise_capacitance : 0.00844586;
      fall_capacitance : 0.00839065;
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00603956;
      rise_capacitance : 0.00613597;
      fall_capacitance : 0.00594314;
    }
    pin (C_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00510646;
      rise_capacitance : 0.00516287;
      fall_capacitance : 0.00505006;
    }
    pin (S) {
      direction : "output";
      function : "(E^(G|(!T_N&C)))";
      max_capacitance : 0.3;
    }
  }
}
