/* Made-up typical Liberty for the Verilog model tests; some tables hold added index points. */
library (exlatch_test_typical) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294");
    index_2 ("0.001, 0.0234, 0.0648");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636");
    index_2 ("0.0186, 0.51636");
  }
  lu_table_template (width_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.51636");
  }
  cell (exl_celem2_1) {
    area : 16.3296;
    statetable ("A B", "IQ") {
      table : "L L : - : H, \
               H H : - : L, \
               L H : - : N, \
               H L : - : N";
    }
    pin (A) {
      direction : input;
      capacitance : 0.0041;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0049;
    }
    pin (Y) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648");
          values ( \
            "0.0511, 0.0832, 0.1153, 0.1794", \
            "0.0762, 0.1087, 0.1421, 0.2063", \
            "0.1003, 0.1432, 0.1785, 0.2431"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648");
          values ( \
            "0.0393, 0.0621, 0.085, 0.1308", \
            "0.0669, 0.0915, 0.1145, 0.1602", \
            "0.0939, 0.1217, 0.1557, 0.2031"\
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0536, 0.1201, 0.1851", \
            "0.0671, 0.1338, 0.1992", \
            "0.0808, 0.147694, 0.2131", \
            "0.1079, 0.1899, 0.2553"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0415, 0.0883, 0.1342", \
            "0.0561, 0.1039, 0.1498", \
            "0.0715, 0.119464, 0.1655", \
            "0.0994, 0.1654, 0.2122"\
          );
        }
      }
    }
  }
  cell (exl_gglatch_d2_1) {
    area : 26.1273;
    latch (IQ, IQN) {
      enable : "W";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0023;
      timing () {
        related_pin : "W";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0712, 0.1534", \
            "0.0398, 0.1186"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0845, 0.1702", \
            "0.0521, 0.1344"\
          );
        }
      }
      timing () {
        related_pin : "W";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0093, 0.0186, 0.51636");
          index_2 ("0.0093, 0.0186, 0.51636");
          values ( \
            "-0.0418, -0.0449, 0.0307", \
            "-0.0466, -0.0513, 0.0211", \
            "-0.1057, -0.1102, -0.0436"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0093, 0.0186, 0.51636");
          index_2 ("0.0093, 0.0186, 0.51636");
          values ( \
            "-0.0552, -0.0594, 0.0188", \
            "-0.0601, -0.0637, 0.0105", \
            "-0.1198, -0.1243, -0.0581"\
          );
        }
      }
    }
    pin (W) {
      direction : input;
      capacitance : 0.0031;
      timing () {
        related_pin : "W";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.51636");
          values ("0.1234, 0.2049");
        }
      }
    }
    pin (W_N) {
      direction : input;
      capacitance : 0.0029;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0622, 0.1288, 0.1954", \
            "0.0917, 0.180515, 0.2466", \
            "0.1305, 0.227, 0.2981"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294");
          index_2 ("0.001, 0.0234, 0.0648");
          values ( \
            "0.0488, 0.0963, 0.1442", \
            "0.0806, 0.1306, 0.1787", \
            "0.1182, 0.1743, 0.2255"\
          );
        }
      }
      timing () {
        related_pin : "W";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648");
          values ( \
            "0.1502, 0.1811, 0.212, 0.2741", \
            "0.1633, 0.1946, 0.2257, 0.2879", \
            "0.1794, 0.2103, 0.241126, 0.3037", \
            "0.2215, 0.2532, 0.2844, 0.3468"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294");
          index_2 ("0.001, 0.0122, 0.0234, 0.0648");
          values ( \
            "0.1208, 0.1459, 0.171, 0.2213", \
            "0.1341, 0.1594, 0.1846, 0.235", \
            "0.1467, 0.1719, 0.1972, 0.2476", \
            "0.189, 0.2143, 0.2397, 0.2902"\
          );
        }
      }
    }
  }
  cell (exl_gglatch_d4_1) {
    area : 33.6627;
    latch (IQ, IQN) {
      enable : "W";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0024;
      timing () {
        related_pin : "W";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0934, 0.1702", \
            "0.0611, 0.1388"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "0.0876, 0.1655", \
            "0.0542, 0.1301"\
          );
        }
      }
      timing () {
        related_pin : "W";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0402, 0.0318", \
            "-0.0977, -0.0325"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636");
          index_2 ("0.0186, 0.51636");
          values ( \
            "-0.0389, 0.0296", \
            "-0.0958, -0.0311"\
          );
        }
      }
    }
    pin (W) {
      direction : input;
      capacitance : 0.0032;
      timing () {
        related_pin : "W";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.0186, 0.51636");
          values ("0.1377, 0.221");
        }
      }
    }
    pin (W_N) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0701, 0.1402", \
            "0.1013, 0.2104"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.0552, 0.1095", \
            "0.0897, 0.1536"\
          );
        }
      }
      timing () {
        related_pin : "W";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1815, 0.2438", \
            "0.2087, 0.2713"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0234");
          values ( \
            "0.1422, 0.1873", \
            "0.1681, 0.2139"\
          );
        }
      }
    }
  }
}
