/* ----------------------------------------------------------------------
 * interp.lib    Small tables for checking OpenSTA lookup
 * ---------------------------------------------------------------------- */

library (interp) {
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

  default_max_transition : 2;
  default_input_pin_cap : 0.002;
  default_output_pin_cap : 0;

  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;

  /* ------------------------------------------------------------------
   * Templates
   * ------------------------------------------------------------------ */

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.5, 1.3");
    index_2 ("0.01, 0.05, 0.2");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.05, 0.4, 1.2");
    index_2 ("0.08, 0.3, 1.0");
  }

  /* ------------------------------------------------------------------
   * Buffer
   * ------------------------------------------------------------------ */

  cell (interp_buf) {
    area : 1;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.100, 0.180, 0.430", \
                  "0.150, 0.245, 0.520", \
                  "0.230, 0.340, 0.660");
        }
        rise_transition (delay_3x3) {
          values ("0.040, 0.120, 0.400", \
                  "0.075, 0.160, 0.445", \
                  "0.140, 0.235, 0.530");
        }
        cell_fall (delay_3x3) {
          values ("0.090, 0.160, 0.390", \
                  "0.135, 0.220, 0.470", \
                  "0.205, 0.305, 0.600");
        }
        fall_transition (delay_3x3) {
          values ("0.035, 0.100, 0.330", \
                  "0.065, 0.135, 0.370", \
                  "0.120, 0.200, 0.445");
        }
      }
    }
  }

  /* ------------------------------------------------------------------
   * High-enable latch
   * ------------------------------------------------------------------ */

  cell (interp_dlh) {
    area : 4;
    latch (IQ, IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.110, 0.095, 0.070", \
                  "0.160, 0.150, 0.120", \
                  "0.250, 0.245, 0.225");
        }
        fall_constraint (constraint_3x3) {
          values ("0.080, 0.060, 0.030", \
                  "0.130, 0.115, 0.090", \
                  "0.215, 0.205, 0.185");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.040, -0.010, 0.035", \
                  "-0.085, -0.050, 0.004", \
                  "-0.150, -0.112, -0.052");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.025, 0.016, 0.066", \
                  "-0.070, -0.036, 0.020", \
                  "-0.130, -0.098, -0.035");
        }
      }
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.200, 0.280, 0.530", \
                  "0.250, 0.345, 0.620", \
                  "0.330, 0.440, 0.760");
        }
        rise_transition (delay_3x3) {
          values ("0.045, 0.125, 0.405", \
                  "0.080, 0.165, 0.450", \
                  "0.145, 0.240, 0.535");
        }
        cell_fall (delay_3x3) {
          values ("0.190, 0.260, 0.490", \
                  "0.235, 0.320, 0.570", \
                  "0.305, 0.405, 0.700");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.180, 0.260, 0.510", \
                  "0.230, 0.325, 0.600", \
                  "0.310, 0.420, 0.740");
        }
        rise_transition (delay_3x3) {
          values ("0.045, 0.125, 0.405", \
                  "0.080, 0.165, 0.450", \
                  "0.145, 0.240, 0.535");
        }
        cell_fall (delay_3x3) {
          values ("0.170, 0.240, 0.470", \
                  "0.215, 0.300, 0.550", \
                  "0.285, 0.385, 0.680");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
    }
  }

  /* ------------------------------------------------------------------
   * Low-enable latch
   * ------------------------------------------------------------------ */

  cell (interp_dll) {
    area : 4;
    latch (IQ, IQN) {
      enable : "!GATE_N";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0021;
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          values ("0.120, 0.100, 0.075", \
                  "0.175, 0.160, 0.130", \
                  "0.270, 0.262, 0.240");
        }
        fall_constraint (constraint_3x3) {
          values ("0.090, 0.068, 0.040", \
                  "0.140, 0.126, 0.102", \
                  "0.230, 0.221, 0.192");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.045, -0.015, 0.030", \
                  "-0.090, -0.056, -0.006", \
                  "-0.160, -0.121, -0.064");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.034, 0.006, 0.055", \
                  "-0.078, -0.036, 0.014", \
                  "-0.140, -0.102, -0.044");
        }
      }
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.0025;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.205, 0.285, 0.535", \
                  "0.255, 0.350, 0.625", \
                  "0.335, 0.445, 0.765");
        }
        rise_transition (delay_3x3) {
          values ("0.045, 0.125, 0.405", \
                  "0.080, 0.165, 0.450", \
                  "0.145, 0.240, 0.535");
        }
        cell_fall (delay_3x3) {
          values ("0.195, 0.265, 0.495", \
                  "0.240, 0.325, 0.575", \
                  "0.310, 0.410, 0.705");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
      timing () {
        related_pin : "GATE_N";
        timing_sense : non_unate;
        timing_type : falling_edge;
        cell_rise (delay_3x3) {
          values ("0.185, 0.265, 0.515", \
                  "0.235, 0.330, 0.605", \
                  "0.315, 0.425, 0.745");
        }
        rise_transition (delay_3x3) {
          values ("0.045, 0.125, 0.405", \
                  "0.080, 0.165, 0.450", \
                  "0.145, 0.240, 0.535");
        }
        cell_fall (delay_3x3) {
          values ("0.175, 0.245, 0.475", \
                  "0.220, 0.305, 0.555", \
                  "0.290, 0.390, 0.685");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
    }
  }
  cell (interp_dfr) {
    area : 6;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0020;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.0024;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.0022;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          values ("0.150, 0.135, 0.110", \
                  "0.210, 0.190, 0.160", \
                  "0.330, 0.305, 0.270");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          values ("-0.060, -0.030, 0.020", \
                  "-0.110, -0.075, -0.020", \
                  "-0.190, -0.150, -0.090");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.185, 0.265, 0.515", \
                  "0.235, 0.330, 0.605", \
                  "0.315, 0.425, 0.745");
        }
        rise_transition (delay_3x3) {
          values ("0.045, 0.125, 0.405", \
                  "0.080, 0.165, 0.450", \
                  "0.145, 0.240, 0.535");
        }
        cell_fall (delay_3x3) {
          values ("0.175, 0.245, 0.475", \
                  "0.220, 0.305, 0.555", \
                  "0.290, 0.390, 0.685");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          values ("0.165, 0.235, 0.465", \
                  "0.210, 0.295, 0.545", \
                  "0.280, 0.380, 0.675");
        }
        fall_transition (delay_3x3) {
          values ("0.040, 0.105, 0.335", \
                  "0.070, 0.140, 0.375", \
                  "0.125, 0.205, 0.450");
        }
      }
    }
  }
}
