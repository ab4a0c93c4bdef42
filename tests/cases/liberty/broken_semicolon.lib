library (x) {
  cell (a) {
    area : 1 pin (A) {
    }
  }
}
