/* A one-cell library for the between-points check's table reader; every table entry differs */
library ("two_arcs") {
  capacitive_load_unit (1, "pf");
  cell ("cell") {
    area : 1;
    pin ("A") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        when : "B";
        rise_transition ("delay_3x3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ("9, 9, 9", \
                  "9, 9, 9", \
                  "9, 9, 9");
        }
      }
      timing () {
        related_pin : "A";
        rise_transition ("delay_3x3") {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.001, 0.003, 0.009");
          values ("1.0, 1.3, 2.2", \
                  "1.1, 1.5, 2.6", \
                  "1.4, 1.9, 3.5");
        }
      }
    }
  }
}
