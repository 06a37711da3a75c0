/* Datasheet test library with setting pins, corner slow_1p08V_3p00V_125C. Code c is 2 S1 + S0 and
   entry j is at load index j, all at the one slew. In ns, cell_rise is 1 + 0.4 c + 0.01 j + 0.0001,
   rise_transition 0.55 + 0.01 j + 0.001 c + 0.0002, cell_fall 0.6 + 0.01 j + 0.001 c + 0.0003
   and fall_transition 0.56 + 0.01 j + 0.001 c + 0.0004. In pJ, rise_power is
   0.06 + 0.001 c + 0.0001 j and fall_power 0.07 + 0.001 c + 0.0001 j. */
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
    cell_leakage_power : 535;
    leakage_power () {
      value : 500;
      when : "!A & !S0 & !S1";
    }
    leakage_power () {
      value : 510;
      when : "A & !S0 & !S1";
    }
    leakage_power () {
      value : 520;
      when : "!A & S0 & !S1";
    }
    leakage_power () {
      value : 530;
      when : "A & S0 & !S1";
    }
    leakage_power () {
      value : 540;
      when : "!A & !S0 & S1";
    }
    leakage_power () {
      value : 550;
      when : "A & !S0 & S1";
    }
    leakage_power () {
      value : 560;
      when : "!A & S0 & S1";
    }
    leakage_power () {
      value : 570;
      when : "A & S0 & S1";
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014;
    }
    pin (S0) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0019;
      internal_power () {
        rise_power (scalar) {
          values ("0.0036");
        }
        fall_power (scalar) {
          values ("0.0017");
        }
      }
    }
    pin (S1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.002;
      internal_power () {
        rise_power (scalar) {
          values ("0.0046");
        }
        fall_power (scalar) {
          values ("0.0018");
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
            "1.0001, 1.0101, 1.0201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.5502, 0.5602, 0.5702" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.6003, 0.6103, 0.6203" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.5604, 0.5704, 0.5804" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0 & !S1";
        rise_power (power_1x3) {
          values ( \
            "0.06, 0.0601, 0.0602" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.07, 0.0701, 0.0702" \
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
            "1.4001, 1.4101, 1.4201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.5512, 0.5612, 0.5712" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.6013, 0.6113, 0.6213" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.5614, 0.5714, 0.5814" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0 & !S1";
        rise_power (power_1x3) {
          values ( \
            "0.061, 0.0611, 0.0612" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.071, 0.0711, 0.0712" \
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
            "1.8001, 1.8101, 1.8201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.5522, 0.5622, 0.5722" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.6023, 0.6123, 0.6223" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.5624, 0.5724, 0.5824" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!S0 & S1";
        rise_power (power_1x3) {
          values ( \
            "0.062, 0.0621, 0.0622" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.072, 0.0721, 0.0722" \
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
            "2.2001, 2.2101, 2.2201" \
          );
        }
        rise_transition (delay_1x3) {
          values ( \
            "0.5532, 0.5632, 0.5732" \
          );
        }
        cell_fall (delay_1x3) {
          values ( \
            "0.6033, 0.6133, 0.6233" \
          );
        }
        fall_transition (delay_1x3) {
          values ( \
            "0.5634, 0.5734, 0.5834" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "S0 & S1";
        rise_power (power_1x3) {
          values ( \
            "0.063, 0.0631, 0.0632" \
          );
        }
        fall_power (power_1x3) {
          values ( \
            "0.073, 0.0731, 0.0732" \
          );
        }
      }
    }
  }
}
