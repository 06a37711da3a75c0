/* Hand-made Liberty for the Verilog view tests: a buffer whose setting pins S0 and S1
   select its timing through the code c = 2 S1 + S0. Entry [i][j] of cell_rise is
   0.501 + 0.4 c + 0.1 i + 0.01 j ns and of cell_fall 0.102 + 0.001 c + 0.1 i + 0.01 j ns. */
library (pd_verilog_select_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08");
    index_2 ("0.0005, 0.006");
  }
  cell (pd_psf_1) {
    area : 2.7216;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.0011;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0012;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & !S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.501, 0.511", \
            "0.601, 0.611" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.102, 0.112", \
            "0.202, 0.212" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & !S1";
        cell_rise (delay_2x2) {
          values ( \
            "0.901, 0.911", \
            "1.001, 1.011" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.103, 0.113", \
            "0.203, 0.213" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & S1";
        cell_rise (delay_2x2) {
          values ( \
            "1.301, 1.311", \
            "1.401, 1.411" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.104, 0.114", \
            "0.204, 0.214" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & S1";
        cell_rise (delay_2x2) {
          values ( \
            "1.701, 1.711", \
            "1.801, 1.811" \
          );
        }
        cell_fall (delay_2x2) {
          values ( \
            "0.105, 0.115", \
            "0.205, 0.215" \
          );
        }
      }
    }
  }
}
