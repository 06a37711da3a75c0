library (peak_damper_rows_slow_1p08V_3p00V_125C) {
  comment : "peak-damper rows, characterised with ngspice";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (slow_1p08V_3p00V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow_1p08V_3p00V_125C;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (pe_sfdly_1) {
    area : 14.5152;
    cell_leakage_power : 1134.88;
    leakage_power () {
      value : 1272.53;
      when : "!A";
    }
    leakage_power () {
      value : 997.232;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.0017682;
      rise_capacitance : 0.00176764;
      fall_capacitance : 0.00176875;
    }
    pin (Y) {
      direction : output;
      function : "A";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.603603, 0.733505, 0.804752, 0.918546, 1.10605, 1.41707, 1.93464", \
            "0.637119, 0.767019, 0.838246, 0.952047, 1.13958, 1.45054, 1.9681", \
            "0.668678, 0.798608, 0.86988, 0.983644, 1.17127, 1.48217, 1.99963", \
            "0.726382, 0.856124, 0.927425, 1.04117, 1.2288, 1.53969, 2.05724", \
            "0.816513, 0.946251, 1.01744, 1.13115, 1.31872, 1.6296, 2.14718", \
            "0.946854, 1.07669, 1.1479, 1.26159, 1.44907, 1.76003, 2.27766", \
            "1.12588, 1.25588, 1.32711, 1.44092, 1.62848, 1.93917, 2.45677" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0560176, 0.184942, 0.27638, 0.431497, 0.695161, 1.13795, 1.8784", \
            "0.0559882, 0.184964, 0.276589, 0.431642, 0.695071, 1.1379, 1.87827", \
            "0.0560356, 0.184937, 0.276645, 0.431702, 0.695312, 1.13774, 1.87831", \
            "0.0559827, 0.18514, 0.276637, 0.431633, 0.695386, 1.13807, 1.8784", \
            "0.0560236, 0.185118, 0.27673, 0.431632, 0.69546, 1.13815, 1.87827", \
            "0.0561193, 0.185168, 0.277255, 0.432105, 0.695716, 1.13835, 1.87868", \
            "0.0563283, 0.185397, 0.277325, 0.433035, 0.69578, 1.13801, 1.87864" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.624632, 0.777175, 0.848246, 0.953347, 1.11792, 1.38463, 1.82577", \
            "0.658606, 0.81119, 0.882265, 0.987371, 1.15193, 1.41866, 1.8598", \
            "0.69429, 0.846887, 0.917953, 1.02306, 1.18759, 1.45434, 1.89539", \
            "0.763652, 0.916109, 0.987169, 1.09227, 1.25677, 1.52346, 1.96465", \
            "0.876977, 1.02946, 1.10051, 1.20536, 1.36991, 1.6366, 2.07772", \
            "1.03871, 1.19118, 1.26222, 1.36707, 1.53135, 1.79816, 2.23929", \
            "1.26054, 1.41312, 1.4842, 1.58904, 1.75345, 2.02, 2.46109" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.085817, 0.200583, 0.271313, 0.389266, 0.592155, 0.939146, 1.52672", \
            "0.0857507, 0.200553, 0.271264, 0.389378, 0.591959, 0.939351, 1.52662", \
            "0.0857269, 0.200725, 0.271428, 0.389284, 0.592242, 0.93937, 1.527", \
            "0.0857535, 0.200656, 0.271508, 0.389433, 0.592182, 0.939464, 1.52705", \
            "0.0857562, 0.200864, 0.271689, 0.389252, 0.592417, 0.939439, 1.52678", \
            "0.0857356, 0.200919, 0.27198, 0.389589, 0.592657, 0.939849, 1.52728", \
            "0.086005, 0.201134, 0.271972, 0.390116, 0.592934, 0.94001, 1.52723" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00931908, 0.00951716, 0.00957987, 0.00963591, 0.00967399, 0.00969301, 0.00969446", \
            "0.00918384, 0.00938221, 0.00944449, 0.00949955, 0.00953991, 0.00955784, 0.00955713", \
            "0.00908095, 0.0092774, 0.00934205, 0.00939765, 0.00943822, 0.00945508, 0.00945761", \
            "0.0089784, 0.00916896, 0.00923577, 0.00929148, 0.00933313, 0.00935107, 0.0093536", \
            "0.00893164, 0.0091062, 0.00917992, 0.00923758, 0.00928171, 0.00929965, 0.00930002", \
            "0.00901506, 0.00918404, 0.009242, 0.00930916, 0.00935275, 0.00937609, 0.0093797", \
            "0.00937027, 0.00955152, 0.00956736, 0.00966411, 0.00970651, 0.00969853, 0.00971942" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0113372, 0.0113761, 0.0114411, 0.0114915, 0.0115234, 0.0115377, 0.011544", \
            "0.0111958, 0.0112358, 0.0112994, 0.0113516, 0.011383, 0.0113975, 0.0114038", \
            "0.011134, 0.0111736, 0.0112373, 0.0112909, 0.0113222, 0.0113367, 0.011343", \
            "0.0110746, 0.0111121, 0.0111759, 0.0112286, 0.0112606, 0.0112765, 0.0112825", \
            "0.0110438, 0.0110824, 0.0111464, 0.0111961, 0.0112286, 0.0112442, 0.0112526", \
            "0.0111242, 0.0111614, 0.0112223, 0.0112722, 0.0113041, 0.0113211, 0.0113299", \
            "0.0114696, 0.0115016, 0.0115602, 0.0116111, 0.0116433, 0.0116622, 0.0116726" \
          );
        }
      }
    }
  }
}
