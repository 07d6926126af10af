// Release 1 routed block: a half-rate 2:1 serialiser
// A pair taken in one clock period leaves as D1 while CK is high and then
// D0 while CK is low. The D0 path has one latch more, so each selector input
// holds while it is selected. VCC and VEE are joined by the power grid, so
// they carry no connections here.

module cml_block (IREF, CK, CK_N, D0, D0_N, D1, D1_N, Y, Y_N);
  input IREF;
  input CK;
  input CK_N;
  input D0;
  input D0_N;
  input D1;
  input D1_N;
  output Y;
  output Y_N;

  wire vb;
  wire ck0, ck0_n, ckla, ckla_n, cklb, cklb_n, cklc, cklc_n, cks, cks_n;
  wire d0b, d0b_n, d1b, d1b_n;
  wire a1, a1_n, a2, a2_n, a3, a3_n;
  wire b1, b1_n, b2, b2_n;
  wire y0, y0_n;

  // Bias mirror
  cml_bias ubias (.IREF(IREF), .VB(vb));

  // Clock input and level shift to L1, one follower for each two latch clocks
  cml_buf_x1 uckbuf (.A(CK), .A_N(CK_N), .Y(ck0), .Y_N(ck0_n), .VB(vb));
  cml_ef_x1 uckefa (.A(ck0), .A_N(ck0_n), .Y(ckla), .Y_N(ckla_n), .VB(vb));
  cml_ef_x1 uckefb (.A(ck0), .A_N(ck0_n), .Y(cklb), .Y_N(cklb_n), .VB(vb));
  cml_ef_x1 uckefc (.A(ck0), .A_N(ck0_n), .Y(cklc), .Y_N(cklc_n), .VB(vb));
  cml_ef_x1 uselef (.A(ck0), .A_N(ck0_n), .Y(cks), .Y_N(cks_n), .VB(vb));

  // Data input buffers
  cml_buf_x1 ud0buf (.A(D0), .A_N(D0_N), .Y(d0b), .Y_N(d0b_n), .VB(vb));
  cml_buf_x1 ud1buf (.A(D1), .A_N(D1_N), .Y(d1b), .Y_N(d1b_n), .VB(vb));

  // D0 path: latches open on high, low and high, so a3 holds while CK is low
  cml_latch_x1 ua1 (.D(d0b), .D_N(d0b_n), .CK(ckla), .CK_N(ckla_n), .Q(a1), .Q_N(a1_n), .VB(vb));
  cml_latch_x1 ua2 (.D(a1), .D_N(a1_n), .CK(ckla_n), .CK_N(ckla), .Q(a2), .Q_N(a2_n), .VB(vb));
  cml_latch_x1 ua3 (.D(a2), .D_N(a2_n), .CK(cklb), .CK_N(cklb_n), .Q(a3), .Q_N(a3_n), .VB(vb));

  // D1 path: latches open on high and low, so b2 holds while CK is high
  cml_latch_x1 ub1 (.D(d1b), .D_N(d1b_n), .CK(cklb), .CK_N(cklb_n), .Q(b1), .Q_N(b1_n), .VB(vb));
  cml_latch_x1 ub2 (.D(b1), .D_N(b1_n), .CK(cklc_n), .CK_N(cklc), .Q(b2), .Q_N(b2_n), .VB(vb));

  // Selector and output buffer
  cml_mux2_x1 umux (.D0(a3), .D0_N(a3_n), .D1(b2), .D1_N(b2_n), .S(cks), .S_N(cks_n), .Y(y0), .Y_N(y0_n), .VB(vb));
  cml_buf_x1 uobuf (.A(y0), .A_N(y0_n), .Y(Y), .Y_N(Y_N), .VB(vb));
endmodule
