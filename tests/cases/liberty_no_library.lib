cell (small_inv) {
  area : 4.8384;
}
