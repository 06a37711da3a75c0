/* Stand-in of the row Liberty for the chain tests: constant tables, a rise of 450 ps per code step of pe_psf_4 */
library (chain_rows) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  cell (pe_sfdly_1) {
    area : 14.515;
    pin (A) {
      direction : input;
      capacitance : 0.0018;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (scalar) {
          values ("0.4");
        }
        rise_transition (scalar) {
          values ("0.06");
        }
        cell_fall (scalar) {
          values ("0.3");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
    }
  }
  cell (pe_psf_4) {
    area : 121.56;
    pin (A) {
      direction : input;
      capacitance : 0.0174;
    }
    pin (S0) {
      direction : input;
      capacitance : 0.0105;
    }
    pin (S1) {
      direction : input;
      capacitance : 0.0061;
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
        cell_rise (scalar) {
          values ("0.45");
        }
        rise_transition (scalar) {
          values ("0.06");
        }
        cell_fall (scalar) {
          values ("0.11");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & !S1";
        cell_rise (scalar) {
          values ("0.9");
        }
        rise_transition (scalar) {
          values ("0.06");
        }
        cell_fall (scalar) {
          values ("0.12");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!S0 & S1";
        cell_rise (scalar) {
          values ("1.35");
        }
        rise_transition (scalar) {
          values ("0.06");
        }
        cell_fall (scalar) {
          values ("0.13");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "S0 == 1'b1 && S1 == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "S0 & S1";
        cell_rise (scalar) {
          values ("1.8");
        }
        rise_transition (scalar) {
          values ("0.06");
        }
        cell_fall (scalar) {
          values ("0.14");
        }
        fall_transition (scalar) {
          values ("0.07");
        }
      }
    }
  }
}
