// A level-sensitive latch: no OGLIT library holds a latch, so mapping must refuse it
module latch (
  input  en,
  input  d,
  output reg q
);

  always @(*)
    if (en)
      q = d;

endmodule
