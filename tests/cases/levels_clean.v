// Level check case: every input driven from its own level

module levels_clean (d, d_n, ck, ck_n, iref, y, y_n, VCC, VEE);
  input d, d_n, ck, ck_n, iref;
  output y, y_n;
  inout VCC, VEE;
  wire vb, ckf, ckf_n, q, q_n, s, s_n;

  cml_bias ubias (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_x1 uclock (.A(ck), .A_N(ck_n), .Y(ckf), .Y_N(ckf_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_x1 ulatch (.D(d), .D_N(d_n), .CK(ckf), .CK_N(ckf_n), .Q(q), .Q_N(q_n),
                       .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_x1 uselect (.A(q), .A_N(q_n), .Y(s), .Y_N(s_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_mux2_x1 umux (.D0(q), .D0_N(q_n), .D1(d), .D1_N(d_n), .S(s), .S_N(s_n),
                    .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
