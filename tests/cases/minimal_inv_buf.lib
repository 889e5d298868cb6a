/* ------------------------------------------------------------------------------ */
/* minimal_inv_buf.lib  Two-cell Liberty input for the view checks                */
/* ------------------------------------------------------------------------------ */
/* The layout follows a written isowave library. Every table value, area,        */
/* capacitance and leakage below is invented for the tests and describes no cell. */
library (isowave_sg13g2_minimal) {
  comment : "isowave test input with invented values";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (isowave_sg13g2_minimal) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : isowave_sg13g2_minimal;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.5");
  }
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 1");
    index_2 ("0.001, 0.5");
  }
  cell (sg13g2_inv_1) {
    area : 5.4;
    cell_footprint : "inv";
    cell_leakage_power : 300;
    leakage_power () {
      value : 400;
      when : "A&!Y";
    }
    leakage_power () {
      value : 200;
      when : "!A&Y";
    }
    pin (Y) {
      direction : output;
      function : "!(A)";
      max_capacitance : 0.5;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.02, 1.1", \
            "0.12, 1.3" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.01, 1.6", \
            "0.2, 1.7" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.02, 0.9", \
            "0.13, 1.1" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.01, 1.3", \
            "0.19, 1.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.003, 0.004", \
            "0.005, 0.004" \
          );
        }
        fall_power (power_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "-0.001, -0.001", \
            "0.001, -0.001" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
      rise_capacitance : 0.004;
      rise_capacitance_range (0.0039, 0.0041);
      fall_capacitance : 0.004;
      fall_capacitance_range (0.0039, 0.0041);
      max_transition : 1;
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.2;
    cell_footprint : "buf";
    cell_leakage_power : 500;
    leakage_power () {
      value : 450;
      when : "A&X";
    }
    leakage_power () {
      value : 550;
      when : "!A&!X";
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.5;
      min_capacitance : 0.001;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.05, 0.8", \
            "0.2, 1" \
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.02, 1.1", \
            "0.05, 1.2" \
          );
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.05, 0.7", \
            "0.22, 0.9" \
          );
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.02, 0.9", \
            "0.04, 1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.006, 0.007", \
            "0.009, 0.008" \
          );
        }
        fall_power (power_2x2) {
          index_1 ("0.02, 1");
          index_2 ("0.001, 0.5");
          values ( \
            "0.005, 0.006", \
            "0.008, 0.007" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0019, 0.0021);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0019, 0.0021);
      max_transition : 1;
    }
  }
}
