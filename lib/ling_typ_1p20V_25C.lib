library (ling_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (ling_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ling_typ_1p20V_25C;
  cell (ling_h_1) {
    area : 56.2464;
    pin (A0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00553478;
      rise_capacitance : 0.00560776;
      fall_capacitance : 0.0054618;
    }
    pin (B0) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00551608;
      rise_capacitance : 0.00559726;
      fall_capacitance : 0.00543491;
    }
    pin (A1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0105119;
      rise_capacitance : 0.0107285;
      fall_capacitance : 0.0102952;
    }
    pin (B1) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0119731;
      rise_capacitance : 0.0122143;
      fall_capacitance : 0.0117318;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0103031;
      rise_capacitance : 0.0104052;
      fall_capacitance : 0.010201;
    }
    pin (B2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0114564;
      rise_capacitance : 0.0115297;
      fall_capacitance : 0.0113831;
    }
    pin (A3) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.004798;
      rise_capacitance : 0.00479774;
      fall_capacitance : 0.00479826;
    }
    pin (B3) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0044761;
      rise_capacitance : 0.00450328;
      fall_capacitance : 0.00444893;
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
      capacitance : 0.0032827;
      rise_capacitance : 0.00328259;
      fall_capacitance : 0.00328281;
    }
    pin (B_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569319;
      rise_capacitance : 0.00569303;
      fall_capacitance : 0.00569334;
    }
    pin (C_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0057208;
      rise_capacitance : 0.00572057;
      fall_capacitance : 0.00572104;
    }
    pin (D_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00571812;
      rise_capacitance : 0.00571779;
      fall_capacitance : 0.00571845;
    }
    pin (E_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00614632;
      rise_capacitance : 0.00614576;
      fall_capacitance : 0.00614688;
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
      capacitance : 0.0104159;
      rise_capacitance : 0.0102293;
      fall_capacitance : 0.0106025;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0129947;
      rise_capacitance : 0.0130468;
      fall_capacitance : 0.0129425;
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
      capacitance : 0.00587055;
      rise_capacitance : 0.00573955;
      fall_capacitance : 0.00600156;
    }
    pin (G) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00735043;
      rise_capacitance : 0.00744063;
      fall_capacitance : 0.00726022;
    }
    pin (T_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00870875;
      rise_capacitance : 0.00873617;
      fall_capacitance : 0.00868133;
    }
    pin (C) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0062939;
      rise_capacitance : 0.00638827;
      fall_capacitance : 0.00619953;
    }
    pin (C_N) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00528521;
      rise_capacitance : 0.00534147;
      fall_capacitance : 0.00522895;
    }
    pin (S) {
      direction : "output";
      function : "(E^(G|(!T_N&C)))";
      max_capacitance : 0.3;
    }
  }
}
