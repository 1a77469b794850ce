library (lat_function) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (boost_edge_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.045, 0.09");
    index_2 ("0.003, 0.006");
  }
  cell (boost_lat_1) {
    area : 18.144;
    ff (IQ, IQN) {
      clocked_on : "PHI";
      next_state : "(D & EN) | (!EN & IQ)";
    }
    pin (D) {
      direction : input;
      capacitance : 0.001;
      timing () { related_pin : "PHI"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.4"); } fall_constraint (scalar) { values ("0.42"); } }
      timing () { related_pin : "PHI"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.04"); } fall_constraint (scalar) { values ("-0.02"); } }
    }
    pin (D_N) {
      direction : input;
      capacitance : 0.001;
      timing () { related_pin : "PHI"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.42"); } fall_constraint (scalar) { values ("0.4"); } }
      timing () { related_pin : "PHI"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.02"); } fall_constraint (scalar) { values ("-0.04"); } }
    }
    pin (EN) {
      direction : input;
      capacitance : 0.002;
      timing () { related_pin : "PHI"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.5"); } fall_constraint (scalar) { values ("0.52"); } }
      timing () { related_pin : "PHI"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.06"); } fall_constraint (scalar) { values ("0.08"); } }
    }
    pin (EN_N) {
      direction : input;
      capacitance : 0.002;
      timing () { related_pin : "PHI"; timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.52"); } fall_constraint (scalar) { values ("0.5"); } }
      timing () { related_pin : "PHI"; timing_type : hold_falling;
        rise_constraint (scalar) { values ("0.08"); } fall_constraint (scalar) { values ("0.06"); } }
    }
    pin (PHI) { direction : input; clock : true; capacitance : 0.02; }
    pin (PHIB) { direction : input; clock : true; capacitance : 0.02; }
    pin (Y) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        when : "EN & !EN_N";
        cell_rise (boost_edge_load) { values ("0.3, 0.31", "0.32, 0.33"); }
        rise_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
        cell_fall (boost_edge_load) { values ("0.5, 0.51", "0.52, 0.53"); }
        fall_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
      }
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        when : "!EN & EN_N";
        cell_rise (boost_edge_load) { values ("0.35, 0.36", "0.37, 0.38"); }
        rise_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
        cell_fall (boost_edge_load) { values ("0.55, 0.56", "0.57, 0.58"); }
        fall_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
    pin (Y_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "PHI";
        timing_type : falling_edge;
        when : "EN & !EN_N";
        cell_rise (boost_edge_load) { values ("0.6, 0.61", "0.62, 0.63"); }
        rise_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
        cell_fall (boost_edge_load) { values ("0.4, 0.41", "0.42, 0.43"); }
        fall_transition (boost_edge_load) { values ("0.03, 0.03", "0.03, 0.03"); }
      }
    }
  }
}
