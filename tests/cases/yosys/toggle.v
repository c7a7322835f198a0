module toggle (clock, d, q);
  input clock;
  input d;
  output reg q;

  always @(posedge clock) q <= ~d;
endmodule
