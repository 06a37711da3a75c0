/* Datasheet test library with setting pins, corner typ_1p20V_3p30V_25C. Code c is 2 S1 + S0 and
   entry j is at load index j, all at the one slew. In ns, cell_rise is 0.5 + 0.4 c + 0.01 j + 0.0001,
   rise_transition 0.05 + 0.01 j + 0.001 c + 0.0002, cell_fall 0.1 + 0.01 j + 0.001 c + 0.0003
   and fall_transition 0.06 + 0.01 j + 0.001 c + 0.0004. In pJ, rise_power is
   0.01 + 0.001 c + 0.0001 j and fall_power 0.02 + 0.001 c + 0.0001 j. */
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
  lu_table_template (delay_1x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02");
    index_2 ("0.001, 0.0234, 0.108");
  }
  power_lut_template (power_1x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02");
    index_2 ("0.001, 0.0234, 0.108");
  }
  cell (pd_psf_1) {
    area : 10.8864;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    cell_leakage_power : 135;
    leakage_power () {
      value : 100;
      when : "!A & !S0 & !S1";
    }
    leakage_power () {
      value : 110;
      when : "A & !S0 & !S1";
    }
    leakage_power () {
      value : 120;
      when : "!A & S0 & !S1";
    }
    leakage_power () {
      value : 130;
      when : "A & S0 & !S1";
    }
    leakage_power () {
      value : 140;
      when : "!A & !S0 & S1";
    }
    leakage_power () {
      value : 150;
      when : "A & !S0 & S1";
    }
    leakage_power () {
      value : 160;
      when : "!A & S0 & S1";
    }
    leakage_power () {
      value : 170;
      when : "A & S0 & S1";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      internal_power () {
        rise_power (scalar) {
          values ("0.0031");
        }
        fall_power (scalar) {
          values ("0.0012");
        }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022;
      internal_power () {
        rise_power (scalar) {
          values ("0.0041");
        }
        fall_power (scalar) {
          values ("0.0013");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & !S1";
        cell_rise (delay_1x3) {
          values ( \
            "0.5001, 0.5101, 0.5201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.0502, 0.0602, 0.0702" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.1003, 0.1103, 0.1203" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.0604, 0.0704, 0.0804" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0 & !S1";
        rise_power (power_1x3) {
          values ( \
            "0.01, 0.0101, 0.0102" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.02, 0.0201, 0.0202" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & !S1";
        cell_rise (delay_1x3) {
          values ( \
            "0.9001, 0.9101, 0.9201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.0512, 0.0612, 0.0712" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.1013, 0.1113, 0.1213" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.0614, 0.0714, 0.0814" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0 & !S1";
        rise_power (power_1x3) {
          values ( \
            "0.011, 0.0111, 0.0112" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.021, 0.0211, 0.0212" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & S1";
        cell_rise (delay_1x3) {
          values ( \
            "1.3001, 1.3101, 1.3201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.0522, 0.0622, 0.0722" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.1023, 0.1123, 0.1223" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.0624, 0.0724, 0.0824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0 & S1";
        rise_power (power_1x3) {
          values ( \
            "0.012, 0.0121, 0.0122" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.022, 0.0221, 0.0222" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & S1";
        cell_rise (delay_1x3) {
          values ( \
            "1.7001, 1.7101, 1.7201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.0532, 0.0632, 0.0732" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.1033, 0.1133, 0.1233" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.0634, 0.0734, 0.0834" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0 & S1";
        rise_power (power_1x3) {
          values ( \
            "0.013, 0.0131, 0.0132" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.023, 0.0231, 0.0232" \
          );
        }
      }
    }
  }
}
