/* legal but untidy: missing semicolons, continuations, comments */
library (loose) {
  /* a comment
     over two lines */
  time_unit : "1ns"
  capacitive_load_unit (1,pf)
  nom_voltage : \
    1.2;
  cell (loose_buf)
  {
    area : 1.0
    pin (A) { direction : input; capacitance : 0.002 }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
