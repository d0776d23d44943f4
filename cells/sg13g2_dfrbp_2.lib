/* ubtau characterisation template of sg13g2_dfrbp_2: no values, only what is measured */
library (ubtau_template_sg13g2_dfrbp_2) {
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.885, 2.5074");
    index_2 ("0.001, 0.003863, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.08085, 0.1431, 0.2675, 0.3919, 0.51636, 0.7652, 1.014, 1.512, 2.5074");
    index_2 ("0.0186, 0.08085, 0.1431, 0.2675, 0.3919, 0.51636, 0.7652, 1.014, 1.263, 1.512, 2.01, 2.5074");
  }
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 0.08085, 0.1431, 0.2675, 0.51636, 1.512, 2.5074");
  }
  power_lut_template (power_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.885, 2.5074");
    index_2 ("0.001, 0.003863, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (input_power_template) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.51636, 2.5074");
  }
  cell (sg13g2_dfrbp_2) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    leakage_power () { when : "!CLK&!D&!RESET_B&!Q&Q_N"; }
    leakage_power () { when : "!CLK&D&!RESET_B&!Q&Q_N"; }
    leakage_power () { when : "CLK&!D&!RESET_B&!Q&Q_N"; }
    leakage_power () { when : "CLK&D&!RESET_B&!Q&Q_N"; }
    leakage_power () { when : "!CLK&!D&RESET_B&!Q&Q_N"; }
    leakage_power () { when : "!CLK&!D&RESET_B&Q&!Q_N"; }
    leakage_power () { when : "!CLK&D&RESET_B&!Q&Q_N"; }
    leakage_power () { when : "!CLK&D&RESET_B&Q&!Q_N"; }
    leakage_power () { when : "CLK&!D&RESET_B&!Q&Q_N"; }
    leakage_power () { when : "CLK&!D&RESET_B&Q&!Q_N"; }
    leakage_power () { when : "CLK&D&RESET_B&!Q&Q_N"; }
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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
      }
      internal_power () {
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
      }
      internal_power () {
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
      }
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
