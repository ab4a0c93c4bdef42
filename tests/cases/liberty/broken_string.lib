library (x) {
  cell (a) {
    cell_footprint : "buf;
  }
}
