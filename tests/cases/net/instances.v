// instances.v  Structural netlist with comments and escaped names
module top (a, y);
  input a;
  output y;
  wire \n[1] ;

  // sg13g2_buf_1 u_line (.A(a), .X(y));
  /* sg13g2_buf_1 u_block (
       .A(a), .X(y)); */
  sg13g2_inv_2 u1 (.A(a), .Y(\n[1] ));
  sg13g2_inv_2 \u2[0]  (.A(\n[1] ),
    .Y(y));
endmodule
