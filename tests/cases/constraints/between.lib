/* Hand-written test library. Every constraint table is a plane a + b * related slew + c * constrained slew,
   so a value read between its points is known by hand. The bit's Q_N allows less load than one read driver's A
   and its wire. */
library (exlatch_test_between) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (constraint_template) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.5");
    index_2 ("0.02, 0.05, 0.1, 0.5");
  }
  lu_table_template (width_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.05, 0.1, 0.5");
  }
  cell (exl_gglatch_d2_1) {
    area : 19.9584;
    pin (D) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "W";
        timing_type : setup_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("0.112, 0.124, 0.144, 0.304", "0.118, 0.13, 0.15, 0.31", "0.128, 0.14, 0.16, 0.32", "0.208, 0.22, 0.24, 0.4");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("0.136, 0.151, 0.176, 0.376", "0.145, 0.16, 0.185, 0.385", "0.16, 0.175, 0.2, 0.4", "0.28, 0.295, 0.32, 0.52");
        }
      }
      timing () {
        related_pin : "W";
        timing_type : hold_falling;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("-0.052, -0.058, -0.068, -0.148", "-0.049, -0.055, -0.065, -0.145", "-0.044, -0.05, -0.06, -0.14", "-0.004, -0.01, -0.02, -0.1");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("-0.042, -0.0495, -0.062, -0.162", "-0.0375, -0.045, -0.0575, -0.1575", "-0.03, -0.0375, -0.05, -0.15", "0.03, 0.0225, 0.01, -0.09");
        }
      }
    }
    pin (W) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "W";
        timing_type : min_pulse_width;
        rise_constraint (width_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          values ("0.16, 0.175, 0.2, 0.4");
        }
      }
    }
    pin (W_N) {
      direction : input;
      capacitance : 0.0019;
    }
    pin (Q_N) {
      direction : output;
      max_capacitance : 0.007;
    }
  }
  cell (exl_rdrv_1) {
    area : 11.0;
    pin (A) {
      direction : input;
      capacitance : 0.0059;
    }
  }
  cell (exl_wcgate_1) {
    area : 21.7728;
    pin (CLK) {
      direction : input;
      capacitance : 0.007;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.0095;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("0.094, 0.1075, 0.13, 0.31", "0.1015, 0.115, 0.1375, 0.3175", "0.114, 0.1275, 0.15, 0.33", "0.214, 0.2275, 0.25, 0.43");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("0.026, 0.032, 0.042, 0.122", "0.029, 0.035, 0.045, 0.125", "0.034, 0.04, 0.05, 0.13", "0.074, 0.08, 0.09, 0.17");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("-0.032, -0.029, -0.024, 0.016", "-0.038, -0.035, -0.03, 0.01", "-0.048, -0.045, -0.04, 0", "-0.128, -0.125, -0.12, -0.08");
        }
        fall_constraint (constraint_template) {
          index_1 ("0.02, 0.05, 0.1, 0.5");
          index_2 ("0.02, 0.05, 0.1, 0.5");
          values ("0.009, 0.006, 0.001, -0.039", "0.0105, 0.0075, 0.0025, -0.0375", "0.013, 0.01, 0.005, -0.035", "0.033, 0.03, 0.025, -0.015");
        }
      }
    }
    pin (GCLK) {
      direction : output;
    }
  }
}
