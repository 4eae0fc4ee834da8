library (trailing_text) {
  time_unit : "1ns";
}
cell (stray) {
}
