/* a setup group on a cell with neither latch nor ff */
library (ixora_cases) {
  cell (gate_only) {
    area : 10.0;
    cell_footprint : "gate";
    pin (D) {
      direction : "input";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) { values ("0.05"); }
        fall_constraint (scalar) { values ("0.05"); }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
  }
}
