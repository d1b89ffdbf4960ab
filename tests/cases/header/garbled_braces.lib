/* Small library for the header reader tests.
   Table values below are arbitrary and only check that they are dropped. */
library (header_case) {
  define (case_note, library, string);
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_case";
  operating_conditions ("tt_case") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : balanced_tree;
  }
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  // Templates
  lu_table_template (del_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.4");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (vio_2_2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.00625, 0.0125", \
            "0, 0.9375, 1.875");
  }
  cell ("header_case__inv_1") {
    area : 3.75;
    cell_leakage_power : 0.002;
    pin (A) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (del_2_3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.1, 0.2, 0.3", \
                  "0.4, 0.5, 0.6");
        }
        rise_transition (del_2_3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
        }
        cell_fall (scalar) {
          values ("0.1");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (del_2_3) {
          index_1 ("0.03, 0.6");
          index_2 ("0.002, 0.02, 0.2");
          values ("1, 2, 3", "4, 5, 6");
        }
      }
    }
  }
  cell ("header_case__dfxtp_1") {
    area : 20;
    pin (CLK) {
      direction : input;
      clock : true;
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (vio_2_2) {
          index_1 ("0.01, 0.5");
          index_2 ("0.01, 0.5");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (vio_2_2) {
          index_1 ("0.01, 1.5");
          index_2 ("0.01, 1.5");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    }
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (del_2_3) {
          index_1 ("0.01, 0.5");
          index_2 ("0.0005, 0.005, 0.05");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6");
        }
      }
    }
  }
}
