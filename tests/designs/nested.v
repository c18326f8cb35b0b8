// Two modules: the top instantiates a majority gate twice and inverts one result
module majority (
  input  a,
  input  b,
  input  c,
  output y
);

  assign y = (a & b) | (b & c) | (a & c);

endmodule

module nested (
  input  a,
  input  b,
  input  c,
  input  d,
  output y,
  output z
);

  wire m;

  majority first (.a(a), .b(b), .c(c), .y(m));
  majority second (.a(m), .b(c), .c(d), .y(y));
  assign z = ~(m ^ d);

endmodule
