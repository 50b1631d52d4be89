library (broken) {
  cell (x) {
    pin (A) {
      direction : input;
