library (efidle_spare_c_case) {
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
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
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
  operating_conditions (efidle_spare_c_case) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : efidle_spare_c_case;
  cell (efi_spare_c) {
    area : 23.5872;
    cell_leakage_power : 10.1208;
    leakage_power () {
      value : 8.24385;
      when : "!A&!B&!A2";
    }
    leakage_power () {
      value : 7.84385;
      when : "!A&!B&A2";
    }
    leakage_power () {
      value : 11.0048;
      when : "!A&B&!A2";
    }
    leakage_power () {
      value : 10.6048;
      when : "!A&B&A2";
    }
    leakage_power () {
      value : 9.56544;
      when : "A&!B&!A2";
    }
    leakage_power () {
      value : 9.16544;
      when : "A&!B&A2";
    }
    leakage_power () {
      value : 12.4691;
      when : "A&B&!A2";
    }
    leakage_power () {
      value : 12.0691;
      when : "A&B&A2";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00112979;
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.000983551;
    }
    pin (A2) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00171234;
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.3;
    }
    pin (Y2) {
      direction : "output";
      function : "!A2";
      max_capacitance : 0.3;
    }
    pin (L_HI) {
      direction : "output";
      function : "1";
      max_capacitance : 0.3;
    }
    pin (L_LO) {
      direction : "output";
      function : "0";
      max_capacitance : 0.3;
    }
  }
}
