/* dfxtp_1 setup_rising rise_constraint of method a at tt_025C_1v80, two entries from
   `python -m ulholdcontour.cli entry --method a --pin D --kind setup --edge rise` at data slew
   0.01 ns and clock slews 0.01 and 0.12247449 ns, for the replay's simulation test. */
library ("replay_case_a_tt_025C_1v80") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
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
  lu_table_template ("constraint_1x2") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1");
    index_2 ("1, 2");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    pin ("CLK") {
      direction : input;
      clock : true;
    }
    pin ("D") {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("constraint_1x2") {
          index_1 ("0.01");
          index_2 ("0.01, 0.12247449");
          values ("0.0411, 0.0142");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
    }
  }
}
