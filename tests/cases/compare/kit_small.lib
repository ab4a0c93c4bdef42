/* Made-up kit library of one latch for the kit comparison of the report */
library (kit_small) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5");
    index_2 ("0.1, 0.5");
  }
  cell (sg13g2_dlhq_1) {
    pin (D) {
      direction : input;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.1, 0.5");
          values ("0.100, 0.200", "0.300, 0.400");
        }
      }
    }
  }
}
