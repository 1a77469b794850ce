/* A Liberty file whose cell lacks the falling_edge arc of Y, for the Verilog writer's tests */
library (broken) {
  lu_table_template (boost_edge_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.045, 0.09");
    index_2 ("0.003, 0.006");
  }
  cell (boost_inv_1) {
    pin (Y) {
      direction : output;
      function : "IQ";
    }
  }
}
