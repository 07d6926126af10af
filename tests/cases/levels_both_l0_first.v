// Level check case: a collector output on a select pair, then a follower output on a data pair

module levels_both_l0_first (a, a_n, d, d_n, ck, ck_n, vb, y, y_n, q, q_n, VCC, VEE);
  input a, a_n, d, d_n, ck, ck_n, vb;
  output y, y_n, q, q_n;
  inout VCC, VEE;
  wire b, b_n, f, f_n;

  cml_buf_x1 ubuf (.A(a), .A_N(a_n), .Y(b), .Y_N(b_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_mux2_x1 umux (.D0(d), .D0_N(d_n), .D1(a), .D1_N(a_n), .S(b), .S_N(b_n),
                    .Y(y), .Y_N(y_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_x1 ufollow (.A(a), .A_N(a_n), .Y(f), .Y_N(f_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_x1 ulatch (.D(f), .D_N(f_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n),
                       .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
