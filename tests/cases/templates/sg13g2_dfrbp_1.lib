/* sg13g2_dfrbp_1 on a 1 x 2 delay grid, 2 x 2 constraint tables and three pulse slews, one table of each check kind, for the worker tests */
library (ubtau_template_sg13g2_dfrbp_1) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186");
    index_2 ("0.001, 0.0038");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.0186, 0.0966");
  }
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.0576, 0.0966");
  }
  power_lut_template (power_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186");
    index_2 ("0.001, 0.0038");
  }
  power_lut_template (input_power_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186");
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    leakage_power () { when : "!CLK&!D&!RESET_B&!Q&Q_N"; }
    leakage_power () { when : "CLK&D&RESET_B&Q&!Q_N"; }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
      }
      internal_power () {
        related_pin : "CLK";
      }
      internal_power () {
        related_pin : "RESET_B";
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
      }
      internal_power () {
        related_pin : "CLK";
      }
      internal_power () {
        related_pin : "RESET_B";
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      internal_power () {
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      internal_power () {
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
      }
      internal_power () {
      }
    }
  }
}
