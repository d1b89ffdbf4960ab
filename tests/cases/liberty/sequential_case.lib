/* Made-up test data from no characterisation run, written by tests/unit/test_liberty_writer.cpp (VORCC_REWRITE_CASES=1 rewrites it) */
library ("sequential_case") {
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
  voltage_map ("VPB", 1.8);
  voltage_map ("VNB", 0);
  /* OpenSTA's CCS delay calculators (ccs_ceff, prima) look the supply up as VDD and stop without it */
  voltage_map ("VDD", 1.8);
  define (vorcc_c_out_rise, timing, float);
  define (vorcc_c_out_fall, timing, float);
  lu_table_template (vorcc_delay) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (vorcc_power) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (vorcc_power_input) {
    variable_1 : input_transition_time;
    index_1 ("1, 2");
  }
  lu_table_template (vorcc_constraint) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  lu_table_template (vorcc_pulse) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2");
  }
  lu_table_template (vorcc_receiver_cap) {
    variable_1 : input_net_transition;
    index_1 ("1, 2");
  }
  output_current_template (vorcc_output_current) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    variable_3 : time;
  }
  lu_table_template (vorcc_constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  lu_table_template (vorcc_delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (vorcc_power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  power_lut_template (vorcc_power_input_3) {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3");
  }
  lu_table_template (vorcc_pulse_3) {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template (vorcc_receiver_cap_3) {
    variable_1 : input_net_transition;
    index_1 ("1, 2, 3");
  }
  cell ("case_sdfrtp") {
    area : 31.5;
    cell_leakage_power : 0.01507819;
    leakage_power () {
      when : "!CLK&!D&!SCD&!SCE&RESET_B";
      value : 0.01734568;
    }
    leakage_power () {
      when : "CLK&D&!SCD&!SCE&RESET_B";
      value : 0.009123457;
    }
    leakage_power () {
      when : "!CLK&D&SCD&SCE&!RESET_B";
      value : 0.01876543;
    }
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
      clear : "!RESET_B";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
      physical_connection : device_layer;
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
      physical_connection : device_layer;
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001709877;
      rise_capacitance : 0.001765432;
      fall_capacitance : 0.001654322;
      max_transition : 0.9;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint ("vorcc_pulse_3") {
          index_1 ("0.01, 0.2, 0.9");
          values ("0.1512346, 0.2198765, 0.4876543");
        }
        fall_constraint ("vorcc_pulse_3") {
          index_1 ("0.01, 0.2, 0.9");
          values ("0.2234568, 0.2987654, 0.5912346");
        }
      }
      internal_power () {
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.01, 0.2, 0.9");
          values ("0.01845679, 0.01869673, 0.01958265");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.01, 0.2, 0.9");
          values ("0.02965432, 0.02938743, 0.03092946");
        }
      }
    }
    pin ("D") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001555555;
      rise_capacitance : 0.001598765;
      fall_capacitance : 0.001512346;
      max_transition : 1.1;
      receiver_capacitance () {
        receiver_capacitance1_rise ("vorcc_receiver_cap_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.001466059, 0.001496923, 0.001558652");
        }
        receiver_capacitance1_fall ("vorcc_receiver_cap_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.001435194, 0.001481491, 0.001527788");
        }
        receiver_capacitance2_rise ("vorcc_receiver_cap_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.001604949, 0.001651245, 0.001728406");
        }
        receiver_capacitance2_fall ("vorcc_receiver_cap_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.001574084, 0.001620381, 0.00168211");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1123457, 0.1587654, 0.2934568", \
            "0.07123457, 0.1198765, 0.2487654", \
            "0.02319877, 0.07456789, 0.2098765" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1534568, 0.2076543, 0.3687654", \
            "0.1089877, 0.164322, 0.3212346", \
            "0.05678912, 0.1134568, 0.2798765" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.04345679, -0.08765432, -0.2012346", \
            "0.01234568, -0.03987654, -0.154322", \
            "0.07654322, 0.02123457, -0.09876543" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.06123457, -0.1134568, -0.2456789", \
            "-0.008765432, -0.0612346, -0.1898765", \
            "0.04987654, -0.003456789, -0.1376543" \
          );
        }
      }
      internal_power () {
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.002345679, 0.002376173, 0.002488765");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.003123457, 0.003095346, 0.003257765");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003527783;
      rise_capacitance : 0.003512346;
      fall_capacitance : 0.00354322;
      max_transition : 1;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.015, 0.25, 1");
          values ( \
            "0.2012346, 0.2498765, 0.3876543", \
            "0.1587654, 0.2123457, 0.3498765", \
            "0.1012346, 0.1587654, 0.3012346" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.015, 0.25, 1");
          values ( \
            "-0.1234568, -0.1698765, -0.2987654", \
            "-0.07654322, -0.1234568, -0.2512346", \
            "-0.02123457, -0.06876543, -0.1998765" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint ("vorcc_pulse_3") {
          index_1 ("0.015, 0.25, 1");
          values ("0.3012346, 0.3698765, 0.6123457");
        }
      }
      internal_power () {
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.015, 0.25, 1");
          values ("0.001234568, 0.001250617, 0.001309876");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.015, 0.25, 1");
          values ("0.001987654, 0.001969765, 0.002073123");
        }
      }
    }
    pin ("SCD") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.001832778;
      rise_capacitance : 0.001876543;
      fall_capacitance : 0.001789012;
      max_transition : 1.1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1242099, 0.173879, 0.3179988", \
            "0.08022099, 0.1322679, 0.270179", \
            "0.02882268, 0.08378764, 0.2285679" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1641296, 0.221037, 0.3902037", \
            "0.117437, 0.1755381, 0.3402963", \
            "0.06262858, 0.1221296, 0.2968704" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.04676049, -0.09228395, -0.2092716", \
            "0.01071605, -0.04307284, -0.1609516", \
            "0.07683952, 0.0198716, -0.1037284" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.06345926, -0.1167259, -0.2515925", \
            "-0.009940741, -0.06345929, -0.1946741", \
            "0.04987407, -0.004525925, -0.1414074" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        when : "SCE";
        sdf_cond : "SCE == 1'b1";
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.119963, 0.1687037, 0.3101296", \
            "0.0767963, 0.1278704, 0.2632037", \
            "0.0263587, 0.08029629, 0.2223704" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1590605, 0.214884, 0.3808284", \
            "0.1132573, 0.1702516, 0.3318716", \
            "0.0594928, 0.1178605, 0.2892728" \
          );
        }
      }
      internal_power () {
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.002456789, 0.002488727, 0.002606653");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.003234568, 0.003205457, 0.003373654");
        }
      }
    }
    pin ("SCE") {
      direction : input;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.003401234;
      rise_capacitance : 0.003456789;
      fall_capacitance : 0.003345679;
      max_transition : 1.1;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1469383, 0.2031062, 0.3660827", \
            "0.09719383, 0.1560506, 0.3120062", \
            "0.03907051, 0.1012271, 0.2649506" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "0.1946136, 0.2591086, 0.4508309", \
            "0.1416953, 0.2075432, 0.3942691", \
            "0.07957906, 0.1470136, 0.3450531" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.05223704, -0.1012963, -0.2273704", \
            "0.009703704, -0.04826296, -0.1752974", \
            "0.08096297, 0.01957037, -0.1136296" \
          );
        }
        fall_constraint ("vorcc_constraint_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.02, 0.3, 1.1");
          values ( \
            "-0.07219506, -0.1312062, -0.2806172", \
            "-0.01290494, -0.0721951, -0.2175605", \
            "0.05336049, -0.006906172, -0.1585494" \
          );
        }
      }
      internal_power () {
        when : "SCD";
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.004123457, 0.004177062, 0.004374988");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.005234568, 0.005187457, 0.005459654");
        }
      }
      internal_power () {
        when : "!SCD";
        rise_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.004345679, 0.004402173, 0.004610765");
        }
        fall_power ("vorcc_power_input_3") {
          index_1 ("0.02, 0.3, 1.1");
          values ("0.005456789, 0.005407678, 0.005691431");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      max_capacitance : 0.09;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise ("vorcc_delay_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.3012346, 0.3567891, 0.6789123", \
            "0.3398765, 0.3954322, 0.7187654", \
            "0.4123457, 0.4698765, 0.7954322" \
          );
        }
        rise_transition ("vorcc_delay_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.03123457, 0.09123457, 0.6123457", \
            "0.03345679, 0.09345679, 0.6145679", \
            "0.03987654, 0.09876543, 0.6198765" \
          );
        }
        cell_fall ("vorcc_delay_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.3398765, 0.3887654, 0.6012346", \
            "0.3712346, 0.4212346, 0.6345679", \
            "0.4456789, 0.4967891, 0.7098765" \
          );
        }
        fall_transition ("vorcc_delay_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.02567891, 0.06876543, 0.4123457", \
            "0.02789123, 0.07098765, 0.4145679", \
            "0.03345679, 0.07654322, 0.4201235" \
          );
        }
        output_current_rise () {
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.0005");
            index_3 ("0.06524691, 0.3062346, 0.3374691, 0.384321");
            values ("0.008644269, 0.2161067, 0.07563735, 0.003241601");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.012");
            index_3 ("0.07635782, 0.3617891, 0.4530237, 0.5898755");
            values ("0.01657267, 0.4143166, 0.1450108, 0.00621475");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.09");
            index_3 ("0.1407825, 0.6839123, 1.296258, 2.214777");
            values ("0.01622613, 0.4056532, 0.1419786, 0.006084798");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.0005");
            index_3 ("0.1679753, 0.4398765, 0.4733333, 0.5235185");
            values ("0.008070111, 0.2017528, 0.07061347, 0.003026292");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.012");
            index_3 ("0.1790864, 0.4954322, 0.588889, 0.7290742");
            values ("0.0161786, 0.404465, 0.1415627, 0.006066975");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.09");
            index_3 ("0.2437531, 0.8187654, 1.433333, 2.355185");
            values ("0.01616746, 0.4041864, 0.1414652, 0.006062796");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.0005");
            index_3 ("0.5324691, 0.8623457, 0.9022222, 0.962037");
            values ("0.006770898, 0.1692724, 0.05924536, 0.002539087");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.012");
            index_3 ("0.5439753, 0.9198765, 1.018642, 1.16679");
            values ("0.015309, 0.382725, 0.1339537, 0.005740875");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.09");
            index_3 ("0.6090864, 1.245432, 1.865309, 2.795124");
            values ("0.016029, 0.400725, 0.1402537, 0.006010874");
          }
        }
        output_current_fall () {
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.0005");
            index_3 ("0.07297531, 0.3448765, 0.3705555, 0.4090738");
            values ("-0.01051446, -0.2628616, -0.09200156, -0.003942924");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.012");
            index_3 ("0.08275309, 0.3937654, 0.4625309, 0.565679");
            values ("-0.02198779, -0.5496948, -0.1923932, -0.008245422");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.005;
            index_1 ("0.01");
            index_2 ("0.09");
            index_3 ("0.1252469, 0.6062346, 1.01858, 1.637099");
            values ("-0.02409629, -0.6024072, -0.2108425, -0.009036108");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.0005");
            index_3 ("0.1742469, 0.4712346, 0.4991258, 0.5409627");
            values ("-0.009680461, -0.2420115, -0.08470403, -0.003630173");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.012");
            index_3 ("0.1842469, 0.5212346, 0.5922222, 0.6987037");
            values ("-0.02129948, -0.532487, -0.1863704, -0.007987304");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.1;
            index_1 ("0.2");
            index_2 ("0.09");
            index_3 ("0.2269136, 0.7345679, 1.149136, 1.770988");
            values ("-0.02396712, -0.5991781, -0.2097123, -0.008987671");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.0005");
            index_3 ("0.5391358, 0.8956789, 0.9291357, 0.9793209");
            values ("-0.008070111, -0.2017528, -0.07061347, -0.003026292");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.012");
            index_3 ("0.5493578, 0.9467891, 1.023332, 1.138147");
            values ("-0.01975355, -0.4938386, -0.1728435, -0.00740758");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.45;
            index_1 ("0.9");
            index_2 ("0.09");
            index_3 ("0.5919753, 1.159877, 1.58, 2.210185");
            values ("-0.02365019, -0.5912548, -0.2069392, -0.008868822");
          }
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall ("vorcc_delay_3x3") {
          index_1 ("0.015, 0.25, 1");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.2512346, 0.2987654, 0.5123457", \
            "0.2898765, 0.3376543, 0.5512346", \
            "0.3698765, 0.4187654, 0.6323457" \
          );
        }
        fall_transition ("vorcc_delay_3x3") {
          index_1 ("0.015, 0.25, 1");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.02456789, 0.06765432, 0.4109877", \
            "0.02678912, 0.06987654, 0.4132199", \
            "0.03234568, 0.0754322, 0.4187654" \
          );
        }
        output_current_fall () {
          vector ("vorcc_output_current") {
            reference_time : 0.0075;
            index_1 ("0.015");
            index_2 ("0.0005");
            index_3 ("0.05774691, 0.2587346, 0.2833025, 0.3201543");
            values ("-0.01098995, -0.2747489, -0.0961621, -0.004121233");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.0075;
            index_1 ("0.015");
            index_2 ("0.012");
            index_3 ("0.06725309, 0.3062654, 0.3739198, 0.4754012");
            values ("-0.0223489, -0.5587226, -0.1955529, -0.008380839");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.0075;
            index_1 ("0.015");
            index_2 ("0.09");
            index_3 ("0.1099691, 0.5198457, 0.9308333, 1.547315");
            values ("-0.02417591, -0.6043977, -0.2115392, -0.009065966");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.125;
            index_1 ("0.25");
            index_2 ("0.0005");
            index_3 ("0.1829753, 0.4148765, 0.4416657, 0.4818494");
            values ("-0.01007872, -0.2519679, -0.08818878, -0.003779519");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.125;
            index_1 ("0.25");
            index_2 ("0.012");
            index_3 ("0.1925309, 0.4626543, 0.5325309, 0.6373457");
            values ("-0.02163816, -0.5409541, -0.1893339, -0.008114311");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.125;
            index_1 ("0.25");
            index_2 ("0.09");
            index_3 ("0.2352469, 0.6762346, 1.089454, 1.709284");
            values ("-0.02404531, -0.6011327, -0.2103965, -0.009016991");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.5;
            index_1 ("1");
            index_2 ("0.0005");
            index_3 ("0.5739753, 0.8698765, 0.9022222, 0.9507407");
            values ("-0.008347328, -0.2086832, -0.07303912, -0.003130248");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.5;
            index_1 ("1");
            index_2 ("0.012");
            index_3 ("0.5837531, 0.9187654, 0.9941976, 1.107346");
            values ("-0.02004449, -0.5011123, -0.1753893, -0.007516684");
          }
          vector ("vorcc_output_current") {
            reference_time : 0.5;
            index_1 ("1");
            index_2 ("0.09");
            index_3 ("0.6264691, 1.132346, 1.551111, 2.179259");
            values ("-0.02372689, -0.5931722, -0.2076103, -0.008897583");
          }
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power ("vorcc_power_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.01957531, 0.02296414, 0.04261365", \
            "0.02193247, 0.02532136, 0.04504469", \
            "0.02635309, 0.02986247, 0.04972136" \
          );
        }
        fall_power ("vorcc_power_3x3") {
          index_1 ("0.01, 0.2, 0.9");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.02081284, 0.0236484, 0.0359716", \
            "0.0226316, 0.0255316, 0.03790494", \
            "0.02694938, 0.02991377, 0.04227284" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power ("vorcc_power_3x3") {
          index_1 ("0.015, 0.25, 1");
          index_2 ("0.0005, 0.012, 0.09");
          values ( \
            "0.01170309, 0.01374691, 0.02293086", \
            "0.01336469, 0.01541914, 0.02460309", \
            "0.01680469, 0.01890691, 0.02809086" \
          );
        }
      }
    }
  }
}
