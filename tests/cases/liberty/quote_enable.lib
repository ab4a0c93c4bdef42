/* a low enable written GATE_N', with the setup edge wrong */
library (ixora_cases) {
  cell (lat_quote) {
    cell_footprint : "dllrq";
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE_N";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE_N'";
    }
  }
}
