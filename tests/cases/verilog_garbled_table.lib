/* verilog_buffer.lib with the second cell_fall row cut to six numbers. */
library (pd_verilog_test) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.08, 0.2, 0.4, 0.8, 1.6, 3.2");
    index_2 ("0.0005, 0.006, 0.012, 0.025, 0.05, 0.1, 0.2");
  }
  cell (pd_buf_1) {
    area : 1.8144;
    pin (A) {
      direction : input;
      capacitance : 0.0015;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.01, 0.08, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.0005, 0.006, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.301, 0.311, 0.321, 0.331, 0.341, 0.351, 0.361", \
            "0.401, 0.411, 0.421, 0.431, 0.441, 0.451, 0.461", \
            "0.501, 0.511, 0.521, 0.531, 0.541, 0.551, 0.561", \
            "0.601, 0.611, 0.621, 0.631, 0.641, 0.651, 0.661", \
            "0.701, 0.711, 0.721, 0.731, 0.741, 0.751, 0.761", \
            "0.801, 0.811, 0.821, 0.831, 0.841, 0.851, 0.861", \
            "0.901, 0.911, 0.921, 0.931, 0.941, 0.951, 0.961" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.01, 0.08, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.0005, 0.006, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.053, 0.063, 0.073, 0.083, 0.093, 0.103, 0.113", \
            "0.153, 0.163, 0.173, 0.183, 0.193, 0.203, 0.213", \
            "0.253, 0.263, 0.273, 0.283, 0.293, 0.303, 0.313", \
            "0.353, 0.363, 0.373, 0.383, 0.393, 0.403, 0.413", \
            "0.453, 0.463, 0.473, 0.483, 0.493, 0.503, 0.513", \
            "0.553, 0.563, 0.573, 0.583, 0.593, 0.603, 0.613", \
            "0.653, 0.663, 0.673, 0.683, 0.693, 0.703, 0.713" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.01, 0.08, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.0005, 0.006, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.602, 0.612, 0.622, 0.632, 0.642, 0.652, 0.662", \
            "0.702, 0.712, 0.722, 0.732, 0.742, 0.752", \
            "0.802, 0.812, 0.822, 0.832, 0.842, 0.852, 0.862", \
            "0.902, 0.912, 0.922, 0.932, 0.942, 0.952, 0.962", \
            "1.002, 1.012, 1.022, 1.032, 1.042, 1.052, 1.062", \
            "1.102, 1.112, 1.122, 1.132, 1.142, 1.152, 1.162", \
            "1.202, 1.212, 1.222, 1.232, 1.242, 1.252, 1.262" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.01, 0.08, 0.2, 0.4, 0.8, 1.6, 3.2");
          index_2 ("0.0005, 0.006, 0.012, 0.025, 0.05, 0.1, 0.2");
          values ( \
            "0.044, 0.054, 0.064, 0.074, 0.084, 0.094, 0.104", \
            "0.144, 0.154, 0.164, 0.174, 0.184, 0.194, 0.204", \
            "0.244, 0.254, 0.264, 0.274, 0.284, 0.294, 0.304", \
            "0.344, 0.354, 0.364, 0.374, 0.384, 0.394, 0.404", \
            "0.444, 0.454, 0.464, 0.474, 0.484, 0.494, 0.504", \
            "0.544, 0.554, 0.564, 0.574, 0.584, 0.594, 0.604", \
            "0.644, 0.654, 0.664, 0.674, 0.684, 0.694, 0.704" \
          );
        }
      }
    }
  }
}
