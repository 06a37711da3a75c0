library (peak_damper_rows_typ_1p20V_3p30V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (typ_1p20V_3p30V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_3p30V_25C;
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
    cell_leakage_power : 251.936;
    leakage_power () {
      value : 269.351;
      when : "!A";
    }
    leakage_power () {
      value : 234.521;
      when : "A";
    }
    pin (A) {
      direction : input;
      max_transition : 2.5074;
      capacitance : 0.00180882;
      rise_capacitance : 0.00180835;
      fall_capacitance : 0.00180929;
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
            "0.371137, 0.451274, 0.496401, 0.568815, 0.688527, 0.886984, 1.21745", \
            "0.401381, 0.481533, 0.526654, 0.599136, 0.7188, 0.917323, 1.24758", \
            "0.428008, 0.508151, 0.55329, 0.625774, 0.745522, 0.943875, 1.27437", \
            "0.470113, 0.550231, 0.595376, 0.667833, 0.787643, 0.986093, 1.31655", \
            "0.530971, 0.611016, 0.656082, 0.728621, 0.848408, 1.04675, 1.37732", \
            "0.61345, 0.693565, 0.738617, 0.811178, 0.930879, 1.12919, 1.4598", \
            "0.719166, 0.799399, 0.844473, 0.91702, 1.0366, 1.23514, 1.56554" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0334178, 0.116412, 0.176277, 0.277323, 0.448164, 0.734769, 1.21439", \
            "0.0334198, 0.116412, 0.176404, 0.277293, 0.448336, 0.734818, 1.21419", \
            "0.0334181, 0.116412, 0.176502, 0.277087, 0.448248, 0.735067, 1.21439", \
            "0.0334355, 0.11634, 0.176528, 0.277246, 0.448179, 0.734884, 1.21384", \
            "0.0334706, 0.116434, 0.176171, 0.277688, 0.448236, 0.735047, 1.21446", \
            "0.0335433, 0.116322, 0.176594, 0.277762, 0.448629, 0.734655, 1.21463", \
            "0.033779, 0.116494, 0.176687, 0.27803, 0.449266, 0.735558, 1.21468" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.383322, 0.477391, 0.521011, 0.584885, 0.684131, 0.844159, 1.10825", \
            "0.416585, 0.510649, 0.554285, 0.618161, 0.717431, 0.87748, 1.14154", \
            "0.449594, 0.543682, 0.587314, 0.651186, 0.750481, 0.910512, 1.17457", \
            "0.505093, 0.599129, 0.642754, 0.706623, 0.805928, 0.965989, 1.23003", \
            "0.584923, 0.678901, 0.722531, 0.786387, 0.885684, 1.04565, 1.3098", \
            "0.695092, 0.78908, 0.832603, 0.896423, 0.995768, 1.15574, 1.41988", \
            "0.845709, 0.93985, 0.983423, 1.04723, 1.14655, 1.30661, 1.57079" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0525191, 0.123646, 0.166859, 0.23805, 0.360031, 0.568879, 0.922912", \
            "0.0525412, 0.123724, 0.166867, 0.238002, 0.360169, 0.56891, 0.92294", \
            "0.0525056, 0.123705, 0.166822, 0.238093, 0.360284, 0.569004, 0.922939", \
            "0.0525224, 0.123784, 0.166823, 0.23819, 0.360258, 0.569137, 0.922773", \
            "0.0525559, 0.123665, 0.166831, 0.238049, 0.360501, 0.568623, 0.923131", \
            "0.052586, 0.123757, 0.166928, 0.23807, 0.359891, 0.569157, 0.922843", \
            "0.0529736, 0.123951, 0.167053, 0.238314, 0.360194, 0.569588, 0.923503" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0118155, 0.0119938, 0.0120716, 0.0121503, 0.0121963, 0.0122111, 0.0122014", \
            "0.0115638, 0.0117413, 0.0118154, 0.0118933, 0.0119394, 0.0119579, 0.011947", \
            "0.0114437, 0.0116275, 0.0116812, 0.0117702, 0.0118158, 0.0118354, 0.0118269", \
            "0.0113848, 0.0115732, 0.0116041, 0.0117083, 0.0117521, 0.0117729, 0.0117693", \
            "0.0115007, 0.011679, 0.011698, 0.011784, 0.0118432, 0.0118688, 0.0118639", \
            "0.0119763, 0.0121673, 0.0122298, 0.0122841, 0.0122197, 0.0122933, 0.012322", \
            "0.0132162, 0.0133985, 0.0134403, 0.0134568, 0.0133951, 0.0135792, 0.0134903" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0143785, 0.0143252, 0.014402, 0.0144631, 0.0144998, 0.0145187, 0.0145264", \
            "0.0141836, 0.0141301, 0.0142072, 0.0142681, 0.0143056, 0.014324, 0.0143321", \
            "0.0141244, 0.0140725, 0.0141502, 0.0142114, 0.0142491, 0.0142672, 0.0142748", \
            "0.014108, 0.014055, 0.0141301, 0.0141925, 0.0142314, 0.0142506, 0.0142584", \
            "0.0142405, 0.0141814, 0.0142567, 0.0143178, 0.014358, 0.014379, 0.0143897", \
            "0.0147182, 0.0146536, 0.014726, 0.0147858, 0.0148266, 0.0148504, 0.0148631", \
            "0.0159585, 0.0158783, 0.0159475, 0.0160069, 0.0160486, 0.0160753, 0.0160889" \
          );
        }
      }
    }
  }
}
