library (short) {
  cell (x) {
    pin (Y) {
      timing () {
        cell_rise (t) {
          index_1 ("0.1, 0.2");
          index_2 ("0.001, 0.002");
          values ("1, 2, 3");
        }
      }
    }
  }
}
