library (tc_tt) {
  delay_model : table_lookup;
  cell (tc_inv) {
    area : 9.6768;
    pin (Y) {
      direction : output;
      timing () {
        related_pin : "A";
        cell_rise (delay_2x2) {
          index_2 ("0.001, 0.01");
          values ("0.01, 0.02", \
                  "0.03, 0.04");
        }
      }
    }
  }
}
