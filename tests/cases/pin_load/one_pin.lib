/* A one-cell library for the pin load check's reader */
library ("one_pin") {
  capacitive_load_unit (1, "pf");
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  cell ("cell") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.002;
      fall_capacitance : 0.001;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise ("delay_1x1") {
          index_1 ("0.028");
          index_2 ("0.001");
          values ("0.1");
        }
      }
    }
  }
}
