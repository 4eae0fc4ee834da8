library (no_semicolon) {
  time_unit : "1ns";
  cell (small_inv) {
    area : 4.8384
    pin (A) {
      direction : input;
    }
  }
}
