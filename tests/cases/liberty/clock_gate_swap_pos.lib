/* clock gates, the setup of cg_pos on the wrong edge of CLK */
library (ixora_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.5");
    index_2 ("0.02, 0.5");
  }
  cell (cg_pos) {
    area : 27.5;
    cell_footprint : "lgcp";
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK * int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        fall_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
        fall_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
      }
    }
  }
  cell (cg_neg) {
    area : 27.5;
    cell_footprint : "lgcn";
    clock_gating_integrated_cell : "latch_negedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "H L : - : L ,\
               H H : - : H ,\
               L - : - : N ";
    }
    pin (int_GATE) {
      direction : "internal";
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      clock_gate_out_pin : true;
      state_function : "CLK + !int_GATE";
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        rise_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        cell_fall (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
        fall_transition (delay_2x2) { values ("0.1, 0.2", "0.3, 0.4"); }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.005;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.003;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
        fall_constraint (constraint_2x2) { values ("0.05, 0.06", "0.07, 0.08"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
        fall_constraint (constraint_2x2) { values ("-0.01, -0.02", "0.01, 0.02"); }
      }
    }
  }
}
