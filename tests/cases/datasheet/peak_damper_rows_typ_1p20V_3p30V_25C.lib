/* Datasheet test library, corner typ_1p20V_3p30V_25C. Entry [i][j] is at slew index i and
   load index j. In ns, cell_rise is 0.1 + 0.1 i + 0.01 j + 0.0001, rise_transition
   0.05 + 0.1 i + 0.01 j + 0.0002, cell_fall 0.2 + 0.1 i + 0.01 j + 0.0003 and
   fall_transition 0.06 + 0.1 i + 0.01 j + 0.0004. In pJ, rise_power is
   0.01 + 0.001 i + 0.0001 j and fall_power 0.02 + 0.001 i + 0.0001 j. */
library (peak_damper_rows_typ_1p20V_3p30V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 1.2;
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
    cell_leakage_power : 195.5;
    leakage_power () {
      value : 210.25;
      when : "!A";
    }
    leakage_power () {
      value : 180.75;
      when : "A";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00123;
      rise_capacitance : 0.0012;
      fall_capacitance : 0.00126;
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
            "0.1001, 0.1101, 0.1201, 0.1301", \
            "0.2001, 0.2101, 0.2201, 0.2301", \
            "0.3001, 0.3101, 0.3201, 0.3301" \
          );
        }
        rise_transition (delay_3x4) {
          values ( \
            "0.0502, 0.0602, 0.0702, 0.0802", \
            "0.1502, 0.1602, 0.1702, 0.1802", \
            "0.2502, 0.2602, 0.2702, 0.2802" \
          );
        }
        cell_fall (delay_3x4) {
          values ( \
            "0.2003, 0.2103, 0.2203, 0.2303", \
            "0.3003, 0.3103, 0.3203, 0.3303", \
            "0.4003, 0.4103, 0.4203, 0.4303" \
          );
        }
        fall_transition (delay_3x4) {
          values ( \
            "0.0604, 0.0704, 0.0804, 0.0904", \
            "0.1604, 0.1704, 0.1804, 0.1904", \
            "0.2604, 0.2704, 0.2804, 0.2904" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x4) {
          values ( \
            "0.01, 0.0101, 0.0102, 0.0103", \
            "0.011, 0.0111, 0.0112, 0.0113", \
            "0.012, 0.0121, 0.0122, 0.0123" \
          );
        }
        fall_power (power_3x4) {
          values ( \
            "0.02, 0.0201, 0.0202, 0.0203", \
            "0.021, 0.0211, 0.0212, 0.0213", \
            "0.022, 0.0221, 0.0222, 0.0223" \
          );
        }
      }
    }
  }
}
