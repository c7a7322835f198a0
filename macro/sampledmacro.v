// sampledmacro: Y = S ? (A & !B) : (A | !B), and Z the same while EN is high
module sampledmacro (A, B, S, EN, Y, Z);
  input A;
  input B;
  input S;
  input EN;
  output Y;
  output Z;

  wire an;
  wire nd;
  wire ao;
  wire m;
  wire y_drv;

  sm_inv_2 u_inv (.A(A), .Y(an));
  sm_nand2_1 u_nand (.A(an), .B(B), .Y(nd));
  sm_a21oi_1 u_aoi (.A1(nd), .A2(B), .B1(an), .Y(ao));
  sm_mux2_1 u_mux (.A0(nd), .A1(ao), .S(S), .X(m));
  sm_buf_8 u_drv (.A(m), .X(y_drv));
  sm_tbuf_4 u_tbuf (.A(m), .EN(EN), .Z(Z));

  assign Y = y_drv;
endmodule
