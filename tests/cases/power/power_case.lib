/* Internal power test library in ns, pF and pJ */
library ("power_case") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  /* Every table is 0.01 + 0.02 s + 0.3 l + 0.4 s l (pJ) plus an offset of its own, so its corners all differ */
  power_lut_template (case_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  power_lut_template (case_power_input) {
    variable_1 : input_transition_time;
    index_1 ("0.01, 0.1, 1");
  }
  cell ("case_half_adder") {
    area : 5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power (case_power_input) {
          values ("0.004, 0.005, 0.006");
        }
        fall_power (case_power_input) {
          values ("0.003, 0.004, 0.005");
        }
      }
    }
    pin ("CO") {
      direction : output;
      function : "A&B";
      internal_power () {
        related_pin : "A";
        rise_power (case_power) {
          values ("0.010504, 0.01324, 0.0406", \
                  "0.01234, 0.0154, 0.046", \
                  "0.0307, 0.037, 0.1");
        }
        fall_power (case_power) {
          values ("0.060504, 0.06324, 0.0906", \
                  "0.06234, 0.0654, 0.096", \
                  "0.0807, 0.087, 0.15");
        }
      }
    }
    pin ("S") {
      direction : output;
      function : "A^B";
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (case_power) {
          values ("0.110504, 0.11324, 0.1406", \
                  "0.11234, 0.1154, 0.146", \
                  "0.1307, 0.137, 0.2");
        }
        fall_power (case_power) {
          values ("0.310504, 0.31324, 0.3406", \
                  "0.31234, 0.3154, 0.346", \
                  "0.3307, 0.337, 0.4");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        rise_power (case_power) {
          values ("0.210504, 0.21324, 0.2406", \
                  "0.21234, 0.2154, 0.246", \
                  "0.2307, 0.237, 0.3");
        }
        fall_power (case_power) {
          values ("0.260504, 0.26324, 0.2906", \
                  "0.26234, 0.2654, 0.296", \
                  "0.2807, 0.287, 0.35");
        }
      }
    }
  }
}
