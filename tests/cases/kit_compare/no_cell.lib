library (nokit_typ) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (sg13g2_buf_1) {
    area : 7.2576;
  }
}
