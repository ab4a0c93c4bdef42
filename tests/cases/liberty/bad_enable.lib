/* a latch enable that is no single pin */
library (ixora_cases) {
  cell (lat_and) {
    cell_footprint : "dlhq";
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE & EN";
    }
  }
}
