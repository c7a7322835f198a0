module comparator4 (a, b, lt, eq, gt, larger);
  input [3:0] a;
  input [3:0] b;
  output lt;
  output eq;
  output gt;
  output [3:0] larger;

  assign lt = a < b;
  assign eq = a == b;
  assign gt = a > b;
  assign larger = gt ? a : b;
endmodule
