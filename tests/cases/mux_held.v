// mux_held.v  One sg13g2_mux2_1 for the OpenSTA power check of S toggles that hold X
module mux_held (a0, a1, s, x);
  input a0, a1, s;
  output x;
  sg13g2_mux2_1 u0 (.A0(a0), .A1(a1), .S(s), .X(x));
endmodule
