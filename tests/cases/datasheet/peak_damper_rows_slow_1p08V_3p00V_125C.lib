/* Datasheet test library, corner slow_1p08V_3p00V_125C. Entry [i][j] is at slew index i and
   load index j. In ns, cell_rise is 0.6 + 0.1 i + 0.01 j + 0.0001, rise_transition
   0.55 + 0.1 i + 0.01 j + 0.0002, cell_fall 0.7 + 0.1 i + 0.01 j + 0.0003 and
   fall_transition 0.56 + 0.1 i + 0.01 j + 0.0004. In pJ, rise_power is
   0.06 + 0.001 i + 0.0001 j and fall_power 0.07 + 0.001 i + 0.0001 j. */
library (peak_damper_rows_slow_1p08V_3p00V_125C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.001, 0.0234, 0.108, 0.3");
  }
  power_lut_template (power_3x4) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.001, 0.0234, 0.108, 0.3");
  }
  cell (pd_dly_1) {
    area : 7.2576;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 825;
    leakage_power () {
      value : 905.35;
      when : "!A";
    }
    leakage_power () {
      value : 744.65;
      when : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00117;
      rise_capacitance : 0.00115;
      fall_capacitance : 0.00119;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x4) {
          values ( \
            "0.6001, 0.6101, 0.6201, 0.6301", \
            "0.7001, 0.7101, 0.7201, 0.7301", \
            "0.8001, 0.8101, 0.8201, 0.8301" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.5502, 0.5602, 0.5702, 0.5802", \
            "0.6502, 0.6602, 0.6702, 0.6802", \
            "0.7502, 0.7602, 0.7702, 0.7802" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.7003, 0.7103, 0.7203, 0.7303", \
            "0.8003, 0.8103, 0.8203, 0.8303", \
            "0.9003, 0.9103, 0.9203, 0.9303" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.5604, 0.5704, 0.5804, 0.5904", \
            "0.6604, 0.6704, 0.6804, 0.6904", \
            "0.7604, 0.7704, 0.7804, 0.7904" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x4) {
          values ( \
            "0.06, 0.0601, 0.0602, 0.0603", \
            "0.061, 0.0611, 0.0612, 0.0613", \
            "0.062, 0.0621, 0.0622, 0.0623" \
          );
        }
        fall_power (power_3x4) {
          values ( \
            "0.07, 0.0701, 0.0702, 0.0703", \
            "0.071, 0.0711, 0.0712, 0.0713", \
            "0.072, 0.0721, 0.0722, 0.0723" \
          );
        }
      }
    }
  }
}
