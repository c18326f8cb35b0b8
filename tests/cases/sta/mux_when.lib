/*
 * Made-up library for the when-arc tests of the OpenSTA driver. Every table is a round scalar
 * chosen so that each arc shows in the path report: the A0->X arc of mux4_1 under
 * !S0&!S1&!A1 is fast with a fast slew, and the default arc is slow with a slow slew.
 */
library ("mux_when") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;

  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776;
    ff ("IQ","IQ_N") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin ("CLK") {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint (scalar) { values ("0.1"); }
        fall_constraint (scalar) { values ("0.12"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint (scalar) { values ("-0.02"); }
        fall_constraint (scalar) { values ("-0.03"); }
      }
    }
    pin ("RESET_B") {
      direction : "input";
      capacitance : 0.005;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_type : "rising_edge";
        timing_sense : "non_unate";
        cell_rise (scalar) { values ("0.3"); }
        cell_fall (scalar) { values ("0.35"); }
        rise_transition (scalar) { values ("0.05"); }
        fall_transition (scalar) { values ("0.05"); }
      }
    }
  }

  cell ("sky130_fd_sc_hd__mux4_1") {
    area : 21.2704;
    pin ("A0") { direction : "input"; capacitance : 0.002; }
    pin ("A1") { direction : "input"; capacitance : 0.002; }
    pin ("A2") { direction : "input"; capacitance : 0.002; }
    pin ("A3") { direction : "input"; capacitance : 0.002; }
    pin ("S0") { direction : "input"; capacitance : 0.004; }
    pin ("S1") { direction : "input"; capacitance : 0.004; }
    pin ("X") {
      direction : "output";
      function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        when : "!S0&!S1&!A1";
        sdf_cond : "S0 == 1'b0 && S1 == 1'b0 && A1 == 1'b0";
        cell_rise (scalar) { values ("0.2"); }
        cell_fall (scalar) { values ("0.25"); }
        rise_transition (scalar) { values ("0.1"); }
        fall_transition (scalar) { values ("0.12"); }
      }
      timing () {
        related_pin : "A0";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise (scalar) { values ("0.5"); }
        cell_fall (scalar) { values ("0.55"); }
        rise_transition (scalar) { values ("0.4"); }
        fall_transition (scalar) { values ("0.42"); }
      }
    }
  }
}
