/* Reader test library in ns, pF and mA */
library ("reader_case") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (case_delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.001, 0.01, 0.1");
    index_2 ("0.01, 0.1, 1");
  }
  power_lut_template (case_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  lu_table_template (case_receiver) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1, 1");
  }
  output_current_template (case_current) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  cell ("case_buf") {
    area : 3.75;
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.00171;
      rise_capacitance : 0.00176;
      fall_capacitance : 0.00166;
      max_transition : 1;
      receiver_capacitance () {
        receiver_capacitance1_rise (case_receiver) {
          index_1 ("0.01, 0.1, 1");
          values ("0.00161, 0.00167, 0.00172");
        }
        receiver_capacitance1_fall (case_receiver) {
          index_1 ("0.01, 0.1, 1");
          values ("0.00158, 0.00163, 0.00166");
        }
        receiver_capacitance2_rise (case_receiver) {
          index_1 ("0.01, 0.1, 1");
          values ("0.00181, 0.00185, 0.00193");
        }
        receiver_capacitance2_fall (case_receiver) {
          index_1 ("0.01, 0.1, 1");
          values ("0.00171, 0.00176, 0.00179");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.031, 0.052, 0.241", \
                  "0.047, 0.069, 0.262", \
                  "0.148, 0.183, 0.395");
        }
        rise_transition (case_delay) {
          values ("0.018, 0.061, 0.472", \
                  "0.027, 0.068, 0.478", \
                  "0.121, 0.152, 0.513");
        }
        cell_fall (case_delay_swapped) {
          index_1 ("0.001, 0.01, 0.1");
          index_2 ("0.01, 0.1, 1");
          values ("0.027, 0.041, 0.126", \
                  "0.043, 0.058, 0.147", \
                  "0.187, 0.204, 0.305");
        }
        fall_transition (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.013, 0.044, 0.352", \
                  "0.021, 0.049, 0.355", \
                  "0.077, 0.102, 0.381");
        }
        output_current_rise () {
          vector (case_current) {
            reference_time : 0.1083;
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.1, 0.105, 0.11, 0.115, 0.125");
            values ("0.001, 0.2, 0.35, 0.12, 0.004");
          }
          vector (case_current) {
            reference_time : 0.1084;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0.1, 0.11, 0.12, 0.14, 0.18");
            values ("0.001, 0.28, 0.33, 0.12, 0.005");
          }
          vector (case_current) {
            reference_time : 0.145;
            index_1 ("0.1");
            index_2 ("0.001");
            index_3 ("0.1, 0.13, 0.15, 0.16, 0.175");
            values ("0.0005, 0.05, 0.19, 0.07, 0.002");
          }
          vector (case_current) {
            reference_time : 0.146;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.1, 0.14, 0.16, 0.19, 0.24");
            values ("0.0005, 0.16, 0.3, 0.11, 0.004");
          }
        }
        output_current_fall () {
          vector (case_current) {
            reference_time : 0.1081;
            index_1 ("0.01");
            index_2 ("0.001");
            index_3 ("0.1, 0.104, 0.108, 0.113, 0.121");
            values ("-0.002, -0.25, -0.41, -0.14, -0.005");
          }
          vector (case_current) {
            reference_time : 0.1082;
            index_1 ("0.01");
            index_2 ("0.01");
            index_3 ("0.1, 0.108, 0.117, 0.135, 0.17");
            values ("-0.002, -0.31, -0.39, -0.15, -0.006");
          }
          vector (case_current) {
            reference_time : 0.143;
            index_1 ("0.1");
            index_2 ("0.001");
            index_3 ("0.1, 0.125, 0.145, 0.155, 0.168");
            values ("-0.0007, -0.06, -0.22, -0.09, -0.003");
          }
          vector (case_current) {
            reference_time : 0.144;
            index_1 ("0.1");
            index_2 ("0.01");
            index_3 ("0.1, 0.135, 0.155, 0.182, 0.226");
            values ("-0.0007, -0.19, -0.34, -0.13, -0.005");
          }
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (case_power) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0031, 0.0032, 0.0034", \
                  "0.0033, 0.0034, 0.0036", \
                  "0.0041, 0.0042, 0.0045");
        }
      }
    }
  }
}
