library (unceff_small) {
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  lu_table_template (del_1_2_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 55");
    index_2 ("1, 2.5, 10.1");
  }
  cell (gate_a) {
    pin (Y) {
      direction : output;
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (del_1_2_3) {
          index_1 ("10, 55");
          index_2 ("1, 2.5, 10.1");
          values ("25, 40, 100", "50, 60, 200");
        }
      }
      timing () {
        related_pin : A;
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_fall (del_1_2_3) {
          index_1 ("10, 55");
          index_2 ("1, 2.5, 10.1");
          values ("1, 1, 1", "1, 1, 1");
        }
      }
    }
  }
}
