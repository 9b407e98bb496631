/* Hand-written test library: W rises in 100 ps and falls in 90 ps, W_N falls in 103 ps and rises in 85 ps. */
library (exlatch_test_drivers) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.0648");
  }
  cell (exl_wldrv_1) {
    area : 18.144;
    cell_leakage_power : 300;
    pin (A) {
      direction : input;
      capacitance : 0.013;
    }
    pin (W) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648");
          values ("0.1, 0.1", "0.1, 0.1");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648");
          values ("0.09, 0.09", "0.09, 0.09");
        }
      }
    }
    pin (W_N) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648");
          values ("0.085, 0.085", "0.085, 0.085");
        }
        cell_fall (delay_template) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.0648");
          values ("0.103, 0.103", "0.103, 0.103");
        }
      }
    }
  }
}
