library (short_row) {
  cell (small_inv) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x3) {
          index_1 ("0.1, 0.2");
          index_2 ("0.01, 0.02, 0.03");
          values ( \
            "1, 2, 3", \
            "4, 5" \
          );
        }
      }
    }
  }
}
