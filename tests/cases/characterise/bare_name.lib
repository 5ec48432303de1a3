library (tc_tt) {
  delay_model : table_lookup;
  cell (tc_inv) {
    area
  }
}
