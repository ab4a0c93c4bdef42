library (empty) {
  area : 1;
