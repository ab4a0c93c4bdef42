library (x) {
  /* fine */
  cell (a) {
    /* never closed
    area : 1;
  }
}
