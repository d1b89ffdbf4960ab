/* Library for the histogram tests, timing groups without tables */
library ("histogram_case") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.8;
  cell ("case_buf") {
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("X") {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
      }
    }
  }
  cell ("case_ebuf") {
    pin ("A") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("TE_B") {
      direction : input;
      capacitance : 0.0017;
    }
    pin ("Z") {
      direction : output;
      function : "A";
      three_state : "TE_B";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
      }
    }
  }
  cell ("case_dff") {
    pin ("CLK") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
    }
    pin ("D") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
      }
    }
    pin ("EN") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
      }
    }
    pin ("SE") {
      direction : input;
      capacitance : 0.0017;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
      }
    }
    pin ("QN") {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : falling_edge;
      }
    }
  }
}
