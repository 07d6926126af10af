// Level check case: a latch's collector output on a selector's select pair

module levels_l0_on_l1 (d, d_n, ck, ck_n, d1, d1_n, vb, y, y_n, VCC, VEE);
  input d, d_n, ck, ck_n, d1, d1_n, vb;
  output y, y_n;
  inout VCC, VEE;
  wire q, q_n;

  cml_latch_x1 ulatch (.D(d), .D_N(d_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n),
                       .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_mux2_x1 umux (.D0(d), .D0_N(d_n), .D1(d1), .D1_N(d1_n), .S(q), .S_N(q_n),
                    .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
