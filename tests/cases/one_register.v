// One register stage, so no path runs from register to register
module one_register (
  input  clk,
  input  rst_n,
  input  a,
  output y
);

  reg y_q;

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      y_q <= 1'b0;
    else
      y_q <= ~a;

  assign y = y_q;

endmodule
