// Level check case: an emitter follower's output on a latch's data pair

module levels_l1_on_l0 (a, a_n, ck, ck_n, vb, q, q_n, VCC, VEE);
  input a, a_n, ck, ck_n, vb;
  output q, q_n;
  inout VCC, VEE;
  wire f, f_n;

  cml_ef_x1 ufollow (.A(a), .A_N(a_n), .Y(f), .Y_N(f_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_x1 ulatch (.D(f), .D_N(f_n), .CK(ck), .CK_N(ck_n), .Q(q), .Q_N(q_n),
                       .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
