/* Made-up typical Liberty of the clock gate and drivers for the Verilog model tests; the disable tables hold an added slew point. */
library (exlatch_test_periphery) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  default_max_transition : 2.5074;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (disable_template) {
    variable_1 : input_net_transition;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (exl_wcgate_1) {
    area : 24.4944;
    clock_gating_integrated_cell : "latch_posedge";
    latch (IQ, IQN) {
      enable : "!CLK";
      data_in : "EN";
    }
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0038;
    }
    pin (EN) {
      clock_gate_enable_pin : true;
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0631, 0.1179, 0.2, 0.3369", \
            "0.04319, 0.09794, 0.1801, 0.317", \
            "0.01332, 0.06808, 0.1502, 0.2871", \
            "-0.03645, 0.0183, 0.1004, 0.2373"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "0.0488, 0.0936, 0.1608, 0.2728", \
            "0.03387, 0.07867, 0.1459, 0.2579", \
            "0.01147, 0.05627, 0.1235, 0.2355", \
            "-0.02586, 0.01893, 0.08613, 0.1981"\
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0317, -0.07152, -0.1313, -0.2308", \
            "-0.006812, -0.04663, -0.1064, -0.2059", \
            "0.03052, -0.009301, -0.06903, -0.1686", \
            "0.09274, 0.05292, -0.006812, -0.1064"\
          );
        }
        fall_constraint (constraint_template) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
            "-0.0214, -0.05624, -0.1085, -0.1956", \
            "0.008466, -0.02638, -0.07864, -0.1658", \
            "0.05326, 0.01842, -0.03384, -0.121", \
            "0.1279, 0.09308, 0.04082, -0.04629"\
          );
        }
      }
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "CLK & IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04323, 0.1127, 0.241, 0.5981, 0.9701", \
            "0.04876, 0.1182, 0.2465, 0.6037, 0.9757", \
            "0.06527, 0.1347, 0.2631, 0.6202, 0.9922", \
            "0.1315, 0.2009, 0.3293, 0.6864, 1.058", \
            "0.2197, 0.2892, 0.4175, 0.7746, 1.147"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03651, 0.09027, 0.1896, 0.4661, 0.7541", \
            "0.04094, 0.0947, 0.1941, 0.4705, 0.7585", \
            "0.05417, 0.1079, 0.2073, 0.4838, 0.7718", \
            "0.1072, 0.161, 0.2603, 0.5368, 0.8248", \
            "0.1779, 0.2317, 0.331, 0.6075, 0.8955"\
          );
        }
      }
    }
  }
  cell (exl_wldrv_1) {
    area : 20.8656;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0052;
    }
    pin (W) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04256, 0.08512, 0.1638, 0.3827, 0.6107", \
            "0.04674, 0.0893, 0.168, 0.3868, 0.6148", \
            "0.05921, 0.1018, 0.1804, 0.3993, 0.6273", \
            "0.1092, 0.1518, 0.2305, 0.4493, 0.6773", \
            "0.1759, 0.2185, 0.2971, 0.516, 0.744"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.03961, 0.07321, 0.1353, 0.3081, 0.4881", \
            "0.0432, 0.0768, 0.1389, 0.3117, 0.4917", \
            "0.05393, 0.08753, 0.1496, 0.3224, 0.5024", \
            "0.09695, 0.1305, 0.1926, 0.3654, 0.5454", \
            "0.1543, 0.1879, 0.25, 0.4228, 0.6028"\
          );
        }
      }
    }
    pin (W_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.02531, 0.06787, 0.1465, 0.3654, 0.5934", \
            "0.02864, 0.0712, 0.1499, 0.3687, 0.5967", \
            "0.03859, 0.08115, 0.1598, 0.3787, 0.6067", \
            "0.07847, 0.121, 0.1997, 0.4186, 0.6466", \
            "0.1316, 0.1742, 0.2528, 0.4717, 0.6997"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.04504, 0.07864, 0.1407, 0.3135, 0.4935", \
            "0.0489, 0.0825, 0.1446, 0.3174, 0.4974", \
            "0.06042, 0.09402, 0.1561, 0.3289, 0.5089", \
            "0.1066, 0.1402, 0.2023, 0.3751, 0.5551", \
            "0.1682, 0.2018, 0.2639, 0.4367, 0.6167"\
          );
        }
      }
    }
  }
  cell (exl_rdrv_1) {
    area : 14.5152;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0043;
    }
    pin (OE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025;
    }
    pin (OE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0031;
    }
    pin (Z) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      three_state : "!OE";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05042, 0.0997, 0.1908, 0.4442, 0.7082", \
            "0.05532, 0.1046, 0.1957, 0.4491, 0.7131", \
            "0.06993, 0.1192, 0.2103, 0.4637, 0.7277", \
            "0.1285, 0.1778, 0.2689, 0.5223, 0.7863", \
            "0.2066, 0.2559, 0.347, 0.6004, 0.8644"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0427, 0.08302, 0.1575, 0.3649, 0.5809", \
            "0.04678, 0.0871, 0.1616, 0.369, 0.585", \
            "0.05895, 0.09927, 0.1738, 0.3811, 0.5971", \
            "0.1077, 0.1481, 0.2226, 0.4299, 0.6459", \
            "0.1728, 0.2131, 0.2876, 0.495, 0.711"\
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.06692, 0.1162, 0.2073, 0.4607, 0.7247", \
            "0.07262, 0.1219, 0.213, 0.4664, 0.7304", \
            "0.08965, 0.1389, 0.23, 0.4834, 0.7474", \
            "0.1579, 0.2072, 0.2983, 0.5517, 0.8157", \
            "0.2489, 0.2982, 0.3893, 0.6427, 0.9067"\
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.05443, 0.09475, 0.1693, 0.3766, 0.5926", \
            "0.05908, 0.0994, 0.1739, 0.3813, 0.5973", \
            "0.07296, 0.1133, 0.1878, 0.3952, 0.6112", \
            "0.1286, 0.169, 0.2435, 0.4508, 0.6668", \
            "0.2029, 0.2432, 0.3177, 0.5251, 0.7411"\
          );
        }
      }
      timing () {
        related_pin : "OE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (disable_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0429, 0.0546, 0.0563, 0.1361, 0.4162, 0.7895");
        }
        cell_fall (disable_template) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0338, 0.0455, 0.0472, 0.127, 0.4071, 0.7804");
        }
      }
    }
  }
}
