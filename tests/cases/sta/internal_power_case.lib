/* Deliberate test bug: case_fanout's internal_power groups of X and Y to A each hold the whole energy of an
   edge of A, so the two groups of an edge that moves both outputs add up to twice its energy. Hand-written,
   from no characterisation run. internal_power_case.toml gives the energy that each edge should have. */
library ("internal_power_case") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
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
  operating_conditions ("case_op") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  default_operating_conditions : "case_op";
  voltage_map ("VPWR", 1.8);
  voltage_map ("VGND", 0);
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (case_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell ("case_fanout") {
    area : 5.0;
    cell_leakage_power : 0.01;
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : output;
      function : "A";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.2", "0.1, 0.25");
        }
        rise_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
        cell_fall ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.05, 0.2", "0.1, 0.25");
        }
        fall_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.010, 0.020", "0.014, 0.024");
        }
        fall_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.030, 0.040", "0.034, 0.044");
        }
      }
    }
    pin ("Y") {
      direction : output;
      function : "A&B";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.06, 0.21", "0.11, 0.26");
        }
        rise_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
        cell_fall ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.06, 0.21", "0.11, 0.26");
        }
        fall_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.06, 0.21", "0.11, 0.26");
        }
        rise_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
        cell_fall ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.06, 0.21", "0.11, 0.26");
        }
        fall_transition ("case_delay") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.04, 0.3", "0.08, 0.34");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.010, 0.020", "0.014, 0.024");
        }
        fall_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.030, 0.040", "0.034, 0.044");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.005, 0.015", "0.009, 0.019");
        }
        fall_power ("case_power") {
          index_1 ("0.1, 1");
          index_2 ("0.01, 0.1");
          values ("0.025, 0.035", "0.029, 0.039");
        }
      }
    }
  }
}
