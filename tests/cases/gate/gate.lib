/* ----------------------------------------------------------------------
 * gate.lib    Clock gate, flop and gates with made-up tables
 * ---------------------------------------------------------------------- */

library (gate_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);

  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;

  /* ------------------------------------------------------------------
   * Templates
   * ------------------------------------------------------------------ */

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.6");
    index_2 ("0.001, 0.06");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.6");
    index_2 ("0.02, 0.6");
  }

  /* ------------------------------------------------------------------
   * Clock gate
   * ------------------------------------------------------------------ */

  cell (sg13g2_lgcp_1) {
    area : 20;
    clock_gating_integrated_cell : "latch_posedge";
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_GATE";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.080, 0.280", "0.180, 0.380");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.070, 0.230", "0.160, 0.320");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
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
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.12, 0.1", "0.2, 0.18");
        }
        fall_constraint (constraint_2x2) {
          values ("0.08, 0.06", "0.16, 0.14");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("0.03, 0.05", "-0.02, 0.01");
        }
        fall_constraint (constraint_2x2) {
          values ("0.02, 0.04", "-0.03, 0.0");
        }
      }
    }
  }

  /* ------------------------------------------------------------------
   * Flop with reset
   * ------------------------------------------------------------------ */

  cell (case_dfrbp) {
    area : 50;
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.06;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.220, 0.420", "0.320, 0.520");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.210, 0.370", "0.300, 0.460");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_2x2) {
          values ("0.300, 0.450", "0.380, 0.530");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          values ("0.1, 0.09", "0.17, 0.15");
        }
        fall_constraint (constraint_2x2) {
          values ("0.11, 0.1", "0.19, 0.16");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          values ("-0.04, -0.02", "-0.09, -0.06");
        }
        fall_constraint (constraint_2x2) {
          values ("-0.03, -0.01", "-0.08, -0.05");
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003;
    }
  }

  /* ------------------------------------------------------------------
   * Gates
   * ------------------------------------------------------------------ */

  cell (case_inv) {
    area : 5;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.030, 0.230", "0.130, 0.330");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.020, 0.180", "0.110, 0.270");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
    }
  }

  cell (case_buf) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.060, 0.260", "0.160, 0.360");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.050, 0.210", "0.140, 0.300");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
    }
  }

  cell (case_nand2) {
    area : 7;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.040, 0.240", "0.140, 0.340");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.030, 0.190", "0.120, 0.280");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ("0.045, 0.245", "0.145, 0.345");
        }
        rise_transition (delay_2x2) {
          values ("0.030, 0.250", "0.050, 0.270");
        }
        cell_fall (delay_2x2) {
          values ("0.035, 0.195", "0.125, 0.285");
        }
        fall_transition (delay_2x2) {
          values ("0.025, 0.200", "0.045, 0.220");
        }
      }
    }
  }
}
