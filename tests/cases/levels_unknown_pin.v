// Level check case: a latch pin that the cell table does not list

module levels_unknown_pin (d, d_n, ck, ck_n, vb, q, q_n, VCC, VEE);
  input d, d_n, ck, ck_n, vb;
  output q, q_n;
  inout VCC, VEE;

  cml_latch_x1 ulatch (.D(d), .D_N(d_n), .CLK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n),
                       .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
