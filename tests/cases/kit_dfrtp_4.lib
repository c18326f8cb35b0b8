/* Made-up reference corner with one flop, for the kit reader's ff checks */
library ("kit_ff_case") {
  time_unit : "1ns";
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 28.7776;
    ff ("IQ","IQ_N") {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
    }
    pin ("D") {
      direction : "input";
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    pin ("RESET_B") {
      direction : "input";
    }
  }
}
