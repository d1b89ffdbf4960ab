/* Made-up test library for the mapping check. It holds a scan flip-flop
   with the ff group that sdfrtp_1 will carry, and a buffer, an inverter, a
   two-input NAND and a two-input NOR, because ABC's mapper needs a buffer,
   an inverter and a two-input gate. Its tables have three loads, since ABC
   divides by the difference of the first and the next to last load. Every
   number is invented and describes no real cell. */
library ("vorcc_synth_case") {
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
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions ("case_op") {
    process : 1;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : "case_op";
  lu_table_template (case_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.2, 1.0");
    index_2 ("0.005, 0.02, 0.1");
  }
  cell ("case_inv") {
    area : 4;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.055, 0.115, 0.435", \
                  "0.1, 0.16, 0.48", \
                  "0.34, 0.4, 0.72");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0675, 0.2175, 1.018", \
                  "0.09, 0.24, 1.04", \
                  "0.21, 0.36, 1.16");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0455, 0.0935, 0.3495", \
                  "0.086, 0.134, 0.39", \
                  "0.302, 0.35, 0.606");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.05475, 0.1748, 0.8148", \
                  "0.075, 0.195, 0.835", \
                  "0.183, 0.303, 0.943");
        }
      }
    }
  }
  cell ("case_buf") {
    area : 5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.055, 0.115, 0.435", \
                  "0.1, 0.16, 0.48", \
                  "0.34, 0.4, 0.72");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0675, 0.2175, 1.018", \
                  "0.09, 0.24, 1.04", \
                  "0.21, 0.36, 1.16");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0455, 0.0935, 0.3495", \
                  "0.086, 0.134, 0.39", \
                  "0.302, 0.35, 0.606");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.05475, 0.1748, 0.8148", \
                  "0.075, 0.195, 0.835", \
                  "0.183, 0.303, 0.943");
        }
      }
    }
  }
  cell ("case_nand2") {
    area : 5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0635, 0.131, 0.491", \
                  "0.1115, 0.179, 0.539", \
                  "0.3675, 0.435, 0.795");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.07675, 0.2455, 1.145", \
                  "0.1008, 0.2695, 1.169", \
                  "0.2288, 0.3975, 1.298");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0524, 0.1064, 0.3944", \
                  "0.0956, 0.1496, 0.4376", \
                  "0.326, 0.38, 0.668");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0622, 0.1972, 0.9172", \
                  "0.0838, 0.2188, 0.9388", \
                  "0.199, 0.334, 1.054");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          values ("0.0695, 0.1385, 0.5065", \
                  "0.119, 0.188, 0.556", \
                  "0.383, 0.452, 0.82");
        }
        rise_transition ("case_delay_3x3") {
          values ("0.08075, 0.2533, 1.173", \
                  "0.1055, 0.278, 1.198", \
                  "0.2375, 0.41, 1.33");
        }
        cell_fall ("case_delay_3x3") {
          values ("0.05725, 0.1124, 0.4068", \
                  "0.1018, 0.157, 0.4514", \
                  "0.3394, 0.3946, 0.689");
        }
        fall_transition ("case_delay_3x3") {
          values ("0.06542, 0.2034, 0.9394", \
                  "0.0877, 0.2257, 0.9617", \
                  "0.2065, 0.3445, 1.081");
        }
      }
    }
  }
  cell ("case_nor2") {
    area : 5.5;
    pin ("A") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : output;
      function : "!(A|B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.0775, 0.1675, 0.6475", \
                  "0.13, 0.22, 0.7", \
                  "0.41, 0.5, 0.98");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.09875, 0.3237, 1.524", \
                  "0.125, 0.35, 1.55", \
                  "0.265, 0.49, 1.69");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.06375, 0.1358, 0.5198", \
                  "0.111, 0.183, 0.567", \
                  "0.363, 0.435, 0.819");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.07988, 0.2599, 1.22", \
                  "0.1035, 0.2835, 1.244", \
                  "0.2295, 0.4095, 1.37");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise ("case_delay_3x3") {
          values ("0.084, 0.177, 0.673", \
                  "0.138, 0.231, 0.727", \
                  "0.426, 0.519, 1.015");
        }
        rise_transition ("case_delay_3x3") {
          values ("0.104, 0.3365, 1.577", \
                  "0.131, 0.3635, 1.604", \
                  "0.275, 0.5075, 1.748");
        }
        cell_fall ("case_delay_3x3") {
          values ("0.069, 0.1434, 0.5402", \
                  "0.1176, 0.192, 0.5888", \
                  "0.3768, 0.4512, 0.848");
        }
        fall_transition ("case_delay_3x3") {
          values ("0.0841, 0.2701, 1.262", \
                  "0.1084, 0.2944, 1.286", \
                  "0.238, 0.424, 1.416");
        }
      }
    }
  }
  cell ("case_sdfrtp") {
    area : 26;
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("SCD") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("SCE") {
      direction : input;
      capacitance : 0.003;
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.32, 0.365, 0.605", \
                  "0.335, 0.38, 0.62", \
                  "0.415, 0.46, 0.7");
        }
        rise_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.19, 0.3025, 0.9025", \
                  "0.1975, 0.31, 0.91", \
                  "0.2375, 0.35, 0.95");
        }
        cell_fall ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.2565, 0.2925, 0.4845", \
                  "0.27, 0.306, 0.498", \
                  "0.342, 0.378, 0.57");
        }
        fall_transition ("case_delay_3x3") {
          index_1 ("0.05, 0.2, 1.0");
          index_2 ("0.005, 0.02, 0.1");
          values ("0.1522, 0.2422, 0.7223", \
                  "0.159, 0.249, 0.729", \
                  "0.195, 0.285, 0.765");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("case_delay_3x3") {
          values ("0.2182, 0.2566, 0.4614", \
                  "0.2344, 0.2728, 0.4776", \
                  "0.3208, 0.3592, 0.564");
        }
        fall_transition ("case_delay_3x3") {
          values ("0.1347, 0.2307, 0.7427", \
                  "0.1428, 0.2388, 0.7508", \
                  "0.186, 0.282, 0.794");
        }
      }
    }
  }
}
