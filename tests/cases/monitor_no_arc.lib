/* pe_sfdly_1 with its pins but without the timing group of Y. */
library (pd_monitor_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (pe_sfdly_1) {
    area : 14.5152;
    pin (A) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
}
