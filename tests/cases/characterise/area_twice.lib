library (tc_tt) {
  delay_model : table_lookup;
  cell (tc_inv) {
    area : 9.6768;
    area : 4.8384;
  }
}
