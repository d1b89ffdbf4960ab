/* Reader test library in ps, fF and uA */
library ("reader_case") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, ff);
  nom_voltage : 1.8;
  lu_table_template (case_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("1, 10, 100");
  }
  lu_table_template (case_delay_swapped) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 10, 100");
    index_2 ("10, 100, 1000");
  }
  power_lut_template (case_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 100, 1000");
    index_2 ("1, 10, 100");
  }
  lu_table_template (case_receiver) {
    variable_1 : input_net_transition;
    index_1 ("10, 100, 1000");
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
      capacitance : 1.71;
      rise_capacitance : 1.76;
      fall_capacitance : 1.66;
      max_transition : 1000;
      receiver_capacitance () {
        receiver_capacitance1_rise (case_receiver) {
          index_1 ("10, 100, 1000");
          values ("1.61, 1.67, 1.72");
        }
        receiver_capacitance1_fall (case_receiver) {
          index_1 ("10, 100, 1000");
          values ("1.58, 1.63, 1.66");
        }
        receiver_capacitance2_rise (case_receiver) {
          index_1 ("10, 100, 1000");
          values ("1.81, 1.85, 1.93");
        }
        receiver_capacitance2_fall (case_receiver) {
          index_1 ("10, 100, 1000");
          values ("1.71, 1.76, 1.79");
        }
      }
    }
    pin ("X") {
      direction : output;
      function : "A";
      max_capacitance : 100;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("10, 100, 1000");
          index_2 ("1, 10, 100");
          values ("31, 52, 241", \
                  "47, 69, 262", \
                  "148, 183, 395");
        }
        rise_transition (case_delay) {
          values ("18, 61, 472", \
                  "27, 68, 478", \
                  "121, 152, 513");
        }
        cell_fall (case_delay_swapped) {
          index_1 ("1, 10, 100");
          index_2 ("10, 100, 1000");
          values ("27, 41, 126", \
                  "43, 58, 147", \
                  "187, 204, 305");
        }
        fall_transition (case_delay) {
          index_1 ("10, 100, 1000");
          index_2 ("1, 10, 100");
          values ("13, 44, 352", \
                  "21, 49, 355", \
                  "77, 102, 381");
        }
        output_current_rise () {
          vector (case_current) {
            reference_time : 108.3;
            index_1 ("10");
            index_2 ("1");
            index_3 ("100, 105, 110, 115, 125");
            values ("1, 200, 350, 120, 4");
          }
          vector (case_current) {
            reference_time : 108.4;
            index_1 ("10");
            index_2 ("10");
            index_3 ("100, 110, 120, 140, 180");
            values ("1, 280, 330, 120, 5");
          }
          vector (case_current) {
            reference_time : 145;
            index_1 ("100");
            index_2 ("1");
            index_3 ("100, 130, 150, 160, 175");
            values ("0.5, 50, 190, 70, 2");
          }
          vector (case_current) {
            reference_time : 146;
            index_1 ("100");
            index_2 ("10");
            index_3 ("100, 140, 160, 190, 240");
            values ("0.5, 160, 300, 110, 4");
          }
        }
        output_current_fall () {
          vector (case_current) {
            reference_time : 108.1;
            index_1 ("10");
            index_2 ("1");
            index_3 ("100, 104, 108, 113, 121");
            values ("-2, -250, -410, -140, -5");
          }
          vector (case_current) {
            reference_time : 108.2;
            index_1 ("10");
            index_2 ("10");
            index_3 ("100, 108, 117, 135, 170");
            values ("-2, -310, -390, -150, -6");
          }
          vector (case_current) {
            reference_time : 143;
            index_1 ("100");
            index_2 ("1");
            index_3 ("100, 125, 145, 155, 168");
            values ("-0.7, -60, -220, -90, -3");
          }
          vector (case_current) {
            reference_time : 144;
            index_1 ("100");
            index_2 ("10");
            index_3 ("100, 135, 155, 182, 226");
            values ("-0.7, -190, -340, -130, -5");
          }
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (case_power) {
          index_1 ("10, 100, 1000");
          index_2 ("1, 10, 100");
          values ("3.1, 3.2, 3.4", \
                  "3.3, 3.4, 3.6", \
                  "4.1, 4.2, 4.5");
        }
      }
    }
  }
}
