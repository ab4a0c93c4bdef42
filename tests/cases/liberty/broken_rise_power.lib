/* lat_high rise_power row with two decimal points */
library (ixora_numbers) {
  delay_model : table_lookup;
  time_unit : 1ns;
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : 1pW;
  pulling_resistance_unit : 1kohm;
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : +25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50.;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  default_max_transition : 2.5074;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2E0;
  }
  default_operating_conditions : typ_1p20V_25C;
  wire_load ("0_1k") {
    capacitance : 1e-3;
    resistance : 0;
    slope : 6.43;
    fanout_length (+1, 6.43);
  }
  wire_load_selection (routing) {
    wire_load_from_area (0, 635, 0_1k);
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("1e-3, .1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02 0.5");
    index_2 ("0.02,0.5");
  }
  lu_table_template (delay_2x2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : related_out_total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
    index_3 ("0.001, 0.1");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell (lat_high) {
    area : 30.8448;
    cell_leakage_power : 368.537;
    leakage_power () {
      value : 353.771;
      when : "!D&!GATE";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \
            "0.1, 0.2", \
            "0.3, \
             0.4" \
          );
        }
        rise_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("1E-1 2e-1", "3e-1, 4.e-1"); }
        fall_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        fall_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_2x2) { values ("0.5, 0.6", "0.x.7, 0.8"); }
        fall_power (power_2x2) { values ("-.5, -0.6", "0.7, 2."); }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0024;
      rise_capacitance_range (0.00232, 0.00291);
      fall_capacitance_range (0.00222938, 0.00285432);
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
        fall_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
}
