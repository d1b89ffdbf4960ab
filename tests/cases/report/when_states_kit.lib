/* Kit library for the when-states report tests, in ns and pF */
library ("when_states_kit") {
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
  /* The latch below holds an internal pin without capacitance { } */
  cell ("case_latch") {
    area : 12.5;
    pin ("D") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("M0") {
      direction : "internal";
      internal_node : "M0";
    }
  }
  cell ("case_aoi") {
    area : 6.25;
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("C") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("Y") {
      direction : output;
      function : "!((A&B)|C)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.025, 0.061, 0.421", \
                  "0.034, 0.07, 0.43", \
                  "0.124, 0.16, 0.52");
        }
        rise_transition (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0165, 0.0705, 0.6105", \
                  "0.021, 0.075, 0.615", \
                  "0.066, 0.12, 0.66");
        }
        cell_fall (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0188, 0.0458, 0.3158", \
                  "0.026, 0.053, 0.323", \
                  "0.098, 0.125, 0.395");
        }
        fall_transition (case_delay) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0134, 0.0584, 0.5084", \
                  "0.017, 0.062, 0.512", \
                  "0.053, 0.098, 0.548");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (case_delay) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.025, 0.421", \
                  "0.124, 0.52");
        }
        rise_transition (case_delay) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.0165, 0.6105", \
                  "0.066, 0.66");
        }
        cell_fall (case_delay) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.0188, 0.3158", \
                  "0.098, 0.395");
        }
        fall_transition (case_delay) {
          index_1 ("0.01, 1");
          index_2 ("0.001, 0.1");
          values ("0.0134, 0.5084", \
                  "0.053, 0.548");
        }
      }
    }
  }
}
