library (case_override) {
  define (swbus_disable_current_pct, library, float);
  swbus_disable_current_pct : 30;
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_max_transition : 1.5;
  default_operating_conditions : case_tt;
  operating_conditions (case_tt) {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  voltage_map (VPWR, 1.8);
  voltage_map (VGND, 0);
  cell (case_inv) {
    area : 1;
  }
}
