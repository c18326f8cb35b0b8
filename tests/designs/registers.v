// Two register stages with a NAND and a NOR between them
module registers (
  input  clk,
  input  rst_n,
  input  a,
  input  b,
  output y,
  output z
);

  reg a_q, b_q, y_q, z_q;

  always @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      a_q <= 1'b0;
      b_q <= 1'b0;
      y_q <= 1'b0;
      z_q <= 1'b0;
    end else begin
      a_q <= a;
      b_q <= b;
      y_q <= ~(a_q & b_q);
      z_q <= ~(a_q | b_q);
    end
  end

  assign y = y_q;
  assign z = z_q;

endmodule
