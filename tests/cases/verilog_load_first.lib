/* A buffer whose template puts the load first, so values are [load][slew]. */
library (pd_verilog_load_first) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01");
    index_2 ("0.02, 0.1, 0.5");
  }
  cell (pd_buf_2) {
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(A)";
      timing () {
        related_pin : "A";
        cell_rise (load_by_slew) {
          values ("0.10, 0.20, 0.30", \
                  "0.40, 0.50, 0.60");
        }
        cell_fall (load_by_slew) {
          values ("0.11, 0.21, 0.31", \
                  "0.41, 0.51, 0.61");
        }
      }
    }
  }
}
